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

xdut vdd 0 iref en bias_en boost ib_core ib_vtoi ntau vcas gopowersense_bias

* consumers
vcore ib_core ibc 0
vvtoi ib_vtoi ibv 0
xcore ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvtoi ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ntau load of the two filters: four unit stacks and the wire
* drains held at 0.5 V, unit 0 measured
cwire ntau 0 30f
vdrain drain 0 0.5
vmeas drain dm 0
xu0a dm ntau u0a 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0b u0a ntau u0b 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0c u0b ntau u0c 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0d u0c ntau u0d 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu0e u0d ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu1a drain ntau u1a 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu1b u1a ntau u1b 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu1c u1b ntau u1c 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu1d u1c ntau u1d 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu1e u1d ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu2a drain ntau u2a 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu2b u2a ntau u2b 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu2c u2b ntau u2c 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu2d u2c ntau u2d 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu2e u2d ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu3a drain ntau u3a 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu3b u3a ntau u3b 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu3c u3b ntau u3c 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu3d u3c ntau u3d 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu3e u3d ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcas load: the gates of the four filter cascodes
xcas1 drain vcas drain 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas2 drain vcas drain 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas3 drain vcas drain 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas4 drain vcas drain 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Gear, because the trapezoidal rule rings on the unit stacks' drain current
.option method=gear

.control
set num_threads=1
save i(vmeas) i(vcore) i(vvtoi) i(vsupply) v(iref) v(ntau) v(vcas)
tran 100n 1.6m
let itau = i(vmeas)

meas tran ib_core_avg avg i(vcore) from=400u to=420u
meas tran ib_vtoi_avg avg i(vvtoi) from=400u to=420u
meas tran itau_boost avg itau from=400u to=420u
meas tran itau_normal avg itau from=1.5m to=1.6m
let ib_core_na = ib_core_avg*1e9
let ib_vtoi_na = ib_vtoi_avg*1e9
let itau_boost_na = itau_boost*1e9
let itau_normal_na = itau_normal*1e9
echo "ib_core_na = $&ib_core_na"
echo "ib_vtoi_na = $&ib_vtoi_na"
echo "itau_boost_na = $&itau_boost_na"
echo "itau_normal_na = $&itau_normal_na"

* last time outside 2 % of the final current, and the largest excursion past it
let boosted = (time ge 120e-6) * (time lt 420e-6)
let released = time ge 420e-6
let err_up = itau/itau_boost - 1
let err_down = itau/itau_normal - 1
let out_up = (abs(err_up) gt 0.02) * boosted
let out_down = (abs(err_down) gt 0.02) * released
let t_up = vecmax(time * out_up)
let t_down = vecmax(time * out_down)
let settle_bias_en_us = (t_up - 120e-6)*1e6
let settle_boost_off_us = (t_down - 420e-6)*1e6
let overshoot_bias_en_pct = 100*vecmax(err_up * boosted)
let undershoot_boost_off_pct = -100*vecmin(err_down * released)
echo "settle_bias_en_us = $&settle_bias_en_us"
echo "settle_boost_off_us = $&settle_boost_off_us"
echo "overshoot_bias_en_pct = $&overshoot_bias_en_pct"
echo "undershoot_boost_off_pct = $&undershoot_boost_off_pct"

* ripple left in the last 20 us of each mode
let last_boost = (time ge 400e-6) * (time lt 420e-6)
let last_normal = time ge 1.58e-3
let ripple_boost_pct = 100*(vecmax(err_up * last_boost) - vecmin(err_up * last_boost))
let ripple_normal_pct = 100*(vecmax(err_down * last_normal) - vecmin(err_down * last_normal))
echo "ripple_boost_pct = $&ripple_boost_pct"
echo "ripple_normal_pct = $&ripple_normal_pct"

* IREF pin after EN, and supply current
meas tran iref_min_v min v(iref) from=20u to=1.6m
meas tran iref_max_v max v(iref) from=20u to=1.6m
meas tran i_off avg i(vsupply) from=5u to=15u
meas tran vcas_v avg v(vcas) from=1.5m to=1.6m
meas tran t_vcas when v(vcas)=0.98*vcas_v rise=1
let t_vcas_us = (t_vcas - 20e-6)*1e6
echo "vcas_v = $&vcas_v"
echo "t_vcas_us = $&t_vcas_us"
meas tran i_boost avg i(vsupply) from=400u to=420u
meas tran i_on avg i(vsupply) from=1.5m to=1.6m
let i_off_na = -i_off*1e9
let i_boost_ua = -i_boost*1e6
let i_on_ua = -i_on*1e6
echo "i_off_na = $&i_off_na"
echo "i_boost_ua = $&i_boost_ua"
echo "i_on_ua = $&i_on_ua"

* the same with IREF 10 % lower
set boost_nominal = $&itau_boost
set normal_nominal = $&itau_normal
alter iiref pwl = [ 0 0 20u 0 20.01u 90n ]
tran 100n 1.6m
let itau = i(vmeas)
meas tran itau_boost_low avg itau from=400u to=420u
meas tran itau_normal_low avg itau from=1.5m to=1.6m
let itau_boost_iref90_pct = 100*(itau_boost_low/$boost_nominal - 1)
let itau_normal_iref90_pct = 100*(itau_normal_low/$normal_nominal - 1)
echo "itau_boost_iref90_pct = $&itau_boost_iref90_pct"
echo "itau_normal_iref90_pct = $&itau_normal_iref90_pct"
.endc
.end
