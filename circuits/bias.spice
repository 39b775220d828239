* woomix bias: reference mirrors, common-mode dividers, DAC unit-current reference

.subckt bias ibias vbrf vbpair vbn vbdac vocm vsum vdd vss

* reference diode
xmn0 ibias vbnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* OTA tails copy this device, so it stays one finger of 5/1
rwvbn ibias vbnr 1
* estimated wire resistance of the gate strap
cwibias ibias vss 20f

* TIA bias diode, eight fingers of the reference diode at 80 uA from the vbrf branch
* The TIAs hang about 3 pF of mirror gates on vbn. The 10 uA reference diode alone took 120 to
* 150 ns to charge them after the reference current arrived, and everything else waited for it.
* The PMOS copy sees less Vsd than prf, so vbn sits up to 4 mV below vbnr (ss_cold).
xmpn vbn prf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 m=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* estimated wire load (vbn runs to both TIAs)
cwvbn vbn vss 30f
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS reference, 10 uA
xmn1 vbp vbnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide PMOS keeps Vsd(sat) near 0.2 V at 1.7 V
cwvbp vbp vss 10f
* estimated wire load

* transconductor gate bias, replica at the density of the 80/0.5 transconductors
* 200 uA so that vbrf charges the balun's RF ground within the reset time. The branch has
* its own small PMOS diode, because twenty copies of the 20/1 reference would load vbp
* with 3.6 pF and hold vbrf near ground for 300 ns after power-up.
xmnrf prf vbnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmprf prf prf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmp1 vbrf prf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 m=5 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmrf vbrf vbrf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcvbrf vbrf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwprf prf vss 5f
* estimated wire load
cwvbrf vbrf vss 30f
* estimated wire load

* pair-gate replica bias at the pair's crossing density
* The pair turns off at the LO crossing when its gates sit at this diode's Vgs, so x
* falls to the transconductor's source there. It tracks the pair's Vt over corners.
* 80 uA from the vbrf branch's diode settles vbpair and the eight gate networks within
* about 40 ns of the LO starting.
xmp2 vbpair prf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 m=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmpair vbpair vbpair vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 m=4 ad=11.6 as=13.9 pd=90 ps=108
xcvbpair vbpair vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwvbpair vbpair vss 30f
* estimated wire load

* common-mode divider
* One string of 18 equal segments gives vsum = 11/18, vocm = 9/18 and the servo
* reference vfrac = 3/18 of vdd (vocm/3). It is 30 kohm in all (60 uA at 1.8 V)
* so that vocm and vsum follow the supply within about 10 ns.
xrd1 vdd nd1 vss sky130_fd_pr__res_high_po w=1 l=4
xrd2 nd1 nd2 vss sky130_fd_pr__res_high_po w=1 l=4
xrd3 nd2 nd3 vss sky130_fd_pr__res_high_po w=1 l=4
xrd4 nd3 nd4 vss sky130_fd_pr__res_high_po w=1 l=4
xrd5 nd4 nd5 vss sky130_fd_pr__res_high_po w=1 l=4
xrd6 nd5 nd6 vss sky130_fd_pr__res_high_po w=1 l=4
xrd7 nd6 vsum vss sky130_fd_pr__res_high_po w=1 l=4
xrd8 vsum nd8 vss sky130_fd_pr__res_high_po w=1 l=4
xrd9 nd8 vocm vss sky130_fd_pr__res_high_po w=1 l=4
xrd10 vocm nd10 vss sky130_fd_pr__res_high_po w=1 l=4
xrd11 nd10 nd11 vss sky130_fd_pr__res_high_po w=1 l=4
xrd12 nd11 nd12 vss sky130_fd_pr__res_high_po w=1 l=4
xrd13 nd12 nd13 vss sky130_fd_pr__res_high_po w=1 l=4
xrd14 nd13 nd14 vss sky130_fd_pr__res_high_po w=1 l=4
xrd15 nd14 vfrac vss sky130_fd_pr__res_high_po w=1 l=4
xrd16 vfrac nd16 vss sky130_fd_pr__res_high_po w=1 l=4
xrd17 nd16 nd17 vss sky130_fd_pr__res_high_po w=1 l=4
xrd18 nd17 vss vss sky130_fd_pr__res_high_po w=1 l=4

