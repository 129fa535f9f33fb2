loop gain of the OTA's differential and common-mode loops in the analog chain
.include spice/gopowersense.spice
.include benches/held.spice
vinp inp_drive 0 0

* Both loops are broken at the probes between the OTA outputs and the core's feedback side (held.spice),
* which carries Cf, the pseudo-resistors and the common-mode sense. Opposite injections give the
* differential loop and equal ones the common-mode loop.
.control
set num_threads=1
op

* the analysis describes a biased circuit only if the core draws its 3.5 uA
let icore_ua = 1e6*i(vcore)
echo "icore_ua = $&icore_ua"
if abs(icore_ua/3.5 - 1) > 0.1
  echo "Error: core supply current $&icore_ua uA is not within 10 % of 3.5 uA"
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
alter vprobe_p ac = 1
alter vprobe_n ac = 1
ac dec 20 10 1g
alter vprobe_p ac = 0
alter vprobe_n ac = 0
alter iprobe_p ac = 1
alter iprobe_n ac = 1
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
let s = 1/v(ota_p)
let g = -ac3.v(ota_p)*s - (1 - i(vprobe_p))*s
let t_common = g/(s - g)
let tm = db(t_common)
let tp = 180/pi*cph(t_common)
meas ac ugf_common when tm=0 fall=1
meas ac ph_common find tp at=ugf_common
let pm_common_deg = 180 + ph_common
echo "pm_common_deg = $&pm_common_deg"
.endc
.end
