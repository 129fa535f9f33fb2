.subckt gopowersense_vtoi vdd vss inp inn ioutp ioutn en ib

* enable complement
* two series nfets so that the inverter holds two devices off in power-down
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_n1 enb en inv_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_n2 inv_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias diode
* 100 nA at W/L 0.025, strong inversion
xbias_a ib ib bias_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_b bias_1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p side follower
* lvt pair device with its well on its source, 1000 um2 for 0.34 mV sigma
xin_p drain_p inp source_p source_p sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.6 ps=200.6
* 0.4 uA sink, four times the bias diode
xsink_pa drain_p ib sink_p vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_pb sink_p ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback device and its output copy, three in series at W/L 0.33, standard vt so that the pair keeps its drain headroom
xfb_pa fb_p_1 drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_pb fb_p_2 drain_p fb_p_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_pc source_p drain_p fb_p_2 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_pa copy_p_1 drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_pb copy_p_2 drain_p copy_p_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_pc ioutp drain_p copy_p_2 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* n side follower
* lvt pair device with its well on its source, 1000 um2 for 0.34 mV sigma
xin_n drain_n inn source_n source_n sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.6 ps=200.6
* 0.4 uA sink, four times the bias diode
xsink_na drain_n ib sink_n vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_nb sink_n ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback device and its output copy, three in series at W/L 0.33, standard vt so that the pair keeps its drain headroom
xfb_na fb_n_1 drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_nb fb_n_2 drain_n fb_n_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_nc source_n drain_n fb_n_2 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_na copy_n_1 drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_nb copy_n_2 drain_n copy_n_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_nc ioutn drain_n copy_n_2 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration
* two 333.5 kOhm units, each the same device as a filter load
xdeg_p source_p middle vss sky130_fd_pr__res_high_po w=1 l=1026
xdeg_n middle source_n vss sky130_fd_pr__res_high_po w=1 l=1026

* power-down
xoff_p drain_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_n drain_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_bias ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
