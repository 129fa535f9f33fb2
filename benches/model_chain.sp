analog chain with bench bias and phase 1 held: loop gain of the OTA's differential loop and input noise, for the model
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice
.include spice/gopowersense_vtoi.spice
.include spice/gopowersense_filter.spice
.include benches/vcas_fixture.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib 100n
iib_vtoi vdd ib_vtoi 100n

* input, shorted at the shunt
vinp inp_s 0 dc 0 ac 1
vinn inn_s 0 0
rinp inp_s inp 1k
rinn inn_s inn 1k

* control lines at run levels, phase 1 held
vhi hi 0 {vdd}
rp1 hi p1 1k
rp1b 0 p1b 1k
rp2 0 p2 1k
rp2b hi p2b 1k
rpz 0 pz 1k
rpzb hi pzb 1k
rq1 hi q1 1k
rq1b 0 q1b 1k
rq2 0 q2 1k
rq2b hi q2b 1k
rrst 0 rst 1k
ren hi en 1k

* the loop is broken between the OTA outputs and the core's feedback side
vcore vdd vdd_core 0
xdut vdd_core 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib fbp fbn gopowersense_core
vprobe_p fbp outp dc 0 ac 0
vprobe_n fbn outn dc 0 ac 0
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0
xoc vdd 0 outp outn demp demn q1 q1b q2 q2b gopowersense_output_chopper
xvtoi vdd 0 demp demn ioutp ioutn en ib_vtoi gopowersense_vtoi

* filters in boost, tau master as a bench fixture
vpreset preset 0 0
xfilter_p vdd 0 ioutp filter_p ntau preset en vcas gopowersense_filter
xfilter_n vdd 0 ioutn filter_n ntau preset en vcas gopowersense_filter
cloadp filter_p 0 2p
cloadn filter_n 0 2p
imaster vdd ntau dc 16n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* filter cascode bias, bench fixture
xvcas vdd vcas vcas_fixture

.control
set num_threads=1
set filetype=ascii
op
let icore_ua = 1e6*i(vcore)
echo "icore_ua = $&icore_ua"

* input-referred density at the demodulator output over the band that chopping folds
noise v(demp,demn) vinp dec 10 10 10meg 1
setplot noise1
write model_noise.raw all

* voltage then current injection, opposite at the two probes (Tian's method)
alter vinp ac = 0
alter vprobe_p ac = 1
alter vprobe_n ac = -1
ac dec 20 100 1g
set voltage_run = $curplot
alter vprobe_p ac = 0
alter vprobe_n ac = 0
alter iprobe_p ac = 1
alter iprobe_n ac = -1
ac dec 20 100 1g

let s = 1/v(outp)
let g = -{$voltage_run}.v(outp)*s - (1 - i(vprobe_p))*s
let t_signal = g/(s - g)
let tm = db(t_signal)
let loop_gain_db = tm[0]
let f_first = frequency[0]
meas ac ugf_signal_hz when tm=0 fall=1
echo "loop_gain_db = $&loop_gain_db"
echo "loop_gain_hz = $&f_first"
echo "ugf_signal_hz = $&ugf_signal_hz"

.endc
.end
