spot input noise of the unchopped path at 20 kHz, an estimate from .noise
.include spice/gopowersense.spice
.include benches/chain.spice
vinp inp_drive 0 dc 0 ac 1

.control
set num_threads=1
op
let itail_ua = 1e6*abs(@m.xcore.xmtail.msky130_fd_pr__pfet_01v8[id])
echo "itail_ua = $&itail_ua"
if abs(itail_ua/2.4 - 1) > 0.1
  echo "Error: OTA tail current $&itail_ua uA is not within 10 % of 2.4 uA"
end

* input-referred density at the demodulator output, chopper held in phase 1
noise v(dem_p,dem_n) vinp lin 1 20k 20k 1
setplot noise1
let vn_20k_nv = inoise_spectrum*1e9
echo "vn_20k_nv = $&vn_20k_nv"
print all
.endc
.end
