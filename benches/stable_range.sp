stable_range: whole modulator on transistors at one DC input near or beyond full scale (outside CI)
* The stable input range for the datasheet (design review R16, R19): benches/stable_range.py
* runs this deck at the typical corner for a few inputs, each given on the command line as
* the parameter vin, and the run's length as the parameter ncyc (signoff sim ... --at
* vin=1.1,-1.1 --at ncyc=90), and benches/range_post.py reads each run. The deck sets neither
* of its own: run without them, it stops on the undefined parameter. Every block is its transistor subcircuit (the cells of signoff/anchorzero.toml,
* int1's leaves extracted where drawn), with the clamps (ip/clamp.sp) on both integrators.
* The circuit is that of the overload bench (benches/overload_body.inc) with the input held
* at vin from the start (the step lies past the run's end): ncyc cycles, 4 of reset, the loop
* from cycle 4, a record from cycle 8 to the end. Near full scale the loop's runs of equal
* bits are long (the ideal loop with +-1.5 V clamps at 1.1 V: 30 in steady state, 39 from
* reset), so a record that shows the loop converting, or int1 clipping when it does not,
* needs about 90 cycles there.
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param vovl={vin} novl=1000 tck=976.5625n trst={4.25*tck} tstep={(3.75+novl)*tck}
.include benches/overload_body.inc
.end
