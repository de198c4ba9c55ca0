gaibias datasheet
=================

gaibias sinks a bias current of 10 uA into each of eight outputs and sources 10 uA from each of eight more. A self-biased beta multiplier (M2 four times M1, with a res_high_po resistor R in M2's source) sets a current at which M1's transconductance is 2 (1 - 1/sqrt(4)) / R = 1/R. The current itself therefore moves with mobility and with R, while the transconductance of every device biased from it follows R alone. A 4-bit trim mirror copies the reference current into a wide-swing cascode generator, whose replica sets vbias and whose gate device sets vcas for the output cascodes. The output bottoms take vbias through a res_high_po filter of about 200 kOhm (their gate net is vbias_filtered), so that supply ripple stays out of the outputs. Each output keeps its current down to about twice its overdrive. Two more cascoded sinks of the core, the feed at half an output's current and the gate-branch sink at a quarter, bias a wide-swing PMOS cascode generator, whose eight PMOS sources copy the sinks' current at the same trim code. A start-up circuit injects current into the reference until it carries about 0.4 of its working current, from any low state, and then turns off. The pin en powers the whole generator down, sources included.

Every figure below names the run that made it. "signoff run" is ``signoff run signoff/gaibias.toml`` of 2026-12-26, run by ``make test`` on revision ``180ad06``. Every block is drawn, and the run simulates the extracted netlists of the five cells (core, source array, reference, trim mirror and start-up) with their wiring capacitance. The top netlist carries only the wiring between the cells, estimated from the floorplan (Layout, below). "Core run", "source run", "reference run", "trim run" and "start-up run" are the cells' own sign-off runs (``signoff run signoff/gaibias_core.toml`` and so on) of the same ``make test``. "make datasheet" is the same netlists through ``signoff sim``, run on 2026-12-26 on revision ``2624aab``, whose circuits and benches are those of ``180ad06``. "make mismatch" is the fixed-seed comparison of ``doc/mismatch.rst`` (revision ``2624aab``), "make margins" is the device margin table of ``doc/margins.rst``, and "make crossings" is the run of ``doc/crossings.rst`` (revision ``f75ead7``, whose circuits and benches are those of the present design). Three older runs are named where their figures are kept for comparison. "Before the filter" names ``signoff sim`` runs on revision ``b0881d5``, the core as first drawn with the psr bench added. "The run of 2026-12-25" is the signoff run of that date, also before the filter. "The ed15098 run" is the signoff run of 2026-12-26 on revision ``ed15098``, in which only the core and the source array were drawn.

Ports
-----

=============  ==============================  ===============================================================
Port           Type                            Description
=============  ==============================  ===============================================================
vdd            supply                          1.62 to 1.98 V
vss            ground                          substrate and NMOS bodies
en             static CMOS input               high: working; low: power-down, every output off
trim0..trim3   static CMOS input               trim code, active high, trim3 the most significant bit
out0..out7     analog output, current sink     10 uA each after trim, into a peripheral's mirror input
src0..src7     analog output, current source   10 uA each at the sinks' trim code, into a peripheral's mirror input
=============  ==============================  ===============================================================

Operating conditions
--------------------

================  ==============  ====================================================
Condition         Range           Note
================  ==============  ====================================================
Supply vdd        1.62 to 1.98 V
Temperature       -40 to 125 C
Output voltage    0.4 to 1.5 V    each output at its own voltage
Source voltage    0 to vdd - 0.4  each source at its own voltage
Output load       diode load      the benches use a pfet_01v8 diode, 20 um by 0.5 um, to 1.8 V
Source load       diode load      the benches use an nfet_01v8 diode, 2 um by 2 um, to 0 V
Trim pins, en     static          driven to vdd or vss, here through 1 kOhm
================  ==============  ====================================================

Normal operation
----------------

Apply vdd with en high and hold the trim pins at a static code. The outputs reach 90% of their final current within 12.2 to 16.2 us of the start of a 10 us supply ramp, and within 16.9 us from any of the low states below, with no overshoot above 0.0002% (signoff run). The sources follow within 0.7 us of the sinks.

Choose the trim code for each part at 27 C and 1.8 V, as the code whose mean output current lies nearest 10 uA. The output current at code c is about (24 + c) / 32 of the code 8 current, so each step is 2.6 to 4.2% and the range covers 0.75 to 1.22 of the code 8 current at every process corner. Code 8 is the nominal code at the typical corner.

.. image:: plot_trim.png

The trim table gives the mean output current at 27 C and 1.8 V for each process corner (make datasheet, the model bench's whole-circuit runs). The ss corner uses the high resistor and the ff corner the low one.

=====  ======  ======  ======
Code   ss uA   tt uA   ff uA
=====  ======  ======  ======
0      6.33    7.51    9.35
1      6.59    7.82    9.74
2      6.86    8.13    10.13
3      7.12    8.44    10.52
4      7.38    8.76    10.91
5      7.65    9.07    11.30
6      7.91    9.38    11.69
7      8.17    9.70    12.08
8      8.44    10.01   12.47
9      8.70    10.32   12.86
10     8.96    10.63   13.25
11     9.23    10.95   13.63
12     9.49    11.26   14.02
13     9.75    11.57   14.41
14     10.02   11.88   14.80
15     10.28   12.20   15.19
=====  ======  ======  ======

The chosen codes are 14 at ss, 8 at tt and 2 at ff.

Start-up
--------

The start-up compares two copies of the reference current. Two mirror units with their cascodes source a sixteenth of M1's current, and an M1 unit degenerated by res_high_po (21 segments of 23.94 um) sinks against them. At low current the degenerated unit wins and the injectors pull vbp and vbpc down. Its degeneration follows the law that sets the reference, so the two cross at a fixed share of the working current at every corner, and the injectors turn off there. A zero-current detector holds the comparison at "inject" while vbn is near vss, where neither copy conducts. The mirror copy needs the cascodes to conduct, so a state with the cascode bias starved reads as low current. In the working state the injector's gate voltage is 0.00025 mV or less in the whole circuit (fast_hot, signoff run), which keeps its current in the pA range. The drawn start-up cell alone, driven from bench currents, reads the injector's current itself, 0.011 nA or less (fast_hot, start-up run).

Four start-up benches start the generator from 17 cases, each from the start of a 10 us supply ramp, and share the cases and their measurements. The startup bench runs the plain ramp, vbn and vbp held at their zero-current rails until the ramp ends, and the starved-cascode state (vbp 0.16 V and vbpc 0.03 V below vdd, vbn 0.43 V, vbnc 0.35 V and vbias 0.33 V). It also forces vbp from a swept source and reads the share of the working current at which the injector lets go. The startup_vbp, startup_vbn and startup_vbias benches hold vbp and vbpc, vbn and vbnc, or vbias, vcas and vbias_filtered, one node at a time, at vss and then at vdd. Every hold is let go at 10 us, and every case is also read 45 us after the ramp ends against the operating-point current.

The table gives the worst t90 of every output over each group of cases, in us (signoff run).

==================================================  =======  =========  ========  ==================
Cases                                               typical  slow_cold  fast_hot  fast_hot at 1.62 V
==================================================  =======  =========  ========  ==================
plain ramp                                          14.12    16.17      12.20     13.53
held zero state and starved-cascode state           16.15    16.71      15.47     16.07
vbp or vbpc held at either rail                     16.10    16.45      15.39     15.94
vbn or vbnc held at either rail                     14.38    16.43      13.82     14.58
vbias, vcas or vbias_filtered held at either rail   15.10    16.86      14.46     14.43
sources, worst of every case                        16.43    17.53      15.60     15.88, ed15098 run
release share                                       0.406    0.423      0.386     0.379
overshoot (%)                                       0.0002   0          0         0
==================================================  =======  =========  ========  ==================

The present runs do not read the sources at fast_hot at 1.62 V, so that figure is kept from the ed15098 run.

The outputs follow vbias through the supply filter, so every case waits on its time constant after the start-up lets go. The worst t90 of the sinks at the three corners is 16.86 us, with vbias or vbias_filtered held at vss at slow_cold, against 12.69 us in the run of 2026-12-25 before the supply filter. The sources wait on the feed and the PMOS replica as well. In each start-up bench and corner their worst t90 lies 0.12 to 0.66 us above the sinks' worst, and it reaches 17.53 us at slow_cold. The overshoot is that of the plain ramp, read from its first 50% crossing, and of the held zero-current state. A forced state can lift an output far above its final current while it is held, and the bench does not count that as overshoot. The slowest case to settle is vbias_filtered held at vdd at fast_hot, within 0.0083% of the operating-point current, and every other case settles within 0.0003%.

At the 15 crossings of ``doc/crossings.rst`` the release lies between 0.379 and 0.430 and the overshoot stays below 0.0005% (make crossings). The start-up is tightest at ss, 125 C and 1.62 V with the resistor high (ss_hot_low), where t90 reaches 17.80 us from the startup bench's cases and 17.70 us with vbp or vbpc held, and the sources 17.97 us, against the 20 us limit.

Power-down
----------

Pull en low to power the generator down. Clamps pull vbp and vbpc to vdd and vbn, vbnc, vbias and vcas to vss within 1 us, and the start-up's injectors are held off. In the source array two more clamps pull vbiasp and vcasp to vdd, from their own two inverters after en. Raising en is a start-up from the zero-current state, through the same start-up. A trim code written while en is low takes effect at wake-up.

=====================================================  ========  ========  ========  =====  ===========
Parameter                                              Min       Typ       Max       Unit   Run
=====================================================  ========  ========  ========  =====  ===========
Supply current, en low                                 0.89      1.21      56.6      nA     signoff run
Each output's current, en low                          0.07      0.09      0.38      nA     signoff run
Each source's current, en low                          0.06      0.08      0.13      nA     signoff run
Wake-up, en rising to 90% of every output              5.44      6.19      7.42      us     signoff run
Wake-up, en rising to 90% of every source              5.57      6.49      8.12      us     signoff run
Peak output after wake-up, over its final current                          100.0     %      signoff run
Peak source after wake-up, over its final current                          100.001   %      ed15098 run
Current change over an en cycle                                  0.0004    0.0004    %      signoff run
Peak output, en edges of 200 us                                            100.002   %      signoff run
Current change after the 200 us en edges                         0.0004    0.0004    %      signoff run
Clamp leakage with en high, share of the current       0.00005   0.00005   0.00071   %      signoff run
=====================================================  ========  ========  ========  =====  ===========

The wake-up maximum is at slow_cold. The outputs wait on the supply filter at wake-up as they do at start-up, so the wake-up takes 5.4 to 7.4 us at the three corners, against 2.33 us at typical and 2.88 us at slow_cold in the run of 2026-12-25. At fast_hot with vdd at 1.62 V, the crossing where the first start-up held a starved-cascode state, the wake-up takes 6.07 us, and the crossings reach 7.80 us at ss, 125 C and 1.62 V (make crossings). The present runs do not read the sources' peak after wake-up, so that figure is kept from the ed15098 run.

The powerdown_slow bench lowers en over 200 us, holds it low for 50 us and raises it over 200 us. The reference's pfet clamps take a second inverter after its enable inverter, so the whole power-down switches at one threshold and the start-up never works against clamped nodes. No output rises more than 0.002% above its operating-point current on the slow edges, and every output is back within 0.0004% of it 60 us after the rising edge at the three corners.

At fast_hot the power-down current is the off leakage of the lvt mirror and trim units, and at fs, 125 C and 1.62 V it reaches 152 nA (``doc/crossings.rst``).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the typical, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C) corners, and the typical column is the typical corner (tt, 1.8 V, 27 C). Every row of the signoff run is met. "Extracted" means the extracted layouts of all five cells with their wiring capacitance, joined by the estimated wiring of the floorplan.

=====================================================  ======  ======  ======  =======  ==============  ===============
Parameter                                              Min     Typ     Max     Unit     Run             Netlist
=====================================================  ======  ======  ======  =======  ==============  ===============
Output current, code 8, 27 C, 1.8 V                            10.008          uA       signoff run     extracted
Output current, code 8, at each corner                 7.02    10.008  15.39   uA       signoff run     extracted
Trimmed output current, 27 C, 1.62 and 1.98 V          9.998           10.138  uA       signoff run     extracted
Trimmed current with mismatch, 27 C, 1.8 V, 30 seeds   9.72            10.27   uA       signoff run     extracted
Compliance error, 0.4 to 1.5 V against 1.0 V           0.048   0.048   0.121   %        make datasheet  extracted
Output resistance at 0.6 V                             93.2    132.7   135.0   MOhm     signoff run     extracted
Output mismatch sigma, codes 0 and 15, 40 seeds        0.54            0.62    %        signoff run     extracted
Supply change, 1.62 to 1.98 V                          0.13    0.19    0.25    %        signoff run     extracted
Start-up time to 90%, 10 us ramp, 17 start cases       5.88            16.86   us       signoff run     extracted
Quiescent current, code 15, outputs excluded                   53.06           uA       signoff run     extracted
Trim step, code to code, 27 C                          2.63            4.17    %        signoff run     extracted
Code 0 over code 8                                     0.750   0.750   0.750            signoff run     extracted
Code 15 over code 8                                    1.219   1.219   1.219            signoff run     extracted
Peaking of the replica loop                            0       0       0       dB       signoff run     extracted
Reference loop gain T0                                 0.541   0.558   0.581            signoff run     extracted
Output bottom gm, code 8, 27 C                         141.4   160.7   188.1   uS       make datasheet  extracted
=====================================================  ======  ======  ======  =======  ==============  ===============

The compliance row of the specification is judged at slow_cold alone (0.053%), and the make datasheet runs add the typical (0.048%) and fast_hot (0.121%) corners. The loop gain's maximum of 0.581 is at ff, 125 C and 1.62 V. The start-up maximum is for vbias or vbias_filtered held at vss at slow_cold. At ff, 125 C and 1.62 V the worst case takes 16.07 us, and a plain ramp starts within 16.2 us at every corner. The quiescent current leaves out the outputs and the sources, which the iq bench reads through their own 0 V sources and subtracts from the supply current.

.. image:: plot_compliance.png

.. image:: plot_startup.png

Supply rejection
----------------

The supply rejection is each output's current change per volt of ac ripple on vdd, over its current. The psr bench puts every standard load on its own quiet 1.8 V supply, so the figures are the generator's own. The ripple enters through two paths that end on vbias. The trim units' current follows vdd - vbp, and the trim cascodes' drains in the vdd n-well couple the supply into vbias above a few megahertz. The output bottoms therefore sit on vbias_filtered, joined to vbias by nine res_high_po segments of 0.35 by 21.5 um (about 200 kOhm) in the core. The output gates' own capacitance, about 7.3 pF with the feed's and the gate-branch sink's gates and the wiring, is the filter capacitor, which puts the pole near 110 kHz, and no dc current flows in the resistor. The trim block decouples vcas with 4 pF of nfet gate, because the gate units' current ripple and their drains couple the supply into vcas, and vcas reaches the output gates through the cascodes' sources and the bottoms' drain overlap, behind the filter. It decouples vbias with 11.5 pF, so that vcas still leads vbias at start-up.

================================  =================================  ==================
Part                              Devices                            Area
================================  =================================  ==================
supply filter, core               9 res_high_po, 0.35 by 21.5 um     9.57 by 26.06 um (249 um2)
vcas decoupling, trim block       4 nfet_01v8, 16 by 8 um            512 um2 of gate
vbias decoupling, trim block      8 nfet_01v8, 19 by 11.5 um         1748 um2 of gate
================================  =================================  ==================

The filter's area is the extent of its poly resistor implant in the drawn core, and the capacitors are given by their gate area. In the drawn trim mirror they stand in one row along its top edge (Trim mirror layout).

The table gives the worst output at each frequency, in %/V, before the filter and now. The peak is the largest value from 10 Hz to 100 MHz. For out0 it lay above 40 MHz before the filter. The filter passes dc, so the 10 Hz figure is unchanged at typical and slow_cold.

==================  ======  =======  =======  =======  =======  =================
Corner              10 Hz   100 kHz  1 MHz    10 MHz   peak     Run
==================  ======  =======  =======  =======  =======  =================
typical, before     0.516   1.90     7.81     12.95    15.21    before the filter
typical             0.516   1.82     1.53     0.53     2.42     signoff run
slow_cold, before   0.814   2.70     11.55    17.81    19.94    before the filter
slow_cold           0.813   2.50     2.17     0.89     3.27     signoff run
fast_hot, before    0.329   1.30     5.28     8.66     10.85    before the filter
fast_hot            0.312   1.26     1.09     0.32     1.72     signoff run
ff_hot_low, before  0.472   1.60     6.25     9.95     11.99    before the filter
ff_hot_low          0.463   1.92     1.64     0.44     2.62     make crossings
==================  ======  =======  =======  =======  =======  =================

ff_hot_low is fast_hot at 1.62 V, the one crossing that was run before the filter. The rows psr_dc, psr_1mhz and psr_peak hold the figures at 10 Hz, 1 MHz and the peak to 1, 3 and 5 %/V at every corner. At the other crossings the figures are as follows (make crossings). ss_cold_low is the slow_cold corner itself.

===================  ======  =======  =======  =======  =======
Crossing             10 Hz   100 kHz  1 MHz    10 MHz   peak
===================  ======  =======  =======  =======  =======
ss_cold_low          0.813   2.50     2.17     0.89     3.27
ss_cold_high         0.610   2.37     2.06     0.78     3.13
ss_res_low           0.516   1.68     1.62     0.45     2.43
ff_res_high          0.514   1.91     1.43     0.61     2.37
sf                   0.462   1.84     1.65     0.60     2.48
fs                   0.622   1.83     1.42     0.48     2.37
ff_hot_low_res_typ   0.430   1.72     1.29     0.44     2.19
ff_hot_low_res_high  0.407   1.74     1.19     0.47     2.11
fs_hot_low           0.566   2.15     1.55     0.43     2.74
sf_hot_low           0.386   1.70     1.35     0.47     2.22
fs_hot_low_res_low   0.645   3.03     2.60     0.52     4.20
ss_hot_low           0.428   1.90     1.31     0.45     2.36
ff_cold_high         0.605   1.79     1.80     0.64     2.53
ss_cold_low_res_low  0.805   2.07     2.18     0.80     3.02
===================  ======  =======  =======  =======  =======

The least margin is at fs, 125 C and 1.62 V with the resistor low (fs_hot_low_res_low), where the 1 MHz figure reaches 2.60 %/V against its 3 %/V limit and the peak 4.20 %/V against 5 %/V. There the resistor sits at its low end and the output bottoms' gate capacitance falls, so the filter's pole rises, and vbias_filtered carries 2.03 mV/V of ripple at 1 MHz against 0.91 mV/V at typical (make crossings).

.. image:: plot_psr.png

The plot shows out0 at the three corners, and at typical with the loads on the driven vdd (dashed). On a chip a peripheral's mirror input often shares vdd, and the output pin's own capacitance then carries a ripple current that no filter inside the generator removes. With the loads on the driven vdd at typical (``signoff sim signoff/gaibias.toml psr --corner typical --at load_on_vdd=1``, make datasheet) the outputs give 0.576 %/V at 10 Hz, 2.7 to 2.8 %/V at 1 MHz and 13 to 17 %/V at 10 MHz, and their peaks reach 124 to 160 %/V. The rows keep the quiet load supply, so they judge the generator alone, and this run misses psr_peak.

Source array
------------

The eight PMOS sources src0 to src7 copy the sinks' current at the sinks' trim code. The core's feed, two fingers of an output's bottom (7.5 by 4 um each) under two fingers of its cascode, sinks half an output's current out of vbiasp, the drain of a PMOS replica. The replica's bottom is two 18 by 3 um fingers of pfet_01v8 and its cascode two 9 by 1 um fingers of pfet_01v8_lvt, and its cascode drain closes its bottom's gate. The core's gate-branch sink, one such finger at a quarter of an output's current, draws from vcasp through a pfet_01v8_lvt gate device of 0.65 by 1 um on a 24 by 3 um triode copy of the bottoms, which sets the cascode gate so that each bottom keeps 0.1 V or more beyond saturation. Each source is four bottom fingers under four cascode fingers, twice the replica, so it carries 10 uA at the nominal code. The sources have no trim of their own. The error of the feed and the replica is shared by the eight sources, and the sinks' code does not trim it out.

============================================================================  ======  ======  ======  =======  ==============  ===============
Parameter                                                                     Min     Typ     Max     Unit     Run             Netlist
============================================================================  ======  ======  ======  =======  ==============  ===============
Source current, code 8, 27 C, 1.8 V                                                   10.006          uA       signoff run     extracted
Source current, code 8, at each corner                                        7.01    10.006  15.39   uA       make datasheet  extracted
Source over sink current, code 8                                              0.9992  0.9998  1.0000           make datasheet  extracted
Trimmed source current, 27 C, 1.62 and 1.98 V                                 9.993           10.139  uA       signoff run     extracted
Trimmed source current with mismatch, 30 seeds                                9.535           10.400  uA       signoff run     extracted
Source voltage on the standard source load                                    0.843   0.852   0.904   V        signoff run     extracted
Compliance error, 0 V to vdd - 0.4 V against 0.6 V                            0.089   0.104   0.235   %        make datasheet  extracted
Output resistance at vdd - 0.6 V                                              42.5    88.1    88.1    MOhm     signoff run     extracted
Mismatch sigma of src0 about the mean of the eight, codes 0 and 15, 40 seeds  0.39            0.44    %        signoff run     extracted
Supply change, 1.62 to 1.98 V                                                 0.17    0.24    0.33    %        signoff run     extracted
Start-up time to 90%, 10 us ramp, 17 start cases                              6.19            17.53   us       signoff run     extracted
Wake-up, en rising to 90%                                                     5.57    6.49    8.12    us       signoff run     extracted
Current with en low                                                           0.06    0.08    0.13    nA       signoff run     extracted
Supply rejection at 10 Hz                                                     0.40    0.66    1.10    %/V      signoff run     extracted
Supply rejection at 1 MHz                                                     0.87    1.71    3.44    %/V      signoff run     extracted
Supply rejection at 10 MHz                                                    7.6     12.1    18.5    %/V      signoff run     extracted
Supply rejection, peak from 10 Hz to 100 MHz                                  59      99      148     %/V      signoff run     extracted
Copy error of the array alone, 0 V to vdd - 0.4 V                             0.099   0.099   0.165   %        source run      extracted
============================================================================  ======  ======  ======  =======  ==============  ===============

The sources' project rows (``signoff/gaibias.toml``, under "Source array") hold the current at code 8, the trimmed current with and without mismatch, the compliance, the output resistance, the mismatch, the supply change, every start case, the current with en low and the quiescent current with the source generator working (54 uA at most, 53.06 uA). Every one is met. The compliance row is judged at slow_cold alone (0.089%), and the make datasheet runs add typical (0.104%) and fast_hot (0.235%). The output resistance's minimum is at fast_hot. The source run drives the drawn array alone from bench currents. The least margin of a source bottom at slow_cold is 136 mV at code 15 and 111 mV at code 0 (make margins, ``doc/margins.rst``).

.. image:: plot_source_compliance.png

The plot shows src0 at the trimmed code of each corner, swept from 0 V to 0.4 V below the supply (make datasheet). At slow_cold it carries less than 10 uA, because the code is chosen at 27 C and the current falls with temperature like the sinks', which carry 8.33 uA there at code 14 (make datasheet).

Under mismatch the sources spread further than the sinks, 9.535 to 10.400 uA against 9.720 to 10.273 uA over the same 30 seeds (signoff run), because the feed and the replica add an error that all eight sources share. ``doc/mismatch.rst`` gives 0.97% sigma for the sources' mean over the sinks' mean at typical over 30 seeds of op, and the model 1.04% (0.70% from the feed's 60 um2 and 0.77% from the replica's 108 um2). The make mismatch runs give an untrimmed sigma of 1.24% for the sources (model 1.59%) against 1.01% for the sinks (model 1.18%). The present draw meets the 9.5 to 10.5 uA limit, with its lowest source (sample 19 at the fast_hot process) 0.035 uA above the limit. The shared error is not trimmed out, and a draw of 30 samples misses the limit about one time in five (Design notes, "Sources' trimmed current under mismatch").

The sources' supply rejection is read by the psr bench with each source load on its own quiet supply, and no row judges it. At low frequency the sources move more than the sinks (0.66 against 0.52 %/V at typical). Above a few megahertz a source's current follows vdd whatever its bias. Its cascode's drain sits in the n-well on vdd and its gate on vcasp, which follows vdd, so the drain junction and the gate-drain capacitance put vdd's ripple straight into the output node that the load holds. The peak reaches 148 %/V at slow_cold (signoff run). With the loads on the driven vdd at typical the sources give 2.40 %/V at 1 MHz and 11.7 %/V at 10 MHz (make datasheet).

The source array measures 84.0 by 59.99 um (5039.2 um2, source run). Its placement and routing are described in Source array layout.

.. image:: source_layout.png

Lowest supply
-------------

The outputs keep their current some way below the 1.62 V end of the supply range. The table gives, at the process and temperature of each corner, the lowest supply at which every output stays within 1% of its current at 1.8 V, with the code chosen at 27 C and 1.8 V. The low-supply bench proves the working state at 1.8 V, then lowers the supply at 0.5 mV/us in a transient and reads every point, so the figures hold for a falling supply that starts in the working state. The eight outputs give the same figure, because these runs carry no mismatch. The bench reads the sinks alone.

=========  ===================================  ====  =============  ==============
Corner     Process and temperature              Code  Lowest supply  Run
=========  ===================================  ====  =============  ==============
typical    tt, 27 C                             8     1.170 V        make datasheet
slow_cold  ss, -40 C, resistor high             14    1.175 V        make datasheet
fast_hot   ff, 125 C, resistor low              2     1.256 V        make datasheet
=========  ===================================  ====  =============  ==============

A ramp five times slower (0.1 mV/us), run once at typical and fast_hot before the filter, moved the figures by 0.5 mV or less.

Trimmed current error budget
----------------------------

The specification holds the trimmed current within 5% of 10 uA at 27 C from 1.62 to 1.98 V. The budget below adds the worst case of each term. It assumes that you choose the code for each part, so the part's own untrimmed mismatch is trimmed out and only the spread of the eight outputs about their mean remains.

===========================  =========  ====================================================================
Term                         Error %    Source
===========================  =========  ====================================================================
Quantisation                 2.08       half the largest step, 4.17% (signoff run); 1.35% at the ff code
Mismatch                     1.85       three sigma of one output about the mean of eight, 0.616% (signoff run)
Supply, 1.62 to 1.98 V       0.25       supply change at slow_cold (signoff run)
Output voltage               0.12       compliance error at fast_hot, 0.4 to 1.5 V (make datasheet)
Temperature after trim       0          the row is at 27 C, where the code is chosen
Sum                          4.30       against 5
===========================  =========  ====================================================================

The match row gives 0.616% at code 0 and 0.540% at code 15 over 40 seeds (signoff run), and the model gives 0.460%. The model's share of each block is in the mismatch section below. The budget takes the match row's figure at code 0, the larger. If one code serves every part of a process corner, the untrimmed mismatch of one output (1.18% sigma from the model, 1.01% from 30 seeds of make mismatch) replaces the mismatch term, and three sigma of it (3.6%) takes the sum past 5%. Choose the code for each part.

The sources are not in the budget. Their shared error of about 1% sigma is not trimmed (Source array, above).

Over the full temperature range the trimmed current moves by 39 to 41% (next section), because the constant-gm law holds transconductance, not current.

Untrimmed spread and temperature drift
--------------------------------------

These figures describe the design and gate no release.

The untrimmed current at code 8 spreads from 8.44 uA (ss) to 12.47 uA (ff) at 27 C and 1.8 V, which is -15.7% to +24.6% of the typical 10.01 uA (make datasheet). At each corner's own supply and temperature it spreads from 7.02 to 15.39 uA (signoff run).

From -40 to 125 C the output current rises with temperature, as mobility falls faster than R rises. At code 8 it moves by 39.7% at tt, 39.1% at ss and 40.9% at ff of its 27 C value, at each corner's supply (make datasheet, the model bench's whole-circuit runs). With the code chosen at 27 C the figures are 39.7%, 39.1% and 40.9%, since trim scales the current and leaves its shape.

