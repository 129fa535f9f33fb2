* supply and pins
vsupply vdd 0 {vdd}
* CLK: 20 kHz, 10 ns edges
.include benches/clock.spice
xclock clk_drive bench_clock
rclk clk_drive clk 1k
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
ren en_drive en 1k
vinn inn_drive 0 0
rinn inn_drive inn 1k
rinp inp_drive inp 1k

* reference sink follows EN
iiref iref 0 pwl(0 0 {t_en} 0 {t_en+10n} 100n)
riref iref 0 1g
ciref iref 0 1p

* sampling load
coutp outp 0 2p
coutn outn 0 2p

xdut vdd 0 inp inn outp outn en clk iref ready gopowersense
