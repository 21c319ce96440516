* inl: 0.5 to 40 fC, 3 us apart
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/channel.spice
idet1 in vssq_w pulse(0 {0.5f/4n} 1u 0.2n 0.2n 3.8n 1)
idet2 in vssq_w pulse(0 {1f/4n} 4u 0.2n 0.2n 3.8n 1)
idet3 in vssq_w pulse(0 {2f/4n} 7u 0.2n 0.2n 3.8n 1)
idet4 in vssq_w pulse(0 {5f/4n} 10u 0.2n 0.2n 3.8n 1)
idet5 in vssq_w pulse(0 {10f/4n} 13u 0.2n 0.2n 3.8n 1)
idet6 in vssq_w pulse(0 {20f/4n} 16u 0.2n 0.2n 3.8n 1)
idet7 in vssq_w pulse(0 {30f/4n} 19u 0.2n 0.2n 3.8n 1)
idet8 in vssq_w pulse(0 {40f/4n} 22u 0.2n 0.2n 3.8n 1)

.save v(out) v(xch.xcore.vref)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 22.5u 0 2n
let vref = v(xch.xcore.vref)
wrdata inl.txt v(out) vref
.endc
.end
