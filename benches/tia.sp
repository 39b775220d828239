tia testbench: bandwidth, loop stability and DAC span with the mixer stand-in, DAC, bias and comparator
.include ../circuits/tia.spice
.include ../circuits/ota.spice
.include ../circuits/bias.spice
.include ../circuits/dac.spice
.include ../circuits/comparator.spice

* Stand-in for the mixer core's DC current and output impedance, because .ac cannot run with
* the LO switching: an NMOS sink of about 0.57 mA and 150 fF of pair-device capacitance on each
* summing node, copies of the core's degenerated PMOS bleeders and the drawn core's wiring.
.subckt mixer_standin sum_p sum_n vbp sink_ref vdd vss
xmref sink_ref sink_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
rgate sink_ref sink_gate 10k
xmsink_p sum_p sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32
xmsink_n sum_n sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32
cdev_p sum_p vss 150f
cdev_n sum_n vss 150f

* bleeders
xrs_p vdd bleed_p vss sky130_fd_pr__res_high_po w=5.73 l=15.75 m=5
xrs_n vdd bleed_n vss sky130_fd_pr__res_high_po w=5.73 l=15.75 m=5
xmb_p sum_p vbp bleed_p vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=92.8 as=92.8 pd=649 ps=649
xmb_n sum_n vbp bleed_n vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=92.8 as=92.8 pd=649 ps=649

* wiring of the drawn core on a summing node, from its extraction at tt (make layout):
* bleeder source and drain strips, bleeder gate line, the rest to ground, and the other side
cws_p sum_p bleed_p 58f
cws_n sum_n bleed_n 58f
cwg_p sum_p vbp 25f
cwg_n sum_n vbp 25f
cwr_p sum_p vss 45f
cwr_n sum_n vss 45f
cwpn sum_p sum_n 8f
.ends mixer_standin

* supplies: the TIA alone on vdd_tia so that its power can be read
vtia vdd_tia 0 {vdd}
vmix vdd 0 {vdd}

* bias block from the 10 uA reference
ibias vdd ibias dc 10u
xbias ibias vbrf vbpair vbn vbdac vocm vsum vdd 0 bias

* mixer: 52 uA reference for about 0.57 mA a side, the core's branch current at tt
isink vdd sink_ref dc 52u
xmix sum_p sum_n vbp_mix sink_ref vdd 0 mixer_standin

* Servo loop break between the TIA's vbp and the bleeder gates
vservo vbp_mix vbp dc 0 ac 0

xtia sum_p sum_n if_p if_n vbp vocm vsum vbn vdd_tia 0 tia

* offset DAC on the summing nodes, code from logic-level sources through 1 kohm
vd0 d0s 0 dc 0
vd1 d1s 0 dc 0
vd2 d2s 0 dc 0
vd3 d3s 0 dc 0
vd4 d4s 0 dc 0
vd5 d5s 0 dc {vdd}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
xdac d0 d1 d2 d3 d4 d5 sum_p sum_n vbdac vdd 0 dac

* comparator on the outputs, strobe held low as after done, and estimated wire load
rstb strobe 0 1k
xcmp if_p if_n strobe cmp vdd 0 comparator
cw_if_p if_p 0 20f
cw_if_n if_n 0 20f

* injections, all off until the control section turns one on
isig_p sum_p 0 dc 0 ac 0
isig_n 0 sum_n dc 0 ac 0
idm_p 0 if_p dc 0 ac 0
idm_n if_n 0 dc 0 ac 0
isv 0 vbp_mix dc 0 ac 0
ibref 0 xbias.nref_gate dc 0 ac 0
* CMFB loop closes inside ota, where no source may sit. A current J across each sense resistor is
* the Norton form of a series voltage J*R in that branch, so it injects the voltage; iicm_* injects
* the current at the resistor's output end.
ivcm_p xtia.out_p xtia.xota.sense dc 0 ac 0
ivcm_n xtia.out_n xtia.xota.sense dc 0 ac 0
iicm_p 0 xtia.out_p dc 0 ac 0
iicm_n 0 xtia.out_n dc 0 ac 0

* Starting point of every operating point in this bench. From zero, Newton, gmin stepping and
* source stepping all fail on this circuit, and ngspice falls back to a transient operating point.
* That point leaves the comparator's floating tail node short of DC, and with a ringing OTA it
* runs for minutes. The values follow vdd and the corner's temperature (bench_temp, set in the
* control section) and lie within 75 mV of the converged points at the four sign-off corners.
.param bench_temp=27 dtemp={bench_temp-27}

