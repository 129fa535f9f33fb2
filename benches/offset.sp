residual offset of the whole macro, filter boosted
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u
vinp inp_drive 0 0

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.dem_p) v(xdut.dem_n)
tran 200n 1.1m
let vout = v(outp) - v(outn)
let vdem = v(xdut.dem_p) - v(xdut.dem_n)

* last four whole chopper periods of SETTLE
meas tran t_ready when v(ready)=0.8 rise=1
let t_end = floor(t_ready/50e-6)*50e-6
let t_start = t_end - 200e-6
meas tran vout_avg avg vout from=$&t_start to=$&t_end
meas tran vdem_avg avg vdem from=$&t_start to=$&t_end

* referred to the input by the nominal gain of 20
let vos_uv = vout_avg/20*1e6
let vos_front_uv = vdem_avg/20*1e6
let vos_back_uv = vos_uv - vos_front_uv
echo "vos_uv = $&vos_uv"
echo "vos_front_uv = $&vos_front_uv"
echo "vos_back_uv = $&vos_back_uv"
.endc
.end
