core loop gain, differential and common-mode loops
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib 100n

* input, shorted at the shunt
vinp inp_s 0 0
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
rrst 0 rst 1k
ren hi en 1k

xdut vdd 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib outp outn gopowersense_core

* next stages
xoc vdd 0 outp outn demp demn p1 p1b 0 hi gopowersense_output_chopper
cvip demp 0 0.2p
cvin demn 0 0.2p

* Both loops are broken inside the core by moving one element to the bench. The control
* section sets the core's own feedback capacitors and common-mode sinks to nothing,
* and these copies, with a probe in series, take their place.

* differential loop probe, at the feedback capacitors
xcf_p xdut.gp fbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_n xdut.gn fbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vprobe_p fbp outp dc 0 ac 0
vprobe_n fbn outn dc 0 ac 0
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0

* common-mode loop probe, at the sink gates
xsinkc_p xdut.fp cmx 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsinkc_n xdut.fn cmx 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
vprobe_c cmx xdut.cm dc 0 ac 0
iprobe_c 0 cmx dc 0 ac 0

.control
set num_threads=1
alter @m.xdut.xmsinkc_p.msky130_fd_pr__nfet_01v8[m] = 1e-9
alter @m.xdut.xmsinkc_n.msky130_fd_pr__nfet_01v8[m] = 1e-9
op
let itail_ua = 1e6*abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id])
let icore_ua = 1e6*(-i(vdd)) - 0.1
echo "itail_ua = $&itail_ua"
echo "icore_ua = $&icore_ua"

alter c.xdut.xcf_p.c1 = 1e-21
alter c.xdut.xcf_n.c1 = 1e-21

* Loop gain from a voltage and a current injection at each probe (y is the probe's
* forward side, x its return): with v2 and ip2 from the current run,
* T = G/(S - G), S = 1/v2, Y = (ip2 + 1)/v2, G = -vx1/v2 - Y.

* differential, voltage then current
alter vprobe_p ac = 1
alter vprobe_n ac = -1
ac dec 20 10 1g
alter vprobe_p ac = 0
alter vprobe_n ac = 0
alter iprobe_p ac = 1
alter iprobe_n ac = -1
ac dec 20 10 1g
alter iprobe_p ac = 0
alter iprobe_n ac = 0

* common mode, voltage then current
alter vprobe_c ac = 1
ac dec 20 10 1g
alter vprobe_c ac = 0
alter iprobe_c ac = 1
ac dec 20 10 1g

* differential loop
setplot ac2
let s = 1/v(outp)
let g = -ac1.v(outp)*s - (1 - i(vprobe_p))*s
let t_signal = g/(s - g)
let tm = db(t_signal)
let tp = 180/pi*cph(t_signal)
let closed = db(t_signal/(1 + t_signal))
let closed_dc = closed[0]
meas ac ugf_signal when tm=0 fall=1
meas ac ph_signal find tp at=ugf_signal
meas ac f3db_signal when closed=-3.0103 fall=1
let pm_signal_deg = 180 + ph_signal
let ugf_signal_mhz = ugf_signal/1e6
let tau_cl_us = 1e6/(2*pi*f3db_signal)
let a0_signal_db = tm[0]
echo "pm_signal_deg = $&pm_signal_deg"
echo "ugf_signal_mhz = $&ugf_signal_mhz"
echo "tau_cl_us = $&tau_cl_us"
echo "loop_dc_signal_db = $&a0_signal_db"
wrdata loop_signal t_signal

* common-mode loop
setplot ac4
let s = 1/v(cmx)
let g = -ac3.v(xdut.cm)*s - (1 - i(vprobe_c))*s
let t_common = g/(s - g)
let tm = db(t_common)
let tp = 180/pi*cph(t_common)
meas ac ugf_common when tm=0 fall=1
meas ac ph_common find tp at=ugf_common
let pm_common_deg = 180 + ph_common
let ugf_common_mhz = ugf_common/1e6
let a0_common_db = tm[0]
echo "pm_common_deg = $&pm_common_deg"
echo "ugf_common_mhz = $&ugf_common_mhz"
echo "loop_dc_common_db = $&a0_common_db"
.endc
.end
