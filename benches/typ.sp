whole macro at typical with a full-scale input ramp after READY
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u
* held at -10 mV through the wake, then ramped to +10 mV
vinp inp_drive 0 pwl(0 -10m 1.1m -10m 5.1m 10m)

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(ready)
tran 200n 5.1m
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin vout v(ready)
.endc
.end
