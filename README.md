# gaibias

gaibias is a constant-gm bias-current generator for a SKY130 microcontroller. It delivers eight cascoded 10 uA NMOS sink outputs to the ADC, comparators and oscillators from a supply of 1.62 to 1.98 V and over -40 to 125 C, and eight cascoded 10 uA PMOS source outputs at the same trim code. A self-biased beta multiplier sets a current whose transconductance follows an on-chip res_high_po resistor, so each peripheral's gm tracks a resistor rather than a threshold. A 4-bit trim mirror scales that current, and a wide-swing cascode generator biases the eight outputs so that each holds its current down to about twice its overdrive. The output gates take their bias through a res_high_po filter of about 200 kOhm, and vbias and vcas carry 11.5 pF and 4 pF of decoupling, so that supply ripple stays out of the outputs. Every block is drawn in Magic from the kit's generators, and every row is judged on the extracted cells. A ninth cascoded sink of the core, the feed, carries half an output's current into a PMOS replica, and a second sink feeds the PMOS gate branch; together they bias a wide-swing PMOS cascode generator and its eight sources. A start-up injects current until the reference carries about 0.4 of its working current, from any low state, and the pin en powers the whole generator down, sources included.

```
 vdd ─┬──────────────┬──────────────────────────────┐
 en ──┤  start-up    │  reference (K = 4)           │
      │  compares    ├─ vbn                         │
      │  two copies, ├─ vbp, vbpc ──► trim mirror ◄─┤ trim0..trim3
      │  pulls vbp   │               │ irep   │ igate
      │  and vbpc    │               ▼        ▼
      └──────────────┘
                          wide-swing cascode generator
                          replica bottom + cascode, gate device on a triode copy
                                     │ vbias  │ vcas
                                     ▼        │
                          supply filter,      │
                          9 x res_high_po     │
                                     │ vbias_filtered
                                     ▼        ▼
                          output array, 8 x (bottom + cascode) ──► out0..out7
                          feed (half an output) and gate-branch sink
                                     │ feed   │ feed_gate
                                     ▼        ▼
 vdd, en ──────────────►  PMOS source array: replica bottom + cascode,
                          gate device on a triode copy,
                          8 x (bottom + cascode) ─────────────────► src0..src7
 vss ───────────────────────────────────────────────────────────
```

## Results

Every figure below comes from `signoff run signoff/gaibias.toml`, run by `make test` on 2026-12-26 on revision `180ad06`. Every block is drawn (Layout, below), and every row simulates the five cells' extracted netlists with their wiring capacitance. The top netlist carries only the wiring between the cells, estimated from the floorplan. signoff's table calls every row "met" (no longer "met on the schematic"), and its values file names the netlist "configured". The run's verdict is SIGNOFF PASS, and `signoff/pending` is empty. Limits are the specification's.

| row | limit | result | where | run | netlist |
|---|---|---|---|---|---|
| output current at code 8, typical | 9.5 to 10.5 uA | 10.008 uA | typical | signoff run | extracted |
| output current at code 8, every corner | 5 to 20 uA | 7.02 to 15.39 uA | slow_cold, fast_hot | signoff run | extracted |
| trimmed current at 27 C, 1.62 and 1.98 V | 9.5 to 10.5 uA | 9.998 to 10.138 uA | fast_hot process at 1.98 V | signoff run | extracted |
| compliance error, 0.4 to 1.5 V | 1% | 0.053% | slow_cold | signoff run | extracted |
| output resistance at 0.6 V | above 20 MOhm | 93.2 MOhm worst | fast_hot | signoff run | extracted |
| output mismatch sigma, 40 seeds | 1.5% | 0.54% at code 15, 0.62% at code 0 | typical | signoff run | extracted |
| supply change, 1.62 to 1.98 V | 2% | 0.25% worst | slow_cold | signoff run | extracted |
| start-up, 10 us ramp: plain ramp, held zero state, starved-cascode state | 20 us | 16.71 us worst | slow_cold | signoff run | extracted |
| loop stability, peaking at vbias and vcas | 1 dB | 0 dB | every corner | signoff run | extracted |
| reference loop gain | 0.8 | 0.541 to 0.580 | fast_hot | signoff run | extracted |
| quiescent current, code 15, sources' own currents excluded | 60 uA | 53.06 uA | typical | signoff run | extracted |
| trim step, code to code, 27 C | 1 to 5% | 2.63 to 4.17% | all process corners | signoff run | extracted |
| model agreement, codes 0, 8 and 15, sinks and sources | 3% | 0.042% worst (sources; sinks 0.018%) | fast_hot | signoff run | extracted |
| replica gm drift, -40 to 125 C (stretch, model) | 15% | 5.59% | every corner | signoff run | extracted |

