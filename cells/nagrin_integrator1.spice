* nagrin_integrator1
.subckt nagrin_integrator1 sum out fb vref ib vdd vss

* amplifier, summing node fed by Rd
xa vref sum out ib vdd vss nagrin_ota

* feedback pole, fb joined to out at the level above
xrf fb sum vss rppd w=1u l=45.8u
* 11.9k: gain R/Rd of 5.7, rppd over Rd's rhigh
xcf sum fb cap_cmim w=27.1u l=27.1u
* 1.1 pF: 13.1 ns with the 11.9k, which centres the peaking time between fast_hot and slow_cold
.ends nagrin_integrator1
