Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix that is now in the netlists or benches. The power-down section also records the clamps' leakage.

Circuit
-------

False operating point of the gate device
   A 0.42 um wide gate device fed from an ideal current source settled at 1.5 kV in the ss, -40 C model. The minimum width sits on a model bin edge. The gate device is 0.7 um wide and 1.2 um long, inside one bin.

Model bins of pfet_01v8_lvt
   The lvt model picks its bin by total width, so a trim group of four units (6 um) and one of eight (12 um) fell in different bins and their thresholds differed by 100 mV. One bin (6 um by 1 um with four fingers) has a negative mobility and stops the simulation. Every unit of the reference mirror and the trim mirror is now its own instance of one size, and M1 and M2 are built from one nmos unit. ``scripts/mirror_netlists.py`` types out the reference and trim netlists for that reason.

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

Mismatch of the reference mirror
   The first mirror and trim units were 2.4 um by 1.8 um pfet_01v8_lvt in moderate inversion, about 7% current mismatch a unit, and the beta multiplier doubles the M3 to M4 ratio error. Thirty fixed seeds at typical gave an untrimmed sigma of 4.2% at code 8; at ss with the resistor high, 3 of 30 trimmed samples stayed below 9.5 uA, and 5 of 30 samples had a step above 5%. The unit is now 1.2 um by 12 um (gm/I near 5.5 /V, about 1.6% a unit), M3 and M4 are 32 units each at 0.31 uA a unit, M1 is four 6 um by 6 um nmos units (inversion coefficient near 3, so the process spread stays inside the trim range) and M2 is sixteen. ``signoff sim signoff/gaibias.toml op --corner typical --samples 30`` then gave an untrimmed sigma of 1.17% at code 8 (9.656 to 10.232 uA, all eight outputs of 30 samples, every block on its schematic). On the present design, with the core extracted and the start-up's sense device one M1 unit, the same command gives 0.99% (9.70 to 10.22 uA); the seeds fall on other devices when the device list changes, and a sigma from 30 samples is uncertain by about 13% of itself. ``signoff sim signoff/gaibias.toml steps trim --samples 40`` gives a worst step of 4.32% over 40 samples at typical and trimmed currents of 9.82 to 10.24 uA at slow_cold (codes 13 to 15) and 9.74 to 10.28 uA at fast_hot (codes 1 and 2), at 27 C and 1.8 V. The project rows trim_step_mismatch and trimmed_mismatch keep these cases in CI.

Drain switches of the trim mirror
   A pfet_01v8 switch in series with each switched group's drain needs about 1.3 V of gate drive. At code 15 the switched cascodes kept 14 mV of Vds - Vdsat at slow_cold and -143 mV at ff, 125 C and 1.62 V. The switches now act on the unit gates: a transmission gate of lvt devices passes vbp to a group's gates when its bit is high, and a pull-up holds them at vdd when it is low. The drains stay on vbias through their cascodes, so a unit and its cascode see the same voltages whatever the code. The op bench prints one switched unit and cascode per group at code 15 (83 and 679 mV at typical).

Leakage of the trim pass gates
   A switched group's gate node sits at vdd while its bit is low, and its pass gate joins that node to vbp. The pfet half was a 0.42 by 0.5 um pfet_01v8_lvt, whose gate and source then both sit at vdd, and when hot it conducts at zero gate drive. Operating points at code 0, with a 0 V source in series with each pass device's vbp terminal, gave 99 nA into vbp from each off pfet at fs, 125 C and 1.62 V with the resistor low (0.66% of the 15.0 uA reference branch), 96 nA with the resistor typical and 47 nA at ff, 125 C and 1.62 V (0.31%). All of it was channel current. The pfet's junctions added 2 pA, and the nfet_01v8_lvt half took 8 pA out of vbp. The reference loop doubles a current added to vbp, so each low bit lowered the output by about 1.5% at fs, code 7 and code 8 gave the same current, and the steps bench gave these figures at each corner's own temperature and supply (``signoff sim`` on the schematic, with a scratch configuration that includes ``signoff/gaibias.toml`` and adds the crossings):

   ==============================  ================  ================  ================  ================
   Corner                          Steps before      Steps after       Code 0 / 15       Code 0 / 15
                                   (%)               (%)               before            after
   ==============================  ================  ================  ================  ================
   typical                         2.63 to 4.17      2.63 to 4.17      0.6155            0.6155
   slow_cold                       2.63 to 4.17      2.63 to 4.17      0.6155            0.6155
   fast_hot                        1.75 to 4.92      2.63 to 4.16      0.5984            0.6159
   ff, 125 C, 1.62 V, res low      1.75 to 4.92      2.63 to 4.16      0.5984            0.6159
   ff, 125 C, 1.62 V, res typical  1.50 to 5.05      2.63 to 4.16      0.5957            0.6160
   fs, 125 C, 1.62 V, res low      -0.06 to 5.89     2.62 to 4.15      0.5782            0.6166
   fs, 125 C, 1.62 V, res typical  -0.66 to 6.23     2.62 to 4.14      0.5715            0.6169
   sf, 125 C, 1.62 V, res low      2.63 to 4.17      2.63 to 4.17      0.6154            0.6155
   sf, 125 C, 1.62 V, res typical  2.63 to 4.17      2.63 to 4.16      0.6154            0.6155
   ==============================  ================  ================  ================  ================

   The ideal code 0 over code 15 is 24/39 = 0.6154. The pfet half is now a standard-threshold pfet_01v8, 0.84 by 0.5 um. An off group puts at most 0.012 nA into vbp at the three corners, the 15 crossings and sf, 125 C, 1.62 V with the resistor low, which is 0.0001% of the reference current, nearly all of it the pfet's junction on vbp. The nfet half is unchanged, because it alone passes vbp at slow_cold, where vbp sits near 0.69 V and the nfet keeps 0.22 V of overdrive (55 uS). At fs the nfet is weakest, and the two halves give 16 uS together against 44 uS before. A code change from 7 to 8 and back still settles to 0.1% within 2.0 to 2.4 us at the three corners and at fs and ff, 125 C, as before, because the reference loop sets that time and not the pass gate. The dip while the gate nodes charge is slightly deeper, 0.735 of the final current at typical against 0.766 (scratch transients with gear integration, not kept in the project). The remaining excess of 0.2% at code 0 at fs, 125 C is the off units' own leakage into vbias, 1.4 nA a unit against 0.49 uA on.

   The project row trim_step_corners runs the steps at each corner's own temperature and supply, and ``benches/crossings.toml`` holds fs, 125 C, 1.62 V with the resistor low as fs_hot_low_res_low. With 30 fixed mismatch seeds at typical (``signoff sim signoff/gaibias.toml steps --schematic --corner typical --samples 30``) the steps lie between 2.54 and 4.28%, against 2.60 to 4.25% before, since the seeds fall on other devices when a device changes. The switched units and their cascodes keep 83 and 679 mV at code 15 at typical, 83 and 588 mV at slow_cold and 89 and 681 mV at fast_hot, as before. The output current at code 8 stays 10.007 uA at typical and rises from 15.05 to 15.37 uA at fast_hot (op, schematic core), where the three low bits no longer take 2%.