.. image:: plot_temperature.png

The transconductance of an output bottom follows R. From -40 to 125 C it moves by at most 5.59% of its 27 C value in the model at every corner (gm_tracking, stretch row, limit 15%, signoff run), and by 5.54% (ss), 5.49% (tt) and 5.37% (ff) in the whole circuit, from a 1 mV step of vbias (make datasheet).

Output noise
------------

The model bench runs ``.noise`` on the whole circuit at code 8, from 10 Hz to 10 MHz, and reads the current noise of out0 into its standard load. Below its pole the supply filter passes the resistor's own 4kTR to the output gates, and above it the filter removes the reference's and the replica's noise. The model carries the spectrum as a white term, a 1/f term and a filtered term with its own pole, fitted together from 1 kHz to 1 MHz. Before the filter it had the white and 1/f terms alone.

===================================  ======  ======  ======  ======  ======  ======  =========
Figure                               ss      tt      ff      ss      tt      ff      Unit
                                     before  before  before  now     now     now
===================================  ======  ======  ======  ======  ======  ======  =========
Integrated, 1 kHz to 1 MHz           4.29    5.30    6.79    4.41    5.55    7.14    nA rms
Same, from the model                 4.31    5.32    6.80    4.40    5.55    7.12    nA rms
White term                           3.92    4.88    6.28    1.92    2.38    3.07    pA/rtHz
1/f corner                           30.4    27.5    24.9    98.4    90.0    80.9    kHz
Filtered term, below its pole                                9.50    11.51   14.48   pA/rtHz
Pole of the filtered term                                    100     112     119     kHz
Largest fit error in the band        1.91    1.94    2.02    0.25    0.22    0.23    dB
===================================  ======  ======  ======  ======  ======  ======  =========

