# bias: the first cut ran 56% hot

Seen (benches/bias_startup.sp, tt): 3.9 uA per sink with RB = 100 um of rppd, against 2.5 uA.
Cause: in this moderate-inversion beta multiplier the current goes about as 1/R^1.5, not as
the strong-inversion 1/R^2 that set the first length.
Fix: RB lengthened to 135 um (about 68 kohm): 2.50 uA at tt, 1.86 uA at ss_cold.
