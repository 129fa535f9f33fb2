filter response, corner and dc gain from the bias block's ntau in normal and boost mode
.include spice/gopowersense_bias.spice
.include spice/gopowersense_filter.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vbias bias_drive 0 {vdd}
rbias bias_drive bias_en 1k
vboost boost_drive 0 {vdd}
rboost boost_drive boost 1k
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
iiref iref 0 100n
riref iref 0 1g
ciref iref 0 1p

xbias vdd 0 iref en bias_en boost ib_core ib_vtoi ntau vcas gopowersense_bias
cwire_ntau ntau 0 30f
xcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input at the zero-signal current of the vtoi
iinput vdd iin dc 0.4u ac 1
xfilter vdd 0 iin out ntau preset bias_en vcas gopowersense_filter
cload out 0 2p

* ntau load of the second filter, bench fixtures
vdrain drain 0 0.5
xunit_a1 drain ntau u1_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b1 u1_1 ntau u1_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c1 u1_2 ntau u1_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d1 u1_3 ntau u1_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e1 u1_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_a2 drain ntau u2_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b2 u2_1 ntau u2_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c2 u2_2 ntau u2_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d2 u2_3 ntau u2_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e2 u2_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* load resistance at this corner, from a copy of the load device
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_v = $&supply
let rl = 1 / abs(i(vref))
set rl_ohm = $&rl

* boost, then normal, at the nominal reference and 10 % below it
foreach iref_na 100 90
  alter iiref dc = $iref_na*1e-9
  foreach boosted 1 0
    if $boosted > 0
      alter vboost dc = $supply_v
      set mode = boost
    else
      alter vboost dc = 0
      set mode = normal
    end
    op
    let af = v(out) / $rl_ohm / 0.4e-6
    let itau = abs(i(vdrain)) / 2
    set af_$mode = $&af
    set itau_$mode = $&itau

    * whole response from 1 Hz to well past the chopper's harmonics, against its value at 1 Hz
    ac dec 40 1 1e6
    let h = v(out) / v(out)[0]
    let gain_db = db(h)
    meas ac fc when gain_db=-3.0103 fall=1
    set fc_$mode = $&fc
    if $iref_na eq 100
      let one_pole_db = -10 * log10(1 + (real(frequency) / fc)^2)
      let excess_db = gain_db - one_pole_db
      meas ac shelf max excess_db from=$&fc to=20e3
      meas ac shortfall min excess_db from=$&fc to=20e3
      meas ac h_20k find gain_db at=20e3
      set shelf_$mode = $&shelf
      set shortfall_$mode = $&shortfall
      set h_20k_$mode = $&h_20k
      let h_real = real(h)
      let h_imag = imag(h)
      set response_file = corner_filter_{$mode}.txt
      wrdata $response_file h_real h_imag
    end
  end
  if $iref_na eq 100
    let itau_normal_na = $itau_normal*1e9
    let itau_boost_na = $itau_boost*1e9
    let af_step_pct = 100 * ($af_normal / $af_boost - 1)
    let fc_ratio = $fc_boost / $fc_normal
    echo "itau_normal_na = $&itau_normal_na"
    echo "itau_boost_na = $&itau_boost_na"
    echo "af_normal = $af_normal"
    echo "af_boost = $af_boost"
    echo "af_step_pct = $&af_step_pct"
    echo "fc_normal_hz = $fc_normal"
    echo "fc_boost_hz = $fc_boost"
    echo "fc_ratio = $&fc_ratio"
    echo "h_20k_normal_db = $h_20k_normal"
    echo "h_20k_boost_db = $h_20k_boost"
    echo "shelf_db = $shelf_normal"
    echo "shortfall_db = $shortfall_normal"
    echo "shelf_boost_db = $shelf_boost"
    set fc_normal_nominal = $fc_normal
    set fc_boost_nominal = $fc_boost
  else
    let normal_track = 100 * ($fc_normal / $fc_normal_nominal - 1)
    let boost_track = 100 * ($fc_boost / $fc_boost_nominal - 1)
    echo "fc_normal_iref90_pct = $&normal_track"
    echo "fc_boost_iref90_pct = $&boost_track"
  end
end
.endc
.end