Reference cascodes at fast_hot
   The low-voltage cascodes of M4 and M1 took their bias from diodes fed by uncascoded lvt sources. At fast_hot the lvt threshold falls to 0.14 V and the mirror runs at 0.29 V, so the M4 and M1 cascodes worked in triode (-343 and -100 mV). Each cascode bias is now a diode at its cascodes' current density over a res_high_po resistor, fed from eight mirror units. The resistor drop goes as I R, which tracks the overdrive of every device that this constant-gm loop biases, so the margin above Vdsat follows the saturation voltage from slow_cold to fast_hot. The op bench prints every reference cascode's margin at codes 0, 8 and 15 (at typical, M1 cascode 370 mV, M4 cascode 354 mV, M3 83 mV, M4 79 mV).

Start-up with the larger mirror
   The 32-unit mirror puts tens of picofarads on vbp. With the first start-up devices (a 0.5 um by 4 um injector), ``signoff sim signoff/gaibias.toml startup`` at the three corners met startup_time (10.66 us worst, slow_cold), but after release from the held zero-current state the outputs overshot their final current by 112% at typical and 172% at slow_cold: the injector pulled the large vbp node far past its working level before the sense device saw M1's current. The injector is now 16 um long, and the sense device is one M1 unit (6 um by 6 um), which also keeps the sense current 18 times the pull-up's at slow_cold and 1.98 V, where a quarter unit had left 4.5 (``signoff sim signoff/gaibias.toml op --corner slow_cold --at vdd=1.98``). The same start-up command now gives t90 of 9.47 to 12.13 us and an overshoot below 0.002% at the three corners, and with 30 fixed mismatch seeds at typical (``--samples 30``) t90 of 9.88 to 11.94 us. The sense device carries only the pull-up's current in the working state, so the quiescent current stays 43.5 uA.