The first line is integrated from the simulated spectrum. The figures before the filter come from the model bench on revision ``b0881d5``, and the present ones from make datasheet. The filter raises the integrated noise by 3 to 5%, to 0.055% of the output current at typical. Below 1 kHz the spectrum rises as about f to the -0.8, so the 1/f term overstates it there (226 against 155 pA/rtHz at 10 Hz, typical). The reference resistor's thermal noise reaches out0 at 2.15 pA/rtHz at typical.

.. image:: plot_noise.png

Model
-----

``model/gaibias_model.py`` gives each output current as the reference current times the trim ratio times the core's copy gain, at the output voltage that the standard load sets, and each source current as the replica current times the feed's ratio times the source array's copy gain, at the voltage that the standard source load sets. The model bench (``benches/model.py``) takes each factor from a block simulation at the same corner.

==================  ===========================================================  ==============================
Factor              Block simulation                                             Form in the model
==================  ===========================================================  ==============================
Reference current   start-up and reference, -40 to 125 C                         interpolated over temperature
Trim ratio          reference, trim mirror and core, all 16 codes                (24 + c) / 32, a gain and a leakage share for each low bit
Copy gain           core fed by ideal currents, outputs swept 0.3 to 1.6 V       a straight line in output voltage
Load voltage        standard load, 4 to 20 uA                                    interpolated over current
Output gm           core, 1% step of the replica current                         scaled by the constant-gm law, 1/R
Feed ratio          core fed by ideal currents, the feeds held at 0.7 V          a constant, near 0.5
Source copy gain    source array fed by ideal currents, sources 0 to vdd - 0.4   a straight line in source voltage
Source load         standard source load, 4 to 20 uA                             interpolated over current
==================  ===========================================================  ==============================

