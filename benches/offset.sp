residual offset of the analog chain, filter boosted
.include spice/gopowersense.spice
.include benches/chain.spice
vinp inp_drive 0 0

* degeneration unit at this corner, bench fixture
vref ref 0 1
xrref ref 0 0 sky130_fd_pr__res_high_po w=1 l=1026

.control
set num_threads=1
save v(outp) v(outn) v(xdut.dem_p) v(xdut.dem_n) i(vref)
save @m.xdut.xvtoi.xout_p1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvtoi.xout_p2a.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xvtoi.xout_n1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvtoi.xout_n2a.msky130_fd_pr__pfet_01v8[id]
tran 200n $&t_ready 0 1u
let vout = v(outp) - v(outn)
let vdem = v(xdut.dem_p) - v(xdut.dem_n)
let ioutp = @m.xdut.xvtoi.xout_p1a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xvtoi.xout_p2a.msky130_fd_pr__pfet_01v8[id]
let ioutn = @m.xdut.xvtoi.xout_n1a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xvtoi.xout_n2a.msky130_fd_pr__pfet_01v8[id]
let idiff = abs(ioutp) - abs(ioutn)
let rdeg = 2/abs(i(vref))

* last four whole chopper periods of SETTLE
let t_end = floor(t_ready/50e-6 + 1e-6)*50e-6
let t_start = t_end - 200e-6
meas tran vout_avg avg vout from=$&t_start to=$&t_end
meas tran vdem_avg avg vdem from=$&t_start to=$&t_end
meas tran idiff_avg avg idiff from=$&t_start to=$&t_end
meas tran rdeg_avg avg rdeg from=$&t_start to=$&t_end

* referred to the input by the nominal gain of 20
* the V-to-I's output currents read as a voltage through its nominal transconductance of 2/Rdeg
let vos_uv = vout_avg/20*1e6
let vos_front_uv = vdem_avg/20*1e6
let vos_vtoi_uv = idiff_avg*rdeg_avg/2/20*1e6 - vos_front_uv
let vos_filter_uv = vos_uv - vos_front_uv - vos_vtoi_uv
echo "vos_uv = $&vos_uv"
echo "vos_front_uv = $&vos_front_uv"
echo "vos_vtoi_uv = $&vos_vtoi_uv"
echo "vos_filter_uv = $&vos_filter_uv"
rusage time tranpoints traniter
.endc
.end
