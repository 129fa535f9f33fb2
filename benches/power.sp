active power of the whole macro after READY
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u t_off=1
vinp inp_drive 0 10m

.control
set num_threads=1
save v(vdd) i(vsupply) v(ready)
tran 200n 1.3m 0 1u

* four whole chopper periods after READY
meas tran t_ready when v(ready)=0.8 rise=1
let t_start = floor(t_ready/50e-6)*50e-6 + 50e-6
let t_end = t_start + 200e-6
meas tran supply_avg avg i(vsupply) from=$&t_start to=$&t_end
meas tran vdd_avg avg v(vdd) from=$&t_start to=$&t_end
let i_active_ua = -supply_avg*1e6
let p_active_uw = vdd_avg*i_active_ua
echo "i_active_ua = $&i_active_ua"
echo "p_active_uw = $&p_active_uw"
.endc
.end