Against the whole circuit at codes 0, 8 and 15, the model's largest error is 0.0055% at typical, 0.042% at slow_cold and 0.042% at fast_hot (model_agreement, limit 3%, signoff run). On the sinks alone it is 0.0054%, 0.0032% and 0.018%, and on the sources 0.0055%, 0.042% and 0.042% (make datasheet). The model fits a leakage share for each low trim bit, the current that an off pass gate puts into vbp. With the pass gates' standard-threshold pfet half it is -0.017% at fast_hot and within 0.002% of zero at the other corners (make datasheet).

Mismatch
~~~~~~~~

The model adds the blocks' threshold mismatch from the kit's coefficients (3.36 mV um for nfet_01v8, 10.89 mV um for pfet_01v8_lvt, 2.06% um for res_high_po) through each device's gm/Id from the block runs. At typical its terms for one output at code 8 are as follows (make datasheet and make mismatch).

======================================  =======  ====================================================
Term                                    Sigma %  Path
======================================  =======  ====================================================
M1 against M2                           0.52     an offset across R, through R (1 + gmb2/gm2) + 1/gm2 - 1/gm1
Resistor                                0.23     R's own mismatch, through the same loop
PMOS mirrors (M3, M4, trim units)       0.77     M4 sets both the loop's ratio and the trim copy
Replica bottom                          0.49     shared by the eight outputs
Output bottom                           0.49     each output's own
One output, in sum                      1.18
Feed bottom                             0.70     shared by the eight sources, 60 um2 of nfet_01v8
PMOS replica bottom                     0.77     shared by the eight sources, 108 um2 of pfet_01v8 (5.86 mV um)
Source bottom                           0.54     each source's own, 216 um2
One source, in sum                      1.59     the sinks' shared terms, the feed, the replica and its own bottom
======================================  =======  ====================================================

