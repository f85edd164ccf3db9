# int1 layout: the summing nodes' wiring added 1.3% to Ci1

Seen: the first extraction of the drawn int1 (layout/int1.py) gave a1 = 0.4936 in int1_coef at
tt, against 0.4997 on the schematic (`signoff sim signoff/int1.toml int1_coef --corner tt -j 1`,
with and without `--schematic`). The extracted int1_sc held 27.0 fF between SUMN and OUTP and
17.6 fF between SUMP and OUTN, each in parallel with its side's Ci1 (2.16 pF), and 48 fF
between SUMN and SUMP.
Cause: the Metal3 tracks, Metal4 trunks and TopMetal1 buses were in an arbitrary order: SUMN's
track ran beside OUTP's in both main switch channels and its trunk beside OUTP's trunk, and
the two summing nodes' TopMetal1 buses lay side by side along the whole array.
Fix: every summing-node track, trunk and bus lies between quiet nets (VREF, VCM, TH, TL, TOPP,
TOPN, AVSS, AVDD), with two shield tracks added to the PMOS switch channel. Extracted int1_sc
then: OUTP-SUMN 9.1 fF, OUTN-SUMP 10.3 fF, SUMN-SUMP 24 fF; int1_coef a1 = 0.49934 at tt on
the extracted int1 (same command).
