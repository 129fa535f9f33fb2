clock block phases, gaps, gating and current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/spice/gopowersense_sequencer.spice
.include spice/gopowersense_clock.spice

* The storage nodes of the kit cells hold about 2 fC, below the default charge tolerance, so the
* step control does not see them and a latch can land in its other state across a clock edge.
.option chgtol=1e-16

* the clock block and its load on separate supplies
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CLK: 20 kHz, 10 ns edges
.include benches/clock.spice
xclock clk_drive bench_clock
rclk clk_drive clk 1k

* EN: high from 40 us
ven en_drive 0 pwl(0 0 40u 0 40.01u {vdd})
ren en_drive en 1k

* chop_en: rises after one period and falls after three
vchop chop_drive 0 pwl(0 0 60u 0 60.01u {vdd} 180u {vdd} 180.01u 0)
rchop chop_drive chop_en 1k

xdut vdd 0 clk en chop_en clk_rx en_rx p1 p1b p2 p2b pz pzb q1 q1b q2 q2b gopowersense_clock

* loads: the sequencer on the received pins, the core and output chopper on the phases
xload vdd_load 0 clk_rx en_rx load_bias_en load_chop_en load_reset load_boost load_ready gopowersense_sequencer
cw_clk clk 0 20f
cw_en en 0 20f
cw_clk_rx clk_rx 0 20f
cw_en_rx en_rx 0 30f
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
cload_chop_en load_chop_en 0 10f
cload_reset load_reset 0 30f
cload_boost load_boost 0 10f
cload_ready load_ready 0 10f

.csparam vdd={vdd}

.control
set num_threads=1
save v(clk_rx) v(p1) v(p2) v(pz) v(q1) i(vsupply)
tran 20n 300u

* gaps while chopping
meas tran t_p2_fall when v(p2)=0.9 fall=1 from=70u
meas tran t_p1_rise when v(p1)=0.9 rise=1 from=70u
meas tran t_p1_fall when v(p1)=0.9 fall=1 from=70u
meas tran t_p2_rise when v(p2)=0.9 rise=1 from=t_p1_fall
let gap_12_ns = (t_p1_rise - t_p2_fall)*1e9
let gap_21_ns = (t_p2_rise - t_p1_fall)*1e9
echo "gap_p2_to_p1_ns = $&gap_12_ns"
echo "gap_p1_to_p2_ns = $&gap_21_ns"

* idle phase against the chopping phases
meas tran t_pz_fall when v(pz)=0.9 fall=1
meas tran t_pz_rise when v(pz)=0.9 rise=1 from=150u
meas tran t_p1_last when v(p1)=0.9 fall=last from=150u to=200u
meas tran t_p2_last when v(p2)=0.9 fall=last from=150u to=200u
let t_last_fall = (t_p1_last + t_p2_last + abs(t_p1_last - t_p2_last)) / 2
meas tran t_first_phase when v(p1)=0.9 rise=1
let gap_pz_ns = (t_first_phase - t_pz_fall)*1e9
echo "gap_pz_to_phase_ns = $&gap_pz_ns"
let gap_phase_to_pz_ns = (t_pz_rise - t_last_fall)*1e9
echo "gap_phase_to_pz_ns = $&gap_phase_to_pz_ns"
let both = v(p1)*v(p2)
meas tran overlap_v2 max both from=0 to=300u

* gated: nothing toggles after chop_en falls
meas tran p1_idle max v(p1) from=200u to=300u
meas tran q1_idle min v(q1) from=200u to=300u
meas tran pz_idle min v(pz) from=200u to=300u

* supply current of the clock block, chopping and gated
meas tran i_run avg i(vsupply) from=80u to=180u
meas tran i_gated avg i(vsupply) from=200u to=300u
let i_run_na = -i_run*1e9
let i_gated_na = -i_gated*1e9
echo "i_run_na = $&i_run_na"
echo "i_gated_na = $&i_gated_na"
.endc
.end