Starved-cascode state at 125 C and 1.62 V
   The first start-up sensed M1's current with one M1 unit against a 0.42 by 16 um pull-up gated by vbn. At fast NMOS and 125 C that unit sinks the pull-up's 140 nA already at vbn = 0.43 V, so the injector let go at 1.7% of the working current. At that current the cascode-bias sources on vbp carry 53 nA, vbpc rises to within 30 mV of vdd, M3c and M4c are cut off, and the loop holds still. At ff, 125 C and 1.62 V an operating point existed there with every resistor corner, and at fs, 125 C and 1.62 V as well. With the resistor typical and code 8 every output carried 0.19 uA. ``make crossings`` (revision ``d64742b``) found it in the op bench (resistor typical at code 8, resistor high at code 0), in the supply and stability benches (resistor typical) and in the model's trim deck at code 0 at all four crossings, and at fs the supply bench's DC sweep fell into it at five points between 1.66 and 1.82 V and printed a change of 129%. The start-up bench missed it, because its ramp and its held case start elsewhere, and the three corners miss it because fast_hot runs at 1.98 V.

   The injector now stays on until the reference carries about 0.4 of its working current. A share discriminator compares two mirror units with their cascodes (a sixteenth of M1's current, and only once vbpc lets the cascodes conduct) against an M1 unit degenerated by 525 um of res_high_po. Below the crossing the degenerated unit wins and the injector gate, a NOR of the discriminator node and the inverted enable, is high. The degeneration follows the law that sets the reference, so the crossing tracks the working current over process, resistor and temperature. The old sense device and pull-up stay as a zero-current detector that holds the discriminator node low while vbn is near vss, where neither side carries current. A second injector pulls vbpc down together with vbp, so the cascodes start with the mirror. With the old state in ``.nodeset`` and ``.ic`` (vbp, vbpc, vbn, vbnc and vbias as above, the start-up released), at ff, 125 C and 1.62 V with each resistor corner and at fs and sf, 125 C and 1.62 V, the operating point is the working state, and a 1 ms transient from the ``.ic`` reaches 90% of out0's current within 1.2 to 1.9 us (scratch decks on the extracted core, not kept in the project). The start-up benches now start from that state, from the held zero-current state and from each bias node held at either rail (15 cases), and the project rows startup_low_supply, startup_vbp_low_supply, startup_vbn_low_supply and startup_vbias_low_supply run them at fast_hot with vdd 1.62 V. The planted fault old_release restores the first release point and fails startup_vbn_low_supply with 60 us (``signoff sim signoff/gaibias.toml startup_vbn --corner fast_hot --at vdd=1.62`` on a patched copy).

Release point of the start-up
   The startup bench forces vbp from a swept source, so that every branch copies one mirror current, and reads out0's current where the injector current crosses half its largest value, over out0's working current (release_share, project row startup_release, 0.333 to 0.5). ``signoff run signoff/gaibias.toml --release`` of 2026-12-25 gives:

   ==========================  ==============
   Corner                      Release share
   ==========================  ==============
   typical                     0.409
   slow_cold                   0.429
   fast_hot                    0.398
   fast_hot at 1.62 V          0.396
   ==========================  ==============

   ``make crossings`` gives 0.396 to 0.432 over the 14 crossings and the three corners. Thirty fixed mismatch seeds at typical give 0.396 to 0.424 (sigma 0.008), with t90 of the plain ramp, the held state and the starved state at most 12.7 us and no overshoot above 0.001% (``signoff sim`` of a copy of the startup bench reduced to those three cases, ``--samples 30``, not kept in the project). A crossing at 490 um of resistor gave 0.426 to 0.460 at the three corners, too near the top of the window at slow_cold, and 525 um centres it.

Overshoot after a late release
   With a release near 0.4 of the working current and the 0.5 by 16 um injector alone, the outputs overshot by 1.6% at typical after the held zero-current state was let go. vbpc lagged behind vbp, so the mirror's cascodes conducted late, the injector pulled vbp 6 mV below its working level, and the reference regenerated past it. Two 16 um injectors in series cut the overshoot to 0.3% but slowed t90 to 14.5 us at fast_hot and 1.62 V. A second injector on vbpc, which starts the cascodes with vbp, removed it at the three corners.

   ``make crossings`` then found 27% overshoot after the held state and 120% at wake-up at ss, -40 C and 1.98 V (the crossing ss_cold_high), where the injector sinks 6.3 uA against a working current of 7 uA. The zero-current detector then pulled share to vss at full swing until the sense unit outran the pull-up, which at ss, -40 C and 1.98 V happens only near vbn = 0.64 V, just below the working 0.70 V, so the injector ran on and pulled vbp 38 mV past its working level. Three changes were tried in scratch decks at typical, slow_cold, fast_hot, ss_cold_high and ff, 125 C, 1.62 V, all from the held state:

   - two injectors in series: 3.2% overshoot at ss_cold_high, t90 up to 14.5 us;
   - holding share low until vbn catches up with a copy of vbp: 50% overshoot, because the hold runs longer still;
   - a pull-down that mirrors the pull-up's current into a diode instead of switching at full swing: no overshoot, but at a sixteenth of the pull-up's current share rose before vbn had caught up, the reference fell back and the injector came on a second time (t90 up to 14.6 us at slow_cold).

   The mirror was kept at twice the pull-up's current, where t90 is 12.8 us at most and no corner overshoots. At eight times it overshoots by 8% at ss_cold_high, and at four times not at all. The pull-up is cut by en, because its current now flows into the diode whenever vbn is low. ``make crossings`` (revision ``d24fa9b``) then gives t90 of 13.46 us at most over every start case and crossing, an overshoot of 0.050% at most, a release at 0.396 to 0.432 and a wake-up within 3.4 us with no output above its final current.

Supply rejection
----------------

Supply ripple in the outputs
   The psr bench drives the supply with an ac source and reads each output's current into its standard load, whose own supply stays quiet. On the core as first drawn it gave 0.33 to 0.81 %/V at 10 Hz but 5.3 to 11.6 %/V at 1 MHz and a peak of 10.6 to 19.9 %/V above 10 MHz (``signoff sim signoff/gaibias.toml psr`` at the three corners and fast_hot at 1.62 V, on revision ``b0881d5`` with the bench added). Two paths end on vbias. The trim units' current follows vdd - vbp, which carries about 1% of the supply ripple at 1 MHz, and the 39 trim cascode drains in the vdd n-well couple the supply straight into vbias above a few megahertz. vbias is now split. The replica and the triode copy keep vbias, and the eight output bottoms sit on vbias_filtered, joined to it by res_high_po. The output gates' own capacitance (about 6.7 pF with the wiring) is the filter capacitor, and no dc current flows in the resistor.

vcas at 100 MHz
   With 300 kOhm in the filter the supply rejection at 1 MHz fell to 1.2 to 1.7 %/V, but slow_cold still peaked at 5.43 %/V at 100 MHz, rising with frequency (schematic core). The gate units' drains sit on vcas in the vdd n-well, and vcas ripple moves each output through its cascode's source node. With those drain junctions removed in a scratch netlist the peak fell to 2.82 %/V, and with 2 pF more on vcas to 2.13 %/V. The trim block now decouples vcas with 2 pF of nfet gate (four 8 by 8 um devices).

Start-up through the filter
   The outputs follow vbias through the filter's time constant, so every start case lost about 5 us. With 300 kOhm t90 reached 17.9 to 19.4 us at ss, 125 C and 1.62 V, and from the held zero-current state the outputs overshot by 5.2% at slow_cold, because vbias had lost the output gates' 7 pF and ran ahead of vcas, whose cascode then opened onto a high gate voltage. A bypass switch that shorted the resistor while the injector was on saved only 0.9 us, since the outputs still wait on the filter after the start-up lets go at 0.4 of the current, and it let the outputs overshoot by 14% at ss, 125 C and 1.62 V, so it was dropped. The resistor is now about 200 kOhm (nine 21.5 um segments), a pole near 120 kHz, and vbias takes 6 pF of nfet gate in the trim block, so that vcas (3.6 pF with the cascode gates) stays below half of vbias and leads it. Without the vbias capacitor the 200 kOhm filter gave an overshoot of 49% at slow_cold. An accumulation varactor (sky130_fd_pr__cap_var_lvt) was tried first for its flat capacitance at 0.6 V, but its model fails in ngspice's operating point ("out of range for cosh"), so the decoupling is nfet gate, which keeps 6.4 to 6.8 fF/um2 at vbias over the corners. These runs used the start-up bench's ramp, held and starved cases at slow_cold, fast_hot and ss, 125 C, all at 1.62 V, on scratch copies with ideal capacitors, and were then repeated on the committed netlists.

Supply rejection at the crossings
   ``make crossings`` on revision ``ef435de`` (``doc/crossings.rst``) gives psr_dc of 0.81 %/V at most (ss_cold_low, the slow_cold corner itself), psr_1mhz of 2.89 %/V at most and psr_peak of 3.85 %/V at most, both at fs, 125 C, 1.62 V with the resistor low (fs_hot_low_res_low). There the resistor is at its low end and the output bottoms' gate capacitance is at its lowest, so the filter's pole is highest, and vbias_filtered carries 2.22 mV/V of ripple at 1 MHz against 0.82 mV/V at typical. The datasheet's supply-rejection section gives each crossing at 10 Hz, 100 kHz, 1 MHz, 10 MHz and the peak. Before the source array the same crossing gave 2.93 and 3.92 %/V (revision ``accb2d5``).

Noise behind the filter
   Below its pole the filter passes the resistor's own 4kTR to the output gates, and above it removes the reference's and the replica's noise. The white and 1/f fit of the output noise then missed the spectrum by 6.3 dB and the integrated noise by 24%. The model now adds a filtered term with its own pole, fitted together with the white and 1/f terms, and meets the spectrum within 0.25 dB.

Source array
------------

Stacked feed and replica
   The plan built the core's feed and the PMOS replica from four output-sized units in series, a quarter of the W/L at four times the area, to cut the mismatch that all eight sources share. In a scratch copy of the whole circuit the sources then carried 9.6% less than the sinks at 27 C for each of the tt, ss and ff processes, 4.2% less at slow_cold and 12.7% less at fast_hot. The kit's devices are binned in length and carry their own short-channel terms, so a stack of 4 um devices is not a 16 um device. Against one output finger, two units of two fingers in series carried 3.6 to 7.4% less and a finger twice as long and twice as wide 14 to 22% more, over the same five corners, while a single finger of the output carried within 0.8% of a quarter of it. The feed is therefore two fingers of an output at half its current, and the PMOS replica two fingers of a source, each finger drawn exactly like the outputs' and the sources' fingers. A source then carries 0.999 of a sink at typical, 0.996 at slow_cold and 1.001 at fast_hot (operating points at code 8, schematic). The half feed raises the quiescent current by 2.5 uA at code 8 over the plan's quarter, and its 60 um2 and the replica's 108 um2 keep part of the shared mismatch that the stack was meant to remove.

Source bottoms at their knee
   With a 0.7 by 0.5 um gate device the source bottoms kept 91 mV beyond their saturation voltage at slow_cold and code 15, below the 0.1 V that a bottom device needs. A 0.55 um wide gate device put vcasp lower, and the bottoms kept 123 mV there, 111 mV at code 0 and 178 to 222 mV at fast_hot (operating points, schematic, at 1.62 and 1.98 V). Since the cascodes became 1 um long ("Source cascodes too short", below) the gate device is 0.65 by 1 um, and the bottoms keep the margins of ``doc/margins.rst``. The feed's cascode keeps 120 mV at slow_cold and code 15, where vbiasp is 0.39 V, and 93 mV at fast_hot with 1.62 V.

Feed wire and the sources' supply rejection
   The sources' gate node vbiasp is the feed's drain, and every femtofarad from vbiasp to vss takes supply ripple straight out of the replica's current, because vbiasp must follow vdd. With the top's first estimate of 30 fF on vbiasp the sources moved by 4.5 %/V at 1 MHz at typical and 7.5 %/V at slow_cold, against 1.3 and 1.9 %/V for the sinks (psr bench with the sources printed, schematic). With 1 fF they moved by 1.8 and 3.9 %/V. The source array is to sit beside the core's feed pins, so the top now estimates 5 fF (about 50 um of metal) for each feed net.

Source cascodes too short
   ``make crossings`` on revision ``23951fc`` met every row at the three corners but missed source_output_resistance at ff, -40 C, 1.98 V with the resistor low (ff_cold_high): 14.8 MOhm against 20 MOhm. The cascodes were pfet_01v8_lvt of 0.5 um, whose output conductance at 8.4 uA was 8.7 uS (an early voltage near 1 V), so the cascode's gain of about 21 over the bottom's 0.74 MOhm gave about 15 MOhm, and less as the source rose towards vdd. Three attempts, each on the schematic with ``signoff sim benches/crossings.toml rout compliance margins --schematic`` at ff_cold_high, slow_cold, typical, fast_hot and ff_res_high:

   1. Cascodes 1 um long at twice the width, gate device 1.1 by 1 um (the same W/L as before): 53 to 69 MOhm, compliance 0.18% at most, but the bottoms kept only 106 mV beyond saturation at slow_cold and code 15 (91 mV at code 0).
   2. Cascodes 1 um long at the same width, gate device 0.55 by 1 um: 95 to 114 MOhm except 36 MOhm at fast_hot, where the bottoms took 296 mV and left the cascodes short of headroom at vdd - 0.6 V.
   3. As 2, with the gate device 0.65, 0.75 and 0.95 um wide: 0.95 um left the bottoms 89 mV at slow_cold, 0.75 um 117 mV, and 0.65 um 136 mV (111 mV at code 0, as before) with 41.9 MOhm or more at the three corners and 38.5 MOhm or more at all 15 crossings.

   The design takes attempt 3 with the 0.65 um gate device. The sources' compliance error also fell (0.24% at most over the crossings against 0.59% at ff_cold_high before), and so did their supply rejection at 1 MHz at slow_cold (3.1 against 4.2 %/V on the schematic). The cascode row grew by 18 um and the source array from 77.5 to 84.0 um wide.

Sources' trimmed current under mismatch
   The sources run at the sinks' code, so each carries the sinks' quantisation (up to half a trim step, 1.8 to 2.1%), the error that the feed and the PMOS replica share among the eight sources, and its own bottom's error. The model gives 0.70% and 0.77% sigma for the feed (60 um2 of nfet_01v8) and the replica (108 um2 of pfet_01v8), 1.04% together, and 0.54% for a source's own bottom, and 30 seeds of op give 1.07% and 0.57% (``doc/mismatch.rst``). A draw of 30 samples then puts some source beyond 5% about one time in five (a scratch calculation of 2000 draws of 30 samples, with those sigmas and a quantisation spread evenly over steps of 3.5 to 4.2%, gives 16 to 24%). With the 0.5 um cascodes the extracted run happened to pass (9.649 to 10.435 uA), and with the 1 um cascodes the draw falls on other values and misses: 10.568 uA at fast_hot, sample 12, where the sinks sit 1.9% high at code 2 and the sources' mean another 2.6% above them (``make test`` on revision ``ed15098``). Three attempts, each with ``signoff sim signoff/gaibias.toml trim --corner fast_hot --schematic`` (30 samples; the schematic's draw differs from the extracted one):

   1. The design as it stands: 9.542 to 10.400 uA on the schematic, shared sigma 1.34% and own 0.57% over this draw.
   2. Feed and replica at a full output's and a full source's size and current (four fingers each): shared sigma 0.97% over the same draw, 9.582 to 10.346 uA, but the supply current rises by 6.1 uA at code 15, to about 59 uA against the project's 54 uA and the specification's 60 uA.
   3. Source bottoms, replica and triode copy 1.5 times as long and two thirds as wide (the same area at a higher overdrive): shared sigma 1.21% and own 0.45%, 9.584 to 10.355 uA, with the cascodes' headroom cut by the bottoms' larger saturation voltage.

   None brings the shared error near the 0.5% that the plan's stacked units promised (see "Stacked feed and replica"), and only attempt 2 moves it by a quarter, at a supply current that the budget does not allow. A feed and replica that share less error would need more current or several times the source array's area.

   Once every block was drawn, the extracted netlists renumber every device and each sample draws new values. The present draw meets the row, 9.535 to 10.400 uA (fast_hot, sample 19, at the low end), so the row has left ``signoff/pending``. The design is unchanged, and a draw of 30 samples still misses about one time in five.

