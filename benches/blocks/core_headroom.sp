core headroom at run levels
.include spice/gopowersense_core.spice
.include spice/gopowersense_output_chopper.spice

* supply and bias
vdd vdd 0 {vdd}
vcore vdd vdd_core 0
iib vdd ib 100n

* input, shorted at the shunt
vinn inn_s 0 0
vinp inp_s 0 0
rinn inn_s inn 1k
rinp inp_s inp 1k

* control lines at run levels, phase 1 held
vhi hi 0 {vdd}
rp1 hi p1 1k
rp1b 0 p1b 1k
rp2 0 p2 1k
rp2b hi p2b 1k
rpz 0 pz 1k
rpzb hi pzb 1k
rrst 0 rst 1k
ren hi en 1k

xdut vdd_core 0 inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib outp outn gopowersense_core

* next stages
xoc vdd 0 outp outn demp demn p1 p1b 0 hi gopowersense_output_chopper
cvip demp 0 0.2p
cvin demn 0 0.2p

.control
set num_threads=1
op

let itail_ua = 1e6*abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id])
let icore_ua = 1e6*i(vcore)
let vcm_out = (v(outp) + v(outn))/2
let vcm_in = (v(xdut.gp) + v(xdut.gn))/2
let vcm_ref = v(ib)
echo "itail_ua = $&itail_ua"
echo "icore_ua = $&icore_ua"
echo "vcm_out = $&vcm_out"
echo "vcm_in = $&vcm_in"
echo "vcm_ref = $&vcm_ref"
let vdiff = 1e3*(v(outp) - v(outn))
echo "vout_diff_mv = $&vdiff"

* saturation margins, |vds| - |vdsat|
let m_tail = 1e3*(abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_tail_mv = $&m_tail"
let m_sink_p = 1e3*(abs(@m.xdut.xmsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sink_p_mv = $&m_sink_p"
let m_sink_n = 1e3*(abs(@m.xdut.xmsink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsink_n.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sink_n_mv = $&m_sink_n"
let m_sinkc_p = 1e3*(abs(@m.xdut.xmsinkc_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsinkc_p.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sinkc_p_mv = $&m_sinkc_p"
let m_sinkc_n = 1e3*(abs(@m.xdut.xmsinkc_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsinkc_n.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sinkc_n_mv = $&m_sinkc_n"
let m_ncasc_p = 1e3*(abs(@m.xdut.xmcn_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcn_p.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_ncasc_p_mv = $&m_ncasc_p"
let m_ncasc_n = 1e3*(abs(@m.xdut.xmcn_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcn_n.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_ncasc_n_mv = $&m_ncasc_n"
let m_load_p = 1e3*(abs(@m.xdut.xmld_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmld_p.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_load_p_mv = $&m_load_p"
let m_load_n = 1e3*(abs(@m.xdut.xmld_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmld_n.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_load_n_mv = $&m_load_n"
let m_pcasc_p = 1e3*(abs(@m.xdut.xmcp_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcp_p.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_pcasc_p_mv = $&m_pcasc_p"
let m_pcasc_n = 1e3*(abs(@m.xdut.xmcp_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcp_n.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_pcasc_n_mv = $&m_pcasc_n"
let m_in_p = 1e3*(abs(@m.xdut.xmin_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_in_p_mv = $&m_in_p"
let m_in_n = 1e3*(abs(@m.xdut.xmin_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmin_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_in_n_mv = $&m_in_n"
let m_cmtail_a = 1e3*(abs(@m.xdut.xmct_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmct_a.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_cmtail_a_mv = $&m_cmtail_a"
let m_cmtail_b = 1e3*(abs(@m.xdut.xmct_b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmct_b.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_cmtail_b_mv = $&m_cmtail_b"
let worst = m_tail
if m_sink_p < worst
  let worst = m_sink_p
end
if m_sink_n < worst
  let worst = m_sink_n
end
if m_sinkc_p < worst
  let worst = m_sinkc_p
end
if m_sinkc_n < worst
  let worst = m_sinkc_n
end
if m_ncasc_p < worst
  let worst = m_ncasc_p
end
if m_ncasc_n < worst
  let worst = m_ncasc_n
end
if m_load_p < worst
  let worst = m_load_p
end
if m_load_n < worst
  let worst = m_load_n
end
if m_pcasc_p < worst
  let worst = m_pcasc_p
end
if m_pcasc_n < worst
  let worst = m_pcasc_n
end
if m_in_p < worst
  let worst = m_in_p
end
if m_in_n < worst
  let worst = m_in_n
end
if m_cmtail_a < worst
  let worst = m_cmtail_a
end
if m_cmtail_b < worst
  let worst = m_cmtail_b
end
echo "margin_min_mv = $&worst"
.endc
.end
