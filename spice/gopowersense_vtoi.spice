.subckt gopowersense_vtoi vdd vss inp inn ioutp ioutn en ib

* enable complement
* two series nfets so that the inverter holds two devices off in power-down
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_n1 enb en inv_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_n2 inv_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias diode
* two stacks at 50 nA each, so that every unit stack below copies exactly half of ib
xbias_1a ib ib bias_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_1b bias_1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2a ib ib bias_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2b bias_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet reference
xref_na pbias ib ref_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_nb ref_n ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_pa ref_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_pb pbias pbias ref_p vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p side follower
* ten reference stacks into the source node, 0.1 uA for the pair device and I0 for the feedback device
* repeated stacks rather than a wider device, because the kit bins the threshold by width
xsrc_p1a src_p_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p1b source_p pbias src_p_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p2a src_p_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p2b source_p pbias src_p_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p3a src_p_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p3b source_p pbias src_p_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p4a src_p_4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p4b source_p pbias src_p_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p5a src_p_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p5b source_p pbias src_p_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p6a src_p_6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p6b source_p pbias src_p_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p7a src_p_7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p7b source_p pbias src_p_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p8a src_p_8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p8b source_p pbias src_p_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p9a src_p_9 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p9b source_p pbias src_p_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p10a src_p_10 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p10b source_p pbias src_p_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair device with its well on its source, 1000 um2 for 0.34 mV sigma
xin_p drain_p inp source_p source_p sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
* 0.1 uA sink, two unit stacks
* the pair device's gm damps the local loop, which at 50 nA rang near the OTA's unity-gain frequency
xsink_pa drain_p ib sink_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_pb sink_p ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2a drain_p ib sink_p_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2b sink_p_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback device, four unit stacks
* lvt, so that the pair device keeps its drain headroom at ff with the input at its lowest
xfb_p1a fb_p_1 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p1b fold_p drain_p fb_p_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p2a fb_p_2 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p2b fold_p drain_p fb_p_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p3a fb_p_3 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p3b fold_p drain_p fb_p_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p4a fb_p_4 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p4b fold_p drain_p fb_p_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drain diodes under the source node and a matching cascode on the copy, so that the copy sees the feedback device's drain voltage
* small, because their gate area loads the source node and sets the local loop's second pole
* their mismatch only moves a cascoded drain, so it costs no copy accuracy
xfold_p1 source_p source_p fold_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_p2 source_p source_p fold_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_p3 source_p source_p fold_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_p4 source_p source_p fold_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* quarter copy
xcas_p turn_n source_p copy_p_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_pa copy_p_1 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_pb copy_p_2 drain_p copy_p_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* n side follower
xsrc_n1a src_n_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n1b source_n pbias src_n_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n2a src_n_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n2b source_n pbias src_n_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n3a src_n_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n3b source_n pbias src_n_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n4a src_n_4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n4b source_n pbias src_n_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n5a src_n_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n5b source_n pbias src_n_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n6a src_n_6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n6b source_n pbias src_n_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n7a src_n_7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n7b source_n pbias src_n_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n8a src_n_8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n8b source_n pbias src_n_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n9a src_n_9 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n9b source_n pbias src_n_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n10a src_n_10 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n10b source_n pbias src_n_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n drain_n inn source_n source_n sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xsink_na drain_n ib sink_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_nb sink_n ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2a drain_n ib sink_n_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2b sink_n_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_n1a fb_n_1 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n1b fold_n drain_n fb_n_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n2a fb_n_2 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n2b fold_n drain_n fb_n_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n3a fb_n_3 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n3b fold_n drain_n fb_n_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n4a fb_n_4 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n4b fold_n drain_n fb_n_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_n1 source_n source_n fold_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_n2 source_n source_n fold_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_n3 source_n source_n fold_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_n4 source_n source_n fold_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_n turn_p source_n copy_n_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_na copy_n_1 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_nb copy_n_2 drain_n copy_n_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration
* two 333.5 kOhm units, each the same device as a filter load
xdeg_p source_p middle vss sky130_fd_pr__res_high_po w=1 l=1026
xdeg_n middle source_n vss sky130_fd_pr__res_high_po w=1 l=1026

* output mirrors
* the feedback current falls on the side whose input rises, so ioutp is turned round from the n side
* lvt, so that the copy cascodes keep their drain headroom at ss
xturn_pa turn_p_1 turn_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xturn_pb turn_p turn_p turn_p_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p1a out_p_1 turn_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p1b ioutp turn_p out_p_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p2a out_p_2 turn_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p2b ioutp turn_p out_p_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p3a out_p_3 turn_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p3b ioutp turn_p out_p_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p4a out_p_4 turn_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p4b ioutp turn_p out_p_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xturn_na turn_n_1 turn_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xturn_nb turn_n turn_n turn_n_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n1a out_n_1 turn_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n1b ioutn turn_n out_n_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n2a out_n_2 turn_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n2b ioutn turn_n out_n_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n3a out_n_3 turn_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n3b ioutn turn_n out_n_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n4a out_n_4 turn_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_n4b ioutn turn_n out_n_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down
xoff_bias ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_p drain_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_n drain_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_turn_p turn_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_turn_n turn_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
