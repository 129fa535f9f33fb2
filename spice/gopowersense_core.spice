.subckt gopowersense_core vdd vss inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib fbp fbn

* The core builds its cascode, common-mode and mirror references from its own ib,
* so the drawn cell needs no other bias line.
* fbp and fbn carry the feedback network and the common-mode sense. The level above joins them
* to outp and outn, and a stability bench breaks both loops there.

* control inverters
* stacked pairs, so a static inverter has two devices off
xmenb_p1 enb_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenb_p2 enb en enb_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenb_n1 enb en enb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenb_n2 enb_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrstb_p1 rstb_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrstb_p2 rstb rst rstb_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrstb_n1 rstb rst rstb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrstb_n2 rstb_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input chopper
* small switches keep the injected charge low, Cin settles in a few ns
xmsw_pp_n cp p1 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_pp_p cp p1b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_pn_n cp p2 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_pn_p cp p2b inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_pz_n cp pz inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_pz_p cp pzb inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_nn_n cn p1 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_nn_p cn p1b inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_np_n cn p2 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_np_p cn p2b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_nz_n cn pz inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw_nz_p cn pzb inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input capacitors
xcin_p1 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p2 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p3 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p4 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p5 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p6 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p7 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p8 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p9 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p10 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p11 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p12 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p13 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p14 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p15 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p16 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p17 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p18 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p19 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p20 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_p21 gp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n1 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n2 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n3 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n4 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n5 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n6 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n7 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n8 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n9 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n10 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n11 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n12 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n13 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n14 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n15 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n16 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n17 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n18 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n19 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n20 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin_n21 gn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* feedback capacitors
xcf_p gp fbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_n gn fbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset switches
* pmos in a well on the output, so no junction on the ota input leaks to a rail and the
* pseudo-resistors alone set its dc level
xmrst_p fbn rstb gp fbn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrst_n fbp rstb gn fbp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pseudo-resistors
* each half is a diode-connected pmos one way and a lateral pnp the other
xmpr_p1 prp prp gp gp sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr_p2 prp prp fbn fbn sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr_n1 prn prn gn gn sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr_n2 prn prn fbp fbp sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference diode
* vgs near 0.6 V at 100 nA, so its gate also serves as the common-mode reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror master
xmpm_n pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 2 um finger is the unit of every pmos source
xmpm_p pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascode bias
* 50 nA
xmpc_n pc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four in series, so the loads keep 0.2 V at ss
xmpc_p1 pc pc pcx1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc_p2 pcx1 pc pcx2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc_p3 pcx2 pc pcx3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc_p4 pcx3 pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos cascode bias
* 50 nA
xmnc_p nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three in series, so the sinks keep 0.15 V
xmnc_n1 nc nc ncx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_n2 ncx1 nc ncx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_n3 ncx2 nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xmpd_ib ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd_pc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd_nc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd_cm cm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd_cs cs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ota tail
* 2.4 uA, 24 fingers of the master
xmtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=10 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92

* input pair
* 1.2 uA each, deep in weak inversion for gm/id near 17
xmin_p fn gp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin_n fp gn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks
* 1.2 uA fixed part, twelve fingers of the reference, long for flicker noise
xmsink_p fp ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=13 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xmsink_n fn ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=13 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
* 0.25 uA set by the common-mode loop, 1.25 times its diode
xmsinkc_p fp cm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsinkc_n fn cm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58

* nmos cascodes
xmcn_p outp nc fp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn_n outn nc fn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos loads
* 0.25 uA, long so their flicker noise stays small
xmld_p ldp pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmld_n ldn pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* pmos cascodes
xmcp_p outp pc ldp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp_n outn pc ldn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode amplifier
* 0.2 uA tails
xmct_a cta pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmct_b ctb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* long pairs keep the loop's unity-gain frequency below the diode pole
xmc1 cs fbp cta cta sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 cm ib cta cta sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 cs fbn ctb ctb sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 cm ib ctb ctb sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcs cs cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcm cm cm vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
