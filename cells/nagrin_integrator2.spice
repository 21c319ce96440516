* nagrin_integrator2
.subckt nagrin_integrator2 in out fb vref ib vdd vss

* input resistor
xrin in sum vss rppd w=1u l=38u
* 10k: light enough load for the first integrator

* amplifier
xa vref sum out ib vdd vss nagrin_ota

* feedback pole, fb joined to out at the level above
xrf fb sum vss rppd w=1u l=239.3u
* 61.9k: gain 6.2 over the 9.9k, a ratio of like resistors
xcf sum fb cap_cmim w=12.46u l=12.46u
* 0.233 pF: 14.4 ns with the 61.9k
.ends nagrin_integrator2
