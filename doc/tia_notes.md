# TIA and OTA notes

Each path's TIA (`circuits/tia.spice`) is one fully differential OTA (`circuits/ota.spice`) with
R_f and C_f from each output back to its summing node, a 1 pF MIM filter capacitor on each summing
node, and a servo that holds the summing-node common mode at vsum by driving the gates of the two
PMOS bleeders in the mixer core. The TIA is inverting, and current sunk out of sum_p raises if_p.

R_f is about 2.5 kohm (res_high_po w=2 l=14.6) and C_f 1.6 pF, so the feedback pole stays near
40 MHz at tt. With the resized core (G_c about 2.0 mS at tt) that gives about 21 dB of whole-circuit
gain. We dropped R_f from 4 kohm because the residual-offset budget carries three sigma of the IF
noise at the comparator, and that term grows with R_f. The DAC span at the IF is a resistor ratio,
because R_ref in the bias block is 15 segments of exactly the R_f unit. Any change of R_f must be
made in both places.

The OTA has an NMOS input pair, PMOS first-stage loads and an NMOS common-source second stage. We
chose an NMOS second stage because sky130's pfet_01v8 has a threshold near 1 V. With a PMOS second
stage the first-stage outputs would sit near 0.45 V at ss_cold and leave the input pair almost no
drain headroom. The NMOS stage also sinks the DC current of R_f, (vsum - vocm)/R_f or about 80 uA
at tt. Each first-stage load is 30 uA fixed and 20 uA steered by the output CMFB, which senses the
output common mode with two 25 kohm resistors.

## Summing-node servo

The servo sets the bleeder current to the branch current of the mixer plus the R_f and DAC
currents, about 0.57 to 0.67 mA a bleeder with the LO running. It is built in two parts, so that
the front end settles before the SAR search starts.

The preset is a 1/10 replica of one bleeder and its degeneration (pfet 60/0.5 over res_high_po
w=3 l=16.5) fed from a 90 uA NMOS sink on vbn. It sets vbp within nanoseconds of the supply ramp
for about 0.9 mA a bleeder. At tt and ff_hot the whole circuit needs more bleeder current than
the tia bench's stand-in, and with an 80 uA sink the I path at ff_hot needed more than the full
preset.

The trim is a PMOS (xmo, 48/0.5 over about 4 kohm) that pushes current into vbp and so takes current
away from the preset. It is driven by a degenerated NMOS pair (32/1, 5 kohm each side, about 55 uA
tail, 32/1 PMOS mirror) that compares the average of the summing nodes with vsum. A 4 pF capacitor
from the pair's output (first) to von integrates. There are two inversions, so vbp rises with the
summing-node common mode.

The integrator was 6 pF until the startup bench began to hold the end of each record still. In a
scratch copy of the startup deck with 6 pF, the servo's last approach after a late LO start at
ff_hot had a time constant near 35 ns, and the summing nodes still moved 3 mV in 100 ns between 175
and 275 ns after the LO start. With 4 pF they settle within 75 ns there. The servo margin in the tia
bench fell from 59 to 80 degrees to 53 to 68 degrees. A 3 pF integrator gave about 41 degrees at
tt, and halving the trim's degeneration raised the crossover but made the start-up dip deeper, so
neither was kept.

von is the gate voltage of xmo at 10 uA, so the integrator starts near the trim's turn-on point. It
comes from five copies of xmo and its resistor at 50 uA. von has to hold still while the first stage
drives the integrator, and a diode-connected copy can only be pulled down by its sink. A single copy
at 5 uA let a rising first lift von with it, the integrator lost its capacitance, and the servo rang
at about 24 MHz for hundreds of ns in the whole circuit (see the design notes). With the 50 uA sink
von rises by at most 0.19 V while the first stage slews after a late LO start.

