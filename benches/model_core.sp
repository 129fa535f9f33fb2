chopped core with the output chopper and the V-to-I as load, bench phases and bias, for the model
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice
.include spice/gopowersense_vtoi.spice

.param period=50u
.param tstart=40u
.param width={period/2 - 70n}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib 100n
iib_vtoi vdd ib_vtoi 100n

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

* phases, 10 ns edges, 50 ns non-overlap, chopping from tstart
vclk1 clk1 0 pulse(0 {vdd} {tstart} 10n 10n {width} {period})
vclk2 clk2 0 pulse(0 {vdd} {tstart + period/2} 10n 10n {width} {period})
vidle idle 0 pwl(0 {vdd} {tstart - 60n} {vdd} {tstart - 50n} 0)
bq1 q1_s 0 v = max(v(clk1), v(idle))
bp1b p1b_s 0 v = {vdd} - v(clk1)
bp2b p2b_s 0 v = {vdd} - v(clk2)
bpzb pzb_s 0 v = {vdd} - v(idle)
bq1b q1b_s 0 v = {vdd} - v(q1_s)
rp1 clk1 p1 1k
rp1b p1b_s p1b 1k
rp2 clk2 p2 1k
rp2b p2b_s p2b 1k
rpz idle pz 1k
rpzb pzb_s pzb 1k
rq1 q1_s q1 1k
rq1b q1b_s q1b 1k
rq2 clk2 q2 1k
rq2b p2b_s q2b 1k

xdut vdd 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib outp outn gopowersense_core
xoc vdd 0 outp outn demp demn q1 q1b q2 q2b gopowersense_output_chopper
xvtoi vdd 0 demp demn ioutp ioutn en ib_vtoi gopowersense_vtoi

* filter inputs as v-to-i loads
xloadp ioutp ioutp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadn ioutn ioutn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* one capacitor unit at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(demp) v(demn) i(vinp) i(vinn) i(vunit)

* unit capacitance from its current at 1 MHz
ac lin 1 1meg 1meg
let c_unit = abs(i(vunit))/(2*pi*1e6)
let c_unit_ff = 1e15*c_unit
echo "c_unit_ff = $&c_unit_ff"

* three periods of chopping at +10 mV, then at 0 mV; the second and third are read
tran 5n 190u 0 100n
let vdem = v(demp) - v(demn)
wrdata model_core_10.txt vdem i(vinp) i(vinn)
destroy
alter vinp dc = 0
tran 5n 190u 0 100n
let vdem = v(demp) - v(demn)
wrdata model_core_0.txt vdem i(vinp) i(vinn)
.endc
.end
