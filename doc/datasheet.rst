gaibias datasheet
=================

gaibias sinks a bias current of 10 uA into each of eight outputs. A self-biased beta multiplier (M2 four times M1, with a res_high_po resistor R in M2's source) sets a current at which M1's transconductance is 2 (1 - 1/sqrt(4)) / R = 1/R. The current itself therefore moves with mobility and with R, while the transconductance of every device biased from it follows R alone. A 4-bit trim mirror copies the reference current into a wide-swing cascode generator, whose replica sets vbias for the output bottoms and whose gate device sets vcas for the output cascodes. Each output keeps its current down to about twice its overdrive. A start-up circuit injects current into the reference until M1 conducts, and then turns off.

Every figure below names the run that made it. "signoff run" is ``signoff run signoff/gaibias.toml`` of 2026-12-25, in which the core (cascode generator and output array) is its extracted layout with wiring capacitance and the start-up, reference and trim mirror are schematic netlists with estimated wire loads. "make datasheet" is the same netlists through ``signoff sim``, and "make mismatch" is the fixed-seed comparison of ``doc/mismatch.rst``.

Ports
-----

=============  ==============================  ===============================================================
Port           Type                            Description
=============  ==============================  ===============================================================
vdd            supply                          1.62 to 1.98 V
vss            ground                          substrate and NMOS bodies
trim0..trim3   static CMOS input               trim code, active high, trim3 the most significant bit
out0..out7     analog output, current sink     10 uA each after trim, into a peripheral's mirror input
=============  ==============================  ===============================================================

Operating conditions
--------------------

================  ==============  ====================================================
Condition         Range           Note
================  ==============  ====================================================
Supply vdd        1.62 to 1.98 V
Temperature       -40 to 125 C
Output voltage    0.4 to 1.5 V    each output at its own voltage
Output load       diode load      the benches use a pfet_01v8 diode, 20 um by 0.5 um, to 1.8 V
Trim pins         static          driven to vdd or vss, here through 1 kOhm
================  ==============  ====================================================

Normal operation
----------------

Apply vdd and hold the trim pins at a static code. The outputs reach 90% of their final current within 9.5 to 12.1 us of the start of a 10 us supply ramp (signoff run), with no overshoot above 0.002%. No enable or reset pin exists, and the outputs conduct whenever vdd is up.

Choose the trim code for each part at 27 C and 1.8 V, as the code whose mean output current lies nearest 10 uA. The output current at code c is about (24 + c) / 32 of the code 8 current, so each step is 2.6 to 4.2% and the range covers 0.75 to 1.22 of the code 8 current at every process corner. Code 8 is the nominal code at the typical corner.

.. image:: plot_trim.png

The trim table gives the mean output current at 27 C and 1.8 V for each process corner (make datasheet, the model bench's whole-circuit runs). The ss corner uses the high resistor and the ff corner the low one.

=====  ======  ======  ======
Code   ss uA   tt uA   ff uA
=====  ======  ======  ======
0      6.33    7.51    9.35
1      6.59    7.82    9.74
2      6.85    8.13    10.13
3      7.12    8.44    10.52
4      7.38    8.76    10.91
5      7.64    9.07    11.30
6      7.91    9.38    11.69
7      8.17    9.69    12.08
8      8.43    10.01   12.46
9      8.70    10.32   12.86
10     8.96    10.63   13.25
11     9.22    10.95   13.64
12     9.49    11.26   14.03
13     9.75    11.57   14.42
14     10.02   11.88   14.81
15     10.28   12.20   15.20
=====  ======  ======  ======

The chosen codes are 14 at ss, 8 at tt and 2 at ff.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the typical, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C) corners, and the typical column is the typical corner (tt, 1.8 V, 27 C). Every row of the signoff run is met. "Core extracted" means the core's extracted layout with the other blocks as schematic netlists.

=====================================================  ======  ======  ======  =======  ==============  ===============
Parameter                                              Min     Typ     Max     Unit     Run             Netlist
=====================================================  ======  ======  ======  =======  ==============  ===============
Output current, code 8, 27 C, 1.8 V                            10.007          uA       signoff run     core extracted
Output current, code 8, at each corner                 7.02    10.007  15.05   uA       signoff run     core extracted
Trimmed output current, 27 C, 1.62 and 1.98 V          9.997           10.137  uA       signoff run     core extracted
Trimmed current with mismatch, 27 C, 1.8 V, 30 seeds   9.73            10.28   uA       signoff run     core extracted
Compliance error, 0.4 to 1.5 V against 1.0 V           0.048   0.048   0.115   %        make datasheet  core extracted
Output resistance at 0.6 V                             95.9    132.7   134.9   MOhm     signoff run     core extracted
Output mismatch sigma, codes 0 and 15, 40 seeds        0.45            0.51    %        signoff run     core extracted
Supply change, 1.62 to 1.98 V                          0.14    0.19    0.25    %        signoff run     core extracted
Start-up time to 90%, 10 us ramp                       9.47            12.13   us       signoff run     core extracted
Quiescent current, code 15, outputs excluded                   43.5            uA       signoff run     core extracted
Trim step, code to code, 27 C                          2.63            4.19    %        signoff run     core extracted
Code 0 over code 8                                     0.750   0.750   0.750            signoff run     core extracted
Code 15 over code 8                                    1.219   1.219   1.220            signoff run     core extracted
Peaking of the replica loop                            0       0       0       dB       signoff run     core extracted
Reference loop gain T0                                 0.541   0.558   0.585            signoff run     core extracted
Output bottom gm, code 8, 27 C                         141.4   160.7   188.2   uS       signoff run     core extracted
=====================================================  ======  ======  ======  =======  ==============  ===============

The compliance row of the specification is judged at slow_cold alone (0.053%), and the make datasheet runs add the typical (0.048%) and fast_hot (0.115%) corners. The loop gain's maximum of 0.585 is at ff, 125 C and 1.62 V. The start-up maximum is for a reference held at zero current until the ramp ends, and a plain ramp starts within 10.6 us.

.. image:: plot_compliance.png

.. image:: plot_startup.png

Lowest supply
-------------

The outputs keep their current some way below the 1.62 V end of the supply range. The table gives, at the process and temperature of each corner, the lowest supply at which every output stays within 1% of its current at 1.8 V, with the code chosen at 27 C and 1.8 V. The low-supply bench proves the working state at 1.8 V, then lowers the supply at 0.5 mV/us in a transient and reads every point, so the figures hold for a falling supply that starts in the working state. The eight outputs give the same figure, because these runs carry no mismatch.

=========  ===================================  ====  =============  ==============
Corner     Process and temperature              Code  Lowest supply  Run
=========  ===================================  ====  =============  ==============
typical    tt, 27 C                             8     1.165 V        make datasheet
slow_cold  ss, -40 C, resistor high             14    1.174 V        make datasheet
fast_hot   ff, 125 C, resistor low              2     1.253 V        make datasheet
=========  ===================================  ====  =============  ==============

A ramp five times slower (0.1 mV/us), run once at typical and fast_hot, moved the figures by 0.5 mV or less.

Trimmed current error budget
----------------------------

The specification holds the trimmed current within 5% of 10 uA at 27 C from 1.62 to 1.98 V. The budget below adds the worst case of each term. It assumes that you choose the code for each part, so the part's own untrimmed mismatch is trimmed out and only the spread of the eight outputs about their mean remains.

===========================  =========  ====================================================================
Term                         Error %    Source
===========================  =========  ====================================================================
Quantisation                 2.09       half the largest step, 4.19% (signoff run); 1.37% at the ff code
Mismatch                     1.52       three sigma of one output about the mean of eight, 0.51% (signoff run)
Supply, 1.62 to 1.98 V       0.25       supply change at slow_cold (signoff run)
Output voltage               0.12       compliance error at fast_hot, 0.4 to 1.5 V (make datasheet)
Temperature after trim       0          the row is at 27 C, where the code is chosen
Sum                          3.98       against 5
===========================  =========  ====================================================================

The mismatch term from the model is 1.38% (three times 0.460%), and the model's share of each block is in the mismatch section below. If one code serves every part of a process corner, the untrimmed mismatch of one output (1.18% sigma from the model, 0.99% from 30 seeds) replaces the mismatch term, and three sigma of it (3.6%) takes the sum past 5%. Choose the code for each part.

Over the full temperature range the trimmed current moves by 38 to 39% (next section), because the constant-gm law holds transconductance, not current.

Untrimmed spread and temperature drift
--------------------------------------

These figures describe the design and gate no release.

The untrimmed current at code 8 spreads from 8.43 uA (ss) to 12.46 uA (ff) at 27 C and 1.8 V, which is -15.8% to +24.5% of the typical 10.01 uA (make datasheet). At each corner's own supply and temperature it spreads from 7.02 to 15.05 uA (signoff run).

From -40 to 125 C the output current rises with temperature, as mobility falls faster than R rises. At code 8 it moves by 39.1% at tt, 38.9% at ss and 38.1% at ff of its 27 C value, at each corner's supply (signoff run, the model bench's whole-circuit runs). With the code chosen at 27 C the figures are 39.1%, 38.9% and 38.1%, since trim scales the current and leaves its shape.

