woomix comparator decision time and kickback at ss_cold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../circuits/comparator.spice
.temp -40
.param vdd=1.7 vcm={vdd/2}
.csparam vdd={vdd}

* Other corners run with the kit's section and conditions changed, for example at tt
*   cd benches && sed 's/ ss$/ tt/; s/^\.temp -40/.temp 27/; s/vdd=1.7/vdd=1.8/' comparator_speed.sp | ngspice -b

* The input changes sign every 40 ns strobe cycle and shrinks from 1 mV to 0.1 mV, so every
* decision flips the output. Each input sees 4 kohm and 1 pF, as at the TIA output.
vdd vdd 0 {vdd}
vstb strobe 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
vcm cm 0 {vcm}
vd diff 0 pwl(0 -1m 39.9n -1m 40n 1m 79.9n 1m 80n -1m 119.9n -1m 120n 0.3m 159.9n 0.3m
+ 160n -0.3m 199.9n -0.3m 200n 0.1m 239.9n 0.1m 240n -0.1m 300n -0.1m)
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rp sp inp 4k
cp inp 0 1p
rn sn inn 4k
cn inn 0 1p
x1 inp inn strobe out vdd 0 comparator

.control
set num_threads=1
save v(out) v(inp) v(inn) v(diff) v(cm)
tran 10p 300n 0 5p
let kick = v(inp) - v(inn) - v(diff)
let common = (v(inp) + v(inn))/2 - v(cm)

* delay from strobe to output, the decision, and how far the kickback has decayed at the next strobe
let c = 1
while c lt 7
  let rise = 20n + 40n*c
  let sample = rise + 19n
  let next = rise + 39.9n
  let fall = rise + 20n
  meas tran delay when v(out)=$&vdd/2 td=$&rise
  meas tran decision find v(out) at=$&sample
  meas tran kick_peak max kick from=$&rise to=$&next
  meas tran kick_trough min kick from=$&rise to=$&next
  meas tran kick_left find kick at=$&next
  meas tran common_low min common from=$&rise to=$&fall
  meas tran common_high max common from=$&fall to=$&next
  let delay_ns = 1e9*(delay - rise)
  let peak_mv = 1e3*max(kick_peak, -kick_trough)
  let left_uv = 1e6*kick_left
  let low_mv = 1e3*common_low
  let high_mv = 1e3*common_high
  echo cycle $&c: delay $&delay_ns ns, out $&decision V, kickback $&peak_mv mV peak, $&left_uv uV at the next strobe, common mode $&low_mv / $&high_mv mV
  let c = c + 1
end
.endc
.end
