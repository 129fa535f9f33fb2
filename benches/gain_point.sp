dc gain of the analog chain at one input point vd, in normal mode after READY's time
.include spice/gopowersense.spice
.include benches/chain.spice
vinp inp_drive 0 {vd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp_drive) v(inn_drive)
tran 200n 2.2m 0 1u
let vout = v(outp) - v(outn)
* the shunt voltage as driven; the pins carry the chopper's charge spikes across 1 kOhm
let vin = v(inp_drive) - v(inn_drive)
wrdata gain.txt vin vout
echo "t_ready_s = $&t_ready"
.endc
.end
