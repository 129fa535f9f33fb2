back end from the vtoi through both filters to the loads, boost on
.include spice/gopowersense_vtoi.spice
.include spice/gopowersense_filter.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
ibias vdd ib dc 100n
vdiff diff 0 0
ecm_p inp_src 0 vol='0.6 + v(diff)/2'
ecm_n inn_src 0 vol='0.6 - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k

* tau master in boost, bench fixture
imaster vdd ntau dc 7.5n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* the filter is non-inverting, so the one fed by ioutp drives outp
xvtoi vdd 0 inp inn ioutp ioutn en ib gopowersense_vtoi
xfilter_p vdd 0 ioutp outp ntau preset en gopowersense_filter
xfilter_n vdd 0 ioutn outn ntau preset en gopowersense_filter
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
op
let isupply = -i(vsupply) - 100n - 7.5n
let cm = (v(outp) + v(outn)) / 2
let offset = (v(outp) - v(outn)) / 20
echo "i_supply = $&isupply"
echo "out_cm = $&cm"
echo "offset_in = $&offset"
dc vdiff -0.2 0.2 0.4
let gain = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0]) / 0.4
echo "gain_backend = $&gain"
.endc
.end
