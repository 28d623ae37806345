#!/usr/bin/env python3
"""Figures of the prbs9 bench from the run's wrdata file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shaper.prbs import prbs
from shaper.wholecircuit import figures, report

BITS = 128
CODE = 16

if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    bits = int(sys.argv[1]) if len(sys.argv) > 1 else BITS
    report(figures(os.path.join(folder, "prbs9.txt"), prbs(9, bits), CODE, float(os.environ["SIGNOFF_VDD"])))
