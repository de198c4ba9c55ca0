Design review
=============

The plan (gaibias architecture) was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with the case that breaks it. A second reading of the plan added T1 and T2. The last column gives the result of the present design at the typical corner, or at the corner named, from ``signoff run signoff/gaibias.toml`` of 2026-12-26 (the run of ``make test``), with the core (cascode generator, supply filter, output array and feeds) and the source array extracted from their layouts and the other blocks on their schematic netlists. A figure from another run names that run.

The sections up to "Source array" give their last column from the runs that they name, made before the reference, the trim block and the start-up were drawn. The section "Drawn blocks" gives the present design, with every block extracted, and the README and the datasheet give every row's present figure.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - R1
     - With a plain gate device, the cascode's body effect and the threshold step between a short cascode and a long gate device leave the output bottom devices at their saturation knee, so Rout falls to 1 to 16 MOhm and the compliance error reaches 1.6%.
     - high
     - The gate device has the cascode's length (1.2 um), runs at about 20 times the cascode's current density, and sits on a triode copy of the bottom device gated by vbias.
     - the margins bench (``make margins``, on the core's schematic, since extraction renumbers its devices) prints Vds - Vdsat of the replica and every bottom device at codes 0, 8 and 15; rout at every corner; compliance at slow_cold
     - bottom margin 138, 153 and 165 mV at codes 0, 8 and 15 (120 mV worst, slow_cold code 0, ``doc/margins.rst``); Rout 93.4 MOhm worst (fast_hot); compliance 0.053% (slow_cold)
   * - R2
     - A vbpc diode fed by a sink on vbn forms a second self-biased loop that the start-up cannot reach, so escape takes 0.2 ms at typical and tens of ms at slow_cold.
     - high
     - Both cascode-bias branches are fed from vbp by lvt sources, so pulling vbp low starts every branch. The start-up senses M1's current.
     - startup, from a plain ramp and from vbn and vbp held at their zero-current levels until the ramp ends, vbpc free
     - t90 13.78 us from the ramp and 15.93 us from the held state (released at 10 us) at typical; 16.52 us worst over the 17 start cases (slow_cold)
   * - R3
     - In a stuck state every ratio, resistance and time measured against the run's own final value passes.
     - high
     - Every bench proves each output between 5 and 20 uA and the injector below 100 nA before it prints a figure. Start-up is measured against the corner's operating-point current, and a case that ends outside the working state reports the run's length.
     - known-answer tests with a dead output and with the injector on; planted fault no_injector
     - the tests pass; no_injector fails startup_vbp_time with 60 us, as it must
   * - R4
     - At slow_cold a pfet_01v8 diode takes 1.31 V of 1.62 V, leaving M2's branch 30 mV and the trim units 65 mV of slack.
     - medium
     - Mirror, trim units and their cascodes are pfet_01v8_lvt in weak inversion, and low-voltage cascodes give M3, M4 and the units one drain voltage.
     - op prints Vds - Vdsat of M2, M3, M4, their cascodes and one trim unit
     - the mirror is now in moderate inversion (see S1): slow_cold M3 and M4 83, switched unit 83, M4 cascode 576 mV; fast_hot M4 cascode 63 mV, the least margin of the reference (op bench)
   * - R5
     - A sense threshold tied to Vthn leaves the injector partly on at slow_cold, where 50 nA moves the current by 2.7%.
     - medium
     - The sense device is an M1 unit. The pull-up's gate sits on vbn, so it nearly turns off in the working state.
     - op prints the injector current and the ratio of M1's current to the pull-up's
     - injector 1e-5 nA (typical), 0.0016 nA (fast_hot), held to 10 nA by the project row injector_off; ratio 50 at typical, 17 at fast_hot and 1297 at slow_cold. The sense device and pull-up now only hold the discriminator node low at zero current, and the release is set by the discriminator (T1)
   * - R6
     - At fast_hot the current and Vov rise and the knee moves to 0.41 to 0.52 V.
     - low
     - The output range is given per corner in the Ports section of gaibias architecture.
     - compliance once at fast_hot outside CI
     - ``make crossings``: see ``doc/crossings.rst``
   * - R7
     - A pfet_01v8 load on 1.8 V puts the output near the knee at slow_cold.
     - low
     - See T2, which replaces this fix.
     - op prints the output voltage
     - 0.786 V (typical), 0.669 V (slow_cold), 0.945 V (fast_hot)
   * - R8
     - The trim range analysis took the MOS corners as mobility corners.
     - low
     - The spread is the resistor's, and M1 runs near an inversion coefficient of 5.
     - trim at the three process corners
     - codes 14, 8 and 2 for slow, typical and fast; 9.997 to 10.144 uA
   * - R9
     - The mismatch budget used 5 mV um instead of the kit's 3.36 mV um, at the wrong code.
     - low
     - Bottom devices are 30 um by 4 um, each its own instance.
     - match at codes 0 and 15, 40 seeds
     - sigma 0.54 to 0.62% at codes 15 and 0 (``make test`` on revision ``180ad06``, every block drawn)
   * - T1
     - No bench checks the trim code's direction, weights or step, so bits that act active low pass every row and a slow part trimmed to code 14 gives 6.6 uA.
     - medium
     - The steps bench steps all 16 codes at each process corner at 27 C. Rows require each step from 1 to 5%, code 0 at 0.8 or less and code 15 at 1.18 or more of code 8.
     - steps; planted fault reversed_trim
     - steps 2.63 to 4.17%, code 0 at 0.750 and code 15 at 1.219; reversed_trim fails trim_step, as it must
   * - T2
     - A load on vdd sits near 0.32 V at slow_cold, below the 0.4 V compliance, and supply_change then measures the load's headroom.
     - medium
     - The standard load is a diode-connected pfet_01v8 (20 um by 0.5 um) on its own 1.8 V supply, the one the sign-off table names.
     - op prints the output voltage at every corner
     - 0.669 V at slow_cold, above 0.45 V

The reviewers also found the quiescent current, the trimmed accuracy, the replica loop's stability and the CI time sound. The quiescent current is now 53.05 uA at code 15 with the source generator (the first cut drew 35.2 uA), and every start case settles within 0.0084% of the operating-point current 45 us after the ramp ends at every corner.

Second review
-------------

The first cut was then run with fixed-seed mismatch and at crossings of the specification's ranges, and reviewed again (gaibias plan review, section "Second review, after the first cut"). The last column gives the result of the present design from ``signoff run signoff/gaibias.toml`` of 2026-12-26 (core and source array extracted) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - S1
     - Untrimmed sigma 4.2% at typical; at ss with the resistor high, 3 of 30 trimmed samples below 9.5 uA; at ff, 8 of 30 need code 0.
     - high
     - Mirror and trim units of 1.2 um by 12 um pfet_01v8_lvt (about 1.6% a unit), 32 per side; M1 four and M2 sixteen 6 um by 6 um nmos units.
     - project row trimmed_mismatch, 30 seeds at slow_cold and fast_hot, 27 C, 1.8 V
     - untrimmed sigma 0.88% at code 8 (``make mismatch``, 30 samples of op at typical, core and source array extracted; 1.17% on the schematic before the core was drawn); trimmed 9.74 to 10.17 uA at slow_cold and 9.72 to 10.27 uA at fast_hot
   * - S2
     - 5 of 30 samples with a step above 5% (5.64%).
     - high
     - The same units; every step is one group of whole units.
     - project row trim_step_mismatch, 40 seeds at typical
     - worst step 4.28% over 40 samples
   * - S3
     - Drain switches leave the switched cascodes 14 mV at slow_cold and -143 mV at ff, 125 C, 1.62 V.
     - high
     - Switch the unit gates through lvt transmission gates, with a pull-up to vdd when off; drains stay on vbias.
     - op prints one switched unit, its cascode and a gate unit per group at code 15
     - at code 15 the switched units keep 83 mV (typical, slow_cold) and 89 mV (fast_hot), their cascodes 587 mV or more; ff, 125 C, 1.62 V in ``doc/crossings.rst``
   * - S4
     - At an inversion coefficient of 20, the slow corner needs more than code 15.
     - high
     - M1 near an inversion coefficient of 3, mismatch cut by area.
     - trim and trimmed_mismatch at slow_cold
     - code 14 at slow_cold, 13 to 15 under mismatch; code 15 reaches 1.219 of code 8
   * - S5
     - The peaking figure cannot see the reference loop approach one.
     - medium
     - Locked row reference_loop_gain from 1% of M1's current added at vbn.
     - stability bench at every corner, known-answer tests with a stand-in loop
     - loop gain 0.541 to 0.580, peaking 0 dB at vbias and vcas at the three corners; the loop-gain run now ramps the added current in a transient (design notes)
   * - S6
     - Device probes of the core void the rows once it is extracted.
     - medium
     - No row's bench probes a core device; the margins bench runs on the core's schematic outside the rows.
     - every row on the extracted core
     - every row of ``signoff run signoff/gaibias.toml`` runs on the extracted core; core margins in ``doc/margins.rst``
   * - S7
     - A larger mirror loads vbp and could slow the start-up.
     - medium
     - A 16 um injector and a full M1 unit as sense device, so the outputs neither overshoot nor start late.
     - startup at every corner
     - t90 16.52 us worst over the 17 start cases (slow_cold), overshoot 0.0003% at most after the ramp and the held state (the start-up now lets go near 0.4 of the working current, see T1)
   * - S8
     - M4 and M1 cascodes in triode at fast_hot.
     - low
     - Cascode biases from diodes over res_high_po, whose drop tracks the overdrive.
     - op prints every reference cascode's margin at codes 0, 8 and 15
     - least reference cascode margin 63 mV (M4 cascode, fast_hot, code 15); M1 cascode 227 mV there


Third review
------------

The released design was run outside CI on its extracted core at ten corners, with 60 fixed mismatch draws at each process corner and from forced low states, and the plan was then read again for power-down, the source array and the drawn blocks (gaibias plan review, section "Third review, after the release"). The last column gives the present design from ``signoff run signoff/gaibias.toml`` of 2026-12-26 (core and source array extracted, every other block schematic) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - T1
     - At ff, 125 C and 1.62 V the reference holds a starved-cascode state at 0.19 uA an output (vbpc within 30 mV of vdd, M3c and M4c cut off), because the start-up lets go at 1.7% of the working current. fs at 125 C and 1.62 V keeps it for 200 us, and ff with the resistor high leaves it after 26 us.
     - high
     - A share discriminator (two cascoded mirror units against an M1 unit degenerated by res_high_po) holds the injector on up to about 0.4 of the working current, and a second injector starts vbpc with vbp.
     - four start-up benches with 17 start cases (ramp, held zero state, starved state, each of vbp, vbpc, vbn, vbnc, vbias, vcas and vbias_filtered held at either rail) at every corner; project rows startup_low_supply, startup_vbp_low_supply, startup_vbn_low_supply and startup_vbias_low_supply (fast_hot at 1.62 V), startup_release and startup_overshoot; planted fault old_release
     - t90 16.52 us worst at the three corners, 15.76 us at fast_hot and 1.62 V, and 17.37 us over the 15 crossings (ss, 125 C, 1.62 V, ``doc/crossings.rst``; 17.02 us before the source array); release at 0.389 to 0.429 of the working current (0.388 at fast_hot and 1.62 V); overshoot 0.0003% at most; old_release fails startup_vbn_low_supply with 34.9 us
   * - T2
     - A script of the project ran the crossings, parsed their figures and judged them against the rows.
     - medium
     - The script and its tests are removed. ``make crossings`` runs ``signoff run benches/crossings.toml --only spec``, whose corners add 15 crossings to the three of the specification, and embeds signoff's own table in ``doc/crossings.rst``.
     - make crossings
     - see ``doc/crossings.rst``
   * - T3
     - With pfet_01v8 cascodes the source generator's vcasp sits near 0.15 V at slow_cold, and the core's sink for the gate branch falls into triode.
     - high
     - pfet_01v8_lvt cascodes and gate device over pfet_01v8 bottoms, with the feed's and gate sink's margins printed at slow_cold and 1.62 V.
     - the source rows at slow_cold; the margins bench prints the feed's, the gate-branch sink's and every source device's margin at the three corners (``make margins``)
     - least source bottom 136 mV beyond saturation at slow_cold and code 15 (111 mV at code 0); feed cascode 120 mV, gate-branch sink cascode 340 mV, source gate device 686 mV there (``doc/margins.rst``). The gate device is 0.65 by 1 um, not 0.7 by 0.5 um, which left the bottoms 91 mV (see S2 and S6)
   * - T4
     - A quarter-W feed and a quarter-size PMOS replica put about 1.5% of untrimmed error, common to all eight sources, where the match row cannot see it.
     - high
     - Feed and replica from output-sized units in series, about 0.35% each; the trimmed-current rows under mismatch include the sources.
     - source_trimmed_mismatch, 30 samples at slow_cold and fast_hot
     - Units in series did not ratio in this kit (S1). The feed is two output fingers at half an output's current and the PMOS replica two source fingers, 60 and 108 um2, so the model gives 0.70% and 0.77% sigma for them, 1.04% together against the 0.5% of the plan. The trimmed sources under mismatch span 9.612 to 10.568 uA against 9.720 to 10.266 uA for the sinks: one source of sample 12 at the fast_hot process misses, and the row is open in ``signoff/pending`` after three attempts (design notes, "Sources' trimmed current under mismatch")
   * - T5
     - Release at a third of the working current with a pull-up gated by vbn leaves a sense-to-pull-up ratio of 4.6 at ff, 125 C and 1.62 V, under the fivefold rule, and the wake-up releases vbpc from vdd, the starved-cascode state.
     - medium
     - The release window and a measured injector current of 10 nA or less replace the fivefold rule. The pull-up only holds the discriminator node low at zero current, and the wake-up rows run at fast_hot with vdd 1.62 V as well.
     - project rows injector_off, startup_release, wakeup_time and wakeup_low_supply
     - injector 0.0016 nA at fast_hot; wake-up 7.07 us at the three corners (slow_cold) and 5.74 us at fast_hot and 1.62 V
   * - T6
     - The vbias and vcas clamps need en and vdd, which the drawn core does not have.
     - medium
     - The vbias and vcas clamps sit in the trim block with its own en inverter, and the reference's clamps in the reference. The core keeps its ports and layout.
     - LVS of the core (``signoff run signoff/gaibias_core.toml``); powerdown bench
     - core LVS matched; supply current with en low 57 nA worst at the three corners (fast_hot) and 151 nA at fs, 125 C, 1.62 V, every output 0.38 nA or less at the three corners; clamp leakage of all six clamps 0.00071% of the current at fast_hot
   * - T7
     - With the sources drawing their current from vdd, a quiescent bench that loads them reads about 146 uA against the 60 uA row.
     - medium
     - The quiescent bench subtracts each source's current, read through its 0 V source, with a known-answer test.
     - quiescent_current at typical, code 15; known-answer tests of the subtraction with two unequal sources in both orders and with one missing
     - 53.05 uA with the source generator working (43.9 uA before the sources, and 54 uA the project's own ceiling)

Fourth review
-------------

The start-up with its share discriminator and the power-down clamps were read as built and run outside CI at the process corners, both temperature ends and both supply ends, with slow supply ramps, slow en edges, en glitches, brown-outs and trim steps while running, and with a held-out trim walk at fourteen corners (gaibias plan review, section "Fourth review, the start-up and power-down as built"). No low state was left. The last column gives the present design from ``signoff run signoff/gaibias.toml`` of 2026-12-26 (the run of ``make test``, core and source array extracted, every other block schematic) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - U1
     - A start case that ends 2 to 9% below its operating point passes, because startup_time asks only for 90%, no row reads the settled current, and the end-of-case injector check allows 100 nA.
     - minor
     - Rows on the settled current of every start case (0.1%, every corner), and the end-of-case injector check at 10 nA, the injector_off limit.
     - startup_settle, startup_vbp_settle, startup_vbn_settle, startup_vbias_settle
     - 0.0084% worst (vbias_filtered held, fast_hot), every other case 0.0006% or less
   * - U2
     - The plain ramp reaches t90 before 10.1 us at some corners at 1.98 V, but its overshoot was read from 10.1 us.
     - minor
     - The plain ramp's peak is read from its first 50% crossing.
     - startup_overshoot; a known-answer test with a peak before 10.1 us
     - 0.0003% worst (typical)
   * - U3
     - wakeup_overshoot allowed 110% while the same start from a plain ramp is held to 101%.
     - minor
     - wakeup_overshoot is held to 101%.
     - wakeup_overshoot
     - 100.0% at every corner
   * - U4
     - clamp_leakage summed the vbp, vbn and vbias clamps only.
     - minor
     - The powerdown bench sums all six clamps, with a known-answer test for each.
     - clamp_leakage
     - 0.00071% of the current at fast_hot (109 pA)
   * - U5
     - The pfet clamps took en directly while the injector's NOR and the nfet clamps took each block's inverter, so on a slow en edge the start-up ran while vbp and vbpc were still clamped (52% of the current at en = 0.79 V at ff, -40 C, 1.98 V).
     - minor
     - A second inverter after the reference's enb drives the pfet clamps, so the whole power-down switches at one threshold. The powerdown_slow bench drives en over 200 us in each direction.
     - slow_edge_peak and slow_edge_return (powerdown_slow)
     - peak 100.0%, return within 0.0003%; at ff, -40 C, 1.98 V the outputs now switch between en = 0.779 and 0.795 V, against 0.788 to 0.841 V before (``signoff sim ... powerdown_slow --corner fast_hot --at temp=-40``)
   * - U6
     - Off trim groups leaked into vbp through their lvt pass pfets when hot, so the current fell with the number of off bits: at fs, 125 C, 1.62 V (resistor low) code 7 and code 8 gave the same current, and code 0 over code 15 was 0.578 against 0.615.
     - medium
     - The pass gate's pfet half is a standard-threshold pfet_01v8, 0.84 by 0.5 um. An off group now puts 0.012 nA or less into vbp.
     - trim_step_corners at every corner's own temperature and supply; the crossing fs_hot_low_res_low
     - steps 2.63 to 4.17% at every corner; code 0 over code 15 0.6166 at fs, 125 C, 1.62 V, resistor low (steps bench on a crossings configuration, schematic)

Supply rejection
----------------

The plan's supply-rejection section was reviewed against the landed netlists before the work (gaibias plan review, section "Review of the supply-rejection plan"), and the work itself found the faults W1 to W5. The last column gives the present design from ``signoff run signoff/gaibias.toml`` of 2026-12-26 unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - V1
     - Capacitance added to vcas without more on vbias lets vbias run ahead of the replica cascode at start-up, so the outputs open at several times their current. Likewise vbpc must follow vbp down.
     - high
     - vcas carries 3.6 pF (2 pF of decoupling and the cascode gates), below half of vbias's 7.5 pF (6 pF of decoupling and the replica and copy gates). vbp and vbpc take no capacitor.
     - startup_overshoot and wakeup_overshoot, every corner
     - 0.0003% and 100.0%
   * - V2
     - Each picofarad on vbp costs about 0.3 us of start-up at ss, 125 C, 1.62 V, and a filter resistor delays the outputs by its time constant.
     - high
     - No capacitor on vbp. The filter is about 200 kOhm, not the 300 kOhm of the plan, see W3.
     - every start-up row at every corner and at fast_hot with vdd 1.62 V; make crossings
     - t90 16.52 us worst (slow_cold, starved-cascode state) and 15.76 us at fast_hot, 1.62 V
   * - V3
     - Capacitors alone cannot reach the target, because the trim cascode drains in the vdd n-well couple the supply straight into the replica node and vdd - vbp moves irep below that.
     - high
     - vbias is split between the replica and the output gates, joined by nine res_high_po segments (about 200 kOhm), and the output gates' own capacitance makes the filter.
     - psr_1mhz and psr_peak at every corner
     - 2.03 %/V at 1 MHz and a peak of 2.71 %/V (slow_cold), against 11.55 and 19.9 %/V before
   * - V4
     - On chip a peripheral's mirror input often shares vdd, and the output pin's own capacitance then carries a current that no internal filter removes.
     - medium
     - The rows keep the quiet load supply and say so. The datasheet gives the figure with the loads on the driven vdd as well.
     - psr bench with load_on_vdd = 1, typical (make datasheet)
     - 3.0 to 3.2 %/V at 1 MHz and 13 to 17 %/V at 10 MHz (``signoff sim signoff/gaibias.toml psr --corner typical --at load_on_vdd=1``)
   * - W1
     - With the filter alone, slow_cold still peaked at 5.43 %/V at 100 MHz: the gate units' drains sit on vcas in the vdd n-well, and vcas ripple reaches each output through its cascode's source node.
     - high
     - 2 pF of nfet gate decouples vcas in the trim block.
     - psr_peak at every corner
     - 2.71 %/V worst (slow_cold)
   * - W2
     - The split took the output gates' 7 pF off the replica node, which then ran ahead of vcas at start-up: from the held zero-current state the outputs overshot by 5.2% with 300 kOhm and by 49% with 200 kOhm at slow_cold.
     - high
     - 6 pF of nfet gate on vbias in the trim block, so that vcas leads (V1).
     - startup_overshoot at every corner
     - 0.0003% worst
   * - W3
     - The outputs wait on the filter's time constant, so 300 kOhm took t90 to 17.9 to 19.4 us at ss, 125 C, 1.62 V against 13.5 us before, and a bypass switch driven by the injector gate saved only 0.9 us and let the outputs overshoot by 14%.
     - high
     - About 200 kOhm (a pole near 120 kHz, near 110 kHz since the feeds joined the output gates) with no bypass, which keeps the rejection at 1 MHz below 2.1 %/V.
     - every start-up row; psr_1mhz
     - t90 16.52 us worst at the three corners; see ``doc/crossings.rst`` for the crossings
   * - W4
     - An accumulation varactor (sky130_fd_pr__cap_var_lvt), chosen for its flat capacitance at the 0.55 to 0.7 V of vbias, fails ngspice's operating point ("out of range for cosh") and voids every run.
     - medium
     - nfet_01v8 gates with drain, source and body on vss, which keep 6.4 to 6.8 fF/um2 at vbias over the corners.
     - every row
     - no run voided
   * - W5
     - Behind the filter the output noise is no longer white plus 1/f, and the model's two-term fit missed the spectrum by 6.3 dB and the integrated noise by 24%.
     - medium
     - The model adds a filtered term with its own pole, fitted with the white and 1/f terms.
     - the model bench's noise_fit_error_db and circuit_noise_rms_na
     - within 0.24 dB; 5.56 nA rms from 1 kHz to 1 MHz against 5.56 nA from the spectrum at typical

Source array
------------

Building the PMOS source array (plan, section "PMOS source array") found the faults below. The last column gives the present design from ``signoff run signoff/gaibias.toml`` of 2026-12-26 (the run of ``make test``, core and source array extracted, every other block schematic) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - S1
     - The plan's feed and PMOS replica of four output-sized units in series left the sources 9.6% below the sinks at 27 C at every process, 4.2% at slow_cold and 12.7% at fast_hot, because the kit's devices are binned in length and a stack of short devices is not one long device.
     - high
     - Feed and replica from whole fingers of the outputs and of the sources, drawn like them: the feed two output fingers at half the current, the replica two source fingers.
     - source_function_typical, source_trimmed_current, source_trimmed_mismatch
     - 10.005 uA at typical, code 8; trimmed 9.993 to 10.145 uA; under mismatch 9.612 to 10.568 uA, open (one source of 240 above 10.5 uA, see T4)
   * - S2
     - With a 0.7 by 0.5 um gate device the source bottoms kept 91 mV beyond saturation at slow_cold and code 15, below the 0.1 V of the plan.
     - medium
     - A 0.55 by 0.5 um gate device, which lowers vcasp; since S6 the gate device is 0.65 by 1 um, as long as the cascodes.
     - margins bench (``make margins``); source_compliance at slow_cold
     - 136 mV at slow_cold and code 15, 111 mV at code 0 (``doc/margins.rst``); compliance error 0.089%
   * - S3
     - The feed's drain track ran beside out7 on metal3 in the drawn core and coupled 3.0 fF of the source gate's supply ripple into it: psr_peak 25.6 %/V on out7 at slow_cold.
     - high
     - The feed and gate-branch drains leave on short metal2 stubs straight to the top edge of the core.
     - psr_peak at every corner; the core's feed coupling in ``doc/core_layout.rst``
     - 2.71 %/V at slow_cold; feed to out7 0.022 fF
   * - S4
     - vbiasp and vcasp follow vdd, so every femtofarad between them and a source output, or between vbiasp and vss, passes supply ripple into the sources; with 30 fF estimated on each feed net the sources moved by 4.5 %/V at 1 MHz at typical (schematic).
     - medium
     - The source array sits beside the core's feed pins (5 fF estimated on each feed net), and its routing keeps both gate nets over the n-well, under vdd shields, and the output tracks behind a vss strip.
     - the coupling table of ``doc/source_layout.rst``; the psr bench's source figures (no row)
     - vbiasp to each source 0.009 fF at most; sources at 1 MHz 2.38 %/V at typical, 4.38 at slow_cold, 1.36 at fast_hot. Above a few megahertz the cascodes' own drain junctions to the well carry vdd into the outputs (peaks of 63 to 149 %/V up to 100 MHz)
   * - S5
     - The compliance bench swept the sources in a second sweep after the outputs and took 192 s at slow_cold in a whole sign-off run, over the 2 minutes that a bench may take.
     - minor
     - The sources are swept within the outputs' sweep.
     - compliance and source_compliance
     - 77 s alone at slow_cold (``signoff sim signoff/gaibias.toml compliance --corner slow_cold``)
   * - S6
     - ``make crossings`` missed source_output_resistance at ff, -40 C, 1.98 V (14.8 MOhm against 20 MOhm): the 0.5 um lvt cascodes had an early voltage near 1 V.
     - medium
     - Cascodes and gate device 1 um long, the gate device 0.65 um wide so that the bottoms keep their margin (three attempts in the design notes).
     - source_output_resistance at every corner; make crossings
     - 42.6 MOhm worst at the three corners (fast_hot) and 38.1 MOhm over the 15 crossings (fs, 125 C, 1.62 V, ``doc/crossings.rst``), where the 0.5 um cascodes gave 14.8 MOhm


Drawn blocks
------------

Drawing the reference, the PMOS and trim mirror and the start-up (plan, section "Drawn blocks") found the faults below. The last column gives the present design from ``signoff run signoff/gaibias.toml`` and the cells' own configurations, run by ``make test`` on 2026-12-26, with every block extracted, unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 17 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - D1
     - M4 in the reference's cell and the trim groups in another can't share a centroid, so the mirror's mismatch and gradients would reach the trim ratio.
     - high
     - M3, M4, their cascodes and the cascode-bias sources and diode moved into the trim block's netlist and array, interdigitated with every trim group and the gate units, and the script refuses a pattern whose groups leave the centre.
     - trim_ratio_error (trim block's configuration); trim_reach_low and trim_reach_high
     - ratio error 0.064% at fast_hot, 0.0003% at typical and slow_cold; code 0 gives 0.750 and code 15 1.219 of the code 8 current
   * - D2
     - Every res_high_po segment adds a contact head, so resistors split into equal segments grow with the number of segments.
     - medium
     - Each segment is shortened so that the chain keeps the single resistor's value at 27 C (R two of 29.17 um, rbn1 and rbn2 six of 29.07 um, rbp nine of 35.675 um, rdegen 21 of 23.94 um).
     - function_typical; branch_error (reference's configuration); startup_release
     - 10.008 uA at typical against 10.007 before the split; the untrimmed current moves by -0.03% at slow_cold and +0.09% at fast_hot, because the heads have no temperature coefficient
   * - D3
     - The first drawn trim block put vbias and vcas beside nets that follow vdd and gave vbp 59 fF to vss: psr_1mhz 5.15 %/V and psr_peak 9.14 %/V at slow_cold.
     - high
     - Quiet tracks between vss shields, vbp, sbp and vbpc over the well, tie strips inside, the well notched at the gate units and the vbpc strap lifted over them (design notes, "Supply rejection of the drawn trim block").
     - psr_1mhz and psr_peak at every corner
     - see D5
   * - D4
     - With the top's wiring estimates on vss, vbp and vbpc lose their tracking of vdd, and every fF of vbp to vss costs about 0.011 %/V at 1 MHz.
     - medium
     - The PMOS gate lines between cells (vbp, vbpc, vbiasp, vcasp) run over a vdd strip in the floorplan, and the top models their wiring to vdd.
     - psr_1mhz at the crossings
     - 3.16 to 3.08 %/V at fs, 125 C, 1.62 V with the resistor low, before D5
   * - D5
     - ``signoff sim benches/crossings.toml psr`` with every block drawn missed psr_1mhz at fs, 125 C, 1.62 V with the resistor low (3.08 %/V): the gate units' ripple on vcas (53 mV/V) reaches the output gates through the bottoms' drain overlap, behind the supply filter.
     - medium
     - vcas decoupling 2 to 4 pF and vbias decoupling 6 to 11.5 pF (the same units drawn taller), which keeps vcas below half of vbias at start-up.
     - psr_1mhz and psr_peak at every corner; make crossings; every start-up row
     - psr_1mhz 2.17 %/V worst at the three corners (slow_cold) and 2.60 %/V at that crossing, psr_peak 3.27 and 4.20 %/V (make crossings, ``doc/crossings.rst``); the trim block grows by 2272 um2 and the slowest start-up reaches 17.97 us (sources, ss, 125 C, 1.62 V)
   * - D6
     - Extraction renumbers every device, so the benches' probes of the injector, the clamps, M1's units and the model's device parameters stop working on drawn cells.
     - high
     - Working-state checks read the injector's gate net, the clamp-leakage row reads six clamp replicas held at their nodes' voltages, the loop-gain run reads M1's current from a replica of R at nr, and the model takes its device parameters from one schematic deck. The injector's own current is the start-up cell's row.
     - injector_gate; startup_injector (start-up's configuration); clamp_leakage; reference_loop_gain; the bench tests
     - injector gate 0.25 uV at most; injector 0.011 nA at fast_hot; clamps 0.00071% of the current; loop gain 0.58 at most
   * - D7
     - A planted circuit fault that patches only a netlist leaves the extracted cell as it was, so no row can fail; and the resistor fault's 2.58 um width can't be drawn, since the kit's res_high_po comes in five widths.
     - high
     - Every circuit fault now patches its cell's layout script as well and redraws that cell. The resistor fault draws R as three segments in place of two. Length slips of R opened nets routed at fixed heights or moved the current too little (design notes, "Resistor fault in the drawn reference").
     - the four faults of ``signoff/gaibias.toml``
     - faults 4 of 4 caught; the resistor fault gives 5.69 uA at typical
   * - D8
     - The release share read from the injector's gate net does not see a fault that rewires the injectors themselves (old_release).
     - minor
     - Recorded; old_release is caught by startup_vbn_low_supply, which the fault is aimed at.
     - startup_release; startup_vbn_low_supply
     - release 0.386 to 0.429 at the three corners; old_release gives 34.6 us at fast_hot with 1.62 V
   * - D9
     - The trim block's first draws broke LU.3 (cascodes over 15 um from a well tie), diff/tap.10, nwell.1 and nwell.2a, met3.2, and LU.2 once the decoupling grew; LVS found a short of sbp to trimb2 and an open on sbp.
     - medium
     - Tie strips between each cascode row and its units and above the decoupling, a wider well, aligned notches, moved tracks and links.
     - Magic and KLayout DRC and LVS of the trim block's configuration
     - no errors; 310 devices and 13 ports match
   * - D10
     - The reference's row compares dc currents, which the extracted wiring can't move, so it reads 0% and catches only a changed device or connection, which LVS also catches.
     - minor
     - Recorded. The wiring of the reference is judged by the whole circuit's rows (supply rejection, start-up, stability), which simulate it extracted.
     - branch_error; the whole circuit's rows
     - 0% at every corner
