headroom: saturation margin of each path against the supply, search state
.include spice/ciia_amp.spice
.include benches/bridge.spice

* Supply swept below, bias, enable and the logic levels following it
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
een en 0 vdd 0 1
vclk clk 0 0
vhold hold 0 0

* Mid trim code, half step on as during the search
et5 t5 0 vdd 0 1
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5 ciia_core
xsensor inp inn idiff ciia_bridge icm={icm}
vidiff idiff 0 0

.control
* Save Vds and Vdsat of one device of each path
save @m.xdut.xbias.xmndac.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmndac.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xdac.xmu5_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdac.xmu5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xdac.xmc5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdac.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xdac.xmnp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuffer.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuffer.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuffer.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmla.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuffer.xmla.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmpl.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuffer.xmpl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmpq.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuffer.xmpq.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuffer.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuffer.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmp1bc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuffer.xmp1bc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmf1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuffer.xmf1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuffer.xmf1bc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuffer.xmf1bc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xtia.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtia.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtia.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xtia.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xtia.xmlp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtia.xmlp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xtia.xm2p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtia.xm2p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xtia.xmsinkp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtia.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtia.xmctail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtia.xmctail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtia.xme1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xtia.xme1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xmptia.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmptia.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xmnbuf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmnbuf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save v(vdd) v(pg)

* Sweep the supply up, so the detector follows its rising branch
dc vsupply 1.2 2 0.005
let pg_mid = v(pg) - 0.5 * v(vdd)
meas dc trip_v when pg_mid = 0 rise = 1
let tightest_mv = 1000
let dropout_v = 0

