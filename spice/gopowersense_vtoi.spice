.subckt gopowersense_vtoi vdd vss inp inn ioutp ioutn en ib

* enable complement
* two series nfets so that the inverter holds two devices off in power-down
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n1 enb en inv_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n2 inv_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode
* two stacks at 50 nA each, so that every unit stack below copies exactly half of ib
* the unit is W/L 1/80 and 80 um2, long so that the sinks below match in strong inversion
xbias_1a ib ib bias_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_1b bias_1_1 ib bias_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_1c bias_1_2 ib bias_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_1d bias_1_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2a ib ib bias_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2b bias_2_1 ib bias_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2c bias_2_2 ib bias_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2d bias_2_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet reference
* four units, 200 nA, so that pbias with the gates of twenty source units settles within about 150 us of enable
* the source unit is W/L 2/80 and 160 um2, in strong inversion at 50 nA
xref_n1a pbias ib ref_n1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n1b ref_n1_1 ib ref_n1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n1c ref_n1_2 ib ref_n1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n1d ref_n1_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p1a pbias pbias ref_p1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p1b ref_p1_1 pbias ref_p1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p1c ref_p1_2 pbias ref_p1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p1d ref_p1_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n2a pbias ib ref_n2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n2b ref_n2_1 ib ref_n2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n2c ref_n2_2 ib ref_n2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n2d ref_n2_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p2a pbias pbias ref_p2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p2b ref_p2_1 pbias ref_p2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p2c ref_p2_2 pbias ref_p2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p2d ref_p2_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n3a pbias ib ref_n3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n3b ref_n3_1 ib ref_n3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n3c ref_n3_2 ib ref_n3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n3d ref_n3_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p3a pbias pbias ref_p3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p3b ref_p3_1 pbias ref_p3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p3c ref_p3_2 pbias ref_p3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p3d ref_p3_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n4a pbias ib ref_n4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n4b ref_n4_1 ib ref_n4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n4c ref_n4_2 ib ref_n4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n4d ref_n4_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p4a pbias pbias ref_p4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p4b ref_p4_1 pbias ref_p4_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p4c ref_p4_2 pbias ref_p4_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p4d ref_p4_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p side follower
* offset shares below are input-referred 1 sigma at ss and 0 C, for the devices of one side
* ten source units into the source node, 0.1 uA for the pair device and I0 for the feedback device
* 1600 um2 a side, 10.8 uV
xsrc_p1a source_p pbias src_p_1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p1b src_p_1_1 pbias src_p_1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p1c src_p_1_2 pbias src_p_1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p1d src_p_1_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p2a source_p pbias src_p_2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p2b src_p_2_1 pbias src_p_2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p2c src_p_2_2 pbias src_p_2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p2d src_p_2_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p3a source_p pbias src_p_3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p3b src_p_3_1 pbias src_p_3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p3c src_p_3_2 pbias src_p_3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p3d src_p_3_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p4a source_p pbias src_p_4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p4b src_p_4_1 pbias src_p_4_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p4c src_p_4_2 pbias src_p_4_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p4d src_p_4_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p5a source_p pbias src_p_5_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p5b src_p_5_1 pbias src_p_5_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p5c src_p_5_2 pbias src_p_5_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p5d src_p_5_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p6a source_p pbias src_p_6_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p6b src_p_6_1 pbias src_p_6_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p6c src_p_6_2 pbias src_p_6_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p6d src_p_6_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p7a source_p pbias src_p_7_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p7b src_p_7_1 pbias src_p_7_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p7c src_p_7_2 pbias src_p_7_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p7d src_p_7_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p8a source_p pbias src_p_8_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p8b src_p_8_1 pbias src_p_8_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p8c src_p_8_2 pbias src_p_8_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p8d src_p_8_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p9a source_p pbias src_p_9_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p9b src_p_9_1 pbias src_p_9_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p9c src_p_9_2 pbias src_p_9_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p9d src_p_9_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p10a source_p pbias src_p_10_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p10b src_p_10_1 pbias src_p_10_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p10c src_p_10_2 pbias src_p_10_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_p10d src_p_10_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair device with its well on its source, 1000 um2, 15.9 uV
xin_p drain_p inp source_p source_p sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
* 0.1 uA sink, two bias units, 13.6 uV
* the pair device's gm damps the local loop, which at 50 nA rang near the OTA's unity-gain frequency
* a sink error also moves the pair's source, so it counts about 1.8 times at the output
xsink_p1a drain_p ib sink_p_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p1b sink_p_1_1 ib sink_p_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p1c sink_p_1_2 ib sink_p_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p1d sink_p_1_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2a drain_p ib sink_p_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2b sink_p_2_1 ib sink_p_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2c sink_p_2_2 ib sink_p_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2d sink_p_2_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback device, two chains of four, W/L 0.2 and 1280 um2, 15.6 uV
* lvt, so that the pair device keeps its drain headroom at ff with the input at its lowest
* long enough for moderate inversion, and no longer, because its gate area sets the closed-loop time constant of the OTA
xfb_p1a source_p drain_p fb_p_1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p1b fb_p_1_1 drain_p fb_p_1_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p1c fb_p_1_2 drain_p fb_p_1_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p1d fb_p_1_3 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p2a source_p drain_p fb_p_2_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p2b fb_p_2_1 drain_p fb_p_2_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p2c fb_p_2_2 drain_p fb_p_2_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p2d fb_p_2_3 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* quarter copy, one chain of eight, the same 1280 um2 as the feedback device, 15.4 uV
* no cascode, because the copy's drain sits on the turn diode, whose voltage at ss leaves no room for one
* the copy's drain then differs from the feedback device's by several hundred millivolts, which moves the transconductance by less than 1 %
xcopy_pa turn_n drain_p copy_p_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_pb copy_p_1 drain_p copy_p_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_pc copy_p_2 drain_p copy_p_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_pd copy_p_3 drain_p copy_p_4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_pe copy_p_4 drain_p copy_p_5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_pf copy_p_5 drain_p copy_p_6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_pg copy_p_6 drain_p copy_p_7 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_ph copy_p_7 drain_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n side follower
xsrc_n1a source_n pbias src_n_1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n1b src_n_1_1 pbias src_n_1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n1c src_n_1_2 pbias src_n_1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n1d src_n_1_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n2a source_n pbias src_n_2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n2b src_n_2_1 pbias src_n_2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n2c src_n_2_2 pbias src_n_2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n2d src_n_2_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n3a source_n pbias src_n_3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n3b src_n_3_1 pbias src_n_3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n3c src_n_3_2 pbias src_n_3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n3d src_n_3_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n4a source_n pbias src_n_4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n4b src_n_4_1 pbias src_n_4_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n4c src_n_4_2 pbias src_n_4_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n4d src_n_4_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n5a source_n pbias src_n_5_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n5b src_n_5_1 pbias src_n_5_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n5c src_n_5_2 pbias src_n_5_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n5d src_n_5_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n6a source_n pbias src_n_6_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n6b src_n_6_1 pbias src_n_6_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n6c src_n_6_2 pbias src_n_6_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n6d src_n_6_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n7a source_n pbias src_n_7_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n7b src_n_7_1 pbias src_n_7_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n7c src_n_7_2 pbias src_n_7_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n7d src_n_7_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n8a source_n pbias src_n_8_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n8b src_n_8_1 pbias src_n_8_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n8c src_n_8_2 pbias src_n_8_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n8d src_n_8_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n9a source_n pbias src_n_9_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n9b src_n_9_1 pbias src_n_9_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n9c src_n_9_2 pbias src_n_9_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n9d src_n_9_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n10a source_n pbias src_n_10_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n10b src_n_10_1 pbias src_n_10_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n10c src_n_10_2 pbias src_n_10_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n10d src_n_10_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n drain_n inn source_n source_n sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xsink_n1a drain_n ib sink_n_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n1b sink_n_1_1 ib sink_n_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n1c sink_n_1_2 ib sink_n_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n1d sink_n_1_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2a drain_n ib sink_n_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2b sink_n_2_1 ib sink_n_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2c sink_n_2_2 ib sink_n_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2d sink_n_2_3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_n1a source_n drain_n fb_n_1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n1b fb_n_1_1 drain_n fb_n_1_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n1c fb_n_1_2 drain_n fb_n_1_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n1d fb_n_1_3 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n2a source_n drain_n fb_n_2_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n2b fb_n_2_1 drain_n fb_n_2_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n2c fb_n_2_2 drain_n fb_n_2_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_n2d fb_n_2_3 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_na turn_p drain_n copy_n_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_nb copy_n_1 drain_n copy_n_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_nc copy_n_2 drain_n copy_n_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_nd copy_n_3 drain_n copy_n_4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_ne copy_n_4 drain_n copy_n_5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_nf copy_n_5 drain_n copy_n_6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_ng copy_n_6 drain_n copy_n_7 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_nh copy_n_7 drain_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration
* two 333.5 kOhm units, each the same device as a filter load
xdeg_p source_p middle vss sky130_fd_pr__res_high_po w=1 l=1026
xdeg_n middle source_n vss sky130_fd_pr__res_high_po w=1 l=1026

* output mirrors
* the feedback current falls on the side whose input rises, so ioutp is turned round from the n side
* 1:4 from one w=6 l=20 device, the input a chain of four and each output two chains of two, 480 um2 each, 19 uV each side of the ratio
* W/L 0.075 at the input, weak enough that the turn diode stays above the copy's saturation voltage at ss
* no larger, because power-down pulls the turn node to vdd and at enable only the 0.1 uA copy pulls it down
xturn_pa turn_p turn_p turn_p_1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_pb turn_p_1 turn_p turn_p_2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_pc turn_p_2 turn_p turn_p_3 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_pd turn_p_3 turn_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_p1a ioutp turn_p out_p_1_1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_p1b out_p_1_1 turn_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_p2a ioutp turn_p out_p_2_1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_p2b out_p_2_1 turn_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_na turn_n turn_n turn_n_1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_nb turn_n_1 turn_n turn_n_2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_nc turn_n_2 turn_n turn_n_3 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturn_nd turn_n_3 turn_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_n1a ioutn turn_n out_n_1_1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_n1b out_n_1_1 turn_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_n2a ioutn turn_n out_n_2_1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_n2b out_n_2_1 turn_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down
xoff_bias ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p drain_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n drain_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_turn_p turn_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_turn_n turn_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