Feed tracks beside out7
   The drawn core first took the feed's and the gate branch's cascode drains out on metal3 tracks beside the output and vbias tracks. Both nets are gates of the source array and follow vdd, and the feed track coupled 3.0 fF into out7, so the first whole-circuit run with the sources missed psr_peak with 25.6 %/V on out7 at slow_cold against 5 %/V. Each feed drain now leaves on a metal2 stub about 1.7 um long straight up to the top edge, which crosses only the vcas strap and the top tie strip. The feed couples 0.022 fF into out7 (``doc/core_layout.rst``), and psr_peak is 2.71 %/V at slow_cold (``signoff run signoff/gaibias.toml`` of 2026-12-26, run by ``make test``).

Sources' supply rejection at high frequency
   A source's output current follows vdd above a few megahertz, whatever its bias. The cascode's drain sits in the n-well on vdd, and its gate is vcasp, which follows vdd too, so the drain junction and the gate-drain capacitance put vdd's ripple straight into the output node, which the load holds. Up to 100 MHz the sources peak at 63 to 149 %/V over the three corners (``make test``'s signoff run on revision ``ed15098``). The 149 %/V of slow_cold is about 10.5 uA/V, the current that about 17 fF between the output node and vdd carry at 100 MHz. The source array's routing keeps vbiasp and vcasp off the output tracks (``doc/source_layout.rst``), so that the wiring adds little to this, but the devices' own capacitance stays. No row judges the sources' supply rejection.

