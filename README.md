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

All figures below come from the CI run of commit 52c05d3 (`.ci/run` on a clean clone with an empty HOME, which calls `signoff run` on `signoff/crossings.toml`, `signoff/dac_array.toml` and `signoff/shaper.toml`). The bias, regulator and pre-drivers are simulated from their schematics. The output array is drawn (`layout/dac_array.py`), extracted with capacitance only, and its parallel fingers merged (`layout/merge_fingers.py`), and every bench that holds the array simulates that extracted netlist. The whole-circuit benches (prbs9, prbs5) run the synthesised logic on the kit's own transistor netlists of sky130_fd_sc_hd. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Rows with mismatch ran 30 fixed seeds at each corner. The model does not exist yet.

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
| First side lobe against NRZ (model) | at least 15 dB (stretch 20 dB) | not measured | | model not built |
| Model against extracted transistors | at most 1.5 dB | not measured | | model not built |
| Logic bench, reset test, slack, routing | see the specification | not measured | | not built |

The stability bench also reports the loop gain at every -180 degree crossing of both loop breaks. No crossing lies above unity gain, and the least gain margin is 10.1 dB (ss_cold, 14 mA, code 0, gate break). The tester procedure picked trim codes 16 to 17 at tt, 24 to 26 at ss_cold and ss_hot, and 7 to 8 at ff_hot.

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

`signoff/dac_array.toml` holds the array alone at tt, ss_cold and ff_hot. In the same CI run it has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of the merged netlist against `cells/dac_array.spice`, and a level error of at most 0.043% of span at held codes (ss_cold, extracted), against the project's limit of 1%. The row is 326.4 um by 58.4 um (19,073 um2), with the units interleaved as in `doc/dac_array_floorplan.rst`. The strap resistances that `make layout` prints differ by at most 0.106 Ohm to vreg, 0.128 Ohm to vss and 0.164 Ohm to the outputs.

![layout of the output array](doc/plots/dac_array_layout.png)

### Planted faults

Two faults are planted by CI in copies of the project, each a patch under `tests/faults/`. The compensation capacitor returned to the first stage's output instead of the mirror diode (`[[fault]]` beside the stability bench in `signoff/shaper.toml`) is caught by the phase-margin row, and one unit of the N side landed on the outp bus (`signoff/dac_array.toml`) is caught by LVS. Both were printed as caught in the CI run above. The fault that must move a figure of the model and the logic's fault wait for those parts and stand in `signoff/pending`.

The plots below come from `make main` on commit 25a8a13, on the first-cut circuits with the schematic array: the staircase of the whole circuit at tt, and its spectrum over the 128 bits against NRZ of the same swing (a plain FFT of one run, not the model's side-lobe figure). They have not been made again on the present circuits.

![staircase](doc/plots/staircase_tt.png)

![spectrum](doc/plots/spectrum_tt.png)

`.ci/run` took 35 min 11 s (2111 s) on 8 cores with an empty HOME, set-up, logic synthesis and the array's drawing and extraction included, which is over the aim of 30 minutes. The longest single simulation is the PRBS-9 run of the whole circuit at tt, 16 min 40 s in one thread in that run (13 min 19 s in an earlier CI run of the same circuits on commit b997ce5), over the plan's budget of 10 minutes. It started only after the 240 mismatch runs of the dc and ripple benches, 17 minutes into the sign-off of `signoff/shaper.toml`, so it sets the end of the run.

## Known weak points

Every row above that is measured is met. These budgets of the plan are not, or only just:

- The units switch up to 509 ps apart (ss_cold_low_passives) and 164 ps at tt, against the plan's 30 ps. The dac_block bench, which now drives the pre-drivers from the logic's own retiming flops at the trimmed rail, shows that most of it comes from the two kinds of retiming flop (dfrtp_1 on the P side, dfstp_1 on the N side and balance units), whose outputs are 136 to 415 ps apart. With one kind of flop in a copy of the bench the skew falls to 27 to 54 ps at the locked corners. Over one steady-state period of PRBS-5 at ss_cold the whole circuit gives 23.1 dB of side-lobe suppression against 25.0 dB for the ideal staircase (a one-off reading of one prbs5 waveform on the schematic, made before the regulator's rework). The logic's retiming flops are the fix, and they have not been changed yet (`doc/failures/retiming_flop_kinds.rst`).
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

The project needs `signoff`, the sign-off command of this design environment, on the PATH, together with ngspice 45, Yosys, Magic, Netgen, KLayout's Python module and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and this is the state of the design today.

Other targets: `make layout` draws the array into `build/layout/dac_array.gds`, prints its strap resistances and writes the merged extracted netlist; `make blocks` runs the block benches (dac_block and logic_tt) at the four corners; `make crossings` runs them and the regulator's benches at the crossings; `make prbs9-full` runs a whole PRBS-9 period (511 bits) of the whole circuit at tt, which takes too long for CI. Its one run so far, on the first-cut circuits with the schematic array, took 55 minutes in one thread and gave 0 symbol errors over the 511 bits and 24.4 mW (schematic). It has not been run on the present circuits.

`make datasheet` writes `doc/datasheet.rst` and its plots from the sign-off values in `build/`, after a whole `make test`. `RUN` names the run in the document and on every plot, for example `make datasheet RUN="CI run of commit 52c05d3"`. It fails when an input of a plot is missing, which is the case for the spectrum plot until the prbs5 bench writes the model's waveform.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (bias, ldo, predriver, dac_array) and the level files shaper_analog and shaper |
| `layout/` | The klayout.db script of the output array, its strap resistances and the merge of the extracted fingers |
| `rtl/` | shaper_logic in SystemVerilog |
| `benches/` | ngspice decks and the command benches in Python |
| `shaper/` | Python measurement code: tester trim search, ngspice session, symbol decoding, level error, ripple, loop gain, settling |
| `scripts/` | Logic synthesis and SPICE conversion, stimulus generator, plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, the array's floorplan, the crossings, notes on design failures and the generated datasheet |
| `tests/` | pytest tests, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
