dc gain of the whole macro over the input range, read in SETTLE
.include spice/gopowersense.spice
.include benches/stimulus.spice
.param t_en=21u
vinp inp_drive 0 0

.control
set num_threads=1
save v(outp) v(outn) v(ready)
let vd = vector(3)
let vout = vector(3)
let vd[0] = -10e-3
let vd[1] = 0
let vd[2] = 10e-3
let k = 0
while k < 3
  alter vinp dc = vd[k]
  tran 200n 1.1m
  let vout_diff = v(outp) - v(outn)
  meas tran t_ready when v(ready)=0.8 rise=1
  let t_end = floor(t_ready/50e-6)*50e-6
  let t_start = t_end - 200e-6
  meas tran vout_avg avg vout_diff from=$&t_start to=$&t_end
  let vout[k] = vout_avg
  destroy
  let k = k + 1
end

* slopes between neighbouring input points
let gain_lower = (vout[1] - vout[0])/(vd[1] - vd[0])
let gain_upper = (vout[2] - vout[1])/(vd[2] - vd[1])
if gain_lower < gain_upper
  let gain_min_vv = gain_lower
  let gain_max_vv = gain_upper
else
  let gain_min_vv = gain_upper
  let gain_max_vv = gain_lower
end
echo "gain_min_vv = $&gain_min_vv"
echo "gain_max_vv = $&gain_max_vv"
.endc
.end
