* bias_startup bench: constant-gm bias with start-up, sinks and ready detector (sign-off deck)
* signoff supplies models, .temp, .param vdd/dvdd and the bias cell.
* Five copies of the block in one transient, each with its own AVDD:
*   case 1: AVDD ramps 0 -> vdd in 10 us (from 1 us); VREF 1.2 V through 1 kohm.
*   case 2: AVDD ramps 0 -> vdd in 20 ms, holds 1 ms, then falls to 2.5 V in 5 ms
*           (rising and falling RDY thresholds in AVDD); VREF 1.2 V through 1 kohm.
*   case 3: AVDD at vdd from the operating point on (start-up from AVDD already up);
*           VREF absent (0 V through 1 kohm): RDY must stay low.
*   cases 4 and 5: the reference at the ends of its range, 1.2 V +-3 % (the datasheet's VREF
*           range; RDY compares a divider of AVDD with VREF, so its threshold moves with
*           VREF: design review R21): AVDD ramps 0 -> 3.0 V (the lowest working supply, at
*           every corner) in 20 ms with VREF 1.236 V (case 4), and 0 -> vdd in 20 ms with
*           VREF 1.164 V (case 5).
* Loads: IB1 and IB2 each into a diode-connected PMOS 2u/2u from the case's AVDD, as in
* the OTAs (pin ~ AVDD - 1.0 V); RDY loaded with 10 fF (down-shifter input).
* Prints: ib1_ua, ib2_ua (case 1, settled), iavdd_ua (case 1, the block's own AVDD pin),
* itot_ua (case 1, block plus the two sink currents), t_rdy_us (case 1: AVDD reaching 90 %
* to RDY rising; negative when RDY rises before AVDD reaches 90 %, as it may where 0.9 vdd
* is above the 2.85 V working level), avdd_at_rdy_v and avdd_rdy_fall_v (case 2),
* rdy_early_max_v (case 2: highest RDY while AVDD < 2.6 V: no early ready), rdy_novref
* (case 3: 1 if RDY ever rose, 0 expected), ib1_up_ua (case 3: bias running from AVDD up),
* avdd_at_rdy_vrefmax_v (case 4: AVDD where RDY rises; no figure if it never does),
* avdd_at_rdy_vrefmin_v (case 5).

* ---- case 1 ----
VA1  avdd1 0 PWL(0 0 1u 0 11u {vdd})
VBA1 avdd1 pa1 0
VR1  vr1s 0 1.2
RR1  vr1s vref1 1k
X1   vref1 ib1a ib2a rdy1 pa1 0 bias
VM11 avdd1 ml11 0
XL11 ib1a ib1a ml11 avdd1 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VM12 avdd1 ml12 0
XL12 ib2a ib2a ml12 avdd1 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR1  rdy1 0 10f

* ---- case 2 ----
VA2  avdd2 0 PWL(0 0 1u 0 20.001m {vdd} 21m {vdd} 26m 2.5)
VR2  vr2s 0 1.2
RR2  vr2s vref2 1k
X2   vref2 ib1b ib2b rdy2 avdd2 0 bias
XL21 ib1b ib1b avdd2 avdd2 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL22 ib2b ib2b avdd2 avdd2 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR2  rdy2 0 10f

* ---- case 3 ----
VA3  avdd3 0 {vdd}
VR3  vr3s 0 0
RR3  vr3s vref3 1k
X3   vref3 ib1c ib2c rdy3 avdd3 0 bias
VM31 avdd3 ml31 0
XL31 ib1c ib1c ml31 avdd3 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL32 ib2c ib2c avdd3 avdd3 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR3  rdy3 0 10f

* ---- case 4: VREF at the top of its range, AVDD to 3.0 V ----
VA4  avdd4 0 PWL(0 0 1u 0 20.001m 3.0 26m 3.0)
VR4  vr4s 0 1.236
RR4  vr4s vref4 1k
X4   vref4 ib1d ib2d rdy4 avdd4 0 bias
XL41 ib1d ib1d avdd4 avdd4 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL42 ib2d ib2d avdd4 avdd4 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR4  rdy4 0 10f

* ---- case 5: VREF at the bottom of its range ----
VA5  avdd5 0 PWL(0 0 1u 0 20.001m {vdd} 26m {vdd})
VR5  vr5s 0 1.164
RR5  vr5s vref5 1k
X5   vref5 ib1e ib2e rdy5 avdd5 0 bias
XL51 ib1e ib1e avdd5 avdd5 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL52 ib2e ib2e avdd5 avdd5 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR5  rdy5 0 10f

* Sparse, not KLU: with KLU this 26 ms run of three small bias blocks had not finished after
* 30 minutes at tt, against 23 s with Sparse (docs/notes/sim-speed.md, item 2). No breakpoint
* hints: no clock runs here.
.options method=gear reltol=1e-4 vntol=1e-8
.tran 10n 26m 0 2u
.save v(avdd1) v(rdy1) v(avdd2) v(rdy2) v(rdy3) v(avdd4) v(rdy4) v(avdd5) v(rdy5) i(VBA1)
+ i(VA1) i(VM11) i(VM12) i(VM31)

.meas tran ib1  AVG i(VM11) FROM=150u TO=200u
.meas tran ib2  AVG i(VM12) FROM=150u TO=200u
.meas tran ib1_ua param='1e6*ib1'
.meas tran ib2_ua param='1e6*ib2'
.meas tran iblk    AVG i(VBA1) FROM=150u TO=200u
.meas tran iall    AVG i(VA1)  FROM=150u TO=200u
.meas tran iavdd_ua param='1e6*iblk'
.meas tran itot_ua  param='-1e6*iall'
.meas tran trdy TRIG v(avdd1) VAL={0.9*vdd} RISE=1 TARG v(rdy1) VAL={0.5*vdd} RISE=1
.meas tran t_rdy_us param='1e6*trdy'

.meas tran avdd_at_rdy_v   FIND v(avdd2) WHEN v(rdy2)={0.5*vdd} RISE=1
.meas tran avdd_rdy_fall_v FIND v(avdd2) WHEN v(rdy2)={0.5*vdd} FALL=1
.meas tran rdy_early_max_v MAX v(rdy2) FROM=0 TO={1u+20m*2.6/vdd}

.meas tran rdy3max MAX v(rdy3) FROM=1u TO=26m
.meas tran rdy_novref param='rdy3max > 0.5*vdd ? 1 : 0'
.meas tran avdd_at_rdy_vrefmax_v FIND v(avdd4) WHEN v(rdy4)=1.5 RISE=1
.meas tran avdd_at_rdy_vrefmin_v FIND v(avdd5) WHEN v(rdy5)={0.5*vdd} RISE=1
.meas tran ib1_up AVG i(VM31) FROM=1u TO=50u
.meas tran ib1_up_ua param='1e6*ib1_up'

.control
set num_threads=1
.endc
.end
