* The charge tolerance must stay below the charge of a kit flip-flop's storage node (about 2 fC). At the
* default 10 fC ngspice can step across a cell's internal clock edge and land its latch in the wrong state.
* Gear, because the trapezoidal rule rings on the filters' unit stacks while ntau is still at zero in START,
* and some seeds then take five times as long.
.option chgtol=1e-16 method=gear

.include benches/pins.spice

* CLK: 20 kHz, 10 ns edges
.include benches/clock.spice
xclock clk_drive bench_clock
rclk clk_drive clk 1k

xdut vdd 0 inp inn outp outn en clk iref ready gopowersense
