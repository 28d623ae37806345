# shaper

shaper is a pulse-shaping transmit macro in SKY130 for an automotive short-range radar baseband. It takes a 125 Mb/s PRBS and sends it out as a five-level staircase at 500 MS/s whose levels follow a sampled raised-cosine edge (0, 1/6, 1/2, 5/6 and 1 of the span), so the first spectral side lobe drops well below that of plain NRZ. The staircase drives a 100 ohm differential load with a trimmed swing of 1.2 V pp.

The levels come from a voltage-mode DAC with non-binary weights. Each side has six unit slices (a CMOS inverter and a 300 ohm p+ poly resistor) in 6R, 3R and 2R legs, so each side presents 50 ohm. The slices run from a local rail of about 1.2 V, made by a PMOS-pass regulator with a production swing trim. The output array is drawn by a klayout.db script and simulated from its extracted netlist. A small synchronous logic block samples the data into a four-bit shift register, encodes it by the shaping table of the raised-cosine reference (section IV, Table II) and retimes every unit on the same clock edge.

```
            vdd 1.62-1.98 V                          vreg ~1.2 V (MIM over MOS decap)
              |                                         |
 vref 0.6 V --+--> [ldo] <-- trim[4:0], en  <-- [bias] <-- en
              |      | vreg, vpd                        |
 clk 500 MHz -+-> clkbuf -> [shaper_logic] --14 unit bits--> [predriver] x14 --> [dac_array] --> outp, outn
 data 125 Mb/s, rst_n       (sky130_fd_sc_hd, on vdd)        (on vpd)           (on vreg)     100 ohm differential
```

## Results

All figures below come from the CI run of commit d27863b (`.ci/run` on a clean clone with an empty HOME, which calls `signoff run` on `signoff/crossings.toml`, `signoff/dac_array.toml` and `signoff/shaper.toml`). All three configurations ended in SIGNOFF PASS, and `signoff/pending` is empty. A second CI run on commit 762ebec, after changes to the datasheet's generator and the make spectrum-full script only, gave every value of `spec/values.csv` again unchanged and also ended in SIGNOFF PASS for every configuration. The bias, regulator and pre-drivers are simulated from their schematics. The output array is drawn (`layout/dac_array.py`), extracted with capacitance only, and its parallel fingers merged (`layout/merge_fingers.py`), and every bench that holds the array simulates that extracted netlist. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Rows with mismatch ran 30 fixed seeds at each corner.