* Margin of each path at the trip, and the supply where it enters triode
let margin = abs(@m.xdut.xbias.xmndac.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmndac.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc dac_ref_at find margin at = trip_v
let dac_ref_mv = dac_ref_at * 1000
echo "dac_ref_mv = $&dac_ref_mv"
let tightest_mv = tightest_mv + (dac_ref_mv - tightest_mv) * (dac_ref_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc dac_ref_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (dac_ref_enter - dropout_v) * (dac_ref_enter gt dropout_v)
end
let margin = abs(@m.xdut.xdac.xmu5_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdac.xmu5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc dac_unit_at find margin at = trip_v
let dac_unit_mv = dac_unit_at * 1000
echo "dac_unit_mv = $&dac_unit_mv"
let tightest_mv = tightest_mv + (dac_unit_mv - tightest_mv) * (dac_unit_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc dac_unit_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (dac_unit_enter - dropout_v) * (dac_unit_enter gt dropout_v)
end
let margin = abs(@m.xdut.xdac.xmc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdac.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc dac_cascode_at find margin at = trip_v
let dac_cascode_mv = dac_cascode_at * 1000
echo "dac_cascode_mv = $&dac_cascode_mv"
let tightest_mv = tightest_mv + (dac_cascode_mv - tightest_mv) * (dac_cascode_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc dac_cascode_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (dac_cascode_enter - dropout_v) * (dac_cascode_enter gt dropout_v)
end
let margin = abs(@m.xdut.xdac.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xdac.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
meas dc dac_return_at find margin at = trip_v
let dac_return_mv = dac_return_at * 1000
echo "dac_return_mv = $&dac_return_mv"
let tightest_mv = tightest_mv + (dac_return_mv - tightest_mv) * (dac_return_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc dac_return_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (dac_return_enter - dropout_v) * (dac_return_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc buf_tail_at find margin at = trip_v
let buf_tail_mv = buf_tail_at * 1000
echo "buf_tail_mv = $&buf_tail_mv"
let tightest_mv = tightest_mv + (buf_tail_mv - tightest_mv) * (buf_tail_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc buf_tail_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (buf_tail_enter - dropout_v) * (buf_tail_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc buf_pair_at find margin at = trip_v
let buf_pair_mv = buf_pair_at * 1000
echo "buf_pair_mv = $&buf_pair_mv"
let tightest_mv = tightest_mv + (buf_pair_mv - tightest_mv) * (buf_pair_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc buf_pair_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (buf_pair_enter - dropout_v) * (buf_pair_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc buf_sink_at find margin at = trip_v
let buf_sink_mv = buf_sink_at * 1000
echo "buf_sink_mv = $&buf_sink_mv"
let tightest_mv = tightest_mv + (buf_sink_mv - tightest_mv) * (buf_sink_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc buf_sink_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (buf_sink_enter - dropout_v) * (buf_sink_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmla.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmla.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc buf_shift_at find margin at = trip_v
let buf_shift_mv = buf_shift_at * 1000
echo "buf_shift_mv = $&buf_shift_mv"
let tightest_mv = tightest_mv + (buf_shift_mv - tightest_mv) * (buf_shift_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc buf_shift_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (buf_shift_enter - dropout_v) * (buf_shift_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmpl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmpl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc buf_shift_source_at find margin at = trip_v
let buf_shift_source_mv = buf_shift_source_at * 1000
echo "buf_shift_source_mv = $&buf_shift_source_mv"
let tightest_mv = tightest_mv + (buf_shift_source_mv - tightest_mv) * (buf_shift_source_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc buf_shift_source_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (buf_shift_source_enter - dropout_v) * (buf_shift_source_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmpq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmpq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc buf_iq_source_at find margin at = trip_v
let buf_iq_source_mv = buf_iq_source_at * 1000
echo "buf_iq_source_mv = $&buf_iq_source_mv"
let tightest_mv = tightest_mv + (buf_iq_source_mv - tightest_mv) * (buf_iq_source_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc buf_iq_source_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (buf_iq_source_enter - dropout_v) * (buf_iq_source_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc cg_stage_at find margin at = trip_v
let cg_stage_mv = cg_stage_at * 1000
echo "cg_stage_mv = $&cg_stage_mv"
let tightest_mv = tightest_mv + (cg_stage_mv - tightest_mv) * (cg_stage_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc cg_stage_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (cg_stage_enter - dropout_v) * (cg_stage_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc pmos_mirror_at find margin at = trip_v
let pmos_mirror_mv = pmos_mirror_at * 1000
echo "pmos_mirror_mv = $&pmos_mirror_mv"
let tightest_mv = tightest_mv + (pmos_mirror_mv - tightest_mv) * (pmos_mirror_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc pmos_mirror_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (pmos_mirror_enter - dropout_v) * (pmos_mirror_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmp1bc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmp1bc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc pmos_cascode_at find margin at = trip_v
let pmos_cascode_mv = pmos_cascode_at * 1000
echo "pmos_cascode_mv = $&pmos_cascode_mv"
let tightest_mv = tightest_mv + (pmos_cascode_mv - tightest_mv) * (pmos_cascode_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc pmos_cascode_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (pmos_cascode_enter - dropout_v) * (pmos_cascode_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmf1b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmf1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc nmos_mirror_at find margin at = trip_v
let nmos_mirror_mv = nmos_mirror_at * 1000
echo "nmos_mirror_mv = $&nmos_mirror_mv"
let tightest_mv = tightest_mv + (nmos_mirror_mv - tightest_mv) * (nmos_mirror_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc nmos_mirror_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (nmos_mirror_enter - dropout_v) * (nmos_mirror_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbuffer.xmf1bc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuffer.xmf1bc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc nmos_cascode_at find margin at = trip_v
let nmos_cascode_mv = nmos_cascode_at * 1000
echo "nmos_cascode_mv = $&nmos_cascode_mv"
let tightest_mv = tightest_mv + (nmos_cascode_mv - tightest_mv) * (nmos_cascode_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc nmos_cascode_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (nmos_cascode_enter - dropout_v) * (nmos_cascode_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtia.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
meas dc tia_tail_at find margin at = trip_v
let tia_tail_mv = tia_tail_at * 1000
echo "tia_tail_mv = $&tia_tail_mv"
let tightest_mv = tightest_mv + (tia_tail_mv - tightest_mv) * (tia_tail_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_tail_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_tail_enter - dropout_v) * (tia_tail_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc tia_pair_at find margin at = trip_v
let tia_pair_mv = tia_pair_at * 1000
echo "tia_pair_mv = $&tia_pair_mv"
let tightest_mv = tightest_mv + (tia_pair_mv - tightest_mv) * (tia_pair_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_pair_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_pair_enter - dropout_v) * (tia_pair_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xmlp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtia.xmlp.msky130_fd_pr__pfet_01v8[vdsat])
meas dc tia_load_at find margin at = trip_v
let tia_load_mv = tia_load_at * 1000
echo "tia_load_mv = $&tia_load_mv"
let tightest_mv = tightest_mv + (tia_load_mv - tightest_mv) * (tia_load_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_load_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_load_enter - dropout_v) * (tia_load_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xm2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtia.xm2p.msky130_fd_pr__pfet_01v8[vdsat])
meas dc tia_output_at find margin at = trip_v
let tia_output_mv = tia_output_at * 1000
echo "tia_output_mv = $&tia_output_mv"
let tightest_mv = tightest_mv + (tia_output_mv - tightest_mv) * (tia_output_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_output_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_output_enter - dropout_v) * (tia_output_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xmsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtia.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat])
meas dc tia_sink_at find margin at = trip_v
let tia_sink_mv = tia_sink_at * 1000
echo "tia_sink_mv = $&tia_sink_mv"
let tightest_mv = tightest_mv + (tia_sink_mv - tightest_mv) * (tia_sink_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_sink_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_sink_enter - dropout_v) * (tia_sink_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xmctail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtia.xmctail.msky130_fd_pr__nfet_01v8[vdsat])
meas dc tia_cmfb_tail_at find margin at = trip_v
let tia_cmfb_tail_mv = tia_cmfb_tail_at * 1000
echo "tia_cmfb_tail_mv = $&tia_cmfb_tail_mv"
let tightest_mv = tightest_mv + (tia_cmfb_tail_mv - tightest_mv) * (tia_cmfb_tail_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_cmfb_tail_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_cmfb_tail_enter - dropout_v) * (tia_cmfb_tail_enter gt dropout_v)
end
let margin = abs(@m.xdut.xtia.xme1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xme1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc tia_cmfb_pair_at find margin at = trip_v
let tia_cmfb_pair_mv = tia_cmfb_pair_at * 1000
echo "tia_cmfb_pair_mv = $&tia_cmfb_pair_mv"
let tightest_mv = tightest_mv + (tia_cmfb_pair_mv - tightest_mv) * (tia_cmfb_pair_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc tia_cmfb_pair_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (tia_cmfb_pair_enter - dropout_v) * (tia_cmfb_pair_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbias.xmptia.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmptia.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc bias_tia_source_at find margin at = trip_v
let bias_tia_source_mv = bias_tia_source_at * 1000
echo "bias_tia_source_mv = $&bias_tia_source_mv"
let tightest_mv = tightest_mv + (bias_tia_source_mv - tightest_mv) * (bias_tia_source_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc bias_tia_source_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (bias_tia_source_enter - dropout_v) * (bias_tia_source_enter gt dropout_v)
end
let margin = abs(@m.xdut.xbias.xmnbuf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmnbuf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc bias_buffer_sink_at find margin at = trip_v
let bias_buffer_sink_mv = bias_buffer_sink_at * 1000
echo "bias_buffer_sink_mv = $&bias_buffer_sink_mv"
let tightest_mv = tightest_mv + (bias_buffer_sink_mv - tightest_mv) * (bias_buffer_sink_mv lt tightest_mv)
let lowest = vecmin(margin)
if lowest lt 0
  meas dc bias_buffer_sink_enter when margin = 0 cross = last
  let dropout_v = dropout_v + (bias_buffer_sink_enter - dropout_v) * (bias_buffer_sink_enter gt dropout_v)
end
echo "tightest_mv = $&tightest_mv"
echo "dropout_v = $&dropout_v"
.endc
.end
