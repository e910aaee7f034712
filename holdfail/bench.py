# ==============================================================================
# bench.py : hold failure bench under signoff
# ==============================================================================

import math
import os
import sys

from . import analysis, butterfly, mismatch, ngspice, probability, vssa
from . import cell as cellmod

EXIT_SIMULATION = 1
EXIT_INPUT = 2


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VRET", "SIGNOFF_VDD"):
        text = os.environ.get(key, "").strip()
        if not text:
            raise ValueError(f"{key} is not set")
        values[key] = text
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[key]):
            raise ValueError(f"{key}: no file {values[key]}")
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise ValueError(f"SIGNOFF_DIR: no folder {values['SIGNOFF_DIR']}")
    for key, low, high in (("SIGNOFF_VRET", 0.05, 1.5), ("SIGNOFF_VDD", 0.5, 2.0)):
        try:
            value = float(values[key])
        except ValueError:
            raise ValueError(f"{key} {values[key]!r} is not a number") from None
        if not (math.isfinite(value) and low <= value <= high):
            raise ValueError(f"{key} {value} out of range")
        values[key] = value
    return values


def main():
    try:
        env = environment()
        with open(env["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        cell = cellmod.read_cell(netlist)
        vssa.subckt_ports(netlist, vssa.HEADER)
        constants = mismatch.kit_constants()
    except (ValueError, OSError, cellmod.NetlistError, mismatch.MismatchError, vssa.LevelError) as error:
        print(f"holdfail: input: {error}", file=sys.stderr)
        return EXIT_INPUT

    directory = env["SIGNOFF_DIR"]
    ground_folder = os.path.join(directory, "vssa")
    os.makedirs(ground_folder, exist_ok=True)
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    try:
        # array ground level first, then the cell in that bias
        ground = vssa.level(cell, netlist, includes, env["SIGNOFF_VDD"], env["SIGNOFF_VRET"], ground_folder)
        result = analysis.analyse(cell, [env["SIGNOFF_HEADER"]], env["SIGNOFF_VRET"], directory, constants,
                                  lift=ground["vssa"])
    except (ngspice.SweepError, butterfly.BoundaryError, mismatch.MismatchError, vssa.LevelError,
            ValueError) as error:
        print(f"holdfail: {error}", file=sys.stderr)
        return EXIT_SIMULATION

    with open(os.path.join(directory, "holdfail.txt"), "w") as handle:
        handle.write(f"array ground {1e3 * ground['vssa']:.2f} mV, cell {1e9 * ground['i_cell']:.5f} nA "
                     f"({1e9 * ground['i_cell_unlifted']:.5f} nA unlifted)\n")
        handle.write("\n".join(result["report"]) + "\n")
    print(f"pfail_ppm = {probability.format_ppm(result['log_pfail'])}")
    print(f"pfail_closed_ppm = {probability.format_ppm(result['log_pfail_closed'])}")
    print(f"snm_mv = {1e3 * result['snm']:.2f}")
    print(f"sigma_dv_mv = {1e3 * result['sigma']:.3f}")
    print(f"vssa_mv = {1e3 * ground['vssa']:.2f}")
    print(f"i_cell_na = {1e9 * ground['i_cell']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
