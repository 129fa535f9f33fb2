dc gain of the whole macro at 0 and +10 mV, in normal mode after READY, for the model's comparison
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u t_off=1
vinp inp_drive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(inp_drive) v(inn_drive)

* one wake for each input point, each written for the fit after READY
alter vinp dc = 0
tran 200n 2.2m 0 1u
let vout = v(outp) - v(outn)
let vin = v(inp_drive) - v(inn_drive)
wrdata model_gain_0.txt vin vout v(ready)
destroy

alter vinp dc = 10m
tran 200n 2.2m 0 1u
let vout = v(outp) - v(outn)
let vin = v(inp_drive) - v(inn_drive)
wrdata model_gain_1.txt vin vout v(ready)
.endc
.end
