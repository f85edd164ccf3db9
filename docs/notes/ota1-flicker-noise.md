# ota1: flicker noise about 15 times the plan's figure

Seen (design review R10; `benches/ota1_noise.sp`, .noise estimate, bias from the bias block,
schematic): OTA1's input-referred noise over 10 Hz - 2 kHz was 12.6 uV rms at tt and 15.1 uV
at ss_hot at its own input (166 and 199 nV/rtHz at 1 kHz), 17.1 and 20.5 uV at the
modulator's input after (Cs1 + Ctrim)/Cs1 = 1.36, against a dynamic-range budget of about
15 uV in all. The NMOS sinks gave 66 % of it, the input pair 21 %, the folded PMOS sources
12 % (the bench's post script, per device group).
Cause: the current sources were sized for headroom and output resistance at L = 2u. In
strong inversion a current source's flicker current noise goes as I/L^2 whatever its width,
and it reaches the input divided by the pair's gm, so 2u-long sinks carrying twice the
pair's current dominated; the pair itself (100u/1u) came next once they were fixed.
Fix (ip/ota1.sp): the VBCM sinks 70u/6u carrying 7/8 of the sink current, the CMC sinks
5.4u/4u carrying 1/8 (from two halves of 20u/2u), VBCM's diode and its mirror 7.2u/6u,
folded sources 110u/6u (from 33.6u/2u; 67.2u carried only 8.5 uA against the 2u-long
reference diode), input pair 300u/1u (from 100u/1u), output capacitors 0.5 pF (from 0.1 pF).
Noise at OTA1's input 4.33 uV at tt, 5.25 uV at ss_hot.
Two steps on the way that failed:
- Sinks 40u/6u in two equal halves: the CMC halves put six times the old gate area on the
  CMFB's node, which the cmfb feeds by charge (2 x 40 fF sensing, 2 x 30 fF refresh). After
  int1_step's reset the output CM was still at 2.2-2.4 V at the step and settling missed
  400 ns at ss_cold (465 ns) and ss_hot (443 ns) (scratch runs of signoff's int1_step deck
  with this ota1). With 1/8 of the current on a 5.4u/4u CMC device the CM was at 1.25-1.30 V
  and settling 187-247 ns.
- The larger pair and sinks lowered the fold-node pole: with 0.1 pF at the outputs the hold
  phase's margin was 65.6 deg at tt; 0.5 pF gives 72 deg and narrows the integrating phase's
  crossover (about 11.6 MHz), which also lowers the OTA's sampled thermal noise.
Not chosen: 60u-wide sinks (W/L 10; more fold-node capacitance for the same noise), a
2u-long pair (moderate inversion, higher white floor), 400u/1u inputs (0.3 uV less for
another 0.24 pF on the summing node).