``doc/mismatch.rst`` holds these against the fixed-seed runs (make mismatch, 30 seeds of op and the 40 seeds of the match rows at typical). For one untrimmed output the model gives 1.18% and the runs 1.01%. For one untrimmed source the model gives 1.59% and the runs 1.24%, and for the sources' mean over the sinks' mean 1.04% and 0.97%. For one output against the mean of eight the model gives 0.460%, and the match row gives 0.540% (code 15) and 0.616% (code 0) over 40 seeds (signoff run). For src0 against the mean of the eight sources the model gives 0.508%, and the source match row, which reads src0 alone, gives 0.388% (code 15) and 0.435% (code 0) over 40 seeds (signoff run). The seeds fall on other devices whenever the device list changes, so each change of the netlists draws the match rows anew. In the ed15098 run the same rows gave 0.383% and 0.437% for the sinks.

Layout
------

Every block is drawn as its own cell, and each cell is signed off alone by its own configuration at the three corners, with one row on the cell. The cells' sizes and areas are those of their own runs of ``make test``.

==================  ======================  ============  ============================================================
Cell                Size                    Area          Layout document
==================  ======================  ============  ============================================================
trim mirror         227.20 by 90.79 um      20627.5 um2   Trim mirror layout
source array        84.00 by 59.99 um       5039.2 um2    Source array layout
reference           118.15 by 39.29 um      4642.1 um2    Reference layout
core                125.92 by 29.13 um      3668.0 um2    Core layout
start-up            63.90 by 30.35 um       1939.2 um2    Start-up layout
all five                                    35916.0 um2
==================  ======================  ============  ============================================================

The core holds the cascode generator, the supply filter of the output gates, the common-centroid output array with its dummies, and the two feeds of the source array. The trim mirror holds M3, M4 and the trim units in one common-centroid array with the cascodes, switches, clamps and the 11.5 pF and 4 pF of decoupling. The reference holds M1 and M2 in one common-centroid array with R and the NMOS cascodes, and the start-up holds the share discriminator, the zero-current detector and the injectors. Each cell's layout document describes its placement, routing and ports, and ``layout/render.py`` renders the images from the drawn GDS.

The top netlist carries only the wiring between the cells, at 0.1 fF/um from the floorplan (5 to 20 fF a net, and 45 fF on en). The floorplan's box is about 361 by 140 um.

.. image:: trim_layout.png

.. image:: reference_layout.png

.. image:: core_layout.png

.. image:: startup_layout.png

Plots
-----

``scripts/datasheet_plots.py`` draws every plot above, except the layouts, from the runs of ``make datasheet``.
