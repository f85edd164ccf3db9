# int1 layout: the trim unit grew to 1.97 um and LVS refused the array

Seen: `signoff extract signoff/int1.toml int1_sc` failed: "XTRIM/XC0P/XC1 is cap_cmim
area=3.8809 in the schematic and area=3.0625 in the layout", for every trim bit.
Cause: ip/trimdac.sp's unit went from 1.75u to 1.97u (design review R11) while the layout
still drew 1.75u units; the trim block's TopMetal1 spines, which joined the rows' top plates
at its two sides, no longer fitted beside 8 columns of the larger units.
Fix: CU_TRIM = 1.97 in layout/int1.py; the column pitch follows the unit (Metal5 plates
0.25 um apart); each row's top plates share a 1.9 um TopMetal1 strip, and one TopMetal2 line
a side takes the rows of that side down to the TOPP or TOPN bus. LVS matches; DRC clean.
