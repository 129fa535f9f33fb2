back end with the demodulated OTA waveform at full scale, boost on
.include spice/gopowersense_vtoi.spice
.include spice/gopowersense_filter.spice
.include benches/vcas_fixture.spice

* after every chopper edge the demodulated OTA output starts from the opposite sign
* and settles with the OTA's closed-loop time constant, as in the whole macro
.param vd=0.2 tau_ota=1.6u half=25u
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
ibias vdd ib dc 100n
bdem_p inp_src 0 v='0.6 + vd/2*(1 - 2*exp(-(time - floor(time/half)*half)/tau_ota))'
bdem_n inn_src 0 v='0.6 - vd/2*(1 - 2*exp(-(time - floor(time/half)*half)/tau_ota))'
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
xfilter_p vdd 0 ioutp outp ntau preset en vcas gopowersense_filter
xfilter_n vdd 0 ioutn outn ntau preset en vcas gopowersense_filter
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 100n 800u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran vout_avg avg vout from=600u to=800u
meas tran vin_avg avg vin from=600u to=800u
let gain_notch = vout_avg / vin_avg
echo "gain_notch = $&gain_notch"
.endc
.end
