sequencer wake and restart on the kit's transistor-level cells, behind the clock block's pin receivers
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/spice/gopowersense_sequencer.spice
.include spice/gopowersense_clock.spice

* The storage nodes of the kit cells hold about 2 fC, below the default charge tolerance, so the
* step control does not see them and a latch can land in its other state across a clock edge.
.option chgtol=1e-16

* supplies of the sequencer and of the clock block
vsup vdd 0 {vdd}
vclock_supply vdd_clock 0 {vdd}

* CLK: 20 kHz, 10 ns edges
.include benches/clock.spice
xclock clk_src bench_clock
rclk clk_src clk 1k

* enable: wake at 30 us, a 20 us low pulse at 1.3 ms, off at 2.5 ms
ven en_src 0 pwl(0 0 30u 0 30.01u {vdd} 1300u {vdd} 1300.01u 0 1320u 0 1320.01u {vdd} 2500u {vdd} 2500.01u 0)
ren en_src en 1k

xreceivers vdd_clock 0 clk en chop_en clk_rx en_rx p1 p1b p2 p2b pz pzb q1 q1b q2 q2b gopowersense_clock
xdut vdd 0 clk_rx en_rx bias_en chop_en reset boost ready gopowersense_sequencer

* wire loads as in the macro
cw_clk clk 0 20f
cw_en en 0 20f
cw_clk_rx clk_rx 0 20f
cw_en_rx en_rx 0 30f

* phases into the core and output chopper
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

* control inputs of the analog blocks
cbias bias_en 0 20f
cchop chop_en 0 20f
creset reset 0 20f
cboost boost 0 20f
cready ready 0 20f

.csparam vdd={vdd}

.control
set num_threads=1
save v(clk) v(en) v(bias_en) v(chop_en) v(reset) v(boost) v(ready) i(vsup) i(vclock_supply)
tran 20n 2700u 0 1u

let half = 0.5 * vdd
let t_en = 30.005u
let t_restart = 1320.005u

* first wake
meas tran t_bias_rise when v(bias_en)=$&half rise=1
meas tran t_reset_fall when v(reset)=$&half fall=1
meas tran t_chop_rise when v(chop_en)=$&half rise=1
meas tran t_boost_fall when v(boost)=$&half fall=1
meas tran t_ready_rise when v(ready)=$&half rise=1
let bias_en_us = (t_bias_rise - t_en) * 1e6
let reset_fall_us = (t_reset_fall - t_en) * 1e6
let chop_en_us = (t_chop_rise - t_en) * 1e6
let boost_fall_us = (t_boost_fall - t_en) * 1e6
let ready_us = (t_ready_rise - t_en) * 1e6
echo "bias_en_us = $&bias_en_us"
echo "reset_fall_us = $&reset_fall_us"
echo "chop_en_us = $&chop_en_us"
echo "boost_fall_us = $&boost_fall_us"
echo "ready_us = $&ready_us"

* outputs one gate delay after the 20 us low pulse
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_ready_off when v(ready)=$&half fall=1
meas tran t_chop_off when v(chop_en)=$&half fall=1
meas tran t_bias_off when v(bias_en)=$&half fall=1
meas tran t_reset_on when v(reset)=$&half rise=1
let off_delay_ns = 1e9 * (max(max(t_ready_off, t_chop_off), max(t_bias_off, t_reset_on)) - t_en_fall)
echo "off_delay_ns = $&off_delay_ns"

* restart from SYNC
meas tran t_bias_rise2 when v(bias_en)=$&half rise=2
meas tran t_reset_fall2 when v(reset)=$&half fall=2
meas tran t_chop_rise2 when v(chop_en)=$&half rise=2
meas tran t_boost_fall2 when v(boost)=$&half fall=2
meas tran t_ready_rise2 when v(ready)=$&half rise=2
let restart_bias_en_us = (t_bias_rise2 - t_restart) * 1e6
let restart_reset_fall_us = (t_reset_fall2 - t_restart) * 1e6
let restart_chop_en_us = (t_chop_rise2 - t_restart) * 1e6
let restart_boost_fall_us = (t_boost_fall2 - t_restart) * 1e6
let restart_ready_us = (t_ready_rise2 - t_restart) * 1e6
echo "restart_bias_en_us = $&restart_bias_en_us"
echo "restart_reset_fall_us = $&restart_reset_fall_us"
echo "restart_chop_en_us = $&restart_chop_en_us"
echo "restart_boost_fall_us = $&restart_boost_fall_us"
echo "restart_ready_us = $&restart_ready_us"

* R5: samples where reset is falling through mid-rail while chop_en is high
let falling = deriv(v(reset)) lt -1e6
let midway = (v(reset) gt 0.2 * vdd) * (v(reset) lt 0.8 * vdd)
let chopping = v(chop_en) gt half
let flagged = falling * midway * chopping
let reset_fall_while_chopping = mean(flagged) * length(flagged)
echo "reset_fall_while_chopping = $&reset_fall_while_chopping"

* supply current with EN low and CLK running, whole clock periods
meas tran i_off avg i(vsup) from=2550u to=2700u
meas tran i_off_clock avg i(vclock_supply) from=2550u to=2700u
let i_off_na = -i_off * 1e9
let i_off_clock_na = -i_off_clock * 1e9
echo "i_off_na = $&i_off_na"
echo "i_off_clock_na = $&i_off_clock_na"
.endc
.end
