chopper ripple at the output in normal mode after READY
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u t_off=1
vinp inp_drive 0 10m

.control
set num_threads=1
save v(outp) v(outn) v(ready)
tran 200n 1.6m 0 1u
let vout = v(outp) - v(outn)

* two chopper periods ending 0.5 ms after READY
meas tran t_ready when v(ready)=0.8 rise=1
let t_end = t_ready + 500e-6
let t_start = t_end - 100e-6
meas tran vout_pp pp vout from=$&t_start to=$&t_end
let ripple_uvpp = vout_pp/20*1e6
echo "ripple_uvpp = $&ripple_uvpp"
.endc
.end
