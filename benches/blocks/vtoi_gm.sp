vtoi transconductance and headroom over the full-scale input
.include spice/gopowersense_vtoi.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib dc 100n
vdiff diff 0 0
ecm_p inp_src 0 vol='0.6 + v(diff)/2'
ecm_n inn_src 0 vol='0.6 - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k
xvtoi vdd 0 inp inn ioutp ioutn en ib gopowersense_vtoi

* loads like the filter input, bench fixture
vmp ioutp loadp 0
vmn ioutn loadn 0
xloadp loadp loadp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadn loadn loadn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration at this corner, from a copy of one unit
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1
op
let rdeg = 2 / abs(i(vref))
let i0 = 1e6 * (i(vmp) + i(vmn)) / 2
let isupply = 1e6 * (-i(vsupply) - 100n)
set rdeg_ohm = $&rdeg
echo "rdeg_ohm = $&rdeg"
echo "i0_ua = $&i0"
echo "i_supply_ua = $&isupply"
dc vdiff -0.2 0.2 0.01
let gm = 2 * (i(vmp) - i(vmn)) / 0.4
let gm_meas = (i(vmp)[40] - i(vmn)[40] - i(vmp)[0] + i(vmn)[0]) / 0.4
let err = 100 * (gm_meas * $rdeg_ohm / 2 - 1)
echo "gm_error_pct = $&err"
let imin = 1e6 * vecmin(i(vmp))
echo "i_branch_min_ua = $&imin"
.endc
.end
