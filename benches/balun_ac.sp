woomix balun: match, gain and balance at the gates, common-mode conversion, IF noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../circuits/balun.spice

* The res and cap corners run from the kit's hh and ll sections, for example
*   cd benches && sed 's/ tt$/ hh/; s/^\.temp 27/.temp 85/' balun_ac.sp | ngspice -b

* port and gate bias
vsrc src 0 dc 0 ac 1
rsrc src rf 50 noisy=0
vbrf vbrf 0 dc 0.83
xbal rf rfp rfn vbrf 0 balun

* I and Q transconductors on each gate, drains held near the running mean of x
vdrain drain 0 dc 0.15
xip drain rfp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xiq drain rfp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xin drain rfn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xqn drain rfn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
cwrfp rfp 0 15f
cwrfn rfn 0 15f

* equal currents into both gates stand for the 2.43 GHz that x couples back through Cgd
icmp 0 rfp dc 0 ac 0
icmn 0 rfn dc 0 ac 0

.control
set num_threads=1

* match, gain and balance over the band
ac lin 9 2.40e9 2.48e9
let s11 = db(2*v(rf) - 1)
let gain = mag(v(rfp) - v(rfn))/mag(v(rf))
let amplitude = db(v(rfp)/v(rfn))
let phase = 180/pi*cph(-v(rfp)/v(rfn))
let s11_max = vecmax(s11)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
let amplitude_min = vecmin(amplitude)
let amplitude_max = vecmax(amplitude)
let phase_min = vecmin(phase)
let phase_max = vecmax(phase)
echo s11_max_db = $&s11_max
echo a_b = $&gain_min to $&gain_max
echo amplitude_balance_db = $&amplitude_min to $&amplitude_max
echo phase_error_deg = $&phase_min to $&phase_max

* differential gate voltage per ampere of common-mode current at the LO's second harmonic
alter vsrc ac = 0
alter icmp ac = 1
alter icmn ac = 1
ac lin 1 2.43e9 2.43e9
let z_cd = mag(v(rfp) - v(rfn))
let z_cm = mag(v(rfp) + v(rfn))/2
echo common_to_differential_ohm = $&z_cd (common mode $&z_cm ohm)

* gate noise at the IF, from everything but the source
alter icmp ac = 0
alter icmn ac = 0
alter vsrc ac = 1
noise v(rfp,rfn) vsrc lin 1 10e6 10e6
let gate_noise = 1e9*onoise_spectrum
echo gate_noise_nv = $&gate_noise
.endc
.end
