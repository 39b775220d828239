# TIA and OTA notes

Each path's TIA (`circuits/tia.spice`) is one fully differential OTA (`circuits/ota.spice`) with
R_f and C_f from each output back to its summing node, a 1 pF MIM filter capacitor on each summing
node, and a servo that holds the summing-node common mode at vsum by driving the gates of the two
PMOS bleeders in the mixer core. The TIA is inverting, and current sunk out of sum_p raises if_p.

The OTA has an NMOS input pair, PMOS first-stage loads and an NMOS common-source second stage. We
chose an NMOS second stage because sky130's pfet_01v8 has a threshold near 1 V. With a PMOS second
stage the first-stage outputs would sit near 0.45 V at ss_cold and leave the input pair almost no
drain headroom. The NMOS stage also sinks the 50 uA that each R_f carries. The output CMFB senses
the output common mode with two 25 kohm resistors and steers 10 uA of each 50 uA first-stage load.
The other 40 uA is fixed, which keeps the CM loop slower than the differential one.

The servo has two stages. Its output is a PMOS common-source stage against a 100 uA NMOS sink,
which reaches from about 0.1 V (bleeders at full current at ss_cold) to 1.5 V (bleeders off). The
first stage is an NMOS pair with 10 kohm of degeneration and a 60 uA tail, Miller compensated with
5 pF, so it slews at about 12 V/us and crosses over near 2.5 MHz, below the summing-node pole
(R_f with C_s + C_f, about 15 MHz). An earlier servo with an NMOS output stage and a 3.7 uA first
stage slewed at 1 V/us and could not turn the bleeders off, and the summing nodes ran to a rail at
power-up (see the design notes).

Clamps keep the summing nodes inside the OTA's input range while the servo catches up at power-up.
The NMOS clamps copy a 1 uA replica diode whose source sits on vocm, so they conduct only when a
summing node falls to about vocm. The PMOS clamps (gate at 0.35 vdd) catch the upward run when the
bleeders come up before the mixer current.

## Sizes

| Device | Size | Why |
|---|---|---|
| OTA input pair (xm1, xm2) | nfet W=24 L=1, 50 uA each | 24 um2 for offset |
| OTA tail (xm5) | nfet W=50 L=1, 100 uA | 10x the vbn diode |
| First-stage loads | pfet W=18 L=1 (40 uA, fixed) and W=4 L=0.5 (10 uA, CMFB) | CMFB range 40 to 60 uA |
| Second stage (xm6, xm7) | nfet W=40 L=0.5, 182 uA | output pole, sinks R_f current |
| Second-stage loads (xm8, xm9) | pfet W=60 L=1, 130 uA | 15x the PMOS bias diode |
| Miller network | R_z 1.5 kohm (w=1 l=3.44), C_c 0.5 pF | |
| CMFB | sense 25 kohm each, pair nfet W=20 L=0.5, 20 uA tail | wide pair for tail headroom at ss_cold |
| R_f | res_high_po w=2 l=23.4, 3.99 kohm at tt | |
| C_f, C_s | MIM 22.2 x 22.2 um, 1.0 pF | RC pole 39.9 MHz at tt, 30.4 MHz at ss_hot |
| Servo | averaging 50 kohm each, pair nfet W=4 L=2 with 10 kohm degeneration, 60 uA tail, output pfet W=24 L=0.5 against a 100 uA sink, Miller 1.5 kohm and 5 pF | slew 12 V/us |
| Clamps | nfet 10/0.15 from a 1/0.15 replica on vocm, pfet 20/0.15 with gate at 0.35 vdd | off at vsum |

### Bleeders for the mixer core

The servo range and its phase margin assume these bleeders. They sit in `circuits/mixer_core.spice`,
and a copy of them stands in `mixer_standin` of `benches/tia.sp`.

| Part | Size |
|---|---|
| PMOS | pfet_01v8 W=400 L=0.5 nf=40, gate on vbp, drain on the summing node |
| Source degeneration | res_high_po w=20 l=16.5 (about 290 ohm) to vdd |

Their current mismatch is sigma(dI) = 1.36 uA at 0.61 mA, from 75 pairs at tt_mm (seeds 1 to 3,
25 pairs a run) with the gates at a fixed 0.47 V and the drains at 1.1 V. At ss_cold with
0.73 mA each, the bleeders keep 0.29 V of Vds above Vdsat. Each bleeder puts about 1.0 pF of
gate capacitance on vbp, and the servo compensation counts on it.

