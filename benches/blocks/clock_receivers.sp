clock block pin receivers, thresholds and edges at the kit cell pins
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/spice/gopowersense_sequencer.spice
.include spice/gopowersense_clock.spice

* the clock block and its load on separate supplies
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* pins: 10 ns edges through 1 kOhm, CLK up at 10 ns and down at 40 ns, EN up at 70 ns and down
* at 100 ns, then a 10 us triangle on EN for the thresholds
vclk clk_drive 0 pwl(0 0 10n 0 20n {vdd} 40n {vdd} 50n 0)
ven en_drive 0 pwl(0 0 70n 0 80n {vdd} 100n {vdd} 110n 0 1u 0 11u {vdd} 21u 0)
rclk clk_drive clk 1k
ren en_drive en 1k

xdut vdd 0 clk en chop_en clk_rx en_rx p1 p1b p2 p2b pz pzb q1 q1b q2 q2b gopowersense_clock

* loads: the sequencer on the received pins, the core and output chopper on the phases
xload vdd_load 0 clk_rx en_rx load_bias_en chop_en load_reset load_boost load_ready gopowersense_sequencer
cw_clk clk 0 20f
cw_en en 0 20f
cw_clk_rx clk_rx 0 20f
cw_en_rx en_rx 0 30f
cw_chop_en chop_en 0 10f
cp1 p1 0 30f
cp1b p1b 0 30f
cp2 p2 0 30f
cp2b p2b 0 30f
cpz pz 0 30f
cpzb pzb 0 30f
cq1 q1 0 20f
cq1b q1b 0 20f
cq2 q2 0 20f
cq2b q2b 0 20f
cload_bias_en load_bias_en 0 30f
cload_reset load_reset 0 30f
cload_boost load_boost 0 10f
cload_ready load_ready 0 10f

.csparam vdd={vdd}

.control
set num_threads=1
save v(clk) v(en) v(clk_rx) v(en_rx) v(xdut.clk_st) i(vsupply)
let low = 0.1 * vdd
let high = 0.9 * vdd
let half = 0.5 * vdd

* thresholds: the pin voltage where en_rx crosses half supply on the slow EN triangle
tran 10n 22u
meas tran t_up when v(en_rx)=$&half rise=1 from=1u
meas tran t_down when v(en_rx)=$&half fall=1 from=11u
meas tran threshold_rise find v(en) at=t_up
meas tran threshold_fall find v(en) at=t_down
set threshold_rise = $&threshold_rise
set threshold_fall = $&threshold_fall

* edges with 5 ps steps, since the kit cells' nodes carry too little charge to hold back the step control
tran 1p 120n 0 5p
let hysteresis_mv = ($threshold_rise - $threshold_fall) * 1e3
echo "threshold_rise_v = $threshold_rise"
echo "threshold_fall_v = $threshold_fall"
echo "hysteresis_mv = $&hysteresis_mv"

* clk_rx at the sequencer's clock buffer, 10 to 90 %
meas tran clk_rise_10 when v(clk_rx)=$&low rise=1
meas tran clk_rise_90 when v(clk_rx)=$&high rise=1
meas tran clk_fall_90 when v(clk_rx)=$&high fall=1
meas tran clk_fall_10 when v(clk_rx)=$&low fall=1
let clk_rx_rise_ns = (clk_rise_90 - clk_rise_10) * 1e9
let clk_rx_fall_ns = (clk_fall_10 - clk_fall_90) * 1e9
echo "clk_rx_rise_ns = $&clk_rx_rise_ns"
echo "clk_rx_fall_ns = $&clk_rx_fall_ns"

* en_rx at the flip-flops' reset and set pins, 10 to 90 %
meas tran en_rise_10 when v(en_rx)=$&low rise=1
meas tran en_rise_90 when v(en_rx)=$&high rise=1
meas tran en_fall_90 when v(en_rx)=$&high fall=1
meas tran en_fall_10 when v(en_rx)=$&low fall=1
let en_rx_rise_ns = (en_rise_90 - en_rise_10) * 1e9
let en_rx_fall_ns = (en_fall_10 - en_fall_90) * 1e9
echo "en_rx_rise_ns = $&en_rx_rise_ns"
echo "en_rx_fall_ns = $&en_rx_fall_ns"

* delays from the pins at half supply
meas tran clk_pin_rise when v(clk)=$&half rise=1
meas tran clk_rx_rise when v(clk_rx)=$&half rise=1
meas tran clk_pin_fall when v(clk)=$&half fall=1
meas tran clk_rx_fall when v(clk_rx)=$&half fall=1
meas tran en_pin_fall when v(en)=$&half fall=1
meas tran en_rx_fall when v(en_rx)=$&half fall=1
let clk_delay_rise_ns = (clk_rx_rise - clk_pin_rise) * 1e9
let clk_delay_fall_ns = (clk_rx_fall - clk_pin_fall) * 1e9
let en_delay_fall_ns = (en_rx_fall - en_pin_fall) * 1e9
echo "clk_delay_rise_ns = $&clk_delay_rise_ns"
echo "clk_delay_fall_ns = $&clk_delay_fall_ns"
echo "en_delay_fall_ns = $&en_delay_fall_ns"

* charge drawn by the clock block for one CLK period, crowbar included
meas tran clk_charge integ i(vsupply) from=5n to=65n
let clk_charge_fc = -clk_charge * 1e15
echo "clk_charge_fc = $&clk_charge_fc"
.endc
.end
