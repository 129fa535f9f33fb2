bias block currents, ntau settling and the IREF pin
.include spice/gopowersense_bias.spice

vsupply vdd 0 {vdd}
* EN at 20 us, bias_en at 120 us, boost from 120 us to 420 us
ven en_drive 0 pwl(0 0 20u 0 20.01u {vdd})
ren en_drive en 1k
vbias bias_drive 0 pwl(0 0 120u 0 120.01u {vdd})
rbias bias_drive bias_en 1k
vboost boost_drive 0 pwl(0 0 120u 0 120.01u {vdd} 420u {vdd} 420.01u 0)
rboost boost_drive boost 1k
iiref iref 0 pwl(0 0 20u 0 20.01u 100n)
riref iref 0 1g
ciref iref 0 1p

xdut vdd 0 iref en bias_en boost ib_core ib_vtoi ntau gopowersense_bias

* consumers
vcore ib_core ibc 0
vvtoi ib_vtoi ibv 0
xcore ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvtoi ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* four filter units on ntau, as the two filters place them, drains held at 0.5 V; one is measured
vdrain drain 0 0.5
vmeas drain dm 0
xu0a dm ntau u0a 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0b u0a ntau u0b 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0c u0b ntau u0c 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0d u0c ntau u0d 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0e u0d ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the other three as one stack three units wide
xu7a drain ntau u7a 0 sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xu7b u7a ntau u7b 0 sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xu7c u7b ntau u7c 0 sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xu7d u7c ntau u7d 0 sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xu7e u7d ntau 0 0 sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

.control
set num_threads=1
tran 100n 1m
let itau = i(vmeas)

meas tran ib_core_avg avg i(vcore) from=400u to=420u
meas tran ib_vtoi_avg avg i(vvtoi) from=400u to=420u
meas tran itau_boost avg itau from=400u to=420u
meas tran itau_normal avg itau from=980u to=1000u
let ib_core_na = ib_core_avg*1e9
let ib_vtoi_na = ib_vtoi_avg*1e9
let itau_boost_na = itau_boost*1e9
let itau_normal_na = itau_normal*1e9
echo "ib_core_na = $&ib_core_na"
echo "ib_vtoi_na = $&ib_vtoi_na"
echo "itau_boost_na = $&itau_boost_na"
echo "itau_normal_na = $&itau_normal_na"

* ntau within 2 % of its final current
let up_band = 0.98*itau_boost
let down_band = 1.02*itau_normal
meas tran t_up when itau=up_band rise=1 from=120u
meas tran t_down when itau=down_band fall=last from=420u
let settle_bias_en_us = (t_up - 120e-6)*1e6
let settle_boost_off_us = (t_down - 420e-6)*1e6
echo "settle_bias_en_us = $&settle_bias_en_us"
echo "settle_boost_off_us = $&settle_boost_off_us"

* IREF pin after EN, and supply current
meas tran iref_min_v min v(iref) from=20u to=1m
meas tran iref_max_v max v(iref) from=20u to=1m
meas tran i_off avg i(vsupply) from=5u to=15u
meas tran i_on avg i(vsupply) from=900u to=1m
let i_off_na = -i_off*1e9
let i_on_ua = -i_on*1e6
echo "i_off_na = $&i_off_na"
echo "i_on_ua = $&i_on_ua"
.endc
.end
