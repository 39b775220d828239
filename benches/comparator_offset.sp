woomix comparator offset under mismatch, 16 instances with their own draws
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../circuits/comparator.spice
.option seed=1
.temp 27
.param vdd=1.8 vcm=0.9
.csparam vdd={vdd}

* Every instance takes its own mismatch draw, so one transient gives 16 samples. The input
* steps by 0.3 mV from -2.7 mV to 2.7 mV, one step a strobe cycle, and the threshold of an
* instance lies midway between its last low and its first high decision.
vdd vdd 0 {vdd}
vstb strobe 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
vcm cm 0 {vcm}
vd diff 0 pwl(0n -2.7m 39.9n -2.7m 40n -2.4m 79.9n -2.4m 80n -2.1m 119.9n -2.1m 120n -1.8m 159.9n 
+ -1.8m 160n -1.5m 199.9n -1.5m 200n -1.2m 239.9n -1.2m 240n -0.9m 279.9n -0.9m 280n -0.6m 319.9n 
+ -0.6m 320n -0.3m 359.9n -0.3m 360n -0.0m 399.9n -0.0m 400n 0.3m 439.9n 0.3m 440n 0.6m 479.9n 0.6m 
+ 480n 0.9m 519.9n 0.9m 520n 1.2m 559.9n 1.2m 560n 1.5m 599.9n 1.5m 600n 1.8m 639.9n 1.8m 640n 2.1m 
+ 679.9n 2.1m 680n 2.4m 719.9n 2.4m 720n 2.7m 759.9n 2.7m)
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5

* each instance has its own 4 kohm and 1 pF source, as the TIA output
rp0 sp inp0 4k
cp0 inp0 0 1p
rn0 sn inn0 4k
cn0 inn0 0 1p
x0 inp0 inn0 strobe out0 vdd 0 comparator
rp1 sp inp1 4k
cp1 inp1 0 1p
rn1 sn inn1 4k
cn1 inn1 0 1p
x1 inp1 inn1 strobe out1 vdd 0 comparator
rp2 sp inp2 4k
cp2 inp2 0 1p
rn2 sn inn2 4k
cn2 inn2 0 1p
x2 inp2 inn2 strobe out2 vdd 0 comparator
rp3 sp inp3 4k
cp3 inp3 0 1p
rn3 sn inn3 4k
cn3 inn3 0 1p
x3 inp3 inn3 strobe out3 vdd 0 comparator
rp4 sp inp4 4k
cp4 inp4 0 1p
rn4 sn inn4 4k
cn4 inn4 0 1p
x4 inp4 inn4 strobe out4 vdd 0 comparator
rp5 sp inp5 4k
cp5 inp5 0 1p
rn5 sn inn5 4k
cn5 inn5 0 1p
x5 inp5 inn5 strobe out5 vdd 0 comparator
rp6 sp inp6 4k
cp6 inp6 0 1p
rn6 sn inn6 4k
cn6 inn6 0 1p
x6 inp6 inn6 strobe out6 vdd 0 comparator
rp7 sp inp7 4k
cp7 inp7 0 1p
rn7 sn inn7 4k
cn7 inn7 0 1p
x7 inp7 inn7 strobe out7 vdd 0 comparator
rp8 sp inp8 4k
cp8 inp8 0 1p
rn8 sn inn8 4k
cn8 inn8 0 1p
x8 inp8 inn8 strobe out8 vdd 0 comparator
rp9 sp inp9 4k
cp9 inp9 0 1p
rn9 sn inn9 4k
cn9 inn9 0 1p
x9 inp9 inn9 strobe out9 vdd 0 comparator
rp10 sp inp10 4k
cp10 inp10 0 1p
rn10 sn inn10 4k
cn10 inn10 0 1p
x10 inp10 inn10 strobe out10 vdd 0 comparator
rp11 sp inp11 4k
cp11 inp11 0 1p
rn11 sn inn11 4k
cn11 inn11 0 1p
x11 inp11 inn11 strobe out11 vdd 0 comparator
rp12 sp inp12 4k
cp12 inp12 0 1p
rn12 sn inn12 4k
cn12 inn12 0 1p
x12 inp12 inn12 strobe out12 vdd 0 comparator
rp13 sp inp13 4k
cp13 inp13 0 1p
rn13 sn inn13 4k
cn13 inn13 0 1p
x13 inp13 inn13 strobe out13 vdd 0 comparator
rp14 sp inp14 4k
cp14 inp14 0 1p
rn14 sn inn14 4k
cn14 inn14 0 1p
x14 inp14 inn14 strobe out14 vdd 0 comparator
rp15 sp inp15 4k
cp15 inp15 0 1p
rn15 sn inn15 4k
cn15 inn15 0 1p
x15 inp15 inn15 strobe out15 vdd 0 comparator

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
tran 1n 760n 0 10p
linearize

* decision of each cycle, read 1 ns before the next strobe
let thresholds = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first = 19
  let c = 18
  while c ge 0
    if v(out$k)[40*c + 39] lt vdd/2
      break
    end
    let first = c
    let c = c - 1
  end
  let thresholds[$k] = -2.7 + 0.3*(first - 0.5)
  let value = thresholds[$k]
  echo instance $k threshold $&value mV
end
let offset_mean = mean(thresholds)
let offset_sigma = sqrt(mean((thresholds - offset_mean)^2)*16/15)
echo comparator offset over 16 instances: mean $&offset_mean mV, sigma $&offset_sigma mV
.endc
.end