.. image:: plot_temperature.png

The transconductance of an output bottom follows R. From -40 to 125 C it moves by at most 5.69% of its 27 C value in the model at every corner (gm_tracking, stretch row, limit 15%), and by 5.59% (ss), 5.79% (tt) and 6.85% (ff) in the whole circuit, from a 1 mV step of vbias (signoff run).

Output noise
------------

The model bench runs ``.noise`` on the whole circuit at code 8, from 10 Hz to 10 MHz, and reads the current noise of out0 into its standard load. The model carries it as a white term and a 1/f term, fitted from 1 kHz to 1 MHz.

===========================  ======  ======  ======  =========
Figure                       ss      tt      ff      Unit
===========================  ======  ======  ======  =========
White density                3.94    4.90    6.32    pA/rtHz
1/f corner                   30.0    27.2    24.6    kHz
Integrated, 1 kHz to 1 MHz   4.32    5.34    6.83    nA rms
Same, from the spectrum      4.31    5.32    6.81    nA rms
===========================  ======  ======  ======  =========

All figures are from the signoff run. At typical the integrated noise is 0.053% of the output current. The fit lies within 2.0 dB of the spectrum in the band. Below 1 kHz the spectrum rises as about f to the -0.8, so the 1/f term overstates it there (255 against 154 pA/rtHz at 10 Hz). The reference resistor's thermal noise reaches out0 at 2.17 pA/rtHz at typical.

