# int1 layout: CMC's wiring sensed OUTN only

Seen: the extracted int1 held 28.1 fF between CMC and OUTN and far less between CMC and OUTP
(signoff extract signoff/int1.toml int1; the cmfb alone 7.9 fF to OUTN). CMC senses the output
common mode through two equal 40 fF caps; an extra capacitance to one output only weights the
sensing, so a differential output moves CMC.
Cause: in the cmfb's channels and in int1's joining channel the CMC track was placed beside
OUTN's.
Fix: CMC's track lies between OUTP's and OUTN's in every channel and its trunk between theirs;
extracted int1: CMC-OUTP 27.9 fF, CMC-OUTN 28.9 fF (cmfb alone 7.3 and 8.2 fF).
