common-mode kick of the ota output at the chopper edges, each chopper held in turn
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice
.include spice/gopowersense_vtoi.spice

.param period=50u
.param tstart=40u
.param width={period/2 - 70n}
.param hold_in=0
.param hold_out=0
.param vd=10m

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib 100n
iib_vtoi vdd ib_vtoi 100n

* input, INN at the shunt ground
vinp inp_s 0 {vd}
vinn inn_s 0 0
rinp inp_s inp 1k
rinn inn_s inn 1k

* enable, reset released at 20 us while the input is idle
ven en_s 0 {vdd}
vrst rst_s 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
ren en_s en 1k
rrst rst_s rst 1k

* chopper phases, 2 ns edges, 50 ns non-overlap, chopping from tstart
vclk1 clk1 0 pulse(0 {vdd} {tstart} 2n 2n {width} {period})
vclk2 clk2 0 pulse(0 {vdd} {tstart + period/2} 2n 2n {width} {period})
vidle idle 0 pwl(0 {vdd} {tstart - 60n} {vdd} {tstart - 58n} 0)

* a held chopper stays in phase 1
bp1 p1_s 0 v = hold_in > 0.5 ? {vdd} : v(clk1)
bp2 p2_s 0 v = hold_in > 0.5 ? 0 : v(clk2)
bpz pz_s 0 v = hold_in > 0.5 ? 0 : v(idle)
bq1 q1_s 0 v = hold_out > 0.5 ? {vdd} : max(v(clk1), v(idle))
bq2 q2_s 0 v = hold_out > 0.5 ? 0 : v(clk2)
bp1b p1b_s 0 v = {vdd} - v(p1_s)
bp2b p2b_s 0 v = {vdd} - v(p2_s)
bpzb pzb_s 0 v = {vdd} - v(pz_s)
bq1b q1b_s 0 v = {vdd} - v(q1_s)
bq2b q2b_s 0 v = {vdd} - v(q2_s)
rp1 p1_s p1 1k
rp1b p1b_s p1b 1k
rp2 p2_s p2 1k
rp2b p2b_s p2b 1k
rpz pz_s pz 1k
rpzb pzb_s pzb 1k
rq1 q1_s q1 1k
rq1b q1b_s q1b 1k
rq2 q2_s q2 1k
rq2b q2b_s q2b 1k

xdut vdd 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib outp outn gopowersense_core
xoc vdd 0 outp outn demp demn q1 q1b q2 q2b gopowersense_output_chopper
xvtoi vdd 0 demp demn ioutp ioutn en ib_vtoi gopowersense_vtoi

* filter inputs as v-to-i loads
xloadp ioutp ioutp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadn ioutn ioutn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(outp) v(outn)

* kick peak against the mean over four whole periods after four periods of chopping
let t1 = 40u + 4*50u
let t2 = t1 + 4*50u

tran 2n 440u 0 10n
let vcm = (v(outp) + v(outn))/2
meas tran cm_mean avg vcm from=$&t1 to=$&t2
meas tran cm_high max vcm from=$&t1 to=$&t2
meas tran cm_low min vcm from=$&t1 to=$&t2
let kick_both_mv = 1e3*max(cm_high - cm_mean, cm_mean - cm_low)
echo "kick_both_mv = $&kick_both_mv"

alterparam hold_out=1
reset
tran 2n 440u 0 10n
let vcm = (v(outp) + v(outn))/2
meas tran cm_mean avg vcm from=$&t1 to=$&t2
meas tran cm_high max vcm from=$&t1 to=$&t2
meas tran cm_low min vcm from=$&t1 to=$&t2
let kick_input_mv = 1e3*max(cm_high - cm_mean, cm_mean - cm_low)
echo "kick_input_mv = $&kick_input_mv"

alterparam hold_out=0
alterparam hold_in=1
reset
tran 2n 440u 0 10n
let vcm = (v(outp) + v(outn))/2
meas tran cm_mean avg vcm from=$&t1 to=$&t2
meas tran cm_high max vcm from=$&t1 to=$&t2
meas tran cm_low min vcm from=$&t1 to=$&t2
let kick_output_mv = 1e3*max(cm_high - cm_mean, cm_mean - cm_low)
echo "kick_output_mv = $&kick_output_mv"
.endc
.end
