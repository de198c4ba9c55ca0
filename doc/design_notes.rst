Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix that is now in the netlists or benches.

Circuit
-------

False operating point of the gate device
   A 0.42 um wide gate device fed from an ideal current source settled at 1.5 kV in the ss, -40 C model. The minimum width sits on a model bin edge. The gate device is 0.7 um wide and 1.2 um long, inside one bin.

Model bins of pfet_01v8_lvt
   The lvt model picks its bin by total width, so a trim group of four units (6 um) and one of eight (12 um) fell in different bins and their thresholds differed by 100 mV. One bin (6 um by 1 um with four fingers) has a negative mobility and stops the simulation. Every unit of the reference mirror and the trim mirror is now its own instance of one size (2.4 um by 1.8 um), and M1 and M2 are built from one 4 um by 3 um unit. The trim netlist is typed out by ``scripts/trim_netlist.py`` for that reason.

Start-up pull-up
   A 0.42 um by 20 um pull-up has an invalid output-conductance parameter in the ss model. With its gate on vss a 16 um pull-up still drew 1 uA at slow_cold and 1.98 V, more than a fifth of the sense current. Its gate now sits on vbn, so it is strong in the zero-current state and nearly off in the working state (37 nA at typical).

Start-up overshoot
   A 1 um by 1 um injector pulled vbp so hard that every output reached 4.8 times its final current during the ramp. The injector is now 0.5 um by 4 um. The outputs overshoot by 2 to 7% on a plain ramp, and every case starts within 10.2 us.

Triode copy saturated
   The half-width gate units carry 0.59 of the replica current instead of 0.5 (narrow-width effect), which saturated a 13 um copy and lifted vcas by 0.2 V. The copy is 24 um wide, so it stays in triode at code 15.

Leakage of the trim switches
   Off switches of 0.15 um length leaked 0.2 to 0.4 uA from the floating cascode drains into vbias at fast_hot, which rose with the supply and gave a 2.1% supply change. The switches are 1 um long.

Supply change of the cascode-bias branches
   The cascode-bias branches are fed by uncascoded lvt sources on vbp, whose current changes by 8% from 1.62 to 1.98 V. That moved vbnc and vbpc by 13 mV and changed the M3 to M4 ratio, so the current moved by 1.9% at slow_cold. A longer source (6 um) starved the nmos cascode bias and put M2 in triode. The fix is a low-voltage cascode on M1 and on M4, so that M1 and M2, and M3, M4 and the trim units, each share one drain voltage and a shift of vbnc or vbpc cancels in the ratio. The change is now 0.3 to 0.7%.

M4 cascode at fast_hot (open)
   The low-voltage cascode of M4 needs the mirror's source-gate voltage to exceed the mirror's drain voltage by one saturation voltage. At fast_hot the lvt threshold falls to 0.14 V and the mirror runs at 0.29 V, so the M4 cascode and the M1 cascode work in triode there. The reference still works and its supply change at fast_hot is 0.7%. A vbpc generator whose margin tracks the saturation voltage (a diode and a resistor carrying a reference copy) would restore it.

Benches
-------

Control-language comparisons
   In an ngspice control block ``<`` and ``>`` redirect input and output. The benches use ``lt`` and ``gt``.

Vectors lost by reset
   A vector made with ``let`` belongs to the current plot and is gone after ``reset``. The trim search keeps its best code in shell variables.

Operating point of a ramped supply
   ``op`` reads a PWL source at time zero, so the start-up reference currents came out as 2 pA and every t90 was meaningless. The supply carries a DC value for the operating point and the PWL ramp for the transient.

Trapezoidal ringing
   After release from the held state the output current crept by 1.9% over 50 us while every terminal voltage stayed constant to 1 uV. It was trapezoidal integration ringing in the device charges. The transient benches use gear integration, and the drift is gone.

Hold clamp too weak
   A 1 um clamp could not hold vbp at vdd against the injector, so the held case never was a zero-current state. The clamp is 10 um wide.

Dead circuit under a planted fault
   With the injector disabled the start-up bench stopped without a figure, and a run without a figure counts as a crash, not as a caught fault. A case that ends outside the working state now reports the run's length (60 us) as a lower bound of t90, which fails the row.