Source compliance in the outputs' sweep
   The compliance bench first swept the sources after the outputs, in a second sweep with its own operating points, and took 192 s at slow_cold in a whole sign-off run, against the 2 minutes that a bench may take. The sources are now swept in the outputs' sweep, by a behavioural source that takes each source from 0 V to 0.4 V below vdd as the outputs go from 0.4 to 1.5 V, and the bench takes 77 s at slow_cold on its own (``signoff sim signoff/gaibias.toml compliance --corner slow_cold``).


Drawn blocks
------------

The reference, the PMOS and trim mirror and the start-up were drawn last, each by its own Magic script, and the whole circuit now simulates extracted netlists only.

PMOS mirror in the trim block
   M4 and every trim group must share a centroid, which two cells can't give. M3, M4, their cascodes, the cascode-bias sources and the PMOS cascode-bias diode moved from the reference's netlist into the trim block's, and the two units of one size now stand in one array of 154 places with the fixed units, the four switched groups and the gate units. The reference keeps M1, M2, R, the NMOS cascodes and their bias branches. vbnc, which was inside the reference, is now a net between the two cells. The circuit is unchanged, and the operating point at typical gives 10.0074 uA before and after the move on the schematic.

Resistor heads
   Every res_high_po segment adds a head of about 345 Ohm um of contact resistance, so a resistor split into equal segments grows with their number. R is two segments of 29.17 um in place of one of 59.6 um, rbn1 and rbn2 six of 29.07 um in place of 180 um, rbp nine of 35.675 um in place of 330 um and rdegen 21 of 23.94 um in place of 525 um, each chosen so that the total stays within 0.1% at 27 C. The heads have no temperature coefficient in the kit, so the untrimmed current moves by -0.03% at slow_cold and +0.09% at fast_hot. The release share of the start-up moves by less than 0.0001.

Dummy resistors
   The reference and the start-up put a dummy segment at each side of each resistor, with both heads on the vss ring. signoff's LVS drops them with no schematic entry.

Latch-up and well rules in the trim block
   The first trim array had its tie strips only between the unit rows, and the cascodes stood more than 15 um from a well tie (LU.3). A vdd tie strip now runs between each cascode row and its units. The well enclosed one tie strip by 0.15 um (diff/tap.10), the well notches at the gate units did not line up with the gaps between the cascode wells (nwell.1, nwell.2a), and a metal3 jump came within 0.275 um of the vbp track (met3.2). Each was fixed in the script.

Supply rejection of the drawn trim block
   With the first drawn trim block in the whole circuit, psr_1mhz rose to 5.15 %/V and psr_peak to 9.14 %/V at slow_cold, against 2.03 and 2.71 on the schematic. Deleting coupling capacitors from the extracted netlist one at a time ranked the causes. The vbias track ran beside vbp and vbpc and the vcas track beside sbp, and each of those nets follows vdd. vbp had 59 fF to vss over the substrate, and every fF of vbp to vss cost about 0.011 %/V, because vbp must follow vdd. The cascode drain lines crossed the outer tie strips and the well edges, and the gate units' drain lines to vcas crossed the well, a tie strip and the vbpc strap, where every fF on vcas cost about 0.15 %/V of the peak. The quiet tracks (vbn, vbias, vbnc, vcas) now run between two vss shields. vbp, sbp and vbpc run on metal3 over the units' drains inside the well, and the vbp logic track over a vdd strip. The tie strips sit inside, the well covers only the cascodes in the cascode rows, and it is notched at each gate unit, whose drain line no longer crosses the vbpc strap. The rest is mostly the cascodes' own drain-to-gate wiring, 11 fF from vbias to vbpc and 9 fF from vbn to vbpc. At slow_cold the whole circuit gives psr_1mhz 2.68 %/V and psr_peak 4.43 %/V with the top's first wire estimates (a scratch configuration with the drawn trim block added).

   For the same reason the top's wire estimates put vbp, vbpc, vbiasp and vcasp, the gate lines that must follow vdd, over a vdd strip. At fs, 125 C, 1.62 V with the resistor low, psr_1mhz fell from 3.16 to 3.08 %/V with that change (``signoff sim benches/crossings.toml psr`` on the merged tree).

   That crossing still missed psr_1mhz (3.08 against 3 %/V). A scratch copy of the psr bench that also printed the ripple of the bias nets at 1 MHz gave 53 mV/V on vcas there, against 12 mV/V at slow_cold, and 2.39 mV/V on vbias_filtered where the filter alone would leave about 0.75. vbp follows vdd to within 1.4% at 1 MHz, so every pmos unit's current carries a little ripple, and the gate units put theirs into vcas, whose impedance is highest at the hot corners. The cascodes' source nodes follow vcas, and the bottoms' drain overlap couples them into vbias_filtered behind the filter. 2 pF more on vbias alone in the top left the figure at 3.02 %/V, and 2 pF more on vcas brought it to 2.72. The trim block's decoupling is now 4 pF on vcas and 11.5 pF on vbias (the same units drawn taller), which keeps vcas below half of vbias at start-up. psr_1mhz is 2.60 %/V at that crossing, the trim block 10 um taller (20627 um2), and the slowest start-up 17.80 us for the sinks and 17.97 us for the sources at ss, 125 C, 1.62 V, where they were 17.37 and 17.54 us (``signoff sim benches/crossings.toml psr startup startup_vbias powerdown`` at the three corners and three crossings).

