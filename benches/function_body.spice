* function bench body: supply ramp, then 10 fC
.param q=10f tq=30u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice

.save v(out) v(vssq) v(vss) v(xch.xcore.vref) v(xch.xcore.xbias.crep) v(xch.pre) v(xch.xcore.xpre.fold) v(xch.xcore.xpre.hz) v(xch.xcore.xpre.ssink)
.save @n.xch.xcore.xpre.xmsink.nsg13_hv_nmos[vdss]

.control
tran 1n 30.4u 0 5n
set wr_singlescale
set wr_vecnames
let vce = v(xch.xcore.xpre.fold) - v(vssq)
let vce_rep = v(xch.xcore.xbias.crep) - v(vssq)
let lv_gs = v(xch.pre) - v(xch.xcore.xpre.hz)
let lv_ds = v(xch.pre) - v(vss)
let lv_gd = v(xch.xcore.xpre.hz) - v(vss)
let headroom = v(xch.xcore.xpre.hz) - v(xch.xcore.xpre.ssink) - @n.xch.xcore.xpre.xmsink.nsg13_hv_nmos[vdss]
let hz = v(xch.xcore.xpre.hz) - v(vss)
let vref = v(xch.xcore.vref)
wrdata function.txt v(out) vref vce vce_rep lv_gs lv_ds lv_gd headroom hz
.endc
