loop gain of the OTA's differential and common-mode loops in the analog chain
.include spice/gopowersense.spice
.include benches/chain.spice
vinp inp_drive 0 0

* Each loop is broken by setting one element inside the core to nothing (in the control
* section) and placing a copy here, behind a probe.
xcf_p xcore.gp fbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_n xcore.gn fbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vprobe_p fbp ota_p dc 0 ac 0
vprobe_n fbn ota_n dc 0 ac 0
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0
xsinkc_p xcore.fp cmx 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsinkc_n xcore.fn cmx 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
vprobe_c cmx xcore.cm dc 0 ac 0
iprobe_c 0 cmx dc 0 ac 0

.control
set num_threads=1
alter @m.xcore.xmsinkc_p.msky130_fd_pr__nfet_01v8[m] = 1e-9
alter @m.xcore.xmsinkc_n.msky130_fd_pr__nfet_01v8[m] = 1e-9
alter c.xcore.xcf_p.c1 = 1e-21
alter c.xcore.xcf_n.c1 = 1e-21
op

* the analysis describes a biased circuit only if the tail carries its 2.4 uA
let itail_ua = 1e6*abs(@m.xcore.xmtail.msky130_fd_pr__pfet_01v8[id])
echo "itail_ua = $&itail_ua"
if abs(itail_ua/2.4 - 1) > 0.1
  echo "Error: OTA tail current $&itail_ua uA is not within 10 % of 2.4 uA"
end

* voltage then current injection at each probe (Tian's method)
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
alter vprobe_c ac = 1
ac dec 20 10 1g
alter vprobe_c ac = 0
alter iprobe_c ac = 1
ac dec 20 10 1g

* differential loop
setplot ac2
let s = 1/v(ota_p)
let g = -ac1.v(ota_p)*s - (1 - i(vprobe_p))*s
let t_signal = g/(s - g)
let tm = db(t_signal)
let tp = 180/pi*cph(t_signal)
let closed = db(t_signal/(1 + t_signal))
meas ac ugf_signal when tm=0 fall=1
meas ac ph_signal find tp at=ugf_signal
meas ac f3db_signal when closed=-3.0103 fall=1
let pm_signal_deg = 180 + ph_signal
let tau_cl_us = 1e6/(2*pi*f3db_signal)
echo "pm_signal_deg = $&pm_signal_deg"
echo "tau_cl_us = $&tau_cl_us"

* common-mode loop
setplot ac4
let s = 1/v(cmx)
let g = -ac3.v(xcore.cm)*s - (1 - i(vprobe_c))*s
let t_common = g/(s - g)
let tm = db(t_common)
let tp = 180/pi*cph(t_common)
meas ac ugf_common when tm=0 fall=1
meas ac ph_common find tp at=ugf_common
let pm_common_deg = 180 + ph_common
echo "pm_common_deg = $&pm_common_deg"
.endc
.end
