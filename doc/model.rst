Spectrum model
==============

The side lobe of a whole PRBS-9 period (4.09 us) takes about an hour of the whole circuit in ngspice, so the specification judges it in a Python model whose parameters come from short block runs at the same corner. The model is ``shaper/model.py``, and its docstring gives the equations. The staircase is built symbol by symbol from the shaping table. Each symbol that moves from a units high to b units high is the measured output of that move, stretched from the block run's settled levels onto this corner's held levels L_a and L_b. The whole period is then scaled by the rail's deviation from its mean, and every symbol is shifted by a random clock jitter with a fixed seed. The first side lobe is the power of the period's Fourier lines from 125 MHz up to 250 MHz, and the suppression is that power for NRZ of the same bits with levels L_0 and L_6 over the power of the staircase.

With exact levels and instant edges the model gives 25.0 dB for PRBS-5 and for PRBS-9, which a few lines of numpy in ``tests/test_model.py`` reproduce.

Parameters
----------

The spectrum bench (``benches/spectrum.py``) and the prbs5 bench each make every run below at their own corner and sample, and share nothing. The code is ``shaper/modelruns.py``.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Parameter
     - Run
     - Conditions
   * - Trim code
     - Tester procedure on ``shaper_analog``, full-scale swing at each code
     - 27 C and 1.8 V, the run's process
   * - Levels L_k
     - Operating point of ``shaper_analog`` with each of the five codes held, rail guard checked
     - the run's supply and temperature, trimmed code
   * - Rail response H(f)
     - AC run of ``shaper_analog`` with 1 A drawn from vreg, 100 kHz to 20 GHz
     - full-scale code, trimmed
   * - Measured symbols s_ab and rail current c_ab
     - Transient of the synthesised logic (kit transistor netlists), the clock buffer, the fourteen pre-drivers and the extracted array on a stiff rail at the trimmed level, with 8 bits that make each of the ten kinds of symbol at least twice after the first bit. Symbols of one kind are averaged.
     - the run's supply and temperature
   * - Clock jitter (estimate)
     - ``.noise`` of the clock buffer (clkbuf_16), a retiming flop's clock inverters (dfrtp_1) and a pre-driver, each held at its own switching point. The input noise up to 1/(2 t_edge) over the input slope, summed in quadrature.
     - the run's supply and temperature

A symbol runs from the settled sampling point of the one before to its own, so each record holds the whole move, its edges, the skew between the units that switch and the glitch at mid level that this skew makes (review finding 10). Because the block run has a stiff rail, the regulator's own response enters only through H(f), once.

ngspice has no periodic noise analysis, so the jitter is an estimate, and the bench prints it as ``jitter_estimate_fs``. It is 0.14 ps at tt and 1.31 ps at ss_cold in the run below. In the review, 13.4 ps of jitter cost 0.06 dB and 30 ps cost 0.32 dB, so the estimate would have to be wrong by more than an order of magnitude to matter.

Agreement with the transistors
------------------------------

The prbs5 bench runs the whole circuit (extracted array, synthesised logic on the kit's transistor netlists) on two periods of PRBS-5, and the model on one period with the parameters of the same corner and sample. The transistors' window is exactly one period (248 ns), from 15 bits after the first data bit to 16 bits before the last one, resampled at 128 points a symbol. The bench refuses a window that starts less than two bits plus the decoded latency into the data or ends after the data plus the latency, so it lies wholly in the periodic steady state. In review finding 11 a window that ran into the tail after the data read the schematic's suppression as 22.2 to 22.8 dB over the corners, where a window inside the steady state read 23.3 to 25.0 dB. ``agreement_db`` is the difference of the two side-lobe powers in dB, and the run folder keeps the window as ``agreement.txt``.

Results
-------

Each figure below names its run. "Model" figures use parameters from block runs with the extracted array, and "transistors" means the whole circuit with the extracted array and the other blocks on their schematics.

The figures below come from the CI run of commit d27863b, in which every spectrum and prbs5 run made its own block runs at its own corner. "Model" means the model with parameters from those block runs, and "transistors" the whole circuit with the extracted array, the other analog blocks on their schematics and the synthesised logic on the kit's transistor netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Model, PRBS-9 (dB)
     - Model, PRBS-5 (dB)
     - Transistors, PRBS-5 (dB)
     - agreement_db
     - Rail correlation
     - Jitter estimate (ps rms)
   * - tt
     - 17
     - 24.16
     - 24.17
     - 24.24
     - 0.070
     - 0.969
     - 0.14
   * - ss_cold
     - 25
     - 22.78
     - 22.79
     - 22.99
     - 0.200
     - 0.956
     - 1.31
   * - ss_hot
     - 25
     - 23.25
     - 23.26
     - 23.28
     - 0.018
     - 0.945
     - 0.23
   * - ff_hot
     - 8
     - 24.79
     - 24.79
     - 24.93
     - 0.132
     - 0.982
     - 0.11

The ideal staircase gives 25.02 dB. The sidelobe row (at least 15 dB) and its stretch (20 dB) are met at every corner with 7.8 and 2.8 dB to spare, and the agreement row (at most 1.5 dB) with 1.3 dB. The suppression lost against the ideal staircase, 0.2 to 2.2 dB, comes mostly from the skew between the units that the two kinds of retiming flop give (review finding 10 and the review of the model). The rail correlation is that of the model's rail deviation with the transistors' rail over the same period, at the best alignment, and the model's rail swings a little less (3.0 against 3.6 mV rms at tt).

In the CI run of commit 197a44d the whole core is drawn and extracted, and every retiming flop is dfbbp_1 behind a buf_2. There the model gives 25.12, 25.12, 25.10 and 25.13 dB on PRBS-9 at tt, ss_cold, ss_hot and ff_hot, slightly above the ideal staircase, and 25.12, 25.12, 25.09 and 25.13 dB on PRBS-5. The transistors read 25.26, 25.00, 25.27 and 25.17 dB on PRBS-5, so agreement_db is 0.149, 0.119, 0.177 and 0.040 dB. The remaining same-side unlike skew (55 to 181 ps) no longer shows in the suppression. The table above and the sentences before this paragraph belong to the earlier design and were not rerun in its form.

``make spectrum-full`` runs the spectrum bench at every corner and compares the model at tt with one steady-state period of ``make prbs9-full``. Its results are in the README.

What the model leaves out
-------------------------

- Pattern memory longer than one symbol: a symbol's record is the mean over its kind, so a tail that depends on the symbols before the last one is lost. In PRBS data every move is a step of the staircase, so there are ten kinds only.
- Large-signal rail effects: the rail's response is small-signal, taken at full-scale code.
- The pre-drivers' rail (vpd) is counted as current drawn from vreg, which feeds it through 4.8 Ohm.
- Mismatch between units is in the block run only as far as the run's own sample carries it. The spectrum row is judged at the nominal sample of each corner.