Routing shorts in the trim block
   A metal2 track moved down into the logic's gate pads and shorted sbp to trimb2, and after another track moved, the link from sbp to the resistor's end stopped short of it. LVS found both. The array moved up, and the link now reaches the resistor.

Gate vias of 0.5 um devices
   A gate via at the middle of the start-up's 0.5 um enable inverter put its metal2 line 0.395 um from the drain's line. The gate vias of those devices now sit toward the source, and every gate via 0.1 um above the contact's middle, clear of the source and drain metal1.

Track order in the start-up
   Lines down from the logic pfets overlapped lines up from the nfet row, and two via2s of one net landed 0.22 to 0.4 um apart. The channel tracks now run with gate below enb and enb below en, and the logic pfet row is shifted 4 um right. The start-up's script checks metal2 and via2 spacing itself and stops on a clash.

Procedure names in Magic
   A Tcl procedure named ``drop`` replaced Magic's own command of that name, and ``width`` is one too. The start-up's script names them ``to_track`` and ``extent``.

Device probes of the drawn blocks
   The extracted netlists renumber every device, so a bench that a row reads can no longer probe one. The working-state checks read the injector's gate net (below 50 mV) in place of the injector's current, and the injector's current in the working state is the start-up cell's own row. The clamp-leakage row reads six replicas of the clamps, each with its drain held at its node's voltage by a voltage-controlled source on its own supply, because the clamps themselves are inside drawn cells (``benches/clamp_replicas.spice``, typed out by ``scripts/mirror_netlists.py`` from the clamps' own devices). The loop-gain run takes M1's current as that of a replica of R held at nr's voltage (``benches/reference_resistor.spice``, typed out by ``scripts/mirror_netlists.py``), which matched the sum of M1's four units within 0.06% on the schematic. The model's device parameters (the gm of M1 and M2, the trim unit's gm over its current and the reference resistor's noise) come from one deck on the schematic, whose operating point is that of the extracted cells, and its reference and trim runs read M2's branch through a 0 V source between the two cells. The margins of every block now come from the margins bench on the schematic.

Untrimmed sigma on the extracted netlists
   ``make mismatch`` runs 30 fixed seeds of the op bench at typical twice, on the extracted cells and on the schematic (``--schematic``). One output's untrimmed sigma at code 8 is 1.010% extracted against 1.081% on the schematic, and one source's 1.238% against 1.129%; the model gives 1.184% and 1.590% (``doc/mismatch.rst``, revision ``2624aab``). Before the reference, the trim block and the start-up were drawn the same run gave 0.880% and 1.474%. Extraction renumbers the devices, so each netlist draws different values from the same seeds, and over 30 samples a sigma is known to about 13% of itself, which covers every difference here.

Resistor fault in the drawn reference
   The planted fault that drew R 2.58 um wide can't be drawn: the kit's res_high_po comes in five widths only. A length slip of R's segments either opened nr, sbn1 and sbn2, whose routes sit at fixed heights (26.17, 31.17 and 32.17 um), or moved the current too little to fail function_typical (30.17 um gave 9.56 uA). Two M2 units turned into dummies shorted vbn to vss through the dummies' gates under the vbn strap. The fault now draws R as three segments in place of two, which LVS matches and which gives 5.69 uA at typical (``signoff sim signoff/gaibias.toml op`` on a patched copy). The other circuit faults also carry their change into the layout scripts, because a change of the schematic alone leaves the extracted netlists as they were.

Benches
-------

Trim code by bisection
   The trim, compliance, low-supply, output-resistance, stability and supply benches search the code whose current lies nearest 10 uA. They first stepped through the codes one operating point at a time. The output current rises with the code at every corner (trim_code_direction), so the search is now a bisection over the 16 codes, four operating points and a last comparison of the two neighbours, and it chooses the same codes (14, 8 and 2) in about half the time.

Bench tests read the whole kit library
   Each known-answer test of a bench ran ngspice on a deck that read the kit's combined library through a ``.lib`` call at its typical section, which cost several seconds a run, and the bench tests took 995 s on one core. The tests now include the typical section's files one by one (``tests/benchsim.py``), and the 148 tests take 149 s (``make benches-test``, 2026-12-26).

Control-language comparisons
   In an ngspice control block ``<`` and ``>`` redirect input and output. The benches use ``lt`` and ``gt``.

Vectors lost by reset
   A vector made with ``let`` belongs to the current plot and is gone after ``reset``. The trim search keeps its best code in shell variables. The powerdown bench lost its clamp leakage the same way, because it takes the operating point at code 7 before printing, and keeps the figures in shell variables too.

Operating point of a ramped supply
   ``op`` reads a PWL source at time zero, so the start-up reference currents came out as 2 pA and every t90 was meaningless. The supply carries a DC value for the operating point and the PWL ramp for the transient.

Trapezoidal ringing
   After release from the held state the output current crept by 1.9% over 50 us while every terminal voltage stayed constant to 1 uV. It was trapezoidal integration ringing in the device charges. The transient benches use gear integration, and the drift is gone.

Hold clamp too weak
   A 1 um clamp could not hold vbp at vdd against the injector, so the held case never was a zero-current state. The clamp is 10 um wide.

Dead circuit under a planted fault
   With the injector disabled the start-up bench stopped without a figure, and a run without a figure counts as a crash, not as a caught fault. A case that ends outside the working state now reports the run's length (60 us) as a lower bound of t90, which fails the row.

False operating point of the loop-gain run
   The stability bench first added 1% of M1's current at vbn and ran a fresh operating point. At ff, 125 C and 1.62 V (a crossing of ``make crossings``) that operating point landed on a state that exists only with the added current: the reference off, vbp at 1.60 V, the cascode bias dead, and vbn held at 1.71 V by the added current alone, with every output at 0.02 uA. The bench stopped on its working-state check, as it must. The added current now ramps in over 10 us in a gear transient that starts from the working state, and the output is read 45 us later; the run fails unless the output has settled to 0.01% between 50 and 60 us. At the three corners the loop gain is unchanged to four digits (0.58419 against 0.58422 at fast_hot), and the project row loop_gain_low_supply keeps the crossing in CI (0.585).

