#!/usr/bin/env python3
"""prbs5 bench: tester trim, the model's block runs, then the whole circuit on two periods of PRBS-5."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from shaper import bench, model, modelruns
from shaper.prbs import prbs
from shaper.session import Session, run_batch
from shaper.stimulus import BIT_TIME, DATA_START, data_pwl, data_stop, pwl_source, steady_state
from shaper.waves import read_wrdata
from shaper.wholecircuit import COLUMNS, figures, report

PERIODS = 2
# The logic's cells come from the kit's own transistor netlists.
CELL_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def whole_deck(env, bits, code, supply):
    trim = "\n".join(
        f"rtrim{bit} {'trim_high' if (code >> bit) & 1 else '0'} trim{bit} 1k" for bit in range(5))
    text = f"""prbs5 run: whole shaper, trim code {code}
.include {env['header']}
.include {env['netlist']}
.include {os.path.expandvars(CELL_LIBRARY)}
.include {bench.ROOT}/cells/shaper.spice
.param vsup={supply}
{pwl_source("vdata", "data_source", data_pwl(bits, high="vsup"))}

vsupply supply 0 {{vsup}}
rpackage supply vdd 0.2
vclock clock_source 0 pulse(0 {{vsup}} 0.95n 100p 100p 0.9n 2n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 13.95n 0 14.05n {{vsup}})
rreset reset_source rst_n 50
rdata data_source data 50
ven en_source 0 {{vsup}}
ren en_source en 1k
vvref vref_source 0 0.6
rvref vref_source vref 1k
vtrim_high trim_high 0 {{vsup}}
{trim}

xdut vdd 0 clk rst_n data en vref trim0 trim1 trim2 trim3 trim4 outp outn vreg shaper
rload outp outn 100
cloadp outp 0 1p
cloadn outn 0 1p

{bench.PASS_COPY.format(ldo="xdut.xanalog.xldo")}
* KLU gives the same waveform to 1 nV in about 60% of Sparse's time; it breaks .noise
.options klu

.control
save v(outp) v(outn) v(vreg) v(pass_source) v(pass_drain) v(xdut.xanalog.vpd) i(vsupply) @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
tran 50p {data_stop(len(bits)):.4e} 0 100p
wrdata prbs5.txt v(outp)-v(outn) v(vreg) i(vsupply) v(pass_source)-v(pass_drain) @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat] v(xdut.xanalog.vpd)
.endc
.end
"""
    path = os.path.join(env["dir"], "whole.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def agreement(path, bits, parameters, folder, latency_cycles):
    """First side lobe of the model against the transistors over one steady-state period.

    The window starts half a period into the data and ends half a period
    before the data does, so it never reads the fill of the register or the
    tail after the last bit.
    """
    time, vectors = read_wrdata(path, COLUMNS)
    period = len(bits) * BIT_TIME
    start = DATA_START + (len(bits) // 2) * BIT_TIME
    samples = model.SAMPLES_PER_SYMBOL * model.SYMBOLS_PER_BIT * len(bits)
    first, last = steady_state(PERIODS * len(bits), latency_cycles)
    transistors = model.one_period(time, vectors["out"], start, period, first, last, samples)
    rail = model.one_period(time, vectors["rail"], start, period, first, last, samples)
    shaped = model.waveform(bits, parameters)
    reference = model.nrz(bits, parameters.levels[0], parameters.levels[6])

    sample_time = period / samples
    powers = {name: model.sidelobe_power(wave, sample_time)
              for name, wave in (("transistors", transistors), ("model", shaped), ("nrz", reference))}
    with open(os.path.join(folder, "agreement.txt"), "w") as handle:
        handle.write("# time_s transistors_v model_v nrz_v\n")
        for moment, *values in zip(sample_time * np.arange(samples), transistors, shaped, reference):
            handle.write(f"{moment:.10e} " + " ".join(f"{value:.6e}" for value in values) + "\n")

    # the model's rail against the transistors' rail, at the best alignment
    modelled = model.rail_deviation(model.steady_symbols(bits), parameters)
    measured = rail - rail.mean()
    correlation = np.fft.irfft(np.fft.rfft(modelled) * np.conj(np.fft.rfft(measured)), samples)
    return {
        "transistor_suppression_db": 10 * np.log10(powers["nrz"] / powers["transistors"]),
        "model_suppression_db": 10 * np.log10(powers["nrz"] / powers["model"]),
        "model_rail_rms_mv": 1e3 * np.sqrt(np.mean(modelled ** 2)),
        "transistor_rail_rms_mv": 1e3 * np.sqrt(np.mean(measured ** 2)),
        "rail_correlation": correlation.max() / np.sqrt(np.sum(modelled ** 2) * np.sum(measured ** 2)),
        "agreement_db": abs(10 * np.log10(powers["model"] / powers["transistors"])),
    }


def main():
    env = bench.environment()
    with Session(bench.analog_deck(env), env["dir"]) as session:
        code, _ = bench.tester_trim(session)
        print(f"trim_code = {code}")
        parameters, model_figures = modelruns.measure(env, session, code)
    for name, value in model_figures.items():
        print(f"model_{name} = {value:.6g}")

    period = prbs(5)
    bits = period * PERIODS
    supply = float(env["vdd"])
    run_batch(whole_deck(env, bits, code, supply), env["dir"])
    path = os.path.join(env["dir"], "prbs5.txt")
    whole = figures(path, bits, code, supply)
    report(whole)
    if parameters is None:
        print("agreement_db = 99")
        return
    report(agreement(path, period, parameters, env["dir"], whole["latency_cycles"]))


if __name__ == "__main__":
    main()
