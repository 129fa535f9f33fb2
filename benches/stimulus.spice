* The charge tolerance must stay below the charge of a kit flip-flop's storage node (about 2 fC). At the
* default 10 fC ngspice can step across a cell's internal clock edge and land its latch in the wrong state.
* Gear, because the trapezoidal rule rings on the filters' unit stacks while ntau is still at zero in START,
* and some seeds then take five times as long.
.option chgtol=1e-16 method=gear

* supply and pins
vsupply vdd 0 {vdd}
* CLK: 20 kHz, 10 ns edges
.include benches/clock.spice
xclock clk_drive bench_clock
rclk clk_drive clk 1k
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd} {t_off} {vdd} {t_off+10n} 0)
ren en_drive en 1k
vinn inn_drive 0 0
rinn inn_drive inn 1k
rinp inp_drive inp 1k

* reference sink follows EN, which rises at t_en and falls at t_off
iiref iref 0 pwl(0 0 {t_en} 0 {t_en+10n} 100n {t_off} 100n {t_off+10n} 0)
riref iref 0 1g
ciref iref 0 1p

* sampling load
coutp outp 0 2p
coutn outn 0 2p

xdut vdd 0 inp inn outp outn en clk iref ready gopowersense
