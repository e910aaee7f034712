# ==============================================================================
# margins.py : read-disturb and write failure of the bitcell
# ==============================================================================
# Run from the project root with PDK_ROOT set:
#   python3 -m holdfail.margins [--output runs/cell_margins.txt]

import argparse
import math
import os
import sys

from . import analysis, ngspice, probability
from . import cell as cellmod

BUDGET_PPM = 1.0
FOOTER_LIFT = 0.02         # array ground in active mode: the footer's budget at a row's read
SPAN = 0.5                 # largest threshold imbalance swept, V
WRITE_SWING = 0.02         # a half written through its access device barely swings

# case, section, temp, supply, bias, kind
CASES = (
    ("read", "mos_fs", 85, 1.32,
     {"bl": "rail", "blb": "rail", "wl": "rail", "vdda": "rail", "vssa": "lift", "vss": "0"}, None),
    ("write_0", "mos_sf", 0, 1.08,
     {"bl": "0", "blb": "rail", "wl": "rail", "vdda": "rail", "vssa": "lift", "vss": "0"}, 0),
    ("write_1", "mos_sf", 0, 1.08,
     {"bl": "rail", "blb": "0", "wl": "rail", "vdda": "rail", "vssa": "lift", "vss": "0"}, 1),
)


def run_case(cell, work, name, section, temp, supply, bias, select):
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    header = ngspice.kit_header(os.path.join(folder, "header.spice"), section, temp, supply, supply)
    swing = 0.5 if select is None else WRITE_SWING
    curves, sensitivity = analysis.sweep(cell, [header], supply, folder, bias=bias, span=SPAN,
                                         min_swing=swing, lift=FOOTER_LIFT)
    if select is None:
        result = analysis.figures(curves, sensitivity.sigma)
    else:
        result = analysis.write_figures(curves, sensitivity.sigma, select)
    with open(os.path.join(folder, "margins.txt"), "w") as handle:
        handle.write("\n".join(result["report"]) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdfail.margins")
    parser.add_argument("--output", default="runs/cell_margins.txt")
    parser.add_argument("--work", default="build/cell_margins")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    with open("cells/awahold_cell.spice") as handle:
        cell = cellmod.read_cell(handle.read())

    lines = ["# made by: python3 -m holdfail.margins",
             "# open-loop sweeps of cells/awahold_cell.spice, NMOS sources on the array ground at",
             f"# {1e3 * FOOTER_LIFT:.0f} mV (the footer's whole budget in active mode), bodies at VSS; the kit's mismatch folded into",
             "# input-offset sigmas at the touch point; budget 1 ppm per bit for each case",
             f"# '<' marks a case with no failure boundary within {SPAN} V of imbalance, bounded by the",
             "# probability of an imbalance past that span",
             "case     corner  temp_c  supply_v  pfail_ppm     sigma_mv  snm_mv  verdict"]
    for name, section, temp, supply, bias, select in CASES:
        result = run_case(cell, work, name, section, temp, supply, bias, select)
        ppm = probability.format_ppm(result["log_pfail"])
        if result.get("distance") == math.inf:
            # no boundary inside the span: only the mass past the span counts
            ppm = "<" + ppm
        met = result["log_pfail"] <= math.log(BUDGET_PPM * 1e-6)
        snm = f"{1e3 * result['snm']:.1f}" if "snm" in result else "-"
        lines.append(f"{name:<8} {section[4:]:<7} {temp:<7} {supply:<9.2f} {ppm:<13} "
                     f"{1e3 * result['sigma']:<9.3f} {snm:<7} {'met' if met else 'MISS'}")
        print(lines[-1], flush=True)
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