Planted start-up fault voided a run
   With the injector's gate tied to vss (the planted fault no_injector), the operating point at fast_hot landed on the zero-current state, and the start-up bench stopped there without a figure. signoff counts a run without a figure as an error, so the fault was not seen to fail startup_time. An operating point outside the working state means that the start-up leaves that state a solution, which is itself a start-up failure, so the bench now reports the run's length (60 us) as t90 for every output of both cases, and the row fails. A known-answer test with a dead output and one with the injector on reads those 60 us.

Held code in the power-down stand-in
   The stand-in that tests the powerdown bench can keep the code of time zero, to show that a design which misses a code change with en low fails. Its held node was set by a 1 pS conductance against a 1 pF capacitor. That conductance is too weak for the operating-point solver, which put the node at 1008 in place of 8, so the outputs left the working window and the bench printed nothing. The node now has 1 mS against a capacitor of 1 mF for the same time constant of one second.

Hold levels named after a parameter
   The start-up bench's hold subcircuit first set its level as ``{share + offset / vdd} * v(vdd)`` with a port named vdd. The deck's parameter vdd replaced the node name inside ``v()``, so every held node sat at 1 V whatever its case, and the first forced-state runs were wrong (a held vbp at fast_hot showed outputs at 2.3 times their current during the hold). The port is now named supply, and each held node follows its level with the ramp.

Leakage of the hold switches
   The start-up bench's hold switches first turned off with their gates at 0 V and 2 V. At fast_hot a 20 um pfet of a switch whose level sat at vdd (1.98 V) was off by only 20 mV and leaked into vbp, so the cases that held vbp at vdd settled 2.9% below the operating point, and one forced case ended 5.8% off after 55 us. t90 was still measured against the operating point, so no row saw it. The gates now turn off 0.5 V beyond the rails, and every case settles within 0.0002% of the operating point by 55 us at fast_hot.

Release read at the injector gate
   The first release measurement read the NOR output that drives the injector. Under the planted fault old_release the injector is driven by the zero-current detector instead, and the figure still read 0.41. The bench now reads the injector's own current. A sweep in which the injector never turns on reports the share at the sweep's end, and one in which it is on at the working vbp reports the share at its start, so a release outside the sweep gives a failing figure and no void run.

   Once the start-up was drawn, its extracted devices are renumbered and the injector's current can't be read in the whole circuit. The bench reads the injector's gate net again, as the share at which the gate rises through half the supply (0.4055 at typical against 0.4096 from the injector's current). Under old_release the gate net no longer drives the injectors, so this figure does not see that fault, which startup_vbn_low_supply catches instead (34.6 us at fast_hot with 1.62 V on a patched copy with the drawn start-up). The injector's own current in the working state is the start-up cell's row startup_injector.

Numerical slope of the stand-in
   The stand-in top's outputs first fell with any vbp above vdd. vbp sits a few microvolts above vdd there from junction currents, and that moved every output by about 4 pA between the output-resistance bench's two points, so a flat output read -5 GOhm instead of failing. The stand-in's current now falls only once vbp is forced more than 1 mV above vdd.


Settled current of the start cases
   A start case that ended 2 to 9% below its operating point still passed, because startup_time asks only for 90%, no row read the printed settle_pct, and the end-of-case check let the injector carry 100 nA, ten times the injector_off limit. An earlier held case ended 5.8% low unseen. Every start-up bench now prints settle_pct for each output of each case, the change of its current at 55 us against the operating point, and the project rows startup_settle, startup_vbp_settle, startup_vbn_settle and startup_vbias_settle hold it to 0.1% at every corner. A case now ends in the working state only with the injector at 10 nA or less. ``signoff sim signoff/gaibias.toml startup startup_vbp startup_vbn startup_vbias`` gives 0.0005% at most at the three corners and 0.0002% at fast_hot and 1.62 V.

Overshoot of the plain ramp
   At 1.98 V the plain ramp reaches 90% at 8.9 to 9.3 us at some corners, before the supply stops at 10 us, but its peak was read from 10.1 us. The plain ramp's peak is now read from its first 50% crossing, and the held cases are still read from their release, because a node held at a rail can drive an output to several times its current during the hold. At fast_hot the plain ramp crosses 50% at 8.2 us and peaks at 10.0 us, 0.074% above its final current, where the reading from 10.1 us gave 0.050% (``signoff sim signoff/gaibias.toml startup``). The project row startup_overshoot still reads the plain ramp and the held zero-current state.

Start-up bench split
   The start-up bench ran its 15 cases and the release sweep in one deck. The cases now run as four benches side by side (startup with the plain ramp, the held zero-current state, the starved-cascode state and the release sweep, then startup_vbp, startup_vbn and startup_vbias with vbp and vbpc, vbn and vbnc, or vbias and vcas held at either rail). ``benches/startup_cases.spice`` defines the cases and the measurements once, and each bench names its cases in a control variable. The locked row startup_time still reads the startup bench, and each of the other three has its own rows for t90 at every corner and at fast_hot with 1.62 V and for the settled current.

   Most of the old run time was the release sweep. Nearly every point of the 1 mV DC sweep needed dynamic gmin stepping (330 of 381 points at fast_hot and 1.62 V), and the sweep alone took 100 s there, while each start case takes about 1 s of transient. A larger ``itl2`` or ``rshunt`` did not help. The sweep now runs in 10 mV steps over the same range and then in 1 mV steps 12 mV either side of the crossing. Before the supply filter and the trim pass-gate change it read the release at 0.4097, 0.4290, 0.3977 and 0.3963 at typical, slow_cold, fast_hot and fast_hot with 1.62 V, and on the present design it reads 0.4096, 0.4290 and 0.3892 at the three corners (signoff run of 2026-12-26) and 0.3879 at fast_hot with 1.62 V (``signoff sim signoff/gaibias.toml startup --corner fast_hot --at vdd=1.62``). The fast corners moved because their working current at code 8 rose by 2% once the low trim bits stopped leaking into vbp, while the release current stayed. The 1 mV sweep gave 0.409, 0.429 and 0.398 at the three corners in the release run and 0.3964 at fast_hot with 1.62 V. With other jobs on the machine, the longest single run is now 44 s (startup at fast_hot), and the held-node benches take 8 to 14 s at every corner.

   Each planted start-up fault is aimed at the shortest bench whose row it fails, because a fault reruns its row at every corner. no_injector fails startup_vbp_time at every corner (the cases that hold vbp at vdd or vbpc at either rail end with every output 99.8% below its current, and at fast_hot with 1.62 V the operating point itself is the zero-current state). old_release fails startup_vbn_low_supply, because with vbn held at vdd the first start-up ends at fast_hot and 1.62 V with every output 99.8% below its current, and the plain ramp, the held zero-current state and the starved-cascode state all start with it. Both were run with ``signoff sim`` of that bench on a patched copy of the tree.