The project's own rows for the start-up, power-down, supply rejection and trim steps come from the same run. They go beyond the specification, and their limits are the project's.

| row | limit | result | where |
|---|---|---|---|
| start-up at ff, 125 C and 1.62 V: plain ramp, held zero state, starved-cascode state (startup_low_supply) | 20 us | 16.07 us | fast_hot at 1.62 V |
| start-up with vbp or vbpc held at either rail (startup_vbp_time, startup_vbp_low_supply) | 20 us | 16.45 us; 15.94 us at ff, 125 C, 1.62 V | slow_cold |
| start-up with vbn or vbnc held at either rail (startup_vbn_time, startup_vbn_low_supply) | 20 us | 16.43 us; 14.58 us at ff, 125 C, 1.62 V | slow_cold |
| start-up with vbias, vcas or vbias_filtered held at either rail (startup_vbias_time, startup_vbias_low_supply) | 20 us | 16.86 us; 14.43 us at ff, 125 C, 1.62 V | slow_cold |
| settled current of every start case against the operating point (startup_settle, startup_vbp_settle, startup_vbn_settle, startup_vbias_settle) | 0.1% | 0.0083% (vbias_filtered held at vdd), 0.0003% or less in every other case | fast_hot |
| release point, share of the working current at which the injector's gate rises through half the supply (startup_release) | 0.333 to 0.5 | 0.386 to 0.423 | fast_hot, slow_cold |
| overshoot after the ramp, from its first 50% crossing, and after the held zero state (startup_overshoot) | 1% | 0.0002% | typical |
| injector's gate voltage in the working state (injector_gate) | 50 mV | 0.00025 mV | fast_hot |
| injector current in the working state, start-up cell alone (startup_injector, start-up configuration) | 10 nA | 0.011 nA | fast_hot |
| supply current with en low, sources included (powerdown_supply) | 1 uA | 56.6 nA | fast_hot |
| each output with en low (powerdown_outputs) | 10 nA | 0.38 nA | fast_hot |
| wake-up from en rising to 90% (wakeup_time, wakeup_low_supply) | 20 us | 7.42 us; 6.07 us at ff, 125 C, 1.62 V | slow_cold |
| peak output after en rises (wakeup_overshoot) | 101% | 100.0% | every corner |
| current after an en cycle (enable_cycle) | 0.1% | 0.0004% | typical |
| current after a code change with en low (powerdown_code_change) | 0.1% | 0.0001% | fast_hot |
| peak output with en falling and rising over 200 us each (slow_edge_peak) | 101% | 100.0% | every corner |
| current after the slow en edges (slow_edge_return) | 0.1% | 0.0004% | typical |
| leakage of replicas of the six clamps at their nodes' voltages with en high, share of the current (clamp_leakage) | 0.1% | 0.00071% | fast_hot |
| supply rejection at 10 Hz, loads on their own quiet supply (psr_dc) | 1 %/V | 0.81 %/V | slow_cold |
| supply rejection at 1 MHz, loads on their own quiet supply (psr_1mhz) | 3 %/V | 2.17 %/V | slow_cold |
| largest supply rejection from 10 Hz to 100 MHz, loads on their own quiet supply (psr_peak) | 5 %/V | 3.27 %/V | slow_cold |
| trim step, code to code, at each corner's own temperature and supply (trim_step_corners) | 1 to 5% | 2.63 to 4.17% | every corner |

The PMOS sources have their own project rows, from the same run. The sources run at the sinks' trim code, each into the standard source load, a diode-connected nfet_01v8 of 2 by 2 um to its own 0 V, which holds it at 0.84 to 0.90 V.

