# cmfb: common-mode jump at the fall of the connecting phase

Seen (ota1 with its cmfb, tt, clocked transient): CMC dropped 13 mV when PB fell, and the
output common mode sat 57 mV high during PA.
Cause: charge injection of the CMC-side switches into the small CMC node.
Fix: half-size dummy NMOS on CMC clocked by PBB. Now about 6 mV on CMC and about 30 mV on
the output CM during PA; within 2 mV during PB. Still open: switching the output-side
switches on delayed phases would lower it further.
