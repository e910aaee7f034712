# ==============================================================================
# vret_sweep.py : hold failure against the retention supply
# ==============================================================================
# Run from the project root with PDK_ROOT set:
#   python3 -m holdfail.vret_sweep [--output runs/pfail_vret.txt] [--jobs 2]

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

from . import analysis, butterfly, ngspice, probability, vssa
from . import cell as cellmod

BUDGET_LOG10 = -6.0                      # 1 ppm
VRETS = (0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
TEMPS = (0, 85)
LIMITS = "signoff/awahold.limits.toml"


class SweepInputError(Exception):
    pass


def corners(path=LIMITS):
    """Process corners and their supplies from the locked limits."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = []
    for corner in table.get("corner", []):
        name, process, vdd = corner.get("name"), corner.get("process"), corner.get("vdd")
        if process not in ("tt", "ss", "ff", "sf", "fs") or not isinstance(vdd, (int, float)):
            raise SweepInputError(f"corner {name!r}: process {process!r}, vdd {vdd!r}")
        found.append((name, process, float(vdd)))
    if not found:
        raise SweepInputError(f"no corner in {path}")
    return found


def retention_voltage(points, budget_log10=BUDGET_LOG10):
    """Lowest VRET at which log10 P meets the budget, interpolated linearly in
    log10 P between the two sweep points around it. POINTS are (vret, log10 P
    or None for a failed point) in any order. Returns (vret, bound), bound
    being "=" for an interpolated value, "<" when even the lowest point meets
    the budget, ">" when none does; None where a failed point sits at the
    crossing."""
    if not points:
        raise ValueError("no sweep points")
    for vret, value in points:
        if not (isinstance(vret, (int, float)) and math.isfinite(vret)):
            raise ValueError(f"VRET {vret!r} is not a number")
        if value is not None and not (isinstance(value, (int, float)) and not math.isnan(value)):
            raise ValueError(f"log10 P {value!r} at {vret} V is not a number")
    ordered = sorted(points)
    if len({vret for vret, _ in ordered}) != len(ordered):
        raise ValueError("two points at one VRET")
    # walk down from the top until the budget is missed
    above = None
    for vret, value in reversed(ordered):
        if value is None:
            return None
        if value <= budget_log10:
            above = (vret, value)
            continue
        if above is None:
            return (ordered[-1][0], ">")
        v1, p1 = vret, value
        v2, p2 = above
        if math.isinf(p2):
            return (v2, "=")
        return (v1 + (budget_log10 - p1) * (v2 - v1) / (p2 - p1), "=")
    return (ordered[0][0], "<")


def point(job):
    """Calculator at one corner, temperature and VRET."""
    name, process, vdd, temp, vret, work = job
    folder = os.path.join(work, f"{name}_{temp}C_{1e3 * vret:.0f}mV")
    os.makedirs(folder, exist_ok=True)
    try:
        ground = vssa.level_at(process, temp, vdd, vret, os.path.join(folder, "vssa"))
        header = vssa.corner_header(folder, process, temp, vdd, vret)
        with open("cells/awahold_cell.spice") as handle:
            cell = cellmod.read_cell(handle.read())
        result = analysis.analyse(cell, [header], vret, folder, lift=ground["vssa"])
    except (ngspice.SweepError, butterfly.BoundaryError, vssa.LevelError, ValueError) as error:
        return job, None, str(error).splitlines()[0] if str(error) else type(error).__name__
    return job, {"log10": result["log_pfail"] / math.log(10), "vssa": ground["vssa"],
                 "snm": result["snm"], "closed": result["log_pfail_closed"]}, None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdfail.vret_sweep")
    parser.add_argument("--output", default="runs/pfail_vret.txt")
    parser.add_argument("--work", default="build/pfail_vret")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)
    try:
        found = corners()
    except (OSError, tomllib.TOMLDecodeError, SweepInputError) as error:
        print(f"vret_sweep: {error}", file=sys.stderr)
        return 2

    jobs = [(name, process, vdd, temp, vret, work)
            for name, process, vdd in found for temp in TEMPS for vret in VRETS]
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(point, jobs))

    lines = ["# made by: python3 -m holdfail.vret_sweep (make pfail-vret)",
             "# hold failure calculator of cells/awahold_cell.spice at each corner of signoff/awahold.limits.toml,",
             "# typical resistors and capacitors, array ground at the clamp's level for that corner, temperature and VRET;",
             "# the data-retention voltage is where log10 P crosses 1 ppm, linear between sweep points",
             "corner  temp_c  vret_mv  vssa_mv  snm_mv  pfail_ppm     pfail_closed_ppm  note"]
    failed = 0
    retention = {}
    for (name, process, vdd, temp, vret, _), value, error in results:
        if value is None:
            failed += 1
            lines.append(f"{name:<7} {temp:<7} {1e3 * vret:<8.0f} {'-':<8} {'-':<7} {'-':<13} {'-':<17} "
                         f"failed: {error}")
            retention.setdefault((name, temp), []).append((vret, None))
            continue
        lines.append(f"{name:<7} {temp:<7} {1e3 * vret:<8.0f} {1e3 * value['vssa']:<8.2f} "
                     f"{1e3 * value['snm']:<7.1f} {probability.format_ppm(value['log10'] * math.log(10)):<13} "
                     f"{probability.format_ppm(value['closed']):<17}")
        retention.setdefault((name, temp), []).append((vret, value["log10"]))

    lines.append("")
    lines.append("corner  temp_c  drv_1ppm_mv")
    worst = None
    for (name, temp), points in retention.items():
        found_drv = retention_voltage(points)
        if found_drv is None:
            lines.append(f"{name:<7} {temp:<7} not found: a failed point at the crossing")
            continue
        vret, bound = found_drv
        text = {"=": f"{1e3 * vret:.1f}", "<": f"below {1e3 * vret:.0f}", ">": f"above {1e3 * vret:.0f}"}[bound]
        lines.append(f"{name:<7} {temp:<7} {text}")
        rank = (vret + (1.0 if bound == ">" else 0.0), name, temp)
        if worst is None or rank > worst[0]:
            worst = (rank, text)
    if worst is not None:
        lines.append(f"worst: {worst[1]} mV at {worst[0][1]}, {worst[0][2]} C")
    lines.append(f"failed points: {failed} of {len(results)}")

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
