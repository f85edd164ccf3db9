# int1_ac / int2_ac: the transient started in the wrong phase

Seen (first stability decks, tt): the clocked transient that sets the operating levels began
in the static phase meant for the AC analysis.
Cause: ngspice 45 takes a source's `dc` value for the transient's starting point ("dc value
used for op instead of transient time=0 value"), so static-phase DC values written on the
phase sources started the transient in that phase.
Fix: the phase sources carry no `dc` value; the static levels are set with `alter` after the
transient.
