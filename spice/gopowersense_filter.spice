.subckt gopowersense_filter vdd vss iin out ntau preset en vcas

* enable complement
* two series nfets so that the inverter holds two devices off in power-down
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_n1 enb en inv_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_n2 inv_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input and output devices
* 4000 um2 at W/L 13, so that 0.1 to 0.7 uA stays near weak inversion
* offset shares are input-referred 1 sigma at ss and 0 C, for one filter, 9.8 uV for xm1 and 9.6 uV for xm4
xm1 drain1 gain vss vss sky130_fd_pr__nfet_01v8 w=226 l=17.7 ad=65.54 as=65.54 pd=452.58 ps=452.58
xm4 drain4 state vss vss sky130_fd_pr__nfet_01v8 w=226 l=17.7 ad=65.54 as=65.54 pd=452.58 ps=452.58

* drain matching cascodes
* both gates on the fixed vcas, so xm1 and xm4 carry equal currents at equal drain voltages and their
* drain-induced barrier lowering cancels; fixed rather than on iin, because iin falls by n UT ln 16 when
* boost is released and, through the 226 um gate-drain overlap of xm1 and xm4, would put that step on the gain
* and state nodes, whose charge the gain follower then returns over about 1 ms
xc1 iin vcas drain1 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4 cascode4 vcas drain4 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gain and tau followers
* four in series, 3920 um2 at W/L 0.8 each, so that iin sits low enough for the vtoi output mirrors
* grown with xm1 and xm4, so that the gate-source coupling of each follower keeps its ratio to the gate it drives
* 8.2 uV for xm2, 8.0 uV for xm3
xm2a vdd iin m2a vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm2b m2a iin m2b vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm2c m2b iin m2c vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm2d m2c iin gain vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm3a vdd iin m3a vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm3b m3a iin m3b vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm3c m3b iin m3c vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm3d m3c iin state vss sky130_fd_pr__nfet_01v8 w=56 l=17.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* igain unit
* a copy of the master unit in the bias block, 10.1 uV
xgain_a gain ntau gain_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgain_b gain_1 ntau gain_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgain_c gain_2 ntau gain_3 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgain_d gain_3 ntau gain_4 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgain_e gain_4 ntau vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* itau unit
* 10.2 uV
xtau_a state ntau tau_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xtau_b tau_1 ntau tau_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xtau_c tau_2 ntau tau_3 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xtau_d tau_3 ntau tau_4 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xtau_e tau_4 ntau vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* state capacitor
* 36 pF, with the 19 pF gate of xm4, for a corner near 110 Hz at the normal itau of IREF/100
xcap state vss sky130_fd_pr__cap_mim_m3_1 w=134 l=134

* preset
* shorts the state to the gain node, which is its zero-signal level
xpreset state preset gain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output mirror
* seven lvt devices in series, W/L 0.1 and 1960 um2 each side, in strong inversion, 7.7 uV each side
xmp1a mp1_1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp1b mp1_2 mirror mp1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp1c mp1_3 mirror mp1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp1d mp1_4 mirror mp1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp1e mp1_5 mirror mp1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp1f mp1_6 mirror mp1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp1g mirror mirror mp1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2a mp2_1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2b mp2_2 mirror mp2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2c mp2_3 mirror mp2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2d mp2_4 mirror mp2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2e mp2_5 mirror mp2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2f mp2_6 mirror mp2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2g drain_out mirror mp2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xsw_diode mirror en cascode4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_out drain_out en out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load
* one 333.5 kOhm unit, the same device as half of the vtoi degeneration, 4.7 uV
xrl out vss vss sky130_fd_pr__res_high_po w=1 l=1026

* power-down
* the gain and state ties are matched so that their leakage cancels
xoff_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_in iin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_gain gain enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_state state enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
