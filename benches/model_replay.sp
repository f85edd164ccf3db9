model_replay: whole modulator on transistors at +0.3 V DC, a short record for the model to replay
* The circuit run of the model_replay command bench (benches/model_replay.py), which includes
* this deck with the corner's header and netlist (int1's drawn leaves extracted): every block
* is its transistor subcircuit, sources, supplies and reset as in mod_dc (benches/mod_body.inc).
* 14 cycles: 4 of reset (RSTI released at 4.25 cycles, as in mod_dc), then 10 of the loop from
* reset with the input applied. The model replays the bitstream of cycles 4-12 from v1 at the
* end of cycle 3 (int1 still reset) and its v1 is compared with this run's, cycle by cycle.
* (With 2 cycles of reset, at tt, the circuit's first step after the release was 11.6 mV off
* the model's and the worst 18.9 mV; with 4, a scratch replay of a 40-cycle mod_dc run at tt
* with the plan's a1 = 1/2 gave 2.9 and 7.1 mV: the bias and the common modes are still
* settling in the first microseconds, startup row.)
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param vin=0.3 ncyc=14 imeas=4 tck=976.5625n trst={4.25*tck}
.include benches/mod_body.inc
.end