.. image:: plot_noise.png

Model
-----

``model/gaibias_model.py`` gives each output current as the reference current times the trim ratio times the core's copy gain, at the output voltage that the standard load sets. The model bench (``benches/model.py``) takes each factor from a block simulation at the same corner.

==================  ===========================================================  ==============================
Factor              Block simulation                                             Form in the model
==================  ===========================================================  ==============================
Reference current   start-up and reference, -40 to 125 C                         interpolated over temperature
Trim ratio          reference, trim mirror and core, all 16 codes                (24 + c) / 32, a gain and a leakage share for each low bit
Copy gain           core fed by ideal currents, outputs swept 0.3 to 1.6 V       a straight line in output voltage
Load voltage        standard load, 4 to 20 uA                                    interpolated over current
Output gm           core, 1% step of the replica current                         scaled by the constant-gm law, 1/R
==================  ===========================================================  ==============================

Against the whole circuit at codes 0, 8 and 15, the model's largest error is 0.0055% at typical, 0.0031% at slow_cold and 0.016% at fast_hot (model_agreement, limit 3%, signoff run). At fast_hot each low trim bit lowers the reference current through the leakage of its off transmission gate, and the model carries that as 0.69% a low bit.

Mismatch
~~~~~~~~

The model adds the blocks' threshold mismatch from the kit's coefficients (3.36 mV um for nfet_01v8, 10.89 mV um for pfet_01v8_lvt, 2.06% um for res_high_po) through each device's gm/Id from the block runs. At typical its terms for one output at code 8 are as follows (signoff run).

======================================  =======  ====================================================
Term                                    Sigma %  Path
======================================  =======  ====================================================
M1 against M2                           0.52     an offset across R, through R (1 + gmb2/gm2) + 1/gm2 - 1/gm1
Resistor                                0.22     R's own mismatch, through the same loop
PMOS mirrors (M3, M4, trim units)       0.77     M4 sets both the loop's ratio and the trim copy
Replica bottom                          0.49     shared by the eight outputs
Output bottom                           0.49     each output's own
One output, in sum                      1.18
======================================  =======  ====================================================

``doc/mismatch.rst`` holds these against the fixed-seed runs. The model gives 0.460% for one output against the mean of eight, and the match row gives 0.445% (code 15) and 0.508% (code 0) over 40 seeds. For one untrimmed output the model gives 1.18% and 30 seeds give 0.99%. The model sits above the runs mostly in the PMOS term, so it is the safer figure.

Layout
------

The core measures 105.6 um by 29.1 um (3076 um2). Its common-centroid output array, dummies and replica are described in ``doc/core_layout.rst``, and ``scripts/layout_png.py`` renders the image from the drawn GDS.

.. image:: core_layout.png

Plots
-----

``scripts/datasheet_plots.py`` draws every plot above, except the layout, from the runs of ``make datasheet``.
