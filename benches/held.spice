* analog chain with the control lines held at their RUN levels, phase 1 held
vsupply vdd 0 {vdd}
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
rreset 0 reset 1k
rbias_en hi bias_en 1k
rboost 0 boost 1k
ren hi en 1k

* reference sink
iiref iref 0 100n
riref iref 0 1g
ciref iref 0 1p

* shunt inputs
vinn inn_drive 0 0
rinn inn_drive inn 1k
rinp inp_drive inp 1k

xbias vdd 0 iref en bias_en boost ib_core ib_vtoi ntau vcas gopowersense_bias
* the core on its own supply, and its feedback side joined to the OTA outputs through loop-break probes
vcore vdd vdd_core 0
xcore vdd_core 0 inp inn ota_p ota_n p1 p1b p2 p2b pz pzb reset bias_en ib_core fbp fbn gopowersense_core
vprobe_p fbp ota_p dc 0 ac 0
vprobe_n fbn ota_n dc 0 ac 0
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0
xdemod vdd 0 ota_p ota_n dem_p dem_n q1 q1b q2 q2b gopowersense_output_chopper
xvtoi vdd 0 dem_p dem_n i_p i_n bias_en ib_vtoi gopowersense_vtoi
xfilter_p vdd 0 i_p outp ntau reset bias_en vcas gopowersense_filter
xfilter_n vdd 0 i_n outn ntau reset bias_en vcas gopowersense_filter
coutp outp 0 2p
coutn outn 0 2p
