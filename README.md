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

All figures below come from the CI run of commit 197a44d (`.ci/run` on a clean clone with an empty HOME and TERM unset, which runs the tests and then `signoff run` on every configuration in `signoff/`). Every configuration ended in SIGNOFF PASS, and `signoff/pending` is empty. Later commits change only documents, the datasheet's generator with its tests, plots, and code comments, plus one refactor that leaves the benches' decks as they were: the prbs5 deck generated before and after it is the same text, and a dac_block run at tt after it gave the same skews to 0.01 ps. Every leaf of the analog core is drawn, extracted with capacitance only and its parallel fingers merged (`layout/merge_fingers.py`), and every bench of `signoff/shaper.toml` and `signoff/crossings.toml` simulates those extracted netlists. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Rows with mismatch ran 30 fixed seeds at each corner.

The column "before" is the worst figure of the CI run of commit d27863b, with the output array drawn, every other block on its schematic and two kinds of retiming flop, so the two columns show what this step cost or gave.

The whole-circuit benches (prbs9, prbs5) and the model's block runs simulate the logic netlist of the project's own synthesis (`scripts/synth_logic.ys`, written to `build/logic/shaper_logic.v` and converted to SPICE on the kit's transistor netlists of sky130_fd_sc_hd), behind one clkbuf_16. The routed netlist of the OpenROAD flow is judged by the flow's own slack, and the simulated one is timed by the same flow bench in OpenSTA with the same SDC, corners and derate.

| Row | Limit | Before | Worst figure | Where |
|---|---|---|---|---|
| Level error, default trim | at most 2% of span | 0.127% | 0.103% | ss_cold, sample 20 |
| Level error, after trim | at most 2% of span | 0.116% | 0.085% | ff_hot, sample 20 |
| Full-scale swing after trim, -40/27/125 C and 1.62/1.8/1.98 V | 1.14 to 1.26 V | 1.171 to 1.223 V | 1.171 to 1.223 V | low end at ss_cold, 125 C, 1.62 V |
| Full-scale swing at the default code (reported) | none | 1.094 to 1.306 V | 1.094 to 1.306 V | |
| Output ripple from 50 mV pp at 10 MHz on vdd, full scale | at most 3 mV pp | 1.12 mV pp | 1.95 mV pp | ss_cold, sample 15 |
| Regulator phase margin, 4 to 14 mA, codes 0, 16, 31 | at least 45 degrees | 56.5 degrees | 56.1 degrees | ff_hot, 4 mA, code 0 |
| Rail settling to 1% after enable, 12 mA | at most 2 us | 1.61 us | 1.54 us | ss_cold, code 31 |
| Rail error after a slow supply ramp | at most 1% | 0.014% | 0.015% | ss_cold |
| Power, PRBS-9, first 128 bits | at most 50 mW | 25.9 mW | 26.1 mW | tt |
| Symbol errors, PRBS-9, first 128 bits | 0 | 0 | 0 | tt |
| Symbol errors, two periods of PRBS-5 | 0 | 0 | 0 | every corner |
| First side lobe against NRZ, PRBS-9 (model) | at least 15 dB (stretch 20 dB) | 22.78 dB | 25.10 dB (25.12 dB at tt) | ss_hot |
| Model against transistors, first side-lobe power over one PRBS-5 period | at most 1.5 dB | 0.20 dB | 0.18 dB | ss_hot |
| Logic testbench failures (RTL, Icarus) | 0 | 0 | 0 | |
| Unknown outputs and wrong reset-code bits from reset to ten clocks after release | 0 | 0 | 0 | |
| Setup slack, routed logic, ss_n40C_1v60 and ff_n40C_1v95, 5% derate | at least 0 | 0.161 ns | 0.018 ns | ss_n40C_1v60 |
| Hold slack, routed logic, same corners | at least 0 | 0.097 ns | 0.172 ns | ff_n40C_1v95 |
| Routing DRC, antenna and unrouted nets | 0 | 0 | 0 | |
| Logic testbench failures on the routed netlist (project's row) | 0 | 0 | 0 | |
| Retiming flops in the routed netlist (project's row) | exactly 14 | 14 | 14 (all dfbbp_1) | |
| Setup and hold slack of the simulated netlist (project's rows) | at least 0 | 0.049 and 0.082 ns | 0.049 and 0.036 ns | ss_n40C_1v60 |

The sign-off prints the power and PRBS-9 symbol rows as "met on the schematic", although the run folder's netlist (`build/signoff/shaper/spec/prbs9/tt/cells.spice`) holds the extracted leaves, as the other benches' do; the logic, which has no layout, is the only part there on its netlist.

The tester procedure picked trim codes 16 to 17 at tt, 24 to 26 at ss_cold and ss_hot, and 7 to 8 at ff_hot, as before.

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

| Row at the crossings | Limit | Before | Worst figure | Where |
|---|---|---|---|---|
| Regulator phase margin | at least 45 degrees | 56.3 degrees | 54.7 degrees | ff_hot_low_supply, 4 mA, code 0 |
| Rail settling after enable | at most 2 us | 1.02 us | 0.95 us | ff_hot_high_passives, code 31 |
| Rail error after a slow ramp | at most 1% | 0.018% | 0.019% | ff_hot_high_passives |
| Output ripple | at most 3 mV pp | 1.26 mV pp | 1.71 mV pp | ss_cold_low_passives |
| Level error, default trim and after trim | at most 2% of span | 0.481% | 0.481% | ss_cold_low_passives, after trim |
| Full-scale swing after trim | 1.14 to 1.26 V | 1.163 to 1.200 V | 1.163 to 1.200 V | low end at ff_hot_high_passives |

### The drawn core

Each leaf has its own configuration of kind analog, with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against its schematic, capacitance-only extraction and rows on the block alone with the project's own limits. In the same CI run every one of them ended in SIGNOFF PASS. Areas are the bounding boxes of the top cells as the sign-off reports them. The floorplans are in `doc/*_floorplan.rst`, and the review of each is in `doc/design_review.rst`.

| Leaf | Area | Row on the block alone (extracted), worst figure | Limit |
|---|---|---|---|
| Output array | 19,073 um2 | level error at held codes 0.043% (ss_cold) | at most 1% |
| Pre-driver (drawn once, placed 14 times) | 397 um2, 5,554 um2 for 14 | rise less fall delay into a unit's gate -14.9 ps, slower delay 798 ps (ss_hot) | within 20 ps, at most 1000 ps |
| Bias | 2,446 um2 | sink currents 5.50 to 18.34 uA over 30 seeds (low end ss_cold) | 5.4 to 19.9 uA |
| Error amplifier | 39,401 um2 | input offset, mean and 3 sigma of 30 seeds, -3.59 to 3.55 mV (ss_cold) | within 6 mV |
| Feedback divider | 16,859 um2 | ratio error at codes 0, 16 and 31, mean plus 3 sigma, 0.213% (ff_hot) | at most 0.4% |
| Pass device | 28,348 um2 | vds above vdsat at 14 mA, 1.30 V rail, 1.595 V supply, 153.0 mV (ss_hot) | at least 146 mV |
| Decap | 172,002 um2 | 971.8 pF on vreg and 194.1 pF on vpd at 10 MHz (ff_hot) | at least 927 pF and 190 pF |
| Sum | 283,683 um2 (0.284 mm2) | | plan: 0.25 mm2 |

The layout scripts print the strap resistances of their high-current paths from their own geometry, because capacitance-only extraction leaves them out: 0.036 Ohm from vdd to the pass device and 0.044 Ohm from it to vreg (0.5 and 0.6 mV at 14 mA), 0.74 Ohm on the amplifier's gate_drv and 0.84 Ohm on its vss, 5.48 Ohm for the vpd feed with its contacts, and, for the array, at most 0.106 Ohm of difference to vreg, 0.128 Ohm to vss and 0.164 Ohm to the outputs.

![layout of the output array](doc/plots/dac_array_layout.png)

![layout of the error amplifier](doc/plots/ldo_amp_layout.png)

The other leaves' plots are in `doc/plots/` and in the datasheet.

### Planted faults

Five faults are planted by CI in copies of the project, each a patch under `tests/faults/`, and all five were caught in the CI run above:

| Fault | Caught by |
|---|---|
| The regulator's compensation capacitor returned to the first stage's output instead of the mirror diode, in the schematic and the drawing, then rebuilt and extracted | phase-margin row |
| Two pre-driver inputs of different legs swapped in `shaper_analog` (units p2 and n3), which spaces the five levels evenly | side-lobe row of the model |
| One encoder product term registered from the wrong register bit | logic testbench |
| One N unit of the drawn array landed on the outp bus | LVS of `signoff/dac_array.toml` |
| The amplifier's input pair's two gates crossed in the drawing | LVS of `signoff/ldo_amp.toml` |

### Plots

The plots come from the same CI run, through `make datasheet`: the staircase of the whole circuit at tt, and the spectrum over one steady-state period of PRBS-5 at tt of the transistors and of the model against NRZ of the same swing. The datasheet (`doc/datasheet.rst`) holds these and the others.

![staircase](doc/plots/datasheet_staircase.png)

![spectrum](doc/plots/datasheet_spectrum.png)

### CI time

`.ci/run` took 58 min 14 s (3494 s) on 8 cores with an empty HOME and TERM unset in the run of commit 197a44d, set-up, logic synthesis, the flow and the drawing and extraction of every leaf included, against the plan's aim of 30 minutes (the run of commit 762ebec took 1817 s with only the array drawn). The crossings and the seven leaf configurations ran one after another on two cores beside the models configuration and were done about 18 minutes in. The models configuration took 2886 s for its rows and 511 s for its three faults. The sign-off starts the runs in the order of the rows in the locked limits, not of the benches, so the mismatch runs of dc and ripple still went first (23 minutes on six cores) although the whole-circuit benches are now listed first, and the whole-circuit runs started only then. The longest single run was the 128-bit prbs9 run at tt, 24 min 22 s, and the four prbs5 runs took 13.7 to 16.6 minutes each, against the plan's 10 minutes for one run: the extracted core's wiring capacitance makes the whole-circuit runs slower even with its fingers merged. Both the 30-minute aim and the limit for one run are missed; shorter whole-circuit runs are not done.

## Known weak points

Every row above that is measured is met. These budgets of the plan are not, or only just:

- Same-side unlike edges of the units are 55 to 181 ps apart against the plan's 30 ps (table above), because dfbbp_1's output rises later than it falls; like edges are 2.5 to 6.9 ps.
- Drawing the core cost supply rejection: the worst output ripple rose from 1.12 to 1.95 mV pp at the locked corners and from 1.26 to 1.71 mV pp at the crossings, against the specification's 3 mV pp and the plan's 1 mV pp (`doc/failures/ldo_drawn_core_margin.rst`). The shielding that would take it back is not drawn.
- Drawing the core cost phase margin, which a larger zero resistor (2.75 kOhm) gave back at the locked corners (56.1 degrees against 56.5 before), but not at the crossings: 54.7 degrees at ff_hot_low_supply against 56.3 before and the plan's 55.
- The drawn core is 0.284 mm2 against the plan's 0.25 mm2, most of it the decap (0.172 mm2), and the wiring between leaves is not drawn. The decap gives 972 to 1057 pF on vreg against the plan's 1.04 nF, as its schematic did.
- The routed logic's setup slack is 0.018 ns at ss_n40C_1v60 (a reset recovery path from the synchroniser), against 0.161 ns with two kinds of flop and the plan's 0.3 ns. The simulated netlist keeps 0.049 ns of setup and 0.036 ns of hold slack.
- The bias's lowest sink current over 30 seeds is 5.50 uA at ss_cold, 0.1 uA above the level below which its start-up branch turns back on.
- Settling after enable is 1.54 us at ss_cold, code 31, against the plan's 1.5 us.
- The model's jitter estimate still takes the noise of a dfrtp_1's clock inverters, not of dfbbp_1's.
- A review of the regulator alone with ideal bias sinks found that the start-up aid can fire twice at ss_cold and let the rail fall by up to 78 mV during enable. With the real bias block the enable bench shows a fall of at most 5.0 mV at every corner and crossing in the CI run (2.75 mV before the core was drawn). A latch that lets the aid fire once per enable is not built.
- At ss_cold_low_passives the units' pull-ups are weak, so the level error after trim is 0.48% of span there against at most 0.085% at the locked corners.

 is 25.3 dB at worst in the stability bench, against the plan's 28 dB. The ripple row still holds with 1.12 mV pp at the output.

## Running it

The two commands below do all the set-up on a fresh machine (pip packages, and `patch` from Debian where it is missing), build the logic netlist from its RTL, draw and extract every leaf of the analog core, and run.

| Command | What it does |
|---|---|
| `make main` | Builds everything and runs the whole circuit at tt on the first 128 bits of PRBS-9. It prints the run's figures and writes `build/staircase.png` and `build/spectrum.png`. |
| `make test` | Builds everything, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly this. |

The project needs `signoff`, the sign-off command of this design environment, on the PATH, together with ngspice 45, Yosys, Magic, Netgen, Icarus Verilog, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything that failed is listed in `signoff/pending`. The CI run above ended in SIGNOFF PASS for every configuration, with an empty pending list.

Other targets: `make layout` draws every leaf into `build/layout/`, prints the strap resistances and writes the merged extracted netlists; `make flow` runs the logic's OpenROAD flow by itself; `make blocks` runs the block benches (dac_block and logic_tt) at the four corners; `make crossings` runs them and the regulator's benches at the crossings.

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
