supply current with EN low and CLK running
.include spice/gopowersense.spice
.include benches/stimulus.spice
* EN stays low for the whole run
.param t_en=1
vinp inp_drive 0 0

.control
set num_threads=1
save i(vsupply)
tran 200n 400u

* four whole clock periods after the start-up
meas tran supply_avg avg i(vsupply) from=200u to=400u
let i_pd_na = -supply_avg*1e9
echo "i_pd_na = $&i_pd_na"
.endc
.end
