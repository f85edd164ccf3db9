# clkgen: the clock path takes nearly all of its 25 uA budget

Seen (benches/clkgen.sp, tt): 24.2 uA from AVDD, of which 20.3 uA is the C V f of the
estimated phase loads (6 pF x 3.3 V x 1.024 MHz); the plan's 25 uA covered clocks,
comparator, shifters and drivers together.
Cause: the load estimate (1 pF per main phase, 0.5 pF per complement) is most of it.
Fix: none needed for the 170 uA row (the whole modulator measures 91 uA at tt); the load
estimate stays until the layout gives the real wiring.
