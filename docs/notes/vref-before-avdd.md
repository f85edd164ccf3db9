# Whole modulator: VREF held at 1.2 V while AVDD ramps stopped the simulation

Seen (whole-modulator DC deck, tt, 1 us AVDD ramp, VREF and the inputs at full value from
t = 0): with reltol 1e-3 every run stopped with 'timestep too small' near AVDD = 1.0-1.15 V;
with the supply already up at t = 0 the operating point went to NaN on every node.
Cause: while AVDD is below VREF (or an input pin), the drains of the PMOS halves of the
VREF and input transmission gates are forward biased into their AVDD n-well; the junction
currents drive the solution out of range. On silicon the same path pumps reference current
into AVDD.
Fix: the benches ramp VREF and the inputs with AVDD, as a board's reference and front end
supplied from the same rail do; the datasheet states VREF and the input pins must stay
below AVDD + 0.3 V.