The whole-circuit benches (prbs9, prbs5) and the model's block runs simulate the logic netlist of the project's own synthesis (`scripts/synth_logic.ys`, written to `build/logic/shaper_logic.v` and converted to SPICE on the kit's transistor netlists of sky130_fd_sc_hd), behind one clkbuf_16. They do not simulate the netlist that the OpenROAD flow routes. That netlist is judged by the flow's own slack, and the simulated one is timed by the same flow bench in OpenSTA with the same SDC, corners and derate.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Level error, default trim | at most 2% of span | 0.127% | ss_cold, sample 5 | extracted array |
| Level error, after trim | at most 2% of span | 0.116% | ss_cold, sample 26 | extracted array |
| Full-scale swing after trim, -40/27/125 C and 1.62/1.8/1.98 V | 1.14 to 1.26 V | 1.171 to 1.223 V | low end at ss_cold, 125 C, 1.62 V | extracted array |
| Full-scale swing at the default code (reported) | none | 1.094 to 1.306 V | | extracted array |
| Output ripple from 50 mV pp at 10 MHz on vdd, full scale | at most 3 mV pp | 1.12 mV pp | ss_cold, sample 9 | extracted array |
| Regulator phase margin, 4 to 14 mA, codes 0, 16, 31 | at least 45 degrees | 56.5 degrees | ff_hot, 4 mA, code 0 | schematic (no array in the bench) |
| Rail settling to 1% after enable, 12 mA | at most 2 us | 1.61 us | ss_cold, code 31 | extracted array |
| Rail error after a slow supply ramp | at most 1% | 0.014% | ss_cold | extracted array |
| Power, PRBS-9, first 128 bits | at most 50 mW | 25.9 mW | tt | extracted array |
| Symbol errors, PRBS-9, first 128 bits | 0 | 0 | tt | extracted array |
| Symbol errors, two periods of PRBS-5 | 0 | 0 | every corner | extracted array |
| First side lobe against NRZ, PRBS-9 | at least 15 dB (stretch 20 dB) | 22.78 dB (24.16 dB at tt) | ss_cold | model, from block runs with the extracted array |
| Model against transistors, first side-lobe power over one PRBS-5 period | at most 1.5 dB | 0.20 dB | ss_cold | model against extracted array |
| Logic testbench failures (RTL, Icarus) | 0 | 0 | | logic simulation |
| Unknown outputs and wrong reset-code bits from reset to ten clocks after release | 0 | 0 | | logic simulation |
| Setup slack, routed logic, ss_n40C_1v60 and ff_n40C_1v95, 5% derate | at least 0 | 0.161 ns | ss_n40C_1v60 | routed logic (OpenROAD flow) |
| Hold slack, routed logic, same corners | at least 0 | 0.097 ns | ff_n40C_1v95 | routed logic |
| Routing DRC, antenna and unrouted nets | 0 | 0 | | routed logic |
| Logic testbench failures on the routed netlist (project's row) | 0 | 0 | | routed logic in Icarus with the kit's cell models |
| Retiming flops in the routed netlist (project's row) | exactly 14 | 14 | | routed logic |
| Setup and hold slack of the simulated netlist (project's rows) | at least 0 | 0.049 ns and 0.082 ns | ss_n40C_1v60 | static timing of the simulated logic, ideal clock |

The stability bench also reports the loop gain at every -180 degree crossing of both loop breaks. No crossing lies above unity gain, and the least gain margin is 10.1 dB (ss_cold, 14 mA, code 0, gate break). The tester procedure picked trim codes 16 to 17 at tt, 24 to 26 at ss_cold and ss_hot, and 7 to 8 at ff_hot.

The model (`shaper/model.py`, described in `doc/model.rst`) builds the staircase from this corner's held levels, the measured output of each kind of level move (edges, unit skew and the glitches at mid level), the rail's measured response to the drawn current and a clock jitter estimate from `.noise`. At each corner the spectrum and prbs5 benches make their own block runs for it. The model's PRBS-9 suppression is 24.16, 22.78, 23.25 and 24.79 dB at tt, ss_cold, ss_hot and ff_hot, against 25.02 dB for the ideal staircase. On PRBS-5 the transistors read 24.24, 22.99, 23.28 and 24.93 dB, within 0.02 to 0.20 dB of the model. The jitter estimate is 0.11 to 1.31 ps rms (an estimate, because ngspice has no periodic noise analysis).

The logic's flow is described in `doc/logic_flow.rst`. `benches/flow.py` runs the stock OpenROAD flow on `shaper_logic` at a 2.0 ns clock with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty and a 5% derate, on a die of 65 um square. The self-checking testbench (`benches/logic/shaper_logic_tb.sv`) runs a whole PRBS-9 period and then data at the clock rate, reaches all 16 register states and compares all 14 outputs every clock with a table of the shaping table's levels.

### Crossings

The same CI run holds the specification's rows at the crossings of its ranges that no locked corner has, in `signoff/crossings.toml`: ff at 125 C and 1.62 V with low passives (ff_hot_low_supply), ss at -40 C and 1.62 V with low passives (ss_cold_low_passives) and ff at 125 C and 1.98 V with high passives (ff_hot_high_passives). The runs that led to it are in `doc/crossings.rst`.

| Row at the crossings | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Regulator phase margin | at least 45 degrees | 56.3 degrees | ff_hot_low_supply, 4 mA, code 0 | schematic |
| Rail settling after enable | at most 2 us | 1.02 us | ff_hot_high_passives, code 31 | extracted array |
| Rail error after a slow ramp | at most 1% | 0.018% | ff_hot_high_passives | extracted array |
| Output ripple | at most 3 mV pp | 1.26 mV pp | ss_cold_low_passives | extracted array |
| Level error, default trim and after trim | at most 2% of span | 0.481% | ss_cold_low_passives, after trim | extracted array |
| Full-scale swing after trim | 1.14 to 1.26 V | 1.163 to 1.200 V | low end at ff_hot_high_passives | extracted array |

### The drawn array

`signoff/dac_array.toml` holds the array alone at tt, ss_cold and ff_hot. In the same CI run it has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of the merged netlist against `cells/dac_array.spice`, and a level error of at most 0.043% of span at held codes (ss_cold, extracted), against the project's limit of 1%. The row is 326.6 um by 58.4 um (19,073 um2, the bounding box of its top cell), with the units interleaved as in `doc/dac_array_floorplan.rst`. The strap resistances that `make layout` prints differ by at most 0.106 Ohm to vreg, 0.128 Ohm to vss and 0.164 Ohm to the outputs.

![layout of the output array](doc/plots/dac_array_layout.png)

### Planted faults

Four faults are planted by CI in copies of the project, each a patch under `tests/faults/`, and all four were caught in the CI run above:

| Fault | Caught by |
|---|---|
| The regulator's compensation capacitor returned to the first stage's output instead of the mirror diode | phase-margin row |
| Two pre-driver inputs of different legs swapped in `shaper_analog` (units p2 and n3), which spaces the five levels evenly | side-lobe row of the model (12.3 dB at tt in a copy tried by hand at commit 53f0412) |
| One N unit of the drawn array landed on the outp bus | LVS of `signoff/dac_array.toml` |
| The complement of one encoder product term registered from the wrong register bit | logic testbench |

### Plots

The plots come from the same CI run, through `make datasheet`: the staircase of the whole circuit at tt, and the spectrum over one steady-state period of PRBS-5 at tt of the transistors and of the model against NRZ of the same swing. The datasheet (`doc/datasheet.rst`) holds these and the others.

![staircase](doc/plots/datasheet_staircase.png)

![spectrum](doc/plots/datasheet_spectrum.png)

`.ci/run` took 30 min 17 s (1817 s) on 8 cores with an empty HOME in the run of commit 762ebec, set-up, logic synthesis, the flow and the array's drawing and extraction included, just over the aim of 30 minutes. The sign-off of `signoff/shaper.toml` took 1480 s for its rows and 264 s for its three faults. The run of commit d27863b took 32 min 14 s (1934 s), with a `make prbs9-full` run on one of the eight cores beside it.

## Known weak points

Every row above that is measured is met. These budgets of the plan are not, or only just:

- The units switch up to 509 ps apart (ss_cold_low_passives) and 164 ps at tt, against the plan's 30 ps (`make blocks` and `make crossings`, run before the logic's terms were registered in both polarities; the retiming flops and pre-drivers are the same cells now). Most of it comes from the two kinds of retiming flop (dfrtp_1 on the P side, dfstp_1 on the N side and balance units), whose outputs are 136 to 415 ps apart. With one kind of flop in a copy of the dac_block bench the skew falls to 27 to 54 ps at the locked corners. In the CI run the skew costs 0.8 dB of side-lobe suppression at tt and 2.2 dB at ss_cold against the ideal staircase's 25.02 dB (model), and the transistors read 22.99 dB at ss_cold on PRBS-5. The rows hold with 7.8 dB to spare (2.8 dB for the stretch). The fix in the logic is not done (`doc/failures/retiming_flop_kinds.rst`), because it changes the reset structure that the reset test holds.
- The prbs5 bench takes about 10 minutes a corner, at the plan's limit of 10 minutes for one run, of which about 2 minutes are the model's block runs.
- The whole-circuit benches simulate the logic of the project's own synthesis, not the routed netlist. Its slack in OpenSTA with an ideal clock is 0.049 ns (setup, the data input through an and2) at ss_n40C_1v60, against 0.161 ns for the routed netlist and the plan's 0.3 ns.
- The pre-driver with lvt pull-ups draws 7.7 to 12.3 pC a full-scale transition against 7.2 to 10.4 pC for the first cut, and its unit delay is 0.63 to 1.13 ns.
- At ss_cold_low_passives the units' pull-ups are weak (49 Ohm against 22 Ohm down on a 1.136 V rail), so the level error after trim is 0.48% of span there against at most 0.13% at the locked corners.
- Settling after enable is 1.61 us at ss_cold, code 31, against the plan's 1.5 us. A larger start-up current brought it to 1.52 us but let the rail fall by 3.2 mV at ff_hot_high_passives.
- A review of the regulator alone with ideal bias sinks found that the start-up aid can fire twice at ss_cold and let the rail fall by up to 78 mV during enable. With the real bias block the enable bench shows a fall of at most 2.75 mV at every corner and crossing. A latch that lets the aid fire once per enable is not built.
- The pass device has 146 mV of margin out of triode at ss_hot with vdd at the 1.595 V ripple trough and the highest trimmed rail, against the plan's 150 mV.
- Each output of the drawn array carries 567 fF of extracted capacitance (the two met5 buses over the rails), a 14 ps time constant behind 25 Ohm.
- The rail's rejection of supply ripple at 10 MHz is 25.3 dB at worst in the stability bench, against the plan's 28 dB. The ripple row still holds with 1.12 mV pp at the output.

## Running it

The two commands below do all the set-up on a fresh machine (pip packages, and `patch` from Debian where it is missing), build the logic netlist from its RTL, draw and extract the output array, and run.

| Command | What it does |
|---|---|
| `make main` | Builds everything and runs the whole circuit at tt on the first 128 bits of PRBS-9. It prints the run's figures and writes `build/staircase.png` and `build/spectrum.png`. |
| `make test` | Builds everything, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly this. |

The project needs `signoff`, the sign-off command of this design environment, on the PATH, together with ngspice 45, Yosys, Magic, Netgen, Icarus Verilog, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything that failed is listed in `signoff/pending`. The CI run above ended in SIGNOFF PASS for every configuration, with an empty pending list.

Other targets: `make layout` draws the array into `build/layout/dac_array.gds`, prints its strap resistances and writes the merged extracted netlist; `make flow` runs the logic's OpenROAD flow by itself; `make blocks` runs the block benches (dac_block and logic_tt) at the four corners; `make crossings` runs them and the regulator's benches at the crossings.

`make prbs9-full` runs a whole PRBS-9 period of the whole circuit at tt, with 64 bits more so that one whole period lies in the periodic steady state (575 bits), which takes too long for CI. `make spectrum-full` then runs the spectrum bench at the four corners and compares the model at tt with one steady-state period of that run. Their runs at commits 6f8949f and ee1d2e8, which hold the same circuits, logic and benches as the CI run, gave these figures. The whole circuit ran 62 minutes in one thread (partly beside the CI run) and decoded all 575 bits without error at code 16, with 25.8 mW (extracted array). Over one steady-state period from bit 32 its first side lobe lies 24.20 dB below NRZ of its own swing (1.201 V pp), and the model at tt gives 24.16 dB, 0.04 dB apart. The model's figures at the four corners were those of the CI run to the printed digit (24.16, 22.78, 23.25 and 24.79 dB). No failure was seen in either target.

`make datasheet` writes `doc/datasheet.rst` and its plots from the sign-off values in `build/`, after a whole `make test`. `RUN` names the run in the document and on every plot, for example `make datasheet RUN="CI run of commit d27863b"`. It fails when an input of a plot is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (bias, ldo, predriver, dac_array) and the level files shaper_analog and shaper |
| `layout/` | The klayout.db script of the output array, its strap resistances and the merge of the extracted fingers |
| `flow/` | The OpenROAD-flow-scripts design config, SDC and hooks of the logic, and the timing script of the simulated netlist |
| `rtl/` | shaper_logic in SystemVerilog |
| `benches/` | ngspice decks, the command benches in Python, and the logic's SystemVerilog testbenches under `benches/logic/` |
| `shaper/` | Python measurement code (tester trim search, ngspice session, symbol decoding, level error, ripple, loop gain, settling) and the spectrum model with its block runs |
| `scripts/` | Logic synthesis and SPICE conversion, stimulus generator, plots, the datasheet's generator and the comparison of make spectrum-full |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, the model, the logic flow, the array's floorplan, the crossings, notes on design failures and the generated datasheet |
| `tests/` | pytest tests, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
