* woomix top level
.subckt woomix rf lo0 lo45 lo180 lo225 ibias
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5
+ strobe if_ip if_in if_qp if_qn cmp_i cmp_q vdd vss

xbal rf rfp rfn vbrf vss balun
xlo lo0 lo45 lo180 lo225 lo0b lo45b lo180b lo225b vdd vss lo_driver
xcore rfp rfn lo0b lo45b lo180b lo225b sum_ip sum_in sum_qp sum_qn vbpair vbp_i vbp_q vdd vss mixer_core

* IF paths
xtia_i sum_ip sum_in if_ip if_in vbp_i vocm vsum vbn vdd vss tia
xtia_q sum_qp sum_qn if_qp if_qn vbp_q vocm vsum vbn vdd vss tia
xdac_i dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 sum_ip sum_in vbdac vdd vss dac
xdac_q dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5 sum_qp sum_qn vbdac vdd vss dac
xcmp_i if_ip if_in strobe cmp_i vdd vss comparator
xcmp_q if_qp if_qn strobe cmp_q vdd vss comparator

xbias ibias vbrf vbpair vbn vbdac vocm vsum vdd vss bias

* estimated wire loads between blocks
cwrfp rfp vss 15f
cwrfn rfn vss 15f
cwif_ip if_ip vss 10f
cwif_in if_in vss 10f
cwif_qp if_qp vss 10f
cwif_qn if_qn vss 10f
cwstb strobe vss 20f
cwbias vbpair vss 10f
.ends