| row | limit | result | where |
|---|---|---|---|
| source current at code 8 (source_function_typical) | 9.5 to 10.5 uA | 10.006 uA | typical |
| quiescent current at code 15 with the source generator working, sources' own currents excluded (source_quiescent_current) | 54 uA | 53.06 uA | typical |
| trimmed source current at 27 C, 1.62 and 1.98 V, at the sinks' code (source_trimmed_current) | 9.5 to 10.5 uA | 9.993 to 10.139 uA | typical process at 1.62 V, fast_hot process at 1.98 V |
| source compliance, 0 V to vdd - 0.4 V against the 0.6 V value (source_compliance) | 1% | 0.089% | slow_cold |
| source output resistance at vdd - 0.6 V (source_output_resistance) | above 20 MOhm | 42.5 MOhm worst | fast_hot |
| mismatch sigma of src0 about the mean of the eight sources, 40 seeds, codes 0 and 15 (source_mismatch) | 1.5% | 0.39% at code 15, 0.44% at code 0 | typical |
| source supply change, 1.62 to 1.98 V (source_supply_change) | 2% | 0.33% | slow_cold |
| trimmed source current under mismatch, 30 seeds, 27 C, 1.8 V (source_trimmed_mismatch) | 9.5 to 10.5 uA | 9.535 to 10.400 uA | fast_hot process (sample 19) |
| source start-up t90, plain ramp, held zero state and starved-cascode state (source_startup_time) | 20 us | 17.38 us | slow_cold |
| source start-up t90 with vbp or vbpc, vbn or vbnc, or vbias, vcas or vbias_filtered held (source_startup_vbp_time, source_startup_vbn_time, source_startup_vbias_time) | 20 us | 17.11, 17.09 and 17.53 us | slow_cold |
| each source with en low (source_powerdown) | 10 nA | 0.13 nA | fast_hot |

Untrimmed, the sources carry 7.01 uA at slow_cold and 15.39 uA at fast_hot at code 8, beside the sinks' 7.02 and 15.39 uA, and they wake up within 8.12 us of en rising (slow_cold), all from the same run. The source array's rows judge the sources with their loads on a quiet supply, as the psr rows judge the sinks, but no row judges the sources' supply rejection: they move by 0.40 to 1.10 %/V at 10 Hz and by 0.87 to 3.44 %/V at 1 MHz over the three corners, and above a few megahertz their own drain junctions in the vdd n-well pass the ripple into the outputs (peaks of 59 to 148 %/V up to 100 MHz). The datasheet gives the figures.

The project's own rows hold the code direction, the binary weights and the reach of the trim range (code 0 gives 0.750 and code 15 gives 1.219 of the code 8 current at every process corner), and the trim under mismatch: every step of 40 samples at typical stays at or below 4.27%, and 30 samples trim to 9.72 to 10.27 uA over the slow_cold and fast_hot processes, at 27 C and 1.8 V. A further project row holds the reference loop gain at ff, 125 C and 1.62 V, the crossing where its first measurement failed (0.581). The untrimmed current at code 8 has a mismatch sigma of 1.01% of its mean over 30 samples on the extracted cells and 1.08% on the schematic (`signoff sim signoff/gaibias.toml op --corner typical --samples 30`, with and without `--schematic`, run by `make mismatch`), where the model gives 1.18%. The sources' untrimmed sigma is 1.24% extracted and 1.13% on the schematic over the same seeds, where the model gives 1.59% (`doc/mismatch.rst`). Extraction renumbers the devices, so the two netlists draw different values from the same seeds.

The model bench also reports the output noise of out0 into its load, from `.noise` of the whole circuit: 5.55 nA rms from 1 kHz to 1 MHz at typical (4.41 to 7.14 nA over the corners). The model fits it with a white term of 2.38 pA/rtHz, a 1/f term with its corner at 90 kHz and a filtered term of 11.5 pA/rtHz behind its own pole at 112 kHz, within 0.25 dB of the spectrum. No row limits the noise. The datasheet (`doc/datasheet.rst`) gives the characteristics, the supply rejection, the trim table, the error budget of the trimmed current, the untrimmed spread and the drift before trim.

