vtoi transconductance and headroom over the full-scale input
.include spice/gopowersense_vtoi.spice
.include spice/gopowersense_filter.spice
.include benches/vcas_fixture.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
ibias vdd ib dc 100n
vdiff diff 0 0
ecm_p inp_src 0 vol='0.6 + v(diff)/2'
ecm_n inn_src 0 vol='0.6 - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k
xvtoi vdd 0 inp inn ioutp ioutn en ib gopowersense_vtoi

* filters as the load, tau master in boost as a bench fixture
vmp ioutp loadp 0
vmn ioutn loadn 0
vsupply_load vdd_load 0 {vdd}
xfilter_p vdd_load 0 loadp outp ntau preset en vcas gopowersense_filter
xfilter_n vdd_load 0 loadn outn ntau preset en vcas gopowersense_filter
cloadp outp 0 2p
cloadn outn 0 2p
imaster vdd_load ntau dc 16n
xunit_a ntau ntau unit_1 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_b unit_1 ntau unit_2 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_c unit_2 ntau unit_3 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_d unit_3 ntau unit_4 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xunit_e unit_4 ntau 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* filter cascode bias, bench fixture
xvcas vdd_load vcas vcas_fixture

* degeneration at this corner, from a copy of one unit
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1
op
let rdeg = 2 / abs(i(vref))
let i0 = 1e6 * (i(vmp) + i(vmn)) / 2
let isupply = 1e6 * (-i(vsupply) - 100n)
let vos = 1e6 * (i(vmp) - i(vmn)) * rdeg / 2 / 20
set rdeg_ohm = $&rdeg
echo "rdeg_ohm = $&rdeg"
echo "i0_ua = $&i0"
echo "i_supply_ua = $&isupply"
echo "vos_vtoi_uv = $&vos"

* saturation margin (vds - vdsat) of every signal device at both ends of the input range
* a stack is judged by its top device, the one that leaves saturation first
set margin_min = 1e4
foreach input -0.2 0.2
  alter vdiff dc = $input
  op
  foreach device xin_p.msky130_fd_pr__pfet_01v8_lvt xin_n.msky130_fd_pr__pfet_01v8_lvt xsrc_p1a.msky130_fd_pr__pfet_01v8 xsrc_n1a.msky130_fd_pr__pfet_01v8 xsink_p1a.msky130_fd_pr__nfet_01v8 xsink_n1a.msky130_fd_pr__nfet_01v8 xfb_p1a.msky130_fd_pr__nfet_01v8_lvt xfb_n1a.msky130_fd_pr__nfet_01v8_lvt xcopy_pa.msky130_fd_pr__nfet_01v8_lvt xcopy_na.msky130_fd_pr__nfet_01v8_lvt xout_p1a.msky130_fd_pr__pfet_01v8 xout_n1a.msky130_fd_pr__pfet_01v8 xref_n1a.msky130_fd_pr__nfet_01v8
    let margin = 1e3 * (abs(@m.xvtoi.{$device}[vds]) - abs(@m.xvtoi.{$device}[vdsat]))
    if margin < $margin_min
      set margin_min = "$&margin"
    end
  end
end
echo "sat_margin_min_mv = $margin_min"
alter vdiff dc = 0

dc vdiff -0.2 0.2 0.01
let gm_meas = (i(vmp)[40] - i(vmn)[40] - i(vmp)[0] + i(vmn)[0]) / 0.4
let err = 100 * (gm_meas * $rdeg_ohm / 2 - 1)
echo "gm_error_pct = $&err"
let imin = 1e6 * vecmin(i(vmp))
echo "i_branch_min_ua = $&imin"
.endc
.end
