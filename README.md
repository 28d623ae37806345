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

FILL_RESULTS

## Running it

The two commands below do all the set-up on a fresh machine (pip packages, and `patch` from Debian where it is missing), build the logic netlist from its RTL and run.

| Command | What it does |
|---|---|
| `make main` | Builds everything and runs the whole circuit at tt on the first 128 bits of PRBS-9. It prints the run's figures and writes `build/staircase.png` and `build/spectrum.png`. |
| `make test` | Builds everything, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly this. |

The project needs `signoff`, the sign-off command of this design environment, on the PATH, together with ngspice 45, Yosys, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and this is the state of the design today.

Other targets: `make blocks` runs the block benches (dac_block and logic_tt) at the four corners, and `make prbs9-full` runs a whole PRBS-9 period of the whole circuit at tt, which takes too long for CI.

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
