# shaper

shaper is a pulse-shaping transmit macro in SKY130 for an automotive short-range radar baseband. It takes a 125 Mb/s PRBS and sends it out as a five-level staircase at 500 MS/s whose levels follow a sampled raised-cosine edge (0, 1/6, 1/2, 5/6 and 1 of the span), so the first spectral side lobe drops well below that of plain NRZ. The staircase drives a 100 ohm differential load with a trimmed swing of 1.2 V pp.

The levels come from a voltage-mode DAC with non-binary weights. Each side has six unit slices (a CMOS inverter and a 300 ohm p+ poly resistor) in 6R, 3R and 2R legs, so each side presents 50 ohm. The slices run from a local rail of about 1.2 V, made by a PMOS-pass regulator with a production swing trim. Every leaf of the analog core (the bias, the regulator's amplifier, divider and pass device, the decap, the pre-driver and the output array) is drawn by its own klayout.db script and simulated from its extracted netlist. A small synchronous logic block samples the data into a four-bit shift register, encodes it by the shaping table of the raised-cosine reference (section IV, Table II) and retimes every unit on the same clock edge.

```
            vdd 1.62-1.98 V                          vreg ~1.2 V (MIM over MOS decap)
              |                                         |
 vref 0.6 V --+--> [ldo] <-- trim[4:0], en  <-- [bias] <-- en
              |      | vreg, vpd                        |
 clk 500 MHz -+-> clkbuf -> [shaper_logic] --14 unit bits--> [predriver] x14 --> [dac_array] --> outp, outn
 data 125 Mb/s, rst_n       (sky130_fd_sc_hd, on vdd)        (on vpd)           (on vreg)     100 ohm differential
```

## Results

All figures below come from the CI run of commit 3697223 (`.ci/run` on a clean clone with an empty HOME and TERM unset, which runs the tests and then `signoff run` on every configuration in `signoff/`). Every configuration ended in SIGNOFF PASS, and `signoff/pending` is empty. Later commits change documents, the datasheet and its plots, and one refactor of the ripple window's checks (`shaper/ripple.py`). The tests pass after it, and a ripple run at ss_cold_high_supply without mismatch gave the same figures to the printed digit before and after it. Every leaf of the analog core is drawn, extracted with capacitance only and its parallel fingers merged (`layout/merge_fingers.py`), and every bench of `signoff/shaper.toml` and `signoff/crossings.toml` simulates those extracted netlists. Capacitance-only extraction drops the straps between and inside the leaves, so the regulator's level file (`cells/ldo.spice`) and `cells/shaper_analog.spice` carry them as the kit's metal resistors: the pass gate's wiring as its layout script prints it, the pass device's own plate straps, and each feed between the leaves as the assembly will route it, with the divider's top sensed where vreg enters the array. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_hot (1.98 V, 125 C) and ss_cold_high_supply (ss, 1.98 V, -40 C, high passives). Rows with mismatch ran 30 fixed seeds at each corner.

The column "before" is the worst figure of the CI run of commit 197a44d, which had the same figures as the clean-clone run of commit fee97b3 at the four earlier corners. At ss_cold_high_supply that design missed the ripple row with 4.88 mV pp (a nominal run outside CI, with a third harmonic larger than its fundamental) and had 50.0 degrees of phase margin at 14 mA.

The whole-circuit benches (prbs9, prbs5) and the model's block runs simulate the logic netlist of the project's own synthesis (`scripts/synth_logic.ys`, written to `build/logic/shaper_logic.v` and converted to SPICE on the kit's transistor netlists of sky130_fd_sc_hd), behind one clkbuf_16. The routed netlist of the OpenROAD flow is judged by the flow's own slack, and the simulated one is timed by the same flow bench in OpenSTA with the same SDC, corners and derate.

| Row | Limit | Before | Worst figure | Where | Source |
|---|---|---|---|---|---|
| Level error, default trim | at most 2% of span | 0.103% | 0.112% | ss_cold, sample 20 | extracted core |
| Level error, after trim | at most 2% of span | 0.085% | 0.100% | ff_hot, sample 20 | extracted core |
| Full-scale swing after trim, -40/27/125 C and 1.62/1.8/1.98 V | 1.14 to 1.26 V | 1.171 to 1.223 V | 1.170 to 1.222 V | low end at ss_cold, 125 C, 1.62 V | extracted core |
| Full-scale swing at the default code (reported) | none | 1.094 to 1.306 V | 1.092 to 1.305 V | | extracted core |
| Output ripple from 50 mV pp at 10 MHz on vdd, full scale | at most 3 mV pp | 1.95 mV pp | 1.153 mV pp (0.596 at ss_cold_high_supply) | ss_cold, sample 21 | extracted core |
| Regulator phase margin, 4 to 14 mA, codes 0, 16, 31 | at least 45 degrees | 56.1 degrees | 59.26 degrees (64.51 at ss_cold_high_supply) | ff_hot, 4 mA, code 0 | extracted core |
| Regulator gain margin (printed, not a row) | plan: 10 dB | 9.66 dB | 11.64 dB | ss_cold_high_supply, 14 mA, code 0 | extracted core |
| Rail settling to 1% after enable, 12 mA | at most 2 us | 1.54 us | 1.637 us | ss_cold, code 31 | extracted core |
| Rail error after a slow supply ramp | at most 1% | 0.015% | 0.030% | ss_hot | extracted core |
| Power, PRBS-9, first 128 bits | at most 50 mW | 26.1 mW | 26.1 mW | tt | extracted core (see below) |
| Symbol errors, PRBS-9, first 128 bits | 0 | 0 | 0 | tt | extracted core (see below) |
| Symbol errors, two periods of PRBS-5 | 0 | 0 | 0 | every corner | extracted core |
| First side lobe against NRZ, PRBS-9 | at least 15 dB (stretch 20 dB) | 25.10 dB | 25.10 dB (25.11 dB at ss_cold_high_supply) | ss_hot | model, from block runs on the extracted core |
| Model against transistors, first side-lobe power over one PRBS-5 period | at most 1.5 dB | 0.18 dB | 0.19 dB | ss_hot | model against the extracted core |
| Logic testbench failures (RTL, Icarus) | 0 | 0 | 0 | | logic simulation |
| Unknown outputs and wrong reset-code bits from reset to ten clocks after release | 0 | 0 | 0 | | logic simulation |
| Setup slack, routed logic, ss_n40C_1v60 and ff_n40C_1v95, 5% derate | at least 0 | 0.018 ns | 0.018 ns | ss_n40C_1v60 | routed netlist, OpenROAD |
| Hold slack, routed logic, same corners | at least 0 | 0.172 ns | 0.172 ns | ff_n40C_1v95 | routed netlist, OpenROAD |
| Routing DRC, antenna and unrouted nets | 0 | 0 | 0 | | routed netlist, OpenROAD |
| Logic testbench failures on the routed netlist (project's row) | 0 | 0 | 0 | | routed netlist, Icarus |
| Retiming flops in the routed netlist (project's row) | exactly 14 | 14 | 14 (all dfbbp_1) | | routed netlist |
| Setup and hold slack of the simulated netlist (project's rows) | at least 0 | 0.049 and 0.036 ns | 0.049 and 0.036 ns | ss_n40C_1v60 | synthesised netlist, OpenSTA |

The sign-off prints the power and PRBS-9 symbol rows as "met on the schematic", although the run folder's netlist (`build/signoff/shaper/spec/prbs9/tt/cells.spice`) holds the extracted leaves, as the other benches' do; the logic, which has no layout, is the only part there on its netlist.

The worst figure at each corner of the rows that the drawn core's margins bear on, before (CI run of commit 197a44d; the fifth corner from the nominal runs named above) and after (this CI run):

| Corner | Ripple, 30 seeds | Phase margin | Gain margin | Settling, code 31 worst |
|---|---|---|---|---|
| tt | 0.79 mV pp | 68.92 degrees | 14.53 dB | 1.041 us |
| ss_cold | 1.153 mV pp (before 1.95) | 68.58 degrees | 12.44 dB (before 9.66) | 1.637 us (before 1.54) |
| ss_hot | 1.106 mV pp | 66.54 degrees | 15.41 dB | 1.289 us |
| ff_hot | 0.929 mV pp | 59.26 degrees (before 56.1) | 17.19 dB | 0.614 us |
| ss_cold_high_supply | 0.596 mV pp (before 4.88, nominal) | 64.51 degrees (before 50.0) | 11.64 dB | 1.288 us |

The ripple bench now prints the 10 MHz fundamental and the second and third harmonics of the output ripple beside its peak-to-peak. In this run the second harmonic is at most 0.04 mV pp and the third at most 0.001 mV pp at every corner, so no device switches with the ripple. The whole-circuit runs print the pre-drivers' rail droop on PRBS data (vpd_droop_mv, from its level before the data to its lowest during the data): 30.6 mV on PRBS-9 at tt, and 29.2 to 40.2 mV on PRBS-5 over the five corners (ss_hot highest).

The tester procedure picked trim codes 16 to 17 at tt, 24 to 26 at ss_cold, ss_hot and ss_cold_high_supply, and 7 to 8 at ff_hot.

### Supply rejection over the ranges

`make ripple-search` runs the ripple bench without mismatch at 21 points of the specification's ranges (`benches/ranges.toml`): every process at -40 C and 1.98 V with both passive corners, and a few points at -40 C and 1.62 V, 27 C and 125 C. With the circuits of commit 3697223 (extracted core, a run outside CI) the least rejection is at fs, 125 C, 1.62 V with high passives, 1.07 mV pp at the output, and every point is between 0.54 and 1.07 mV pp with a third harmonic of at most 0.001 mV pp. No point misses the specification's 3 mV pp, so no row was added to `signoff/crossings.toml`. Before the bias's start-up branch was mended, the same search gave 4.94 mV pp at ss, -40 C, 1.98 V with high passives and 3.95 mV pp at tt, -40 C, 1.98 V.

### Skew and the side lobe

All fourteen retiming flops are now the kit's dfbbp_1 with the unused set or reset pin tied high, so reset keeps its asynchronous code (P side clear, N side and balance set), and each drives its pre-driver through a buf_2. The dac_block bench prints two skews at the tester-trimmed rail, from the clock pin to the units' gates, with the drawn pre-driver (runs of `signoff sim benches/blocks.toml dac_block` at each corner, as `make blocks` and `make crossings` make them, on the tree of commit 1f331ef: extracted core except the divider, which does not enter the skew):

| Corner | Like edges | Same-side unlike edges |
|---|---|---|
| tt | 2.9 ps | 61.4 ps |
| ss_cold | 3.3 ps | 164.5 ps |
| ss_hot | 3.3 ps | 105.5 ps |
| ff_hot | 2.9 ps | 74.3 ps |
| ff_hot_low_supply | 3.0 ps | 106.1 ps |
| ss_cold_low_passives | 6.9 ps | 181.4 ps |
| ff_hot_high_passives | 2.5 ps | 54.9 ps |

Like edges meet the plan's 30 ps everywhere; same-side unlike edges miss it at every corner, because dfbbp_1's output rises later than it falls (`doc/failures/retiming_flop_kinds.rst`). In the model the remaining skew costs nothing measurable: its PRBS-9 suppression is 25.12, 25.12, 25.10 and 25.13 dB at tt, ss_cold, ss_hot and ff_hot, against 25.02 dB for the ideal staircase, a gain of 0.10, 0.11, 0.08 and 0.11 dB (the output stage's finite edges take a little more power out of the side lobe than the skew puts back). With two kinds of flop the model lost 0.86, 2.24, 1.77 and 0.23 dB at the same corners. On PRBS-5 the transistors read 25.26, 25.00, 25.27 and 25.17 dB, within 0.04 to 0.18 dB of the model. The model (`shaper/model.py`, `doc/model.rst`) builds the staircase from this corner's held levels, the measured output of each kind of level move (edges, unit skew and the glitches at mid level), the rail's measured response to the drawn current and a clock jitter estimate from `.noise` (an estimate, because ngspice has no periodic noise analysis).

The logic's flow is described in `doc/logic_flow.rst`. `benches/flow.py` runs the stock OpenROAD flow on `shaper_logic` at a 2.0 ns clock with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty and a 5% derate. The self-checking testbench (`benches/logic/shaper_logic_tb.sv`) runs a whole PRBS-9 period and then data at the clock rate, reaches all 16 register states and compares all 14 outputs every clock with a table of the shaping table's levels.

### Crossings

The same CI run holds the specification's rows at the crossings of its ranges that no locked corner has, in `signoff/crossings.toml`: ff at 125 C and 1.62 V with low passives (ff_hot_low_supply), ss at -40 C and 1.62 V with low passives (ss_cold_low_passives) and ff at 125 C and 1.98 V with high passives (ff_hot_high_passives). The runs that led to it are in `doc/crossings.rst`.

| Row at the crossings | Limit | Before | Worst figure | Where | Source |
|---|---|---|---|---|---|
| Regulator phase margin | at least 45 degrees | 54.7 degrees | 57.21 degrees | ff_hot_low_supply, 4 mA, code 0 | extracted core |
| Regulator gain margin (printed, not a row) | plan: 10 dB | | 14.28 dB | ff_hot_high_passives, 14 mA, code 0 | extracted core |
| Rail settling after enable | at most 2 us | 0.95 us | 1.139 us | ff_hot_high_passives, code 31 | extracted core |
| Rail error after a slow ramp | at most 1% | 0.019% | 0.040% | ff_hot_low_supply | extracted core |
| Output ripple | at most 3 mV pp | 1.71 mV pp | 1.29 mV pp | ss_cold_low_passives | extracted core |
| Level error, default trim and after trim | at most 2% of span | 0.481% | 0.487% | ss_cold_low_passives, after trim | extracted core |
| Full-scale swing after trim | 1.14 to 1.26 V | 1.163 to 1.200 V | 1.161 to 1.199 V | low end at ff_hot_high_passives | extracted core |

### The drawn core

Each leaf has its own configuration of kind analog, with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against its schematic, capacitance-only extraction and rows on the block alone with the project's own limits. In the same CI run every one of them ended in SIGNOFF PASS. Areas are the bounding boxes of the top cells as the sign-off reports them. The floorplans are in `doc/*_floorplan.rst`, and the review of each is in `doc/design_review.rst`.

| Leaf | Area | Row on the block alone (extracted), worst figure | Limit |
|---|---|---|---|
| Output array | 19,073 um2 | level error at held codes 0.043% (ss_cold) | at most 1% |
| Pre-driver (drawn once, placed 14 times) | 397 um2, 5,554 um2 for 14 | rise less fall delay into a unit's gate -14.9 ps, slower delay 798 ps (ss_hot) | within 20 ps, at most 1000 ps |
| Bias | 4,759 um2 | sink currents 5.80 to 18.64 uA over 30 seeds at 14 corners (low end ff, -40 C, 1.62 V, high passives); start-up margin under ripple 500 mV (ff_hot) | 5.4 to 19.9 uA; at least 300 mV |
| Error amplifier | 40,640 um2 | input offset, mean and 3 sigma of 30 seeds, -4.27 to 3.98 mV (tt) | within 6 mV |
| Feedback divider | 16,859 um2 | ratio error at codes 0, 16 and 31, mean plus 3 sigma, 0.213% (ff_hot) | at most 0.4% |
| Pass device | 30,350 um2 | vds above vdsat at its own terminals at 14 mA, 1.30 V rail, 1.595 V supply behind the package and its straps, 147.2 mV (ss_hot) | at least 146 mV |
| Decap | 172,002 um2 | 971.8 pF on vreg and 194.1 pF on vpd at 10 MHz (ff_hot) | at least 927 pF and 190 pF |
| Sum | 289,237 um2 (0.289 mm2) | | plan: 0.25 mm2 |

The layout scripts print the strap resistances of their high-current paths from their own geometry, because capacitance-only extraction leaves them out. The pass device's gate wiring is 0.553 Ohm effective, 0.050 ns of Elmore delay to the far fingers into 66 pF (0.921 Ohm and 0.082 ns at 125 C with high resistors, against the plan's 0.2 ns). Its plates give 0.0435 Ohm on vdd and 0.0325 Ohm on vreg on average over the fingers (0.066 and 0.047 Ohm to the far finger). The amplifier prints 0.74 Ohm on its gate_drv and 0.84 Ohm on its vss, and the decap 5.48 Ohm for the vpd feed with its contacts. Behind the three equal feed branches that the assembly will draw (60 um of 16 um met5 for vreg and of met4 for vss, each), the array's units differ by at most 0.038 Ohm to vreg and 0.045 Ohm to vss, against the plan's 0.3 Ohm, and by 0.164 Ohm to the outputs. The regulator's level file carries the gate wiring, the pass device's plates and the feeds as the kit's met4 and met5 resistors; the vreg feed to the array is 0.036 Ohm typical and 0.056 Ohm at 125 C with high resistors.

![layout of the output array](doc/plots/dac_array_layout.png)

![layout of the error amplifier](doc/plots/ldo_amp_layout.png)

The other leaves' plots are in `doc/plots/` and in the datasheet.

### Planted faults

Five faults are planted by CI in copies of the project, each a patch under `tests/faults/`, and all five were caught in the CI run above (the compensation fault now patches the resized amplifier):

| Fault | Caught by |
|---|---|
| The regulator's compensation capacitor returned to the first stage's output instead of the mirror diode, in the schematic and the drawing, then rebuilt and extracted | phase-margin row |
| Two pre-driver inputs of different legs swapped in `shaper_analog` (units p2 and n3), which spaces the five levels evenly | side-lobe row of the model |
| One encoder product term registered from the wrong register bit | logic testbench |
| One N unit of the drawn array landed on the outp bus | LVS of `signoff/dac_array.toml` |
| The amplifier's input pair's two gates crossed in the drawing | LVS of `signoff/ldo_amp.toml` |

### Plots

The plots come from the same CI run, through `make datasheet` on its clone: the staircase of the whole circuit at tt, and the spectrum over one steady-state period of PRBS-5 at tt of the transistors and of the model against NRZ of the same swing. The datasheet (`doc/datasheet.rst`) holds these and the others.

![staircase](doc/plots/datasheet_staircase.png)

![spectrum](doc/plots/datasheet_spectrum.png)

### CI time

`.ci/run` took 58 min 34 s (3514 s) on 8 cores with an empty HOME and TERM unset in the run of commit 3697223, set-up, logic synthesis, the flow and the drawing and extraction of every leaf included, against the specification's aim of 30 minutes (58 min 14 s for commit 197a44d with four corners). The models configuration took 2727 s for its rows and 680 s for its three faults. The whole-circuit transients now run on KLU (`.options klu`), so the 128-bit prbs9 run at tt, the longest single run, took 15 min 21 s against 24 min 22 s before, and each of the five prbs5 runs 11.6 to 12.7 minutes against 13.7 to 16.6 minutes for four. The fifth corner adds a prbs5 run, a spectrum run and 60 mismatch runs, so the saving went to the new corner. Both the 30-minute aim and the plan's 10 minutes for one run are still missed.

## Known weak points

Every row above that is measured is met. These budgets of the plan, and targets that the drawn core set itself, are not, or only just:

- Same-side unlike edges of the units are 55 to 181 ps apart against the plan's 30 ps (table above), because dfbbp_1's output rises later than it falls; like edges are 2.5 to 6.9 ps.
- Supply rejection came back only part of the way that drawing cost. The worst output ripple over 30 seeds is 1.153 mV pp at the four earlier corners (ss_cold) against the schematic core's 1.12 mV pp, and 1.29 mV pp at the crossings (ss_cold_low_passives, nominal) against 1.26 mV pp, both 0.03 mV pp over. At ss_cold_high_supply it is 0.596 mV pp against 1.5 mV pp. The specification's 3 mV pp holds everywhere, but the plan's 1 mV pp is missed at ss_cold, ss_hot and two crossings. The pass device's finger cell still couples 0.84 pF from gate to vreg, most of it between drain contacts and gate fingers, and the amplifier's vss shields gave back nothing measurable, because what couples there lies between nets of one transistor (`doc/failures/ldo_drawn_core_margin.rst`).
- Settling after enable is 1.637 us at ss_cold, code 31, against the plan's 1.5 us (1.54 us before). The larger Cc that gives the inner loop its margin at -40 C and 1.98 V also slows the outer loop.
- The pass device's margin row holds with 1.2 mV to spare (147.2 against 146 mV at ss_hot), now that it counts the package and the leaf's straps.
- The feeds between the leaves are resistors from planned routes in the level files; the macro is not assembled, so no drawn strap checks them yet.
- The drawn core is 0.289 mm2 against the plan's 0.25 mm2, most of it the decap (0.172 mm2); the bias grew to 4,759 um2 with its longer mirrors. The decap gives 972 to 1057 pF on vreg against the plan's 1.04 nF, as its schematic did.
- The routed logic's setup slack is 0.018 ns at ss_n40C_1v60 (a reset recovery path from the synchroniser), against 0.161 ns with two kinds of flop and the plan's 0.3 ns. The simulated netlist keeps 0.049 ns of setup and 0.036 ns of hold slack.
- The bias's sink currents hold 5.4 to 19.9 uA with about 7% to spare at each end over 30 seeds at its 14 corners, which is about two sigma of its mismatch.
- The model's jitter estimate still takes the noise of a dfrtp_1's clock inverters, not of dfbbp_1's.
- A review of the regulator alone with ideal bias sinks found that the start-up aid can fire twice at ss_cold and let the rail fall by up to 78 mV during enable. With the real bias block the enable bench shows a fall of at most 3.5 mV at every corner and crossing in the CI run. A latch that lets the aid fire once per enable is not built.
- At ss_cold_low_passives the units' pull-ups are weak, so the level error after trim is 0.49% of span there against at most 0.10% at the locked corners.

## Running it

The two commands below do all the set-up on a fresh machine (pip packages, and `patch` from Debian where it is missing), build the logic netlist from its RTL, draw and extract every leaf of the analog core, and run.

| Command | What it does |
|---|---|
| `make main` | Builds everything and runs the whole circuit at tt on the first 128 bits of PRBS-9. It prints the run's figures and writes `build/staircase.png` and `build/spectrum.png`. |
| `make test` | Builds everything, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly this. |

The project needs `signoff`, the sign-off command of this design environment, on the PATH, together with ngspice 45, Yosys, Magic, Netgen, Icarus Verilog, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything that failed is listed in `signoff/pending`. The CI run above ended in SIGNOFF PASS for every configuration, with an empty pending list.

Other targets: `make layout` draws every leaf into `build/layout/`, prints the strap resistances and writes the merged extracted netlists; `make flow` runs the logic's OpenROAD flow by itself; `make blocks` runs the block benches (dac_block and logic_tt) at the four corners; `make crossings` runs them and the regulator's benches at the crossings; `make ripple-search` runs the ripple bench without mismatch over the ranges.

`make prbs9-full` runs a whole PRBS-9 period of the whole circuit at tt, with 64 bits more so that one whole period lies in the periodic steady state (575 bits), which takes too long for CI. `make spectrum-full` then runs the spectrum bench at the four corners and compares the model at tt with one steady-state period of that run. Their last runs were at commits 6f8949f and ee1d2e8, with only the output array drawn and two kinds of retiming flop; they were not repeated on the drawn core with one kind of flop. Those runs gave these figures. The whole circuit ran 62 minutes in one thread (partly beside the CI run) and decoded all 575 bits without error at code 16, with 25.8 mW (extracted array). Over one steady-state period from bit 32 its first side lobe lies 24.20 dB below NRZ of its own swing (1.201 V pp), and the model at tt gives 24.16 dB, 0.04 dB apart. The model's figures at the four corners were those of that design's CI run to the printed digit (24.16, 22.78, 23.25 and 24.79 dB). No failure was seen in either target.

`make datasheet` writes `doc/datasheet.rst` and its plots, the leaves' layout plots among them, from the sign-off values and layouts in `build/`, after a whole `make test`. `RUN` names the run in the document and on every plot, for example `make datasheet RUN="CI run of commit d27863b"`. It fails when an input of a plot is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a leaf (bias, ldo_amp, ldo_divider, ldo_pass, decap, predriver, dac_array) and the level files ldo, shaper_analog and shaper |
| `layout/` | One klayout.db script a leaf, the shared boxes and cuts (`shapes.py`), strap resistances (`straps.py`) and the merge of the extracted fingers |
| `flow/` | The OpenROAD-flow-scripts design config, SDC and hooks of the logic, and the timing script of the simulated netlist |
| `rtl/` | shaper_logic in SystemVerilog |
| `benches/` | ngspice decks, the command benches in Python, and the logic's SystemVerilog testbenches under `benches/logic/` |
| `shaper/` | Python measurement code (tester trim search, ngspice session, symbol decoding, level error, ripple, loop gain, settling) and the spectrum model with its block runs |
| `scripts/` | Logic synthesis and SPICE conversion, stimulus generator, plots, the datasheet's generator and the comparison of make spectrum-full |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, the model, the logic flow, the leaves' floorplans, the crossings, notes on design failures and the generated datasheet |
| `tests/` | pytest tests, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
