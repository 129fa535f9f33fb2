spot input noise of the unchopped path at 20 kHz, an estimate from .noise
.include spice/gopowersense.spice
.include benches/held.spice
vinp inp_drive 0 dc 0 ac 1

.control
set num_threads=1
op
* the analysis describes a biased circuit only if the core draws its 3.5 uA
let icore_ua = 1e6*i(vcore)
echo "icore_ua = $&icore_ua"
if abs(icore_ua/3.5 - 1) > 0.1
  echo "Error: core supply current $&icore_ua uA is not within 10 % of 3.5 uA"
end

* input-referred density at the demodulator output, chopper held in phase 1
noise v(dem_p,dem_n) vinp lin 1 20k 20k 1
setplot noise1
let vn_20k_nv = inoise_spectrum*1e9
echo "vn_20k_nv = $&vn_20k_nv"
print all
.endc
.end