* outputs and summing nodes
.nodeset v(if_p)={0.5*vdd} v(if_n)={0.5*vdd} v(xtia.out_p)={0.5*vdd} v(xtia.out_n)={0.5*vdd}
.nodeset v(xtia.xota.sense)={0.5*vdd}
.nodeset v(sum_p)={0.61*vdd} v(sum_n)={0.61*vdd} v(xtia.average)={0.61*vdd}

* summing-node servo and bleeder replica
.nodeset v(vbp)={vdd-1.26+0.0018*dtemp} v(xtia.first)={vdd-1.12+0.0018*dtemp}
.nodeset v(xtia.von)={vdd-0.99+0.0018*dtemp} v(xtia.mirror)={vdd-1.23+0.0012*dtemp}
.nodeset v(xtia.rep_s)={vdd-0.14} v(xtia.trim_s)={vdd-0.07} v(xtia.von_s)={vdd-0.02}
.nodeset v(xtia.deg_ref)={0.21+0.0005*dtemp} v(xtia.deg_sense)={0.21+0.0005*dtemp}
.nodeset v(xtia.stail)={0.05+0.0003*dtemp}

* clamp gates
.nodeset v(xtia.vcn)={0.5*vdd+0.74-0.0007*dtemp} v(xtia.vcp)={0.35*vdd}

* OTA
.nodeset v(xtia.xota.cmfb)={vdd-1.13+0.0017*dtemp} v(xtia.xota.cref)={vdd-1.14+0.0015*dtemp}
.nodeset v(xtia.xota.pbias)={vdd-1.26+0.0013*dtemp}
.nodeset v(xtia.xota.tail)={0.31+0.0008*dtemp} v(xtia.xota.ctail)={0.22+0.001*dtemp}
.nodeset v(xtia.xota.stage_p)={0.75-0.0005*dtemp} v(xtia.xota.stage_n)={0.75-0.0005*dtemp}
.nodeset v(xtia.xota.zero_p)={0.75-0.0005*dtemp} v(xtia.xota.zero_n)={0.75-0.0005*dtemp}

* comparator with the strobe low, the latch holding a decision
.nodeset v(xcmp.clk)=0 v(xcmp.stbn)={vdd} v(xcmp.pa)={vdd} v(xcmp.pb)={vdd}
.nodeset v(xcmp.outa)={vdd} v(xcmp.outb)={vdd} v(xcmp.ia)=0 v(xcmp.ib)=0
.nodeset v(xcmp.sa)={vdd} v(xcmp.sb)={vdd} v(xcmp.q)={vdd} v(xcmp.qb)=0

.control
set num_threads=1

* corner temperature into the starting point, read again before the first analysis
alterparam bench_temp = $temp
reset

save vdd vtia#branch v.xtia.vbreak_p#branch v.xtia.vbreak_n#branch vservo#branch if_p if_n vbp vbp_mix xtia.out_p xtia.out_n xtia.xota.sense v.xbias.vbreak_ref#branch xbias.nref xbias.nref_gate
op
let tia_ua = -i(vtia)*1e6
echo "TIA supply current (uA): $&tia_ua"

* DAC span at the IF output: mid code 100000 against 000000 and 111111
* Each op starts a new plot, so the values travel in shell variables.
let logic_high = v(vdd)
set logic_high = "$&logic_high"
let mid = v(if_p) - v(if_n)
set mid = "$&mid"
let offset_mid_mv = 1000*mid
echo "offset_mid_mv = $&offset_mid_mv"
alter @vd5[dc] = 0
op
let low = v(if_p) - v(if_n)
set low = "$&low"
alter @vd0[dc] = $logic_high
alter @vd1[dc] = $logic_high
alter @vd2[dc] = $logic_high
alter @vd3[dc] = $logic_high
alter @vd4[dc] = $logic_high
alter @vd5[dc] = $logic_high
op
let high = v(if_p) - v(if_n)
let span_low = 1000*abs($mid - $low)
let span_high = 1000*abs(high - $mid)
let dac_span_mv = 0.5*(span_low + span_high - abs(span_low - span_high))
echo "dac_span_low_mv = $&span_low"
echo "dac_span_high_mv = $&span_high"
echo "dac_span_mv = $&dac_span_mv"

* back to mid code for the loop analyses
alter @vd0[dc] = 0
alter @vd1[dc] = 0
alter @vd2[dc] = 0
alter @vd3[dc] = 0
alter @vd4[dc] = 0
op

