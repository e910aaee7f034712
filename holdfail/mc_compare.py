# ==============================================================================
# mc_compare.py : calculator against a fixed-seed Monte Carlo
# ==============================================================================
# Run from the project root with PDK_ROOT set:
#   python3 -m holdfail.mc_compare [--samples 2000] [--output runs/mc_compare.txt]

import argparse
import math
import os
import resource
import sys
import time

import numpy as np

from . import analysis, butterfly, ngspice, probability, vssa
from . import cell as cellmod

TARGET_LOG10 = -2.0       # calculator failure probability near 1 %
SEARCH_STEPS = 8
BATCH = 100               # cell copies in one ngspice run
SEED_BASE = 7001
TEMP = 25
VDD = 1.2


def header(directory, name, section, vret, seed=None):
    return ngspice.kit_header(os.path.join(directory, name), section, TEMP, VDD, vret, seed)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Calculator
# ------------------------------------------------------------------------------

def calculator(cell, vret, directory):
    """Calculator at VRET with the array ground at the clamp's level there."""
    folder = os.path.join(directory, f"calculator_{1e3 * vret:.1f}mV")
    os.makedirs(folder, exist_ok=True)
    ground = vssa.level_at("tt", TEMP, VDD, vret, os.path.join(folder, "vssa"))
    path = header(folder, "header.spice", "mos_tt", vret)
    result = analysis.analyse(cell, [path], vret, folder, lift=ground["vssa"])
    result["vssa"] = ground["vssa"]
    return result


def find_vret(cell, directory, log):
    """Secant search on log10 P against VRET, bounded by SEARCH_STEPS."""
    points = []
    # the array ground lifts the cell, so the 1 % point lies above the unlifted 117 mV
    for vret in (0.18, 0.15):
        result = calculator(cell, vret, directory)
        points.append((vret, result["log_pfail"] / math.log(10), result))
        log(f"calculator at {1e3 * vret:.1f} mV, VSSA {1e3 * result['vssa']:.2f} mV: log10 P {points[-1][1]:.3f}")
    for _ in range(SEARCH_STEPS):
        best = min(points, key=lambda p: abs(p[1] - TARGET_LOG10))
        if abs(best[1] - TARGET_LOG10) < 0.05:
            return best
        (v1, p1, _), (v2, p2, _) = sorted(points, key=lambda p: abs(p[1] - TARGET_LOG10))[:2]
        if p1 == p2:
            break
        vret = v1 + (TARGET_LOG10 - p1) * (v2 - v1) / (p2 - p1)
        vret = round(min(max(vret, 0.1), 0.5), 4)
        result = calculator(cell, vret, directory)
        points.append((vret, result["log_pfail"] / math.log(10), result))
        log(f"calculator at {1e3 * vret:.1f} mV, VSSA {1e3 * result['vssa']:.2f} mV: log10 P {points[-1][1]:.3f}")
    return min(points, key=lambda p: abs(p[1] - TARGET_LOG10))


# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------

def batch_deck(cell, vret, include, count, lift):
    bias = analysis.retention_bias()
    body, vectors = analysis.supplies(vret, lift), []
    for index in range(count):
        tag = f"c{index}"
        body += cellmod.open_copy(cell, tag, bias)
        vectors += list(cellmod.outputs(cell, tag))
    step = vret / 400.0
    deck = ngspice.sweep_deck("holdfail monte carlo", [include], body,
                              -0.1 * vret, 1.1 * vret + 0.5 * step, step, vectors, "batch.dat")
    return deck, vectors, int(round(1.2 * vret / step)) + 1


def classify(cell, vret, folder, vectors, points, levels):
    drive, columns = ngspice.read_sweep(os.path.join(folder, "batch.dat"), vectors, points)
    bistable, trips = [], []
    for index in range(0, len(vectors), 2):
        curves = butterfly.Curves(drive, columns[vectors[index]], columns[vectors[index + 1]], vret)
        has1, has0 = butterfly.states(curves, 0.0, [0.0])
        bistable.append(bool(has1[0] and has0[0]))
        trips.append((curves.crossing("left", levels[0]), curves.crossing("right", levels[1])))
    return bistable, trips


def monte_carlo(cell, vret, lift, samples, directory, levels, log):
    batches = int(math.ceil(samples / BATCH))
    running, results = [], []
    for number in range(batches):
        count = min(BATCH, samples - number * BATCH)
        folder = os.path.join(directory, f"batch_{number:02d}")
        os.makedirs(folder, exist_ok=True)
        ngspice.write_spiceinit(folder)
        include = header(folder, "header.spice", "mos_tt_mismatch", vret, SEED_BASE + number)
        deck, vectors, points = batch_deck(cell, vret, include, count, lift)
        running.append((ngspice.start(folder, "batch", deck), folder, vectors, points))

        # two ngspice runs at a time
        if len(running) == 2 or number == batches - 1:
            for process, path, names, length in running:
                ngspice.finish(process, path, "batch")
                results.append(classify(cell, vret, path, names, length, levels))
            running = []
            log(f"monte carlo: {sum(len(r[0]) for r in results)} samples")
    bistable = [flag for result in results for flag in result[0]]
    trips = np.array([t for result in results for t in result[1]])
    return bistable, trips


# ------------------------------------------------------------------------------
# Binomial interval
# ------------------------------------------------------------------------------

