core input-referred noise, phase 1 held
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice

* supply and bias
vdd vdd 0 {vdd}
vcore vdd vdd_core 0
iib vdd ib 100n

* input, shorted at the shunt
vinn inn_s 0 0
vinp inp_s 0 dc 0 ac 1
rinn inn_s inn 1k
rinp inp_s inp 1k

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

xdut vdd_core 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib outp outn gopowersense_core

* next stages
xoc vdd 0 outp outn demp demn p1 p1b 0 hi gopowersense_output_chopper
cvip demp 0 0.2p
cvin demn 0 0.2p

.control
set num_threads=1
op
let itail_ua = 1e6*abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id])
echo "itail_ua = $&itail_ua"
noise v(outp,outn) vinp dec 20 10k 40k 1
setplot noise1
* 20 kHz is the point at index 6 of the sweep
let vn_20k_nv = 1e9*inoise_spectrum[6]
let f_check = frequency[6]
echo "f_check_hz = $&f_check"
echo "vn_20k_nv = $&vn_20k_nv"
.endc
.end