* divider decoupling
xcvsum vsum vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvocm vocm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwvsum vsum vss 40f
* estimated wire load (vsum and vocm run to both TIAs and the comparators' neighbours)
cwvocm vocm vss 40f
cwvfrac vfrac vss 5f
* estimated wire load

* servo tail, 2.4 uA
xmp3 ntail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo pair: vfrac on the diode side, R_ref top on the output side
xmsa nsa vfrac ntail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb vgref nref_gate ntail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um2 each keeps the servo offset near 2 mV against 0.3 V across R_ref
xmsc nsa nsa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd vgref nsa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwsrv1 ntail vss 5f
* estimated wire load
cwsrv2 nsa vss 5f
cwsrv3 vgref vss 5f

* servo compensation (dominant pole)
xccomp vgref vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3

* servo start-up
* The 2.4 uA tail slews vgref at only 4 V/us. While no reference current flows, nmir
* sits near vdd and xmst pulls vgref up. In operation nmir is within 0.1 V of vgref
* (at ff_hot) or below it, so xmst is off.
xmst vdd nmir vgref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference start-up kick
* At 1.7 V the diode xmpd holds nmir only one |Vtp| below vdd with no current, so xmst cannot
* lift vgref, and the 2.4 uA tail alone took 130 ns to do it at ss_hot. xmkg lifts vgref until a
* copy of xmref and its degeneration carries the 2 uA of xmkl2, about a quarter of the final current,
* and then lets go, so the servo takes over below its final value at every corner.
xmkl2 kickg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkr kickg vgref nkr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrkr nkr vss vss sky130_fd_pr__res_high_po w=0.5 l=37
xmkg vdd kickg vgref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwkickg kickg vss 3f
* estimated wire load

* reference current, about 7.5 uA
xmref nmir vgref nrd vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg nrd vss vss sky130_fd_pr__res_high_po w=0.5 l=37
* The 25 kohm degeneration cuts the loop gain, so a 0.25 pF compensation cap gives
* 64 degrees or more at a 6 to 9 MHz crossover. With 0.5 pF the reference current's
* last approach took about 45 ns at ss_hot, and vbdac waited for it.
* The nmir mirrors are 8/0.5 rather than 16/1, so the reference current charges a quarter
* of the gate capacitance at power-up.
xmpd nmir nmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpr nref nmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sixteen copies feed the master, so vbdac settles in tens of ns against the DACs' 8 pF
xmpo vbdac nmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwmir nmir vss 5f
* estimated wire load
cwref nref vss 10f

* Loop-break probe of the servo for the tia testbench (zero volts in normal use)
vbreak_ref nref_gate nref dc 0

* R_ref: 15 segments of the R_f unit (w=2, l=14.6), so I_unit * R_f = (vocm/3) / (15 * 16)
xrr1 nref nr1 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr2 nr1 nr2 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr3 nr2 nr3 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr4 nr3 nr4 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr5 nr4 nr5 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr6 nr5 nr6 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr7 nr6 nr7 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr8 nr7 nr8 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr9 nr8 nr9 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr10 nr9 nr10 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr11 nr10 nr11 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr12 nr11 nr12 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr13 nr12 nr13 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr14 nr13 nr14 vss sky130_fd_pr__res_high_po w=2 l=14.6
xrr15 nr14 vss vss sky130_fd_pr__res_high_po w=2 l=14.6

* DAC unit-sink master: 256 units in parallel, about 0.47 uA each
* vbdac ends on the master's gm against the gates of master and DACs. With 128 units the last
* 50 mV took a 53 ns time constant at ss_hot, with 256 units it takes 35 ns.
xmdac vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=256 mult=256 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcvbdac vbdac vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cwvbdac vbdac vss 30f
* estimated wire load (vbdac runs to both DACs)

* vbdac start-up charger
* The two DACs put about 8 pF of sink gates on vbdac, which the master alone would
* take a few hundred ns to charge. xmkick pulls vbdac up while the 8-unit sense device carries
* less than the load, a quarter-size copy of the reference mirror. At the final vbdac
* the sense device would take about 1.5 times the load (the load runs at a higher Vsd
* than its master), so the kick node sits near ground and xmkick is off. Fewer than
* 8 units leave too little margin for mismatch. xmkick is 4/0.5 because near the final
* vbdac at 1.7 V a follower has little gate drive left, and at 1/0.5 it let go 100 mV short.
xmkl kick nmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmks kick vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick vdd kick vbdac vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwkick kick vss 3f
* estimated wire load

.ends bias
