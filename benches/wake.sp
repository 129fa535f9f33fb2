wake-up from EN to a settled output at full scale
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u t_off=1
vinp inp_drive 0 10m

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(en) v(iref) v(vdd) v(xdut.xanalog.ota_p) v(xdut.xanalog.ota_n)
tran 200n 2.0m 0 1u
let vout = v(outp) - v(outn)
let vcm_ota = (v(xdut.xanalog.ota_p) + v(xdut.xanalog.ota_n))/2
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout vcm_ota v(ready) v(en) v(iref) v(vdd)
.endc
.end
