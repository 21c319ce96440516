Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it. The table keeps each finding, its fix and the bench, row or run that covers it. Rows R1 to R7 are the findings of that review, and rows R8 to R13 those of the review of the first cut. Rows C1 to C4 are the cases of a second reading of the plan, each kept where it held. Rows A1 to A4 are changes that the first cut made to the plan. They are listed with the run that shows them, and have not yet had a review of their own.

Figures are from ``signoff sim signoff/nagrin.toml BENCH --corner CORNER`` on the schematic, one bench at one corner, as listed in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The high-impedance node sits at 0.30 to 0.40 V, but a 40 uA sink with 0.3 to 0.5 V of degeneration needs more, so the sink goes into triode and the gain drops and bends.
     - blocks function, inl, undershoot
     - The fold source carries the degeneration (0.8 V). The sink carries 25 uA with 0.1 V of degeneration and is 80u/2u. The follower is a wide sg13_lv PMOS (VSG 0.36 to 0.53 V).
     - ``function`` bench prints ``hz_dc_v`` (0.35 to 0.46 V) and ``sink_headroom_v`` (93 to 237 mV) at each corner; ``inl`` row
   * - R2
     - At power-up the npn is off while its base charges through Rf, and the fold source drives the fold node, the high-impedance node and ``out`` towards the supply: 3.4 V on the npn and on the lv follower.
     - breaks a requirement at every power-up
     - The plan's clamp on the high-impedance node did not hold (see A1). A fold clamp and an out limiter stand in its place. The vref replica's npn has a clamp of its own (see A4).
     - ``vce_peak`` (the higher of the input and replica npns, 1.01 to 1.29 V) and ``lv_peak`` (1.24 to 1.40 V) rows on the ``function`` bench at every corner; the other power-up order below
   * - R3
     - The charge gain rested on a ratio of rppd to rhigh, which moves by 0.75 and 1.39 at the locked corners.
     - blocks function at fast_hot
     - The first integrator's gain is its rppd feedback resistor over the rhigh Rd, which is the opposite ratio to the differentiator's time constant (see C2). The second integrator's gain is a ratio of rppd to rppd.
     - ``function`` and ``function_typical`` rows at every corner (23.5 to 25.6 mV/fC)
   * - R4
     - The peaking time of an ideal CR-RC2 with 25 ns constants is 66 and 37 ns at the locked corners. The amplifiers add delay that does not scale with the passives.
     - blocks peaking_time
     - Shaping constants of 8 to 10.5 ns, a 12 ns preamplifier pole at 5 pF, and the integrators' own loop poles, all counted. Tracking integrators are not used.
     - ``peaking_time`` row at every corner (44.2 to 49.2 ns); the crossings are not run yet and are on the pending list
   * - R5
     - The phase-margin rule gives 53 degrees at typical and 46 to 50 degrees at slow_cold with 2 pF.
     - blocks preamp_pm
     - Cc is a cap_cmim, so the crossover tracks Cf, and the fold and follower poles lie far above it.
     - ``preamp_pm`` row with cdet 2, 5 and 10 pF at every corner (76.6 to 85.8 degrees, least at slow_cold with 2 pF)
   * - R6
     - The ENC row binds on the extracted preamplifier, but the plan measured it on the schematic.
     - would mislabel the enc figure
     - Not fixed yet: the preamplifier is not drawn. The ``enc`` figure is labelled "schematic".
     - ``enc`` row; the drawn preamplifier is on the pending list
   * - R7
     - vref settles with a 19 us time constant at slow_cold, so a short ``function`` bench measures an unsettled baseline.
     - a false figure or CPU time
     - The vref filter is 400k rppd and 8 pF (about 50 kHz). The charge comes 27 us after iref (about seven filter time constants at slow_cold), and the bench measures vref's change over the microsecond before it.
     - ``vref_settled`` row of the project's own (at most 1 mV; 0.013 to 0.28 mV)
   * - R8
     - Seven benches reached some operating points only through ngspice's default transient fallback, and four runs found none. The replica npn's model returned NaN during stepping.
     - every figure of a fallback run is wrong without an error
     - The cause was the replica's collector node, which has no DC path but the npn's junction while an iterate has the npn off (see A4). The clamp of A4 gives it one, and the rshunt option was removed. The short transient from each DC-start bench's operating point with a drift row of its own is not built yet and is on the pending list (``op_drift``).
     - every bench at every corner, the undershoot bench with its 10 mismatch samples at each, by ``signoff sim``, with no "Transient op started" in any run log; the operating-point scans of the attempts record
   * - R9
     - The planted fault rpz_one_unit was caught only at slow_cold, in a fallback run (0.527 %).
     - a fault caught by a measurement error
     - Rejudged on DC operating points: 0.107 % at typ, 0.500 % at slow_cold and 0.005 % at fast_hot. It is caught at slow_cold alone, where it reads 0.5003 % against the 0.5 % limit, so it is kept and its margin is thin.
     - faults check of ``signoff run``
   * - R10
     - The peaking time at the crossing of ss with bcs passives at -40 C and 3.0 V is 37.7 ns, under 40 ns.
     - blocks peaking_time at a crossing
     - Not fixed yet. The crossings are on the pending list (``crossings``).
     - crossings run, not run yet
   * - R11
     - The out limiter's level is absolute, so at bcs and -40 C a 40 fC step reaches it and bends INL.
     - INL at a crossing
     - Not fixed yet (``crossings``).
     - ``inl`` and ``lv_peak`` at the crossings, not run yet
   * - R12
     - The fold clamp is not off in operation: it carries 2 to 8 uA of the fold source's current.
     - ENC and baseline margin
     - Not fixed yet. The fold clamp carries 4.7 uA at typical, 2.2 uA at slow_cold and 8.0 uA at fast_hot (DC operating point of the enc deck).
     - ``enc``; a printed clamp current is not built yet
   * - R13
     - The output buffer's pull-up slews near 50 V/us, and a 40 fC pulse needs up to 61 V/us at the fastest crossing.
     - INL at the fast crossing
     - Not fixed yet (``crossings``).
     - ``inl`` at the crossings, not run yet
   * - C1
     - Rd returned its pulse current to the unbuffered, filtered vref, which then moved by tens of mV and left a microsecond tail.
     - blocks undershoot
     - Rd ends on the first integrator's summing node, which the amplifier holds at vref through its high-impedance input, so no signal current reaches the vref filter.
     - ``undershoot`` and ``undershoot_mismatch`` rows at every corner
   * - C2
     - With every gain a ratio of like resistors, the differentiator's rhigh time constant against the rppd integrators still moves the peak, and the gain spans 19.4 to 29.7 mV/fC.
     - blocks function
     - The first integrator's gain is rppd over rhigh, which cancels that spread.
     - ``function`` row at every corner (23.5 to 25.6 mV/fC)
   * - C3
     - The vref replica is a feedback loop whose stability was never checked.
     - hidden ringing of vref
     - Cf/5 (40 fF) is placed across Rrep. The loop is broken at AC by a tap pair on the bias block.
     - ``replica_pm`` bench and row of the project's own (at least 55 degrees, filter connected; 94.9 to 96.2 degrees)
   * - C4
     - The output baseline follows vref (0.70 to 0.98 V over the corners), and the converter gets no reference for it.
     - drift of up to 10 fC equivalent
     - Not fixed yet. One attempt, a unity-gain buffer of vref on a new port, left out at 10 to 48 mV from it over the corners and lost three slow_cold operating points, so it was taken out (doc/attempts/baseline_port.md).
     - ``baseline_port`` on the pending list
   * - A1
     - The clamp on the high-impedance node, gate at 0.3 V, let the node reach 1.76 V and VCE 1.91 V when iref arrived. A fixed-gate clamp cannot hold the node under about 0.95 V and still leak under 10 nA at the 40 fC peak at slow_cold.
     - breaks a requirement at power-up
     - A fold clamp PMOS, gated 0.15 V above the cascode gate, takes the fold source's current while the npn is off. An hv NMOS limiter in the follower's source path keeps ``out`` under about 1.3 V.
     - ``vce_peak`` (at most 1.29 V) and ``lv_peak`` (at most 1.40 V) rows at every corner
   * - A2
     - The bias lines of the fold source and the sink carried the reference chain's noise, and ENC was 722 e at typical.
     - blocks enc_typical
     - A 200k and 4 pF filter on each of the two gates.
     - ``enc`` row at every corner
   * - A3
     - Each amplifier loop must be broken at AC without a switch in the product.
     - no stability figure otherwise
     - ``nagrin_core`` brings out a drive and feedback tap for each loop, and ``nagrin_channel`` joins them.
     - ``preamp_pm``, ``shaper_pm`` and ``replica_pm`` benches
   * - A4
     - The replica npn's collector rode up on its 20 uA source while its base charged through Rrep, to a VCE of 1.80 V at typ, 1.94 V at slow_cold and 1.65 V at fast_hot, over the npn13G2's 1.4 V BVceo minimum. ``vce_peak`` read the input device alone. The same node lost the DC operating point (R8).
     - breaks a requirement at power-up
     - A clamp PMOS on the replica's collector, a fifth of the fold clamp in its own n-well on the fold clamp's gate. It carries 14 to 182 nA in operation. ``vce_peak`` is the higher of the two npns.
     - ``vce_peak`` row at every corner (replica npn 1.01 to 1.29 V); planted fault replica_clamp_left_out, caught at every corner

The other power-up order
------------------------

The ``function`` bench ramps the supply first and brings iref 2 us later. The other order, with iref present before the supply ramps, is run outside CI by ``make other-order``.

Highest voltages from the supply ramp on, from ``signoff sim signoff/nagrin.toml function_iref_first --corner CORNER`` (iref first) and ``function`` (supply first), schematic. VCE is the higher of the input and replica npns.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCE, iref first
     - lv device, iref first
     - VCE, supply first
     - lv device, supply first
   * - typ
     - 1.159 V
     - 1.379 V
     - 1.173 V
     - 1.378 V
   * - slow_cold
     - 1.305 V
     - 1.403 V
     - 1.294 V
     - 1.402 V
   * - fast_hot
     - 1.006 V
     - 1.258 V
     - 1.010 V
     - 1.240 V

Both orders stay under the 1.4 V (VCE) and 1.5 V (lv) limits at every locked corner.
