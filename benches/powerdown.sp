supply current with EN low and CLK running, from cold and after a wake
.include spice/gopowersense.spice
.include benches/stimulus.spice
* cold until 400 us, then a wake through READY, then EN low again
.param t_en=421u t_off=1.61m
vinp inp_drive 0 0

.control
set num_threads=1
save i(vsupply) v(ready)
tran 200n 1.95m 0 1u

* four whole clock periods in each state
meas tran supply_cold avg i(vsupply) from=200u to=400u
meas tran supply_after avg i(vsupply) from=1.75m to=1.95m
meas tran t_ready when v(ready)=0.9 rise=1
meas tran ready_after_off max v(ready) from=1.612m to=1.95m
let i_pd_cold_na = -supply_cold*1e9
let i_pd_after_wake_na = -supply_after*1e9
let t_ready_after_en_us = (t_ready - 421e-6)*1e6
echo "i_pd_cold_na = $&i_pd_cold_na"
echo "i_pd_after_wake_na = $&i_pd_after_wake_na"
echo "t_ready_after_en_us = $&t_ready_after_en_us"
echo "ready_after_off_v = $&ready_after_off"

* the figure stands only if READY fell with EN
if ready_after_off < 0.1
  if i_pd_cold_na > i_pd_after_wake_na
    let i_pd_na = i_pd_cold_na
  else
    let i_pd_na = i_pd_after_wake_na
  end
  echo "i_pd_na = $&i_pd_na"
else
  echo "READY stays at $&ready_after_off V after EN falls, so no power-down figure is given"
end
.endc
.end