## Figures

The sign-off figures of the tia bench (`signoff sim signoff/woomix.toml tia --corner CORNER`, or the
whole `signoff run`) are in the README's results table. The first pm_cm_deg line is the output CMFB
loop, the second the summing-node servo. The bench now also holds the real bias block, the DAC (whose
span it prints) and a comparator as the load on the outputs.

The rest was run with plain ngspice in a scratch folder, on copies of the tia deck with the
models loaded as sign-off loads them for the corner (ss and ff sections with the res and cap
parameter files swapped), and is not in any committed bench:

- Every device is saturated at ss_cold and ff_hot (`op`, then `show m : id vds vdsat`), with the
  mixer sinks at 0, 0.55 and 0.64 to 0.69 mA. The smallest Vds - Vdsat is 47 mV on the CMFB tail
  (xm14) at ss_cold, 64 mV on the servo output device at ss_cold and full current, and 74 mV on
  the servo pair at ff_hot.
- Over the same currents the servo holds the summing nodes within 2.5 mV (ss_cold) and 4.3 mV
  (ff_hot) of vsum, with vbp between 0.17 and 1.05 V.
- With the mixer sinks at 0 and at 0.64 to 0.69 mA, the lowest loop margin over the four corners
  is 58.9 degrees (CMFB at ff_hot with no mixer current).
- The output common mode stays within 22 mV of vocm over the corners. The error comes from the
  CMFB pair's imbalance with the fixed load share.
- In 30 seeds at tt_mm, with ideal 0.55 mA sinks in place of the stand-in's NMOS, the differential
  IF offset has a sigma of 5.6 mV (OTA, R_f and bleeders). With the stand-in's NMOS sinks it is
  23 mV, and the difference is the stand-in transconductor's share, not the TIA's.
- After a 1 us supply ramp with 0.55 mA of mixer current, the summing-node common mode is within
  1 mV of its final value by 2.2 us at ss_cold and by 2 us at tt.

## How the loops are broken

Each loop is measured by Middlebrook's double injection: one ac run with a voltage injection and
one with a current injection, combined in the control section. The differential loop is broken
at the OTA outputs by the zero-volt sources vbreak_p and vbreak_n inside tia. The servo loop is
broken in the testbench between the TIA's vbp and the bleeder gates. The CMFB loop closes inside
ota, where no source may sit, so we inject the voltage as its Norton equivalent: a current J across
each sense resistor equals a voltage J*R in series with it. The deck reads R from the 1 kHz point
of the same run. On a scratch copy of ota with real zero-volt sources in series with the sense
resistors, both methods gave the same crossover (88.7 MHz) and margin (38.2 degrees) on an
earlier sizing.

Each figure is a `meas` that the deck prints directly, so a measure that finds no crossing is
reported as failed by sign-off rather than leaving an old value. Phase margin uses the principal
phase at the crossover. With no mixer current, the circuit with the CMFB opened has
right-half-plane poles between 100 kHz and 1 MHz, and the CMFB loop gain leads in phase by about
250 degrees below its crossover. We take the cause to be the servo, which then has nothing
holding the output common mode. The principal phase still gives the margin at the crossover, and
closed-loop transients with differential and common-mode current steps at ss_cold and ff_hot,
with no mixer current, settle with at most 2.2% overshoot.

## Planted fault

`tests/faults/tia_nulling_resistor.patch` draws the OTA's Miller nulling resistors ten times too
long (11.6 kohm instead of 1.5 kohm). Run on a copy of the repository after `patch -p1`:

| Corner | pm_dm_deg clean | pm_dm_deg with the patch |
|---|---|---|
| tt | 78.6 | 17.7 |
| ss_hot | 81.1 | 17.8 |
| ss_cold | 86.4 | 12.7 |
| ff_hot | 71.6 | 24.3 |

## Open problems

- The CMFB margin relies on the Norton injection described above, not on a zero-volt source.
- The tia bench still uses `mixer_standin` (an NMOS sink of 0.55 mA with 150 fF on each summing
  node, and copies of the core's bleeders) because `.ac` cannot run with the LO switching. The
  real core's time-varying output impedance is only seen in the transient benches.
- Only 30 mismatch seeds were run for the offset, in scratch, not by sign-off.