Power-down
----------

With en low, clamps in the reference pull vbp and vbpc to vdd and vbn and vbnc to vss, and clamps in the trim mirror pull vbias and vcas to vss. Each block drives its clamps from its own en inverter, the reference's pfet clamps through a second inverter after it, and every clamped node comes within 50 mV of its rail within 1 us of en falling at slow_cold and fast_hot. The supply current with en low is 55 nA at fast_hot and below 1 nA at typical and slow_cold (``signoff sim signoff/gaibias.toml powerdown``). At fast_hot most of it is the off leakage of the pfet_01v8_lvt units: the trim units and M3 leak through their lvt cascodes, and the gate units and the cascode-bias sources have one off device between vdd and a clamped node.

Clamp leakage
   With en high the six clamps leak 109 pA together at fast_hot, which is 0.00072% of the mean output current. Each pfet clamp (vbp and vbpc) puts 8 pA into its node, nearly all from its drain junction, and each nfet clamp (vbn, vbnc, vbias and vcas) takes 23 pA from its node, a third of it from the drain junction. A current on vbp or vbn moves the reference by about twice its share, so the output current moves by less than 0.002%. At typical and slow_cold the sum is 5.1 to 5.2 pA, most of it the simulator's minimum conductance across the junctions. The powerdown bench first summed the vbp, vbn and vbias clamps only (53 pA at fast_hot) and now sums all six. ``signoff sim signoff/gaibias.toml powerdown`` prints the sum (clamp_leak_na) and its share (clamp_share_pct) at every corner, and the project row clamp_leakage holds the share to 0.1%. Since the blocks were drawn the bench reads six replicas of the clamps at their nodes' voltages instead (Drawn blocks, "Device probes of the drawn blocks"), 0.00071% at fast_hot as before.

Wake-up peak
   Raising en is a start from the clamped zero-current state, but the wake-up peak was allowed 110% while the start-up's overshoot is held to 1%. The project row wakeup_overshoot now holds it to 101%. The peak is 100.0% at the three corners and at fast_hot with 1.62 V.

Clamps switching at two thresholds
   The pfet clamps on vbp and vbpc took en directly, while the nfet clamps and the injector's NOR take each block's enable inverter, which trips at 0.6 to 0.75 V. On a slow en edge the start-up was then enabled while vbp and vbpc were still partly clamped. The reference now has a second inverter after its enb, with the enable inverter's sizes, and the pfet clamps take its output, so the whole power-down switches at one threshold. At fast_hot its off nfet leaks 24 pA with en high and its off pfet 0.4 pA with en low.

   The powerdown_slow bench lowers en over 200 us from 10 us, holds it low for 50 us and raises it over 200 us, then reads each output 60 us after the rising edge. The project rows slow_edge_peak (101%) and slow_edge_return (0.1% against the operating point) judge it at every corner. A run that ends outside the working state prints the change of every output and no peak. ``signoff sim signoff/gaibias.toml powerdown_slow --corner fast_hot --at temp=-40`` on copies of the tree before and after the change (ff, -40 C and 1.98 V, where the outputs had read 52% of their current at en = 0.79 V on a 200 us edge) showed out0 at 90% of its current at en = 0.836 V on the falling edge before the change and at 0.779 V after it. On the rising edge out0 went from 10% to 90% of its current between en = 0.788 and 0.841 V before the change and between 0.788 and 0.795 V after it. Neither circuit peaks above 100.01% there. The present design gives a peak of 100.003% at most and a return within 0.0004% at the three corners and at fast_hot with 1.62 V.

Leakage of the bit inverters
   The trim bit inverters had a 0.84 by 0.15 um pfet_01v8. An operating point of one such pfet, off with 1.98 V across it at ff and 125 C, gives 146 nA, and a 0.42 um wide one 15 nA. Every bit that is high leaves its inverter's pfet off, so at code 15 the four inverters alone would have drawn about 0.58 uA of the 1 uA power-down budget at fast_hot. The bit inverters and the two en inverters are now 0.5 um long, and the same pfet leaks 0.4 pA. The quiescent current at typical and code 15 falls from 43.530 to 43.529 uA. ``signoff sim signoff/gaibias.toml op supply stability startup --corner typical,slow_cold,fast_hot``, run before and after the clamps and the longer inverters, moves every other figure by 0.01% of itself or less, apart from the start-up's overshoot and settling figures, which stay below 0.002%.


Model
-----

Loop variable named temp
   The reference deck's temperature loop used ``temp`` as its variable, which ``option temp`` also sets, and ngspice printed "bad type given for option temp" at some points of the sweep. The loop variable is now ``celsius``, and the model bench fails on any line of a log that begins with "Error".

Trim leakage at fast_hot
   The first model took each trim ratio against the reference current of the same run and missed the whole circuit by 2.3% at fast_hot. A low bit leaves its transmission gate off with vdd on one side and vbp on the other, and the gate's leakage into vbp lowers the reference current by about 0.4% for each low bit at ff and 125 C. The trim ratio is now taken against the reference alone, and the model fits a leakage share for each low bit (0.69% at fast_hot, zero within 0.002% at the other corners). The worst error is 0.016%. Since the pass gates' pfet half became standard threshold (Leakage of the trim pass gates, above), the fitted share at fast_hot is -0.018% and the error 0.017% (model bench, schematic core).

Body effect in the mismatch model
   The first mismatch model took the beta multiplier's offset resistance as R + 1/gm2 - 1/gm1 and put the untrimmed sigma at 1.40%, against 0.99% from 30 seeds. M2's source sits on R, so its body effect adds gmb2/gm2 of R. A 1 mV offset on M2's gate in a scratch copy of the reference moved the current by 1.63%, which the corrected formula gives. The model now reads gmb of M2 from the reference run.

White and 1/f fit of the output noise
   Fitted over 10 Hz to 10 MHz, the two terms gave 3.67 nA rms from 1 kHz to 1 MHz, against 5.32 nA from the spectrum at typical. The spectrum falls as f to the -0.8 at low frequency and has a shelf near 100 kHz from the reference loop, which two terms can't follow over seven decades. The fit now covers 1 kHz to 1 MHz, where the integrated figure is used. It lies within 2 dB of the spectrum there and gives the integrated noise within 0.5%.