Clamps keep the summing nodes inside the OTA's input range while the servo catches up at power-up.
The NMOS clamps copy a 1 uA replica diode whose source sits on vocm, so they conduct only when a
summing node falls to about vocm. They are 20/0.15, twice the earlier size, because a lower R_f
makes a railed-low OTA output pull more current out of the summing node (see the failures below).
The PMOS clamps (gate at 0.35 vdd) catch the upward run when the bleeders come up before the mixer
current. The replica's 400 kohm resistor leaves it only about 0.1 uA at ss_cold, where vcn sits within
50 mV of vdd, so at 1.7 V the NMOS clamps let a falling summing node go down to about 0.6 V.

With the LO idle the branch current is a few uA, and the trim would have to take the whole preset to
hold the summing nodes at vsum. It runs to its end instead (42 uA at ss_cold, 61 uA at ss_hot) and
the summing nodes rest on the PMOS clamps. When the LO then starts, the bleeders are short of the
branch current until the integrator has come back, and the common mode of the summing nodes
(averaged over the LO period) dips to 0.50 V at ss_hot, 0.53 V at tt, 0.58 V at ff_hot and 0.64 V
at ss_cold. At tt, ss_hot and ss_cold the IF common mode falls below 0.5 V for 26 to 46 ns, and at
ff_hot it stays above 0.6 V.

At power-up the preset comes up with vbn, before the mixer's branch current, so the summing nodes
first run up to the PMOS clamps. The servo's pair then has little drive left on first, because the
average of the summing nodes sits near 1.5 V, and the trim needs 50 to 60 ns to take the excess. That
episode and the dip after it are most of the 130 to 210 ns that the summing nodes take to settle.

## Sizes

| Device | Size | Why |
|---|---|---|
| OTA input pair (xm1, xm2) | nfet W=24 L=1, 50 uA each | 24 um2 for offset |
| OTA tail (xm5) | nfet W=50 L=1, 100 uA | 10x the vbn diode |
| First-stage loads | pfet W=13.5 L=1 (30 uA, fixed) and W=8 L=0.5 (20 uA, CMFB) | CMFB range 30 to 70 uA |
| Second stage (xm6, xm7) | nfet W=40 L=0.5, about 210 uA | output pole, sinks the R_f current |
| Second-stage loads (xm8, xm9) | pfet W=60 L=1, 130 uA | 15x the PMOS bias diode |
| Miller network | R_z 1.5 kohm (w=1 l=3.44), C_c 0.5 pF | |
| CMFB | sense 25 kohm each, pair nfet W=20 L=0.5, 20 uA tail | wide pair for tail headroom at ss_cold |
| R_f | res_high_po w=2 l=14.6, about 2.5 kohm at tt | gain and offset budget |
| C_f | MIM 28 x 28 um, 1.6 pF | RC pole near 40 MHz at tt |
| C_s | MIM 22.2 x 22.2 um, 1.0 pF | summing-node filter |
| Servo first stage | averaging 50 kohm each, pair nfet W=32 L=1 with 5 kohm degeneration (w=1 l=15), mirror pfet W=32 L=1, tail nfet W=5 L=1 m=6 (about 55 uA) | tail and pair saturated at every corner |
| Preset | replica pfet W=60 L=0.5 over res w=3 l=16.5, sink nfet W=9 L=1 m=5 (90 uA) | 1/10 of a bleeder |
| Trim | pfet W=48 L=0.5 over res w=1 l=12, 4 pF integrator (MIM 44.7 x 44.7 um) | range at ss_cold with the 90 uA preset |
| Start point (von) | five copies of the trim at 50 uA (sink nfet W=5 L=1 m=5) | sink near the tail current |
| Clamps | nfet 20/0.15 from a 1/0.15 replica on vocm, pfet 20/0.15 with gate at 0.35 vdd | off at vsum |

### Bleeders for the mixer core

The servo range and its phase margin assume these bleeders. They sit in `circuits/mixer_core.spice`,
and a copy of them stands in `mixer_standin` of `benches/tia.sp`.

| Part | Size |
|---|---|
| PMOS | pfet_01v8 W=600 L=0.5 nf=60, gate on vbp, drain on the summing node |
| Source degeneration | res_high_po w=30 l=16.5 (about 190 ohm) to vdd |

