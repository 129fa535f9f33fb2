v-to-i transfer over the full-scale input and beyond, filters as load, for the model's transfer curve
.include spice/gopowersense_vtoi.spice
.include spice/gopowersense_filter.spice
.include benches/vcas_fixture.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
ibias vdd ib dc 100n
vdiff diff 0 0
ecm_p inp_src 0 vol='0.6 + v(diff)/2'
ecm_n inn_src 0 vol='0.6 - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k
xvtoi vdd 0 inp inn ioutp ioutn en ib gopowersense_vtoi

* filters as the load, tau master in boost as a bench fixture
vmp ioutp loadp 0
vmn ioutn loadn 0
xfilter_p vdd 0 loadp outp ntau preset en vcas gopowersense_filter
xfilter_n vdd 0 loadn outn ntau preset en vcas gopowersense_filter
cloadp outp 0 2p
cloadn outn 0 2p
imaster vdd ntau dc 16n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* filter cascode bias, bench fixture
xvcas vdd vcas vcas_fixture

* load resistance at this corner, one unit of the load device
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rl = 1/abs(i(vref))
echo "rl_ohm = $&rl"

* the front end reaches about 0.2 V at full scale, so the sweep runs past it
dc vdiff -0.24 0.24 0.01
let idiff = i(vmp) - i(vmn)
wrdata model_backend.txt v(diff) idiff
.endc
.end