* closed-loop transimpedance, 1 A differential
alter @isig_p[acmag] = 0.5
alter @isig_n[acmag] = 0.5
ac dec 40 1k 10g
alter @isig_p[acmag] = 0
alter @isig_n[acmag] = 0
let zt_db = db(v(if_p) - v(if_n))

* transimpedance record for the model bench
let zt_re = real(v(if_p) - v(if_n))
let zt_im = imag(v(if_p) - v(if_n))
set wr_singlescale
set wr_vecnames
wrdata tia_zt.txt zt_re zt_im
let zt_edge = zt_db[0] - 3
let f_mhz = real(frequency)/1e6
meas ac bw_mhz find f_mhz when zt_db = zt_edge fall=1

* Each loop takes two runs (Middlebrook): a voltage injection gives tv = -v_return/v_forward,
* a current injection gives ti = i_return/i_forward, and t = (tv*ti - 1)/(tv + ti + 2).
* The margin uses the principal phase, so a loop that has passed -180 degrees reads negative.

* differential loop, broken at the OTA outputs
alter @v.xtia.vbreak_p[acmag] = 1
alter @v.xtia.vbreak_n[acmag] = -1
ac dec 40 1k 10g
alter @v.xtia.vbreak_p[acmag] = 0
alter @v.xtia.vbreak_n[acmag] = 0
set voltage_run = $curplot
let tv = -(v(xtia.out_p) - v(xtia.out_n))/(v(if_p) - v(if_n))
alter @idm_p[acmag] = 1
alter @idm_n[acmag] = 1
ac dec 40 1k 10g
alter @idm_p[acmag] = 0
alter @idm_n[acmag] = 0
let i_return = i(v.xtia.vbreak_p) - i(v.xtia.vbreak_n)
let ti = i_return/(2 - i_return)
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*ph(loop)
let margin = 180 + phase - 360*(phase gt 0)
meas ac pm_dm_deg find margin when loop_db = 0 fall=1

* output CMFB loop, broken at the sense resistors
alter @ivcm_p[acmag] = 1
alter @ivcm_n[acmag] = 1
ac dec 40 1k 10g
alter @ivcm_p[acmag] = 0
alter @ivcm_n[acmag] = 0
set voltage_run = $curplot
let v_return = (v(xtia.out_p) + v(xtia.out_n))/2
let drop = v_return - v(xtia.xota.sense)
* The sense node draws no current at 1 kHz, so there each drop cancels J*R, which gives R.
let r_sense = -real(drop[0])
let tv = -v_return/(v_return + r_sense)
alter @iicm_p[acmag] = 1
alter @iicm_n[acmag] = 1
ac dec 40 1k 10g
alter @iicm_p[acmag] = 0
alter @iicm_n[acmag] = 0
let i_forward = ((v(xtia.out_p) + v(xtia.out_n))/2 - v(xtia.xota.sense))/{$voltage_run}.r_sense
let ti = (1 - i_forward)/i_forward
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*ph(loop)
let margin = 180 + phase - 360*(phase gt 0)
meas ac pm_cm_deg find margin when loop_db = 0 fall=1

* summing-node servo loop, broken at vbp
alter @vservo[acmag] = 1
ac dec 40 1k 10g
alter @vservo[acmag] = 0
set voltage_run = $curplot
let tv = -v(vbp)/v(vbp_mix)
alter @isv[acmag] = 1
ac dec 40 1k 10g
alter @isv[acmag] = 0
let i_return = i(vservo)
let ti = i_return/(1 - i_return)
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*ph(loop)
let margin = 180 + phase - 360*(phase gt 0)
meas ac pm_cm_deg find margin when loop_db = 0 fall=1

* bias block's reference servo, broken at the pair gate on R_ref
alter @v.xbias.vbreak_ref[acmag] = 1
ac dec 40 1k 10g
alter @v.xbias.vbreak_ref[acmag] = 0
set voltage_run = $curplot
let tv = -v(xbias.nref)/v(xbias.nref_gate)
alter @ibref[acmag] = 1
ac dec 40 1k 10g
alter @ibref[acmag] = 0
let i_return = i(v.xbias.vbreak_ref)
let ti = i_return/(1 - i_return)
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*ph(loop)
let margin = 180 + phase - 360*(phase gt 0)
let f_mhz = real(frequency)/1e6
let bias_loop_gain_db = loop_db[0]
echo "bias_loop_gain_db = $&bias_loop_gain_db"
meas ac bias_crossover_mhz find f_mhz when loop_db = 0 fall=1
meas ac pm_bias_deg find margin when loop_db = 0 fall=1
.endc
.end
