core and output chopper, chopped gain and offset
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice

.param period=50u
.param tstart=40u
.param width={period/2 - 70n}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib 100n

* input, INN at the shunt ground
vinp inp_s 0 10m
vinn inn_s 0 0
rinp inp_s inp 1k
rinn inn_s inn 1k

* enable, reset released at 20 us while the input is idle
ven en_s 0 {vdd}
vrst rst_s 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
ren en_s en 1k
rrst rst_s rst 1k

* phases, 50 ns non-overlap, chopping from tstart
vp1 p1_s 0 pulse(0 {vdd} {tstart} 10n 10n {width} {period})
vp1b p1b_s 0 pulse({vdd} 0 {tstart} 10n 10n {width} {period})
vp2 p2_s 0 pulse(0 {vdd} {tstart + period/2} 10n 10n {width} {period})
vp2b p2b_s 0 pulse({vdd} 0 {tstart + period/2} 10n 10n {width} {period})
vpz pz_s 0 pwl(0 {vdd} {tstart - 60n} {vdd} {tstart - 50n} 0)
vpzb pzb_s 0 pwl(0 0 {tstart - 60n} 0 {tstart - 50n} {vdd})
bq1 q1_s 0 v = max(v(p1_s), v(pz_s))
bq1b q1b_s 0 v = {vdd} - max(v(p1_s), v(pz_s))
rp1 p1_s p1 1k
rp1b p1b_s p1b 1k
rp2 p2_s p2 1k
rp2b p2b_s p2b 1k
rpz pz_s pz 1k
rpzb pzb_s pzb 1k
rq1 q1_s q1 1k
rq1b q1b_s q1b 1k

xdut vdd 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib outp outn gopowersense_core
xoc vdd 0 outp outn demp demn q1 q1b p2 p2b gopowersense_output_chopper

* v-to-i input as load
cvip demp 0 0.2p
cvin demn 0 0.2p

.control
set num_threads=1
save v(demp) v(demn) v(outp) v(outn)

* averages over four whole periods after four periods of chopping
let t1 = 40u + 4*50u
let t2 = t1 + 4*50u

tran 5n 440u 0 20n
let vdem = v(demp) - v(demn)
let vcm = (v(outp) + v(outn))/2
meas tran avg_signal avg vdem from=$&t1 to=$&t2
meas tran cm_signal avg vcm from=$&t1 to=$&t2
let gain_vv = avg_signal/10m
echo "gain_vv = $&gain_vv"
echo "vcm_out = $&cm_signal"
wrdata chop_signal vdem v(outp) v(outn)

alter vinp dc=0
tran 5n 440u 0 20n
let vdem = v(demp) - v(demn)
meas tran avg_zero avg vdem from=$&t1 to=$&t2
let offset_fe_uv = 1e6*avg_zero/20
echo "offset_fe_uv = $&offset_fe_uv"
.endc
.end
