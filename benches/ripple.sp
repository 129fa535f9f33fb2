chopper ripple of the analog chain in normal mode after READY's time
.include spice/gopowersense.spice
.include benches/chain.spice
vinp inp_drive 0 10m

.control
set num_threads=1
save v(outp) v(outn)
let t_stop = t_ready + 500e-6
tran 200n $&t_stop 0 1u
let vout = v(outp) - v(outn)

* two chopper periods ending 0.5 ms after READY's time
let t_start = t_stop - 100e-6
meas tran vout_pp pp vout from=$&t_start to=$&t_stop
let ripple_uvpp = vout_pp/20*1e6
echo "ripple_uvpp = $&ripple_uvpp"
.endc
.end
