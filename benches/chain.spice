* Every analog block of the macro without the sequencer. The bench drives its four lines at the CLK
* edges where the sequencer enters START, ARM, SETTLE and RUN for EN rising at t_en = 21 us, as the
* Icarus testbench checks them against the RTL. t_ready stands for READY's rising edge.
.param t_en=21u t_off=1 t_start=150u t_arm=300u t_settle=350u t_ready=1050u
.csparam t_ready={t_ready}

* Gear, because the trapezoidal rule rings on the filters' unit stacks while ntau is still at zero in START
.option method=gear

.include benches/pins.spice

* CLK: 20 kHz, 10 ns edges, rising at 0, 50 us, ...
vclk clk_drive 0 pulse(0 {vdd} 0 10n 10n 24990n 50u)
rclk clk_drive clk 1k

* sequencer lines
* Each line is driven by the output stage of the kit flip-flop that drives it in the macro
* (sky130_fd_sc_hd__dfrtp_1 and dfstp_1), switching about 9 ns after the CLK edge at the pin as the
* flip-flops do. The charge that the reset release leaves on Cf follows the edge and the driver: a 10 ns
* edge through 1 kOhm leaves 2.7 mV less OTA output offset than the macro (doc/failures.rst).
.param t_q=9n t_edge=0.2n
.subckt line_driver in out vdd
xmn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
vbias_en bias_en_in 0 pwl(0 {vdd} {t_start+t_q} {vdd} {t_start+t_q+t_edge} 0)
xbias_en bias_en_in bias_en vdd line_driver
vreset reset_in 0 pwl(0 0 {t_arm+t_q} 0 {t_arm+t_q+t_edge} {vdd})
xreset reset_in reset vdd line_driver
vchop_en chop_en_in 0 pwl(0 {vdd} {t_settle+t_q} {vdd} {t_settle+t_q+t_edge} 0)
xchop_en chop_en_in chop_en vdd line_driver
vboost boost_in 0 pwl(0 {vdd} {t_start+t_q} {vdd} {t_start+t_q+t_edge} 0 {t_ready+t_q} 0 {t_ready+t_q+t_edge} {vdd})
xboost boost_in boost vdd line_driver

xdut vdd 0 inp inn outp outn en clk iref clk_rx en_rx bias_en chop_en reset boost gopowersense_analog
