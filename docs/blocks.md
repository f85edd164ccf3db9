# anchorzero-modulator: blocks, ports and levels

One hand-written subcircuit a file in `ip/NAME.sp`, named as the file. This page fixes the
ports and the meaning of every signal between blocks; the loop, timing and budgets are those
of the architecture (sections 1 to 5).

## Supplies and levels

| net | level | notes |
|---|---|---|
| AVDD, AVSS | 3.0-3.6 V, 0 V | every analog block; sg13_hv MOS only; NMOS bulks on AVSS, PMOS bulks on AVDD unless a comment says otherwise |
| DVDD, DVSS | 1.08-1.32 V, 0 V | logic side of `lsup`, output side of `lsdn`; sg13_lv MOS only there |
| VREF | 1.2 V from the bench reference | DAC high level, CMFB output level VCMO, source of `refgen` |
| VCM | 0.6 V | input common mode, integrator top plates, OTA input CM |
| VCMO | 1.2 V (= VREF) | integrator output CM |

Switched analog nodes between 0 and 1.2 V use NMOS switches gated at AVDD; integrator
outputs use transmission gates. Every MOS carries as, ad, ps, pd (z = 0.34 um of diffusion
each side: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u) for a single finger). No m= on a
subcircuit of the project; repeat the instance.

## Clock phases (AVDD level, from `clkgen`)

CK high is P2 (the comparator's phase), CK low is P1. P1 and P2 never overlap; P1D and P2D
are delayed copies: each rises after its phase rises and falls after it falls, so top-plate
switches (P1, P2) open before bottom-plate switches (P1D, P2D). Each phase has its
complement (P1B, P1DB, P2B, P2DB) for transmission gates.

## Ports

| block | ports (in order) | meaning |
|---|---|---|
| `lsup` | IN OUT OUTB AVDD AVSS DVDD DVSS | IN at DVDD level; OUT = IN, OUTB = not IN, at AVDD level; no static current |
| `lsdn` | IN OUT AVSS DVDD DVSS | IN at AVDD level; OUT = IN at DVDD level; OUT reads 0 while AVDD is absent |
| `clkgen` | CK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS | CK at AVDD level (from `lsup`) |
| `bias` | VREF IB1 IB2 RDY AVDD AVSS | constant-gm with start-up; IB1 and IB2 each sink 2.5 uA (tt) from the OTA's diode-connected PMOS; RDY (AVDD level) high only while the bias current flows, AVDD is above its working level and VREF is present |
| `refgen` | VREF VCM TH TL AVSS | VCM = VREF/2, TH = VCM + VREF/28, TL = VCM - VREF/28 (trim taps), MIM decoupled |
| `ota1`, `ota2` | INP INN OUTP OUTN CMC VBCM IB AVDD AVSS | OUTP - OUTN = +A (INP - INN); raising CMC lowers the output CM; VBCM is the CMC level at which the output CM is nominal (a replica); IB is the reference current pin (the bias block sinks 2.5 uA from it) |
| `cmfb` | OUTP OUTN VCMO VBCM CMC PA PAB PB PBB RST AVDD AVSS | switched-capacitor CMFB: sensing caps stay between each output and CMC; refresh caps sample VCMO - VBCM in PA and sit beside the sensing caps in PB; CMC = VBCM + (Vout_cm - VCMO) in steady state; RST ties CMC to VBCM |
| `comp` | INP INN P2 P2D Y YB A AB B BB AVDD AVSS | dynamic regenerative comparator, reset while P2 is low, regenerating at P2's rise; an SR latch holds Y (1 when INP > INN at P2's rise) until the next decision; A = Y and P2D, B = YB and P2D, never both high; AB, BB their complements |
| `trimdac` | TOPP TOPN VCM TH TL P1D P2D T0..T5 T0B..T5B AVSS | 6-bit bipolar binary array beside Cs1; TOPP/TOPN are Cs1's top-plate nodes |
| `int1` | UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB T0..T5 T0B..T5B IB OUTP OUTN AVDD AVSS | first integrator: OTA1, CMFB, switches, Cs1, Ci1, trim |
| `int2` | V1P V1N UP UN VREF VCM P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB IB OUTP OUTN AVDD AVSS | second integrator: Cs2, Cff, Ci2, OTA2, CMFB |
| `modulator` | AVDD AVSS DVDD DVSS VREF INP INN CLK RSTI CAL TRIM0..TRIM5 BS RDY | the top |
