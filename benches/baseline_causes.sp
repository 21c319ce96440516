* baseline_causes: quiescent levels along the chain, each stage's share of out less vref (needs --schematic)
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/channel.spice
idet in vssq_w 0

.control
op

* replica against the preamplifier
let pre_v = v(xch.pre)
let vref_v = v(xch.xcore.vref)
let pre_less_replica_mv = (pre_v - v(xch.xcore.xbias.crep)) * 1000
let ic_input_ua = @q.xch.xcore.xpre.xq1.qnpn13g2[ic] * 1e6
let ic_replica_x5_ua = @q.xch.xcore.xbias.xqrep.qnpn13g2[ic] * 5e6
let beta_input = @q.xch.xcore.xpre.xq1.qnpn13g2[ic] / @q.xch.xcore.xpre.xq1.qnpn13g2[ib]
let beta_replica = @q.xch.xcore.xbias.xqrep.qnpn13g2[ic] / @q.xch.xcore.xbias.xqrep.qnpn13g2[ib]
let clamp_ua = @n.xch.xcore.xpre.xmfc.nsg13_hv_pmos[ids] * 1e6
let replica_clamp_ua = @n.xch.xcore.xbias.xmrcl.nsg13_hv_pmos[ids] * 1e6

* amplifier input offsets and the levels they set
let int1_offset_mv = (v(xch.xcore.sum1) - vref_v) * 1000
let int2_offset_mv = (v(xch.xcore.xint2.sum) - vref_v) * 1000
let buffer_offset_mv = (v(out) - v(xch.int2)) * 1000
let int1_less_vref_mv = (v(xch.int1) - vref_v) * 1000
let int2_less_vref_mv = (v(xch.int2) - vref_v) * 1000
let out_less_vref_mv = (v(out) - vref_v) * 1000

* port and holder
let out_less_baseline_mv = (v(out) - v(baseline)) * 1000
let correction_v = v(xch.corr)
print pre_v vref_v pre_less_replica_mv ic_input_ua ic_replica_x5_ua beta_input beta_replica clamp_ua replica_clamp_ua
print int1_offset_mv int2_offset_mv buffer_offset_mv int1_less_vref_mv int2_less_vref_mv out_less_vref_mv
print out_less_baseline_mv correction_v
.endc
.end