The earlier 400/0.5 bleeders with 290 ohm needed vbp near 0.12 V at ss_cold, which left the
preset sink no headroom. The wider device and smaller resistor hold vbp at about 0.31 V there.
Their current mismatch has not been simulated at this size. Scaling the 75-pair figure of the
400/0.5 device (1.36 uA at 0.61 mA) by the gate area and the higher effective transconductance
gives about 1.7 uA.

## Figures

The tia, startup and system figures below come from `signoff sim signoff/woomix.toml BENCH --corner
CORNER --samples 0 -j 1`. The tia and startup rows are on the sizes above with the bias block's own
TIA bias diode. The system row at tt is on the 6 pF integrator, before that diode. The compression
rows and the system rows at ss_hot, ss_cold and ff_hot come from the same command on the earlier
servo (80 uA preset, 24/0.5 trim, 4/2 pair with 10 kohm, 5 pF integrator) and have not been repeated.

| Bench | Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tia | bw_mhz | 44.1 | 32.9 | 34.2 | 48.4 |
| tia | pm_dm_deg | 78.1 | 80.3 | 85.0 | 80.1 |
| tia | pm_cm_deg, CMFB | 58.6 | 61.4 | 62.4 | 56.7 |
| tia | pm_cm_deg, servo | 52.7 | 56.9 | 54.4 | 68.2 |
| tia | dac_span_mv | 72.8 | 68.6 | 68.0 | 76.9 |
| tia | TIA supply current (uA) | 584 | 583 | 540 | 617 |
| startup | settle_ns | 148.3 | 176.5 | 211.2 | 130.9 |
| startup | if_settle_ns | 102.2 | 121.5 | 124.7 | 69.2 |
| startup | end_drift_mv | 0.09 | 0.96 | 1.69 | 0.03 |
| compression | gain_db (earlier servo) | 20.5 | 17.1 | 21.8 | 17.9 |
| compression | gain_change_db (earlier servo) | 0.13 | 0.17 | 0.24 | 0.05 |
| system | gain_db | 20.8 | 17.3 (earlier) | 22.0 (earlier) | 18.1 (earlier) |
| system | residual_mv | 1.60 | 0.70 (earlier) | 1.63 (earlier) | 1.27 (earlier) |
| system | first_cycle_drift_mv | 0.017 | 0.058 (earlier) | 0.059 (earlier) | 0.009 (earlier) |

At tt the system bench also gives before_mv 7.28, phase_error_deg 4.30 and power_mw 11.36. On the
earlier servo the residual at tt was 1.40 mV.

The servo's operating points below come from scratch copies of the decks that these runs wrote. The
tia columns are the `op` of the tia deck with the stand-in's reference at 52 uA, and the whole-circuit
columns are the end of the startup deck's late-LO record, with the servo's inner nodes saved. Trim
currents are read from the drop across xrmo at the corner's nominal sheet resistance. They were taken
before the bias block gave the TIAs their own bias diode, which moves vbn by -4 mV (ss_cold) to
+1.4 mV (ff_hot) and the preset with it, and have not been repeated.

| Corner | vbp, tia (V) | Trim, tia (uA) | Trim, whole circuit I / Q (uA) | Trim, idle LO (uA) | Summing nodes, idle LO (V) |
|---|---|---|---|---|---|
| tt | 0.555 | 29 | 17 / 24 | 67 | 1.45 |
| ss_hot | 0.514 | 31 | 40 / 42 | 61 | 1.45 |
| ss_cold | 0.310 | 26 | 29 / 33 | 42 | 1.59 |
| ff_hot | 0.783 | 28 | 9 / 17 | 90 | 1.21 |

