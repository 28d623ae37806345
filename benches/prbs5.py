#!/usr/bin/env python3
"""prbs5 bench: tester trim, then the whole circuit on two periods of PRBS-5."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shaper import bench
from shaper.prbs import prbs
from shaper.session import Session, run_batch
from shaper.stimulus import data_pwl, data_stop, pwl_source
from shaper.wholecircuit import figures, report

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

.control
save v(outp) v(outn) v(vreg) v(vdd) i(vsupply) @m.xdut.xanalog.xldo.xpass.msky130_fd_pr__pfet_01v8[vdsat]
tran 50p {data_stop(len(bits)):.4e} 0 100p
wrdata prbs5.txt v(outp)-v(outn) v(vreg) i(vsupply) v(vdd) @m.xdut.xanalog.xldo.xpass.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
"""
    path = os.path.join(env["dir"], "whole.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    env = bench.environment()
    with Session(bench.analog_deck(env), env["dir"]) as session:
        code, _ = bench.tester_trim(session)
    print(f"trim_code = {code}")

    bits = prbs(5) * PERIODS
    supply = float(env["vdd"])
    run_batch(whole_deck(env, bits, code, supply), env["dir"])
    report(figures(os.path.join(env["dir"], "prbs5.txt"), bits, code, supply))


if __name__ == "__main__":
    main()
