#!/usr/bin/env python3
"""Offset sigma over 300 mismatch samples at tt and ff_cold; writes doc/offset300.rst.

The specification's row keeps its 30 fixed samples in CI; this record holds the 300-sample figure
against the plan's 1.8 mV budget, misses included. Exits non-zero when a run gives no figure.
"""
import re
import subprocess
import sys
from pathlib import Path

from runstate import describe

BUDGET_MV = 1.8
ROW = re.compile(r"row offset_sigma, \w+ on the \w+: ([0-9.eE+-]+) mV .* sigma of (\d+) samples")


def main():
    state = describe()
    lines = ["Offset over 300 samples", "=======================", "",
             f"Written by tools/offset300.py (``make offset300``) from ``signoff sim signoff/beico.toml",
             f"offset --samples 300`` on {state}, extracted core, schematic mismatch. The plan's",
             f"budget is {BUDGET_MV} mV of sigma; the specification's row is 3 mV over 30 samples.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - sigma (mV)",
             "     - samples", "     - plan budget"]
    for corner in ("tt", "ff_cold"):
        command = ["signoff", "sim", "signoff/beico.toml", "offset", "--corner", corner, "--samples", "300",
                   "-j", "8", "--out", f"build/offset300/{corner}"]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        match = None
        for line in result.stdout.splitlines():
            match = ROW.search(line) or match
        if result.returncode != 0 or not match:
            sys.exit(f"{corner}: no offset figure\n{result.stdout}\n{result.stderr}")
        sigma, samples = float(match.group(1)), int(match.group(2))
        if samples != 300:
            sys.exit(f"{corner}: {samples} samples, not 300")
        verdict = "met" if sigma <= BUDGET_MV else "missed"
        lines += [f"   * - {corner}", f"     - {sigma:.3f}", f"     - {samples}", f"     - {verdict}"]
        print(f"{corner}: {sigma:.3f} mV over {samples} samples, budget {verdict}")
    Path("doc/offset300.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