At the 15 crossings of `doc/crossings.rst` every row is met (`make crossings` on revision `f75ead7`, whose circuits and benches are the present design's). The tightest are the sources' start-up, 17.97 us at ss, 125 C, 1.62 V against 20 us, psr_1mhz at 2.60 %/V and psr_peak at 4.20 %/V at fs, 125 C, 1.62 V with the resistor low, and the sources' output resistance at 37.9 MOhm at fs, 125 C, 1.62 V against 20 MOhm.

## Layout

Every block is drawn, each as its own cell by a Magic script in `layout/`, and each cell is signed off alone by its own configuration with one row on the cell, at the three corners, run by `make test`. Every cell is clean in Magic's and KLayout's DRC and matches its schematic in LVS.

| cell | holds | size | area | row on the cell alone | worst |
|---|---|---|---|---|---|
| `gaibias_trim` | M3, M4 and the trim units in one common-centroid array, cascodes, cascode-bias sources and diode, switches, clamps, 11.5 pF on vbias and 4 pF on vcas | 227.2 by 90.79 um | 20627.5 um2 | code 0 and code 15 ratios against code 8, error from 24/32 and 39/32, at most 1% | 0.064% (fast_hot) |
| `gaibias_source` | the eight PMOS cascode sources, their replica and gate branch, clamps | 84.0 by 59.99 um | 5039.2 um2 | copy error of each source, at most 1% | 0.165% (fast_hot) |
| `gaibias_reference` | M1 and M2 in one common-centroid array, R, the NMOS cascodes and cascode-bias branches, clamps | 118.15 by 39.29 um | 4642.1 um2 | branch current against the schematic's, at most 0.5% | 0% (every corner) |
| `gaibias_core` | cascode generator, supply filter, output array and the two feeds | 125.92 by 29.13 um | 3668.0 um2 | copy error of each output, at most 1% | 0.052% |
| `gaibias_startup` | share discriminator, zero-current detector, injectors | 63.90 by 30.35 um | 1939.2 um2 | injector current in the working state, at most 10 nA | 0.011 nA (fast_hot) |
| all five | | | 35916.0 um2 | | |

Sizes and areas are signoff's, from the cells' own sign-off runs of `make test`. Each cell's layout document in `doc/` describes its placement, routing and ports (`core_layout.rst`, `source_layout.rst`, `reference_layout.rst`, `trim_layout.rst`, `startup_layout.rst`).

The cells sit together as below. The top netlist carries only the wiring between them, estimated at 0.1 fF/um from this floorplan (5 to 20 fF a net, and 45 fF on en), with the PMOS gate lines (vbp, vbpc, vbiasp, vcasp) over a vdd strip and the other nets over vss. The floorplan's box is about 361 by 140 um.

```
 y (um)
 140 ┤                                   ┌───────────────┐
     │ ┌─────────────────────────────┐   │ source array  │
     │ │ trim block                  │   │ 84 x 60       │
     │ │ 227 x 91                    │   └──────▲────────┘
     │ │                             │          │ vbiasp, vcasp
     │ │                             │   ┌──────┴───────────┐
  45 ┤ └──┬───────────────────────┬──┘   │ core 126 x 29    │
     │    │ vbp, vbpc    channel  │ vbn, vbnc, vbias, vcas  │
  39 ┤ ┌──┴─────┐  ┌──────────────┴──┐   └──────────────────┘
     │ │start-up│  │ reference       │
     │ │ 64 x 30│  │ 118 x 39        │
   0 ┤ └────────┘  └─────────────────┘
       0       64  70             188   227 235           361  x (um)
```

![trim block layout](doc/trim_layout.png)

![reference layout](doc/reference_layout.png)

![core layout](doc/core_layout.png)

![source array layout](doc/source_layout.png)

![start-up layout](doc/startup_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and NMOS bodies |
| en | input, static CMOS level | high: working; low: power-down, every output off and 1 uA or less from vdd |
| trim0 to trim3 | input, static CMOS level | binary trim code, active high, trim3 the most significant bit, code 8 nominal |
| out0 to out7 | analog output | 10 uA sink each after trim at 27 C |
| src0 to src7 | analog output | 10 uA source each at the sinks' trim code, 0 V to vdd - 0.4 V |

The output current at code c is about (24 + c) / 32 of the code 8 current, so each code step is 2.6 to 4.2% and the range is 0.75 to 1.22 of nominal. Choose the code at 27 C and 1.8 V.

With en low, clamps pull vbp, vbpc, vbiasp and vcasp to vdd and vbn, vbnc, vbias and vcas to vss, and the start-up's injectors are held off, so every sink and every source is off. Raising en is a start-up from zero current through the supply filter, and every sink is back within 7.4 us and every source within 8.1 us. A code written while en is low takes effect at wake-up.

## Using the project

On a fresh machine you need ngspice, the sky130A PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | simulates the operating point at the typical corner and prints the eight output currents |
| `make layout` | draws the five cells (core, source array, reference, trim block and start-up) in Magic into `build/layout/` and renders their images into `doc/` |
| `make test` | regenerates the mirror netlists and checks they are unchanged, draws the five cells, then runs `signoff run` on each cell's own configuration (`signoff/gaibias_core.toml`, `gaibias_source.toml`, `gaibias_reference.toml`, `gaibias_trim.toml`, `gaibias_startup.toml`) and on `signoff/gaibias.toml`, with the known-answer tests of the bench measurements beside them on one core |
| `make margins` | prints the device margins of every block from the schematic at the three corners and writes `doc/margins.rst` (outside CI) |
| `make model` | runs the model bench at the three corners: block simulations, the Python model and the whole circuit |
| `make datasheet` | runs the model, start-up, compliance, low-supply and supply-rejection benches for the datasheet, the last also with the loads on the driven vdd, and draws its plots into `doc/` (needs matplotlib, outside CI) |
| `make mismatch` | compares the model's mismatch sigmas with 30 seeds of op (extracted and schematic) and 40 of match at typical and writes `doc/mismatch.rst` (outside CI) |
| `make crossings` | runs `signoff run benches/crossings.toml --only spec -j 7`, which judges every row at the 15 crossings of that file and at the three corners, and writes signoff's table into `doc/crossings.rst` (outside CI); the target fails when a row misses |

`.ci/run` installs what the checks use, runs `make test`, prints `signoff/pending` and ends with the count of passed and failed checks.

The check's logic, Liberty and timing items do not apply. gaibias has no synthesised logic, and its four trim inverters are transistors inside the trim mirror. The configuration is of kind `models`, and its `[[spec]]` rows judge the transistors.

## Repository

| path | contents |
|---|---|
| `netlist/` | one SPICE subcircuit for each drawn cell, and the top that wires them with the wiring between cells estimated from the floorplan |
| `scripts/mirror_netlists.py` | types out `netlist/gaibias_reference.spice` and `netlist/gaibias_trim.spice`, whose unit cells repeat, and the replicas of the reference resistor and of the clamps that two benches read (`benches/reference_resistor.spice`, `benches/clamp_replicas.spice`) |
| `model/gaibias_model.py` | the Python model: output current as reference current times trim ratio times copy gain, the replica gm from the constant-gm law, mismatch from the kit's coefficients, and the white, 1/f and filtered noise terms |
| `benches/model.py`, `benches/model/` | the model bench: its block and whole-circuit decks, run through signoff's header and netlist |
| `scripts/datasheet_plots.py`, `scripts/mismatch_check.py` | draw the datasheet's plots, and tabulate the model's mismatch against the fixed-seed runs |
| `scripts/crossings_list.py` | lists the crossings of `benches/crossings.toml` for `doc/crossings.rst` |
| `scripts/margins.py` | tabulates the margins bench's figures for `doc/margins.rst` |
| `layout/` | one Magic script for each cell (`gaibias_core.tcl`, `gaibias_source.tcl`, `gaibias_reference.tcl`, `gaibias_trim.tcl` and `gaibias_startup.tcl`, all from the kit's device generators), the drawing procedures that they share (`draw.tcl`), and `render.py`, which renders every cell's image into `doc/` |
| `benches/` | the ngspice decks behind the rows, among them `psr.sp` for the supply rejection and `powerdown_slow.sp` for the slow en edges, the shared standard load, standard source load and trim and enable drives (`fixture.spice`), the start cases that the four start-up benches share (`startup_cases.spice`), the trim-code search that six benches share (`trim_search.spice`), and the crossings' corners (`crossings.toml`) |
| `signoff/` | the whole circuit's configuration, one configuration for each cell, the locked limits and the list of open items |
| `tests/` | known-answer tests of the bench measurements and the model, the stand-in tops in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review table, the design notes, one layout document for each cell, and the generated crossings, margins and mismatch tables |

## Planted faults

Every circuit fault changes the layout script of its cell as well as its netlist, because every row simulates the extracted cells, and each fault's build redraws that cell.

| fault | slip | caught by |
|---|---|---|
| `no_injector` | start-up injectors' drains left open | startup_vbp_time |
| `old_release` | injectors driven by the zero-current detector, close to the first start-up, which lets go at about 2% of the working current | startup_vbn_low_supply |
| `reversed_trim` | trim switches driven by the inverted bits | trim_step |
| `resistor_segments` | reference resistor drawn as three segments in place of two, so the reference current falls to 5.7 uA at typical | function_typical |
| `core_strap` (core configuration) | vcas strap left out of the core's layout | LVS |
| `source_strap` (source array configuration) | vbiasp link between the source array's two bottom rows left out | LVS |

## Release

A release is signed off by six commands, run from the repository root:

- `signoff run signoff/gaibias.toml --release` runs every row of the specification and of the project at its corners, on the five extracted cells, and applies the four planted circuit faults, each of which must fail its row.
- `signoff run signoff/gaibias_core.toml --release` and `signoff run signoff/gaibias_source.toml --release` run DRC, LVS and extraction of the core and of the source array, their copy-error rows at the three corners, and their layout faults, which LVS must catch.
- `signoff run signoff/gaibias_reference.toml --release`, `signoff run signoff/gaibias_trim.toml --release` and `signoff run signoff/gaibias_startup.toml --release` do the same for the reference, the trim block and the start-up, each with its own row.

`--release` applies signoff's release bars, under which any open item in `signoff/pending` fails the run. The release runs were made on 2026-12-26 on revision `180ad06`, with `signoff/pending` empty (later revisions change documents only):

| command | verdict |
|---|---|
| `signoff run signoff/gaibias.toml --release` | SIGNOFF PASS gaibias: 3 passed (spec 59 of 59 items, faults 4 of 4) |
| `signoff run signoff/gaibias_core.toml --release` | SIGNOFF PASS gaibias_core: 6 passed |
| `signoff run signoff/gaibias_source.toml --release` | SIGNOFF PASS gaibias_source: 6 passed |
| `signoff run signoff/gaibias_reference.toml --release` | SIGNOFF PASS gaibias_reference: 5 passed (no fault listed) |
| `signoff run signoff/gaibias_trim.toml --release` | SIGNOFF PASS gaibias_trim: 5 passed (no fault listed) |
| `signoff run signoff/gaibias_startup.toml --release` | SIGNOFF PASS gaibias_startup: 5 passed (no fault listed) |

The cells' own configurations of the reference, the trim block and the start-up list no fault of their own; each of their circuits carries a fault of the whole circuit's configuration, which redraws that cell.

`make crossings` runs every row at the 15 crossings of `benches/crossings.toml` as well as the three corners (`doc/crossings.rst` holds its last table and names its revision).

## Open items

`signoff/pending` is empty: every row and part of the specification and of the project is built and met. The sources' trimmed current under mismatch (source_trimmed_mismatch) is met by the present draw of 30 samples, 9.535 to 10.400 uA, at its low end. The feed and the PMOS replica still give the eight sources an error of about 1.05% sigma that the sinks' trim code cannot remove, so a draw of 30 samples misses that row about one time in five. Three attempts to cut that error are recorded in `doc/design_notes.rst` ("Sources' trimmed current under mismatch").