The whole circuit needs 5 to 19 uA less trim than the stand-in at tt and ff_hot, and 3 to 11 uA more
at ss_hot and ss_cold. The servo regulates the summing-node common mode within 7 mV of vsum at every
corner of the late-LO record. The least margin is on the Q path at ss_cold, where first sits 76 mV
above the source of xms2, so the pair device is close to triode and the error is the 6.6 mV there.
In the tia op the tail (xms5) carries 53 to 58 uA, and its smallest margin is at ss_cold, 0.125 V of
Vds against a Vdsat of 0.096 V. The mirror-side pair device (xms1) has 0.166 V against 0.075 V
there, and the preset sink carries 94 uA. The OTA operating points (every device saturated, the
smallest margin on the CMFB tail xm14 at ss_cold) were read on the earlier servo and have not been
repeated.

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
phase at the crossover.

The testbench stands in for the mixer core with an NMOS sink of about 0.57 mA and 150 fF on each
summing node, plus copies of the bleeders, because `.ac` cannot run with the LO switching. The
real core's time-varying output impedance is only seen in the transient benches.

## Planted fault

`tests/faults/tia_nulling_resistor.patch` draws the OTA's Miller nulling resistors ten times too
long (11.6 kohm instead of 1.5 kohm). These figures come from a copy of the repository after
`patch -p1` with R_f at 4 kohm, and have not been repeated at 2.5 kohm.

| Corner | pm_dm_deg clean | pm_dm_deg with the patch |
|---|---|---|
| tt | 78.6 | 17.7 |
| ss_hot | 81.1 | 17.8 |
| ss_cold | 86.4 | 12.7 |
| ff_hot | 71.6 | 24.3 |

## Design failures

**Bleeders short of the branch current.** The 60 uA preset allowed at most 0.6 mA a bleeder, but
the resized core needs 0.63 to 0.67 mA once the R_f and DAC currents are added. On the merged design
the compression bench at ss_cold gave -28.6 dB of gain and 14.6 dB of gain change, with the servo out
of range and the IF at a rail. The preset sink became 80 uA, for about 0.8 mA a bleeder, and is
90 uA since the start-up work in the design notes.

**OTA latched low at ss_cold.** The first run with R_f at 2.5 kohm, the 80 uA preset, 600/0.5
bleeders, the trim over res w=1 l=20 and 10/0.15 NMOS clamps met every tia figure at tt and ss_hot,
but at ss_cold (tia bench) the operating point had the summing nodes at 0.76 V and the IF at 21 mV.
The loop measures found no crossing, and the bench read 10.9 MHz and 19.4 mV of span. With the output
railed low, each R_f draws about 0.26 mA out of its summing node, and the bleeders at full preset
(0.82 mA) plus 46 uA of clamp current could not lift it back into the OTA's input range. The NMOS
clamps are now 20/0.15, which gives the normal operating point at every corner.

**Trim out of range.** In the same scratch operating points the trim over l=20 reached only 26 to
29 uA at ss_cold. A 100 uA preset then left the summing nodes at 1.2 V, and the stand-in's reference
at 40 uA in place of 52 uA left them at 1.1 V, both out of regulation. The trim resistor is now w=1 l=12, which gave
45 uA at ss_cold with the earlier first stage.

## Open problems

- The PMOS clamps conduct 15 uA at vsum at ff_hot with the LO running (0.1 uA at tt).
- The bleeders' mismatch and their share of the output noise have not been simulated at 600/0.5.
- The preset is a fixed sink on vbn. Routing vbrf into the TIA, so that the preset copies the
  transconductor's current over corners, would need a new tia port. The whole circuit's trim spans
  9 to 42 uA over the corners, so the trim range and its windup with an idle LO pull against each
  other: the Q path at ss_cold has 76 mV of first above xms2's source, and a late LO start still
  drops the IF common mode below 0.5 V for up to 46 ns.
- The summing nodes run up to the PMOS clamps at power-up, and the servo's recovery from there is
  what keeps the startup records at 400 to 600 ns. At ss_cold the summing nodes still move 1.7 mV in
  the last 100 ns of the late-LO record, against the bench's limit of 2 mV.
- The NMOS clamps' replica gets about 0.1 uA at ss_cold through its resistor, so at 1.7 V the clamps
  cannot hold a summing node near vocm.
- Compression, noise and the system bench at ss_hot, ss_cold and ff_hot have not been run on the
  present servo sizes, nor has any mismatch run.
