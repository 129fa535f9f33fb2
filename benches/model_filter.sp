filter response in normal mode from the bias block's ntau, up to the chopper's harmonics, for the model
.include spice/gopowersense_bias.spice
.include spice/gopowersense_filter.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vbias bias_drive 0 {vdd}
rbias bias_drive bias_en 1k
vboost boost_drive 0 0
rboost boost_drive boost 1k
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
iiref iref 0 100n
riref iref 0 1g
ciref iref 0 1p

xbias vdd 0 iref en bias_en boost ib_core ib_vtoi ntau gopowersense_bias
cwire_ntau ntau 0 30f
xcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input at the zero-signal current of the vtoi
iinput vdd iin dc 0.4u ac 1
xfilter vdd 0 iin out ntau preset bias_en gopowersense_filter
cload out 0 2p

* igain and itau units of the second filter, bench fixtures
vdrain drain 0 0.5
xunit_a1 drain ntau u1_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b1 u1_1 ntau u1_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c1 u1_2 ntau u1_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d1 u1_3 ntau u1_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e1 u1_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_a2 drain ntau u2_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b2 u2_1 ntau u2_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c2 u2_2 ntau u2_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d2 u2_3 ntau u2_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e2 u2_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* response to the input current, relative to its value at 1 Hz
ac dec 20 1 10meg
let h = v(out)/v(out)[0]
let h_real = real(h)
let h_imag = imag(h)
let h_20k_db = db(h)
meas ac attenuation_20k_db find h_20k_db at=20e3
echo "attenuation_20k_db = $&attenuation_20k_db"
wrdata model_filter.txt h_real h_imag
.endc
.end
