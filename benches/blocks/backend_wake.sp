back end start-up from enable, then a full-scale step, boost on
.include spice/gopowersense_vtoi.spice
.include spice/gopowersense_filter.spice
.include benches/vcas_fixture.spice

vsupply vdd 0 {vdd}
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 1k
vpreset preset 0 0
* ib follows en as the bias block's mirror output does
ibias vdd ib pwl(0 0 10u 0 10.01u 100n)
* the input stays idle for 300 us after enable, as in START and ARM, then steps to full scale
vdiff diff 0 pwl(0 0 310u 0 312u 0.2)
ecm_p inp_src 0 vol='0.6 + v(diff)/2'
ecm_n inn_src 0 vol='0.6 - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k

* tau master in boost, bench fixture
imaster vdd ntau dc 16n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* filter cascode bias, bench fixture
xvcas vdd vcas vcas_fixture

xvtoi vdd 0 inp inn ioutp ioutn en ib gopowersense_vtoi
vmeter_p ioutp filter_in_p 0
vmeter_n ioutn filter_in_n 0
xfilter_p vdd 0 filter_in_p outp ntau preset en vcas gopowersense_filter
xfilter_n vdd 0 filter_in_n outn ntau preset en vcas gopowersense_filter
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save i(vmeter_p) i(vmeter_n)
tran 1u 1m
* each output current within 1 % of its final value, at zero input before the step and at full scale after it
let ip = i(vmeter_p)
let in = i(vmeter_n)
meas tran ip_idle find i(vmeter_p) at=305u
meas tran in_idle find i(vmeter_n) at=305u
let err_p = abs(ip - ip_idle)/ip_idle
let err_n = abs(in - in_idle)/in_idle
meas tran t_idle_p when err_p=0.01 fall=last from=10u to=305u
meas tran t_idle_n when err_n=0.01 fall=last from=10u to=305u
let t_bias_us = 1e6*(max(t_idle_p, t_idle_n) - 10u)
let ip_end = ip[length(ip) - 1]
let in_end = in[length(in) - 1]
let err_p = abs(ip - ip_end)/abs(ip_end - ip_idle)
let err_n = abs(in - in_end)/abs(in_end - in_idle)
meas tran t_step_p when err_p=0.01 fall=last from=310u
meas tran t_step_n when err_n=0.01 fall=last from=310u
let t_step_us = 1e6*(max(t_step_p, t_step_n) - 310u)
let in_end_ua = 1e6*in_end
echo "i_min_ua = $&in_end_ua"
echo "t_bias_us = $&t_bias_us"
echo "t_step_us = $&t_step_us"
.endc
.end
