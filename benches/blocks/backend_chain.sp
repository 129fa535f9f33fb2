back end from the vtoi through both filters to the loads, boost on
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

* tau master in boost, bench fixture
imaster vdd ntau dc 16n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* filter cascode bias, bench fixture
xvcas vdd vcas vcas_fixture

* the filter is non-inverting, so the one fed by ioutp drives outp
xvtoi vdd 0 inp inn ioutp ioutn en ib gopowersense_vtoi
vmeter_p ioutp filter_in_p 0
vmeter_n ioutn filter_in_n 0
xfilter_p vdd 0 filter_in_p outp ntau preset en vcas gopowersense_filter
xfilter_n vdd 0 filter_in_n outn ntau preset en vcas gopowersense_filter
cloadp outp 0 2p
cloadn outn 0 2p

* degeneration at this corner, from a copy of one unit
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1
op
let isupply = -i(vsupply) - 100n - 16n - 50n
let cm = (v(outp) + v(outn)) / 2
let offset = (v(outp) - v(outn)) / 20
let rdeg = 2 / abs(i(vref))
let i0 = 1e6 * (i(vmeter_p) + i(vmeter_n)) / 2
let vos_vtoi = 1e6 * (i(vmeter_p) - i(vmeter_n)) * rdeg / 2 / 20
let vos_filter = 1e6 * offset - vos_vtoi
echo "i_supply = $&isupply"
echo "i0_ua = $&i0"
echo "out_cm = $&cm"
echo "offset_in = $&offset"
echo "vos_vtoi_uv = $&vos_vtoi"
echo "vos_filter_uv = $&vos_filter"

* the output stays in the mismatch run, so the gain is read from two points
dc vdiff -0.2 0.2 0.4
let gain = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0]) / 0.4
echo "gain_backend = $&gain"
.endc
.end
