whole macro at typical with a full-scale input ramp after READY
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u t_off=1
* held at -10 mV through the wake, then ramped to +10 mV
vinp inp_drive 0 pwl(0 -10m 1.1m -10m 5.1m 10m)

.control
set num_threads=1
save v(outp) v(outn) v(inp_drive) v(inn_drive) v(ready)
tran 200n 5.1m 0 1u
let vout = v(outp) - v(outn)
* the shunt voltage as driven; the pins carry the chopper's charge spikes across 1 kOhm
let vin = v(inp_drive) - v(inn_drive)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin vout v(ready)
.endc
.end
