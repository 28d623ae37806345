# shaper

shaper is a pulse-shaping transmit macro in SKY130 for an automotive short-range radar baseband. It takes a 125 Mb/s PRBS and sends it out as a five-level staircase at 500 MS/s whose levels follow a sampled raised-cosine edge (0, 1/6, 1/2, 5/6 and 1 of the span), so the first spectral side lobe drops well below that of plain NRZ. The staircase drives a 100 ohm differential load with a trimmed swing of 1.2 V pp.

The levels come from a voltage-mode DAC with non-binary weights. Each side has six unit slices (a CMOS inverter and a 300 ohm res_high_po resistor) in 6R, 3R and 2R legs, so each side presents 50 ohm. The slices run from a local rail of about 1.2 V, made by a PMOS-pass regulator with a production swing trim. A small synchronous logic block samples the data into a four-bit shift register, encodes it by the shaping table of the raised-cosine reference (section IV, Table II) and retimes every unit on the same clock edge.

```
            vdd 1.62-1.98 V                          vreg ~1.2 V (MIM over MOS decap)
              |                                         |
 vref 0.6 V --+--> [ldo] <-- trim[4:0], en  <-- [bias] <-- en
              |      | vreg, vpd                        |
 clk 500 MHz -+-> clkbuf -> [shaper_logic] --14 unit bits--> [predriver] x14 --> [dac_array] --> outp, outn
 data 125 Mb/s, rst_n       (sky130_fd_sc_hd, on vdd)        (on vpd)           (on vreg)     100 ohm differential
```

## Results

All figures below come from the CI run of commit df566d5 (`.ci/run` on a clean clone, which calls `signoff run signoff/shaper.toml`), on the schematic of every block (no layout is drawn yet), over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Rows with mismatch ran 30 fixed seeds at each corner. Figures from the model do not exist yet.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Level error, default trim | at most 2% of span | 0.084% | ss_cold, sample 8 | schematic |
| Level error, after trim | at most 2% of span | 0.086% | ss_cold, sample 25 | schematic |
| Full-scale swing after trim, -40/27/125 C and 1.62/1.8/1.98 V | 1.14 to 1.26 V | 1.171 to 1.223 V | low end at ss_cold, 125 C, 1.62 V | schematic |
| Full-scale swing at the default code (reported) | none | 1.094 to 1.306 V | | schematic |
| Output ripple from 50 mV pp at 10 MHz on vdd, full scale | at most 3 mV pp | 1.39 mV pp | ss_cold, sample 9 | schematic |
| Regulator phase margin, 4 to 14 mA, codes 0, 16, 31 | at least 45 degrees | 46.3 degrees | ff_hot, 4 mA, code 0 | schematic |
| Rail settling to 1% after enable, 12 mA | at most 2 us | 1.40 us | ss_cold, code 0 | schematic |
| Rail error after a slow supply ramp | at most 1% | 0.011% | ss_cold | schematic |
| Power, PRBS-9, first 128 bits | at most 50 mW | 24.3 mW | tt | schematic |
| Symbol errors, PRBS-9, first 128 bits | 0 | 0 | tt | schematic |
| Symbol errors, two periods of PRBS-5 | 0 | 0 | every corner | schematic |
| First side lobe against NRZ (model) | at least 15 dB (stretch 20 dB) | not measured | | model not built |
| Model against extracted transistors | at most 1.5 dB | not measured | | model and layout not built |
| Logic bench, reset test, slack, routing | see the specification | not measured | | not built |

The trim codes that the tester procedure picked were 16 to 17 at tt, 24 to 26 at ss_cold and ss_hot, and 7 to 8 at ff_hot. The phase margin is the lowest over every unity crossing of the loop gain taken at both loop breaks (divider tap and pass gate). What is not built or not met stands in `signoff/pending`, which CI prints.

The plots below come from `make main` on commit 25a8a13, whose circuits are those of the CI run: the staircase of the whole circuit at tt, and its spectrum over the 128 bits against NRZ of the same swing (a plain FFT of one run, not the model's side-lobe figure). They are copied from `build/` into `doc/plots/`.

![staircase](doc/plots/staircase_tt.png)

![spectrum](doc/plots/spectrum_tt.png)

`.ci/run` took 24 min 18 s (1458 s) on 8 cores with an empty HOME, set-up and logic synthesis included. The longest single simulation is the PRBS-9 run of the whole circuit at tt, about 13 minutes in one thread, which is over the plan's budget of 10 minutes.

## Known weak points

Every row above that is measured is met, but a few budgets of the plan are not, and we keep them in view:

- The phase margin at ff_hot and 4 mA is 46.3 degrees, against the plan's 55. More compensation capacitance fixes it there but takes ss_cold at 14 mA down to 45 degrees.
- The pass device has 146 mV of margin out of triode at ss_hot with vdd at the 1.595 V ripple trough and the highest trimmed rail, against the plan's 150 mV (stability bench at trim 28, schematic).
- The rail's rejection of supply ripple at 10 MHz is 23.7 dB at worst in the stability bench, against the plan's 28 dB. The ripple row still holds with 1.39 mV pp at the output.
- The pre-drivers' skew follows the rail. It is 11 ps at tt with a 1.2 V rail, but 78 ps at ss_cold with a 1.29 V rail and 40 ps at ff_hot with 1.12 V (the dac_block bench, and copies of it with the rail set to those values, on the schematic), against a budget of 30 ps.
- The stability bench does not report gain margin at a -180 degree crossing above unity, so a conditionally stable loop would not show in its figure.

## Running it

The two commands below do all the set-up on a fresh machine (pip packages, and `patch` from Debian where it is missing), build the logic netlist from its RTL and run.

| Command | What it does |
|---|---|
| `make main` | Builds everything and runs the whole circuit at tt on the first 128 bits of PRBS-9. It prints the run's figures and writes `build/staircase.png` and `build/spectrum.png`. |
| `make test` | Builds everything, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly this. |

The project needs `signoff`, the sign-off command of this design environment, on the PATH, together with ngspice 45, Yosys, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and this is the state of the design today.

Other targets: `make blocks` runs the block benches (dac_block and logic_tt) at the four corners, and `make prbs9-full` runs a whole PRBS-9 period (511 bits) of the whole circuit at tt, which takes too long for CI. Its one run so far, on the circuits of the CI run, took 55 minutes in one thread and gave 0 symbol errors over the 511 bits and 24.4 mW (schematic).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (bias, ldo, predriver, dac_array) and the level files shaper_analog and shaper |
| `rtl/` | shaper_logic in SystemVerilog |
| `benches/` | ngspice decks and the command benches in Python |
| `shaper/` | Python measurement code: tester trim search, ngspice session, symbol decoding, level error, ripple, loop gain, settling |
| `scripts/` | Logic synthesis and SPICE conversion, stimulus generator, plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and notes on design failures |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
