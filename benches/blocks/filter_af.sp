filter dc gain, corner and preset in normal and boost mode
.include spice/gopowersense_filter.spice
.include benches/vcas_fixture.spice

vsupply vdd 0 {vdd}
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 1k
vpreset preset_src 0 pwl(0 {vdd} 260u {vdd} 260.01u 0)
rpreset preset_src preset 1k

* tau master, bench fixture: one contract unit as a diode
imaster vdd ntau dc 16n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* filter cascode bias, bench fixture
xvcas vdd vcas vcas_fixture

* input at the zero-signal current of the vtoi
iinput vdd iin dc 0.4u ac 1
xfilter vdd 0 iin out ntau preset en vcas gopowersense_filter
cload out 0 2p

* load resistance at this corner, from a copy of the load device
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1

* boost
alter vpreset pwl = [ 0 0 1 0 ]
alter ven pwl = [ 0 1.8 1 1.8 ]
op
let rl = 1 / abs(i(vref))
let af = v(out) / rl / 0.4e-6
set af_boost = $&af
set rl_ohm = $&rl
echo "vout_boost_mv = $&v(out)"
ac dec 20 10 1e5
let gain_db = db(v(out))
meas ac gain_low find gain_db at=10
let target = gain_low - 3.0103
meas ac fc_hz_boost when gain_db=target fall=1

* normal
alter imaster dc = 1n
op
let af = v(out) / $rl_ohm / 0.4e-6
set af_normal = $&af
ac dec 20 1 1e4
let gain_db = db(v(out))
meas ac gain_low find gain_db at=1
let target = gain_low - 3.0103
meas ac fc_hz_normal when gain_db=target fall=1

let step = 100 * ($af_normal - $af_boost) / $af_boost
echo "af_boost = $af_boost"
echo "af_normal = $af_normal"
echo "af_step_pct = $&step"
.endc
.end