def binomial_tail(k, n, p, upper):
    """P(X >= k) when UPPER, else P(X <= k), for X binomial(n, p)."""
    if p <= 0.0:
        return 1.0 if (not upper or k <= 0) else 0.0
    if p >= 1.0:
        return 1.0 if (upper or k >= n) else 0.0
    terms = range(k, n + 1) if upper else range(0, k + 1)
    logs = [math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1)
            + i * math.log(p) + (n - i) * math.log1p(-p) for i in terms]
    return math.exp(probability.log_sum(logs))


def clopper_pearson(k, n, level=0.95, steps=80):
    """Exact two-sided interval of a binomial proportion, by bisection."""
    if not 0 <= k <= n or n <= 0:
        raise ValueError("need 0 <= k <= n and n > 0")
    alpha = 1.0 - level
    lower, upper = 0.0, 1.0
    if k > 0:
        low, high = 0.0, k / n
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if binomial_tail(k, n, middle, True) > alpha / 2:
                high = middle
            else:
                low = middle
        lower = 0.5 * (low + high)
    if k < n:
        low, high = k / n, 1.0
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if binomial_tail(k, n, middle, False) > alpha / 2:
                low = middle
            else:
                high = middle
        upper = 0.5 * (low + high)
    return lower, upper


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdfail.mc_compare")
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--output", default="runs/mc_compare.txt")
    parser.add_argument("--work", default="build/mc_compare")
    args = parser.parse_args(argv)
    if args.samples < BATCH:
        parser.error(f"--samples must be {BATCH} or more")

    args.work = os.path.abspath(args.work)
    os.makedirs(args.work, exist_ok=True)
    with open("cells/awahold_cell.spice") as handle:
        cell = cellmod.read_cell(handle.read())

    def log(text):
        print(text, flush=True)

    started = cpu_seconds()
    wall = time.time()
    vret, log10_p, result = find_vret(cell, args.work, log)
    search_cpu = cpu_seconds() - started

    started = cpu_seconds()
    calculator(cell, vret, args.work)
    calculator_cpu = cpu_seconds() - started
    levels = result["levels"]

    started = cpu_seconds()
    bistable, trips = monte_carlo(cell, vret, result["vssa"], args.samples, args.work, levels, log)
    monte_carlo_cpu = cpu_seconds() - started

    failures = len(bistable) - sum(bistable)
    p_mc = failures / len(bistable)
    lower, upper = clopper_pearson(failures, len(bistable))
    p_calc = 10.0 ** log10_p
    p_closed = math.exp(result["log_pfail_closed"])
    ratio = p_calc / p_mc if failures else math.inf
    verdict = "within" if 0.5 <= ratio <= 2.0 else "MISS, outside"
    spread = trips.std(axis=0, ddof=1)

    lines = [
        "# made by: python3 -m holdfail.mc_compare"
        + (f" --samples {args.samples}" if args.samples != 2000 else ""),
        "# cell: cells/awahold_cell.spice, open loop in retention bias (WL low, bitlines at VDDA,",
        "# NMOS sources on the array ground at the clamp's level for that VRET, bodies at VSS)",
        "# the calculator folds delvto, factuo (mobility), w and l of all six devices into the",
        "# sigma and mean of each inverter's input offset, taken where the curves touch",
        f"corner                     tt, {TEMP} C",
        f"vret_mv                    {1e3 * vret:.1f}",
        f"vssa_mv                    {1e3 * result['vssa']:.2f} (two DC sweeps: held cell times 256, clamp and footer)",
        f"calculator_pfail           {p_calc:.4e}",
        f"closed_form_pfail          {p_closed:.4e}",
        f"calculator_sigma_mv        " + " ".join(f"{1e3 * st[k]:.3f}" for st in result["states"] for k in ("sigma1", "sigma2"))
        + " (state 1 left right, state 0 left right)",
        f"calculator_mean_mv         " + " ".join(f"{1e3 * st[k]:+.3f}" for st in result["states"] for k in ("mean1", "mean2"))
        + " (the same order)",
        f"calculator_snm_mv          {1e3 * result['snm']:.2f}",
        f"mc_section                 mos_tt_mismatch, seeds {SEED_BASE} to {SEED_BASE + len(range(0, args.samples, BATCH)) - 1}",
        f"mc_samples                 {len(bistable)}",
        f"mc_failures                {failures}",
        f"mc_pfail                   {p_mc:.4e}",
        f"mc_pfail_95_interval       {lower:.4e} {upper:.4e}",
        f"calculator_sigma_trip_mv   {1e3 * result['sigma_trip'][0]:.3f} {1e3 * result['sigma_trip'][1]:.3f}"
        + " (left right, offsets taken at the nominal trip points)",
        f"mc_input_offset_sigma_mv   {1e3 * spread[0]:.3f} {1e3 * spread[1]:.3f} (the same, over the samples)",
        f"ratio_calculator_to_mc     {ratio:.3f}",
        f"agreement                  {verdict} a factor of 2",
        f"cpu_s_calculator           {calculator_cpu:.1f}",
        f"cpu_s_calculator_search    {search_cpu:.1f}",
        f"cpu_s_monte_carlo          {monte_carlo_cpu:.1f}",
        f"wall_s_total               {time.time() - wall:.1f}",
    ]
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
