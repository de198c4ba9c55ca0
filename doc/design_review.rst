Design review
=============

The plan (gaibias architecture) was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with the case that breaks it. A second reading of the plan added T1 and T2. The last column gives the result at the typical corner, or at the corner named, from ``signoff run signoff/gaibias.toml`` of 2026-12-25 on the schematic netlists. A figure from another run names that run.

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
     - op prints Vds - Vdsat of the replica and every bottom device at codes 0, 8 and 15; rout at every corner; compliance at slow_cold
     - bottom margin 169, 188 and 203 mV at codes 0, 8 and 15 (146 mV worst, slow_cold code 0); Rout 72.9 MOhm worst (fast_hot); compliance 0.046% (slow_cold)
   * - R2
     - A vbpc diode fed by a sink on vbn forms a second self-biased loop that the start-up cannot reach, so escape takes 0.2 ms at typical and tens of ms at slow_cold.
     - high
     - Both cascode-bias branches are fed from vbp by lvt sources, so pulling vbp low starts every branch. The start-up senses M1's current.
     - startup, from a plain ramp and from vbn and vbp held at their zero-current levels until the ramp ends, vbpc free
     - t90 7.2 us from the ramp, 10.1 us from the held state (released at 10 us); 10.2 us worst (slow_cold)
   * - R3
     - In a stuck state every ratio, resistance and time measured against the run's own final value passes.
     - high
     - Every bench proves each output between 5 and 20 uA and the injector below 100 nA before it prints a figure. Start-up is measured against the corner's operating-point current, and a case that ends outside the working state reports the run's length.
     - known-answer tests with a dead output and with the injector on; planted fault no_injector
     - the tests pass; no_injector fails startup_time, as it must
   * - R4
     - At slow_cold a pfet_01v8 diode takes 1.31 V of 1.62 V, leaving M2's branch 30 mV and the trim units 65 mV of slack.
     - medium
     - Mirror, trim units and their cascodes are pfet_01v8_lvt in weak inversion, and low-voltage cascodes give M3, M4 and the units one drain voltage.
     - op prints Vds - Vdsat of M2, M3, M4, their cascodes and one trim unit
     - slow_cold: M3 201, M4 199, trim unit 199, M3 cascode 543, M4 cascode 355 mV. Typical: M4 cascode 53 mV. Fast_hot: the M4 and M1 cascodes are in triode (-343 and -100 mV), recorded in the design notes
   * - R5
     - A sense threshold tied to Vthn leaves the injector partly on at slow_cold, where 50 nA moves the current by 2.7%.
     - medium
     - The sense device is an M1 unit. The pull-up's gate sits on vbn, so it nearly turns off in the working state.
     - op prints the injector current and the ratio of M1's current to the pull-up's
     - injector 3e-5 nA (typical), 7e-3 nA (fast_hot); ratio 145 at typical and 46 at slow_cold and 1.98 V (``signoff sim ... op --corner slow_cold --at vdd=1.98``)
   * - R6
     - At fast_hot the current and Vov rise and the knee moves to 0.41 to 0.52 V.
     - low
     - The output range is given per corner in the Ports section of gaibias architecture.
     - compliance once at fast_hot outside CI
     - not run yet, listed as crossings in ``signoff/pending``
   * - R7
     - A pfet_01v8 load on 1.8 V puts the output near the knee at slow_cold.
     - low
     - See T2, which replaces this fix.
     - op prints the output voltage
     - 0.786 V (typical), 0.670 V (slow_cold), 0.933 V (fast_hot)
   * - R8
     - The trim range analysis took the MOS corners as mobility corners.
     - low
     - The spread is the resistor's, and M1 runs near an inversion coefficient of 5.
     - trim at the three process corners
     - codes 14, 8 and 1 for slow, typical and fast; 9.918 to 10.007 uA
   * - R9
     - The mismatch budget used 5 mV um instead of the kit's 3.36 mV um, at the wrong code.
     - low
     - Bottom devices are 30 um by 4 um, each its own instance.
     - match at codes 0 and 15, 40 seeds
     - sigma 0.47% at code 0, 0.41% at code 15
   * - T1
     - No bench checks the trim code's direction, weights or step, so bits that act active low pass every row and a slow part trimmed to code 14 gives 6.6 uA.
     - medium
     - The steps bench steps all 16 codes at each process corner at 27 C. Rows require each step from 1 to 5%, code 0 at 0.8 or less and code 15 at 1.18 or more of code 8.
     - steps; planted fault reversed_trim
     - steps 2.63 to 4.16%, code 0 at 0.750 and code 15 at 1.218; reversed_trim fails trim_step, as it must
   * - T2
     - A load on vdd sits near 0.32 V at slow_cold, below the 0.4 V compliance, and supply_change then measures the load's headroom.
     - medium
     - The standard load is a diode-connected pfet_01v8 (20 um by 0.5 um) on its own 1.8 V supply, the one the sign-off table names.
     - op prints the output voltage at every corner
     - 0.670 V at slow_cold, above 0.45 V

The reviewers also found the quiescent current, the trimmed accuracy, the replica loop's stability and the CI time sound. The quiescent current is 35.2 uA at code 15, and the start-up bench settles within 0.0003% of the operating-point current by 55 us at every corner.
