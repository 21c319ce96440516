* power: supply and iref current over a quiet window
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/channel.spice
idet in vssq_w 0

.save v(vdd_b) i(vsup) @biref[i] v(out) v(xch.xcore.vref)
.control
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 10n
let supply = -i(vsup)
let vsupply = v(vdd_b)
let reference = @biref[i]
let vref = v(xch.xcore.vref)
wrdata power.txt supply vsupply reference v(out) vref
.endc
.end
