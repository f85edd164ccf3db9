* comp bench: StrongARM comparator, SR latch and drivers: offset, hysteresis, decisions, timing
* signoff supplies models, .temp, .param vdd/dvdd, the seed and the comp cell; under
* --samples each run is one mismatch draw, kept across alterparam and reset.
* Clocks: P2 and P2D (P2 delayed 7 ns) from bench sources with 1 ns edges through 100 ohm,
* 1.024 MHz, P2 high 470 ns. Inputs: common mode 1.2 V, each side from a bench source through
* 1 kohm with 1 pF to ground, as the second integrator's outputs with Ci2 on them (equal
* impedances: the kickback stays common mode). The input changes in P1, 450 ns before each
* P2 rise. Loads: 0.2 pF of switch gates on each of A AB B BB.
*
* 1. Thresholds (design review R13). One trial is a short transient of two decisions: a
*    preset at -0.6 V or +0.6 V (Y = 0 or 1: a full-scale decision before, the
*    comparator's memory case), then the test decision at vt. vth0, the threshold after
*    Y = 0 (the least vt that gives Y = 1): bisection over [-128, +128] mV, 13 trials
*    (31 uV). vth1, after Y = 1: the bracket vth0 -/+ 0.5 mV checked at both ends, then 5
*    halvings (the full bisection if an end check fails). Each trial is written to
*    comp_trials.txt (preset, vt, v(y)); benches/comp_post.py reads them back, checks that
*    every trial agrees with one threshold per preset and prints offset_mv = (vth0 + vth1)/2
*    and hyst_mv = vth0 - vth1 (positive: the comparator leans to its last decision).
* 2. One transient of 6 decisions (expected Y in brackets), the small inputs 1 mV beyond the
*    thresholds of 1. (the same draw):
*      k0 -0.6 V (0), k1 vth0 + 1 mV (1), k2 vth1 - 1 mV (0), k3 +0.6 V (1), k4 -0.6 V (0),
*      k5 +0.6 V (1).
*    errors counts wrong decisions of the 6. Under mismatch a fixed +-1 mV input is no test:
*    the offset is larger (3 wrong decisions in each of two draws, R13). The old record's
*    +-100 uV memory cases after a +-0.6 V decision are what part 1's trials are, at every
*    vt down to 31 uV from the threshold.
* Prints: errors, t_decide_ns (worst P2 rise to Y or YB at 90 % for the 1 mV overdrives k1
* and k2), t_drv_ns (P2D to A at 90 %, k3), ab_overlap_ns (A and B both above vdd/2),
* yy_overlap_ns (Y and YB both high; 0 expected), iavdd_ua (AVDD average over 5 cycles),
* iavdd_p1_na (AVDD current late in a P2-low phase), kick_cm_mv and kick_diff_mv (largest
* kickback at the input pins behind 1 kohm and 1 pF; the differential one while P2 is
* high); benches/comp_post.py prints offset_mv, hyst_mv, vth0_mv, vth1_mv.
.param v0=-0.6 v1=0.001 v2=-0.001 v3=0.6 v4=-0.6 v5=0.6

VAVDD avdd 0 {vdd}
VAVSS avss 0 0

VP2  p2s  0 PULSE(0 {vdd} 200n 1n 1n 470n 976.5625n)
VP2D p2ds 0 PULSE(0 {vdd} 207n 1n 1n 470n 976.5625n)
RP2  p2s  p2  100
RP2D p2ds p2d 100

* input: v0..v5 for decisions k0..k5, each set 450 ns before its P2 rise; a trial of part 1
* is v0 = vpre, v1 = vt and stops after k1. One comparator for both parts: its thresholds
* are those of the draw that part 2 tests.
VINP sp 0 PWL(0 {1.2+v0/2} 726.5625n {1.2+v0/2} 731.5625n {1.2+v1/2}
+ 1703.1250n {1.2+v1/2} 1708.1250n {1.2+v2/2} 2679.6875n {1.2+v2/2} 2684.6875n {1.2+v3/2}
+ 3656.2500n {1.2+v3/2} 3661.2500n {1.2+v4/2} 4632.8125n {1.2+v4/2} 4637.8125n {1.2+v5/2})
VINN sn 0 PWL(0 {1.2-v0/2} 726.5625n {1.2-v0/2} 731.5625n {1.2-v1/2}
+ 1703.1250n {1.2-v1/2} 1708.1250n {1.2-v2/2} 2679.6875n {1.2-v2/2} 2684.6875n {1.2-v3/2}
+ 3656.2500n {1.2-v3/2} 3661.2500n {1.2-v4/2} 4632.8125n {1.2-v4/2} 4637.8125n {1.2-v5/2})
RINP sp inp 1k
RINN sn inn 1k
CINP inp 0 1p
CINN inn 0 1p

XDUT inp inn p2 p2d y yb a ab b bb avdd avss comp

CLA  a  0 0.2p
CLAB ab 0 0.2p
CLB  b  0 0.2p
CLBB bb 0 0.2p

* A and B both above vdd/2, and Y and YB both above vdd/2 (bench-side indicators,
* integrated below; the NOR latch passes through Y = YB = 0, never 1, when it flips)
BOV ov 0 V = u(v(a)-0.5*vdd)*u(v(b)-0.5*vdd)
BOY oy 0 V = u(v(y)-0.5*vdd)*u(v(yb)-0.5*vdd)

* defined latch start (Y = 0); every trial's first decision is a full-scale preset anyway
.ic v(y)=0 v(yb)={vdd}

* KLU as in every transient (kit-notes, "Speed"), and the breakpoint hints (2-13 ns after
* every P2 rise and half a period later; tck is P2's period, tedge its first rise); P2 and
* P2D are bench sources, so their own edges are breakpoints too
.options method=gear reltol=1e-4 vntol=1e-8 klu
.param tck=976.5625n tedge=200n
.include benches/hints.inc
.save v(inp) v(inn) v(sp) v(sn) v(p2) v(p2d) v(y) v(yb) v(a) v(ov) v(oy) v(kd) i(VAVDD)

* kickback at the pins, differential, while P2 is high (the inputs change only in P1)
BKD kd 0 V = (v(inp)-v(inn)-v(sp)+v(sn))*u(v(p2)-0.5*vdd)

.control
set num_threads=1
* every vector that lives across analyses is made here, in the const plot: a vector made
* after an analysis belongs to that analysis's plot and is gone after the next one
let vddv = @vavdd[dc]
let hv = 0.5 * vddv
let h9 = 0.9 * vddv
let th = vector(2)
let lo = 0
let hi = 0
let n = 0
let nh = 0
let vx = 0
let vp = 0
let yt = 0
let w1 = 0
let w2 = 0
* ---- part 1: the two thresholds, one short transient a trial ----
* The test decision is read 100 ns after the second P2 rise (1176.5625 ns); each trial's line
* in comp_trials.txt: preset, vt, v(y).
* vth0 (preset -0.6 V, Y = 0): bisection over [-128, +128] mV, 13 halvings (31 uV).
* vth1 (preset +0.6 V, Y = 1): first the bracket vth0 -/+ 0.5 mV, checked at both ends, then 5
* halvings (31 uV); if an end gives the other decision (hysteresis beyond 0.5 mV), the full
* bisection as for vth0.
shell rm -f comp_trials.txt
let vp = -0.6
let lo = -0.128
let hi = 0.128
let n = 0
while n < 13
  let vx = (lo + hi) / 2
  alterparam v0 = $&vp
  alterparam v1 = $&vx
  reset
  tran 1n 1280n 0 20n
  let yt = -1
  meas tran yt find v(y) at=1276.5625n > /dev/null
  echo "$&vp $&vx $&yt" >> comp_trials.txt
  if yt > hv
    let hi = vx
  else
    let lo = vx
  end
  let n = n + 1
end
let th[0] = (lo + hi) / 2
let vp = 0.6
let lo = th[0] - 5e-4
let hi = th[0] + 5e-4
let nh = 5
let vx = lo
alterparam v0 = $&vp
alterparam v1 = $&vx
reset
tran 1n 1280n 0 20n
let yt = -1
meas tran yt find v(y) at=1276.5625n > /dev/null
echo "$&vp $&vx $&yt" >> comp_trials.txt
if yt > hv
  let nh = 13
end
let vx = hi
alterparam v0 = $&vp
alterparam v1 = $&vx
reset
tran 1n 1280n 0 20n
let yt = -1
meas tran yt find v(y) at=1276.5625n > /dev/null
echo "$&vp $&vx $&yt" >> comp_trials.txt
if yt < hv
  let nh = 13
end
if nh > 5
  let lo = -0.128
  let hi = 0.128
end
let n = 0
while n < nh
  let vx = (lo + hi) / 2
  alterparam v0 = $&vp
  alterparam v1 = $&vx
  reset
  tran 1n 1280n 0 20n
  let yt = -1
  meas tran yt find v(y) at=1276.5625n > /dev/null
  echo "$&vp $&vx $&yt" >> comp_trials.txt
  if yt > hv
    let hi = vx
  else
    let lo = vx
  end
  let n = n + 1
end
let th[1] = (lo + hi) / 2
* ---- part 2: the 6-decision record, small inputs relative to the thresholds above ----
let w1 = th[0] + 1e-3
let w2 = th[1] - 1e-3
alterparam v0 = -0.6
alterparam v1 = $&w1
alterparam v2 = $&w2
alterparam v3 = 0.6
alterparam v4 = -0.6
alterparam v5 = 0.6
reset
tran 1n 5500n 0 20n
* decisions, read 400 ns after each P2 rise (expected Y: 0 1 0 1 0 1); a measure that
* fails leaves its -1 and counts as a wrong decision
let y0 = -1
let y1 = -1
let y2 = -1
let y3 = -1
let y4 = -1
let y5 = -1
meas tran y0 FIND v(y) AT=600n
meas tran y1 FIND v(y) AT=1576.5625n
meas tran y2 FIND v(y) AT=2553.125n
meas tran y3 FIND v(y) AT=3529.6875n
meas tran y4 FIND v(y) AT=4506.25n
meas tran y5 FIND v(y) AT=5482.8125n
* (gt and lt: a '>' in a let line is an output redirection)
let errors = (y0 gt hv) + (y1 lt hv) + (y2 gt hv) + (y3 lt hv) + (y4 gt hv) + (y5 lt hv)
let errors = errors + (y0 lt 0) + (y2 lt 0) + (y4 lt 0)
print errors
* 1 mV overdrives: P2 (at the pin) at vdd/2 to the rising output at 90 % (k1: Y, k2: YB);
* a failed measure leaves 1 s
let td1 = 1
let td2 = 1
meas tran td1 TRIG v(p2) VAL=$&hv RISE=2 TARG v(y) VAL=$&h9 RISE=1
meas tran td2 TRIG v(p2) VAL=$&hv RISE=3 TARG v(yb) VAL=$&h9 RISE=1 TD=2000n
let t_decide_ns = 1e9 * td1
if td2 > td1
  let t_decide_ns = 1e9 * td2
end
print t_decide_ns
* driver: P2D (pin) at vdd/2 to A at 90 % in k3 (+0.6 V, 0.2 pF load)
let tdrv = 1
meas tran tdrv TRIG v(p2d) VAL=$&hv RISE=4 TARG v(a) VAL=$&h9 RISE=1 TD=3000n
let t_drv_ns = 1e9 * tdrv
print t_drv_ns
* A and B both high; Y and YB both high (integrals of the indicators)
let tov = 1
let toy = 1
meas tran tov INTEG v(ov) FROM=0 TO=5500n
meas tran toy INTEG v(oy) FROM=0 TO=5500n
let ab_overlap_ns = 1e9 * tov
let yy_overlap_ns = 1e9 * toy
print ab_overlap_ns yy_overlap_ns
* kickback: common mode over the record; differential while P2 is high
let kcm = 0.5 * (v(inp) + v(inn)) - 1.2
let kick_cm_mv = -1e3 * vecmin(kcm)
let kdd = abs(v(kd))
let kick_diff_mv = 1e3 * vecmax(kdd)
print kick_cm_mv kick_diff_mv
* AVDD current: average over 5 cycles, and late in a P2-low phase
let iavg = 1
let ip1 = 1
meas tran iavg AVG i(VAVDD) FROM=200n TO=5082.8125n
meas tran ip1 AVG i(VAVDD) FROM=1000n TO=1150n
let iavdd_ua = -1e6 * iavg
let iavdd_p1_na = -1e9 * ip1
print iavdd_ua iavdd_p1_na
.endc
.end
