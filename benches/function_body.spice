* function bench body: supply ramp, then 10 fC
.param q=10f tq=30u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice

* copies of the sink and the fold clamp, driven to their terminal voltages
* The extracted preamplifier splits both into fingers, whose operating-point values cannot be named.
esinkd probe_hz 0 xch.xcore.xpre.hz 0 1
esinkg probe_vsink 0 xch.xcore.vsink 0 1
esinks probe_ssink 0 xch.xcore.xpre.ssink 0 1
esinkb probe_vss 0 vss 0 1
xmsinkprobe probe_hz probe_vsink probe_ssink probe_vss sg13_hv_nmos w=80u l=2u ng=16 as=27.2p ad=27.2p ps=161.4u pd=161.4u
eclampg probe_vclf 0 xch.xcore.vclf 0 1
eclamps probe_fold 0 xch.xcore.xpre.fold 0 1
xmfcprobe probe_vss probe_vclf probe_fold probe_fold sg13_hv_pmos w=80u l=0.5u ng=16 as=27.2p ad=27.2p ps=161.4u pd=161.4u

.save v(out) v(baseline) v(vssq) v(vss) v(xch.xcore.vref) v(xch.xcore.xbias.crep) v(xch.pre) v(xch.xcore.xpre.fold) v(xch.xcore.xpre.hz) v(xch.xcore.xpre.ssink) v(xch.xcore.xpre.fd)
.save @n.xmsinkprobe.nsg13_hv_nmos[vdss] @n.xmfcprobe.nsg13_hv_pmos[ids]

.control

* Start from every node at 0 V, which is the state before the ramp, without an operating point search.
tran 1n 30.4u 0 5n uic
set wr_singlescale
set wr_vecnames
let vce = v(xch.xcore.xpre.fold) - v(vssq)
let vce_rep = v(xch.xcore.xbias.crep) - v(vssq)
let lv_gs = v(xch.pre) - v(xch.xcore.xpre.hz)
let lv_ds = v(xch.pre) - v(xch.xcore.xpre.fd)
let lv_gd = v(xch.xcore.xpre.hz) - v(xch.xcore.xpre.fd)
let headroom = v(xch.xcore.xpre.hz) - v(xch.xcore.xpre.ssink) - @n.xmsinkprobe.nsg13_hv_nmos[vdss]
let hz = v(xch.xcore.xpre.hz) - v(vss)
let vref = v(xch.xcore.vref)
let clamp = abs(@n.xmfcprobe.nsg13_hv_pmos[ids])
wrdata function.txt v(out) v(baseline) vref vce vce_rep lv_gs lv_ds lv_gd headroom hz clamp
.endc
