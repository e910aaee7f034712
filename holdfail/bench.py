# ==============================================================================
# bench.py : hold failure bench under signoff
# ==============================================================================

import math
import os
import sys

from . import analysis, butterfly, mismatch, ngspice, probability
from . import cell as cellmod

EXIT_SIMULATION = 1
EXIT_INPUT = 2


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VRET"):
        text = os.environ.get(key, "").strip()
        if not text:
            raise ValueError(f"{key} is not set")
        values[key] = text
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[key]):
            raise ValueError(f"{key}: no file {values[key]}")
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise ValueError(f"SIGNOFF_DIR: no folder {values['SIGNOFF_DIR']}")
    vret = float(values["SIGNOFF_VRET"])
    if not (math.isfinite(vret) and 0.05 <= vret <= 1.5):
        raise ValueError(f"SIGNOFF_VRET {vret} out of range")
    values["SIGNOFF_VRET"] = vret
    return values


def main():
    try:
        env = environment()
        with open(env["SIGNOFF_NETLIST"]) as handle:
            cell = cellmod.read_cell(handle.read())
        constants = mismatch.kit_constants()
    except (ValueError, OSError, cellmod.NetlistError, mismatch.MismatchError) as error:
        print(f"holdfail: input: {error}", file=sys.stderr)
        return EXIT_INPUT

    directory = env["SIGNOFF_DIR"]
    try:
        result = analysis.analyse(cell, [env["SIGNOFF_HEADER"]], env["SIGNOFF_VRET"], directory, constants)
    except (ngspice.SweepError, butterfly.BoundaryError, mismatch.MismatchError, ValueError) as error:
        print(f"holdfail: {error}", file=sys.stderr)
        return EXIT_SIMULATION

    with open(os.path.join(directory, "holdfail.txt"), "w") as handle:
        handle.write("\n".join(result["report"]) + "\n")
    print(f"pfail_ppm = {probability.format_ppm(result['log_pfail'])}")
    print(f"pfail_closed_ppm = {probability.format_ppm(result['log_pfail_closed'])}")
    print(f"snm_mv = {1e3 * result['snm']:.2f}")
    print(f"sigma_dv_mv = {1e3 * result['sigma']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
