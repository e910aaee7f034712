# ==============================================================================
# analysis.py : hold failure probability of one bias
# ==============================================================================

import math
import os

import numpy as np

from . import butterfly, mismatch, ngspice, probability
from . import cell as cellmod

SWEEP_POINTS = 1200        # nominal curves over -vret .. 2 vret
SENSITIVITY_POINTS = 300   # perturbed copies over -vret/2 .. 3 vret/2
GRID_PER_SIGMA = 4         # dv1 quadrature points per sigma
REFINE_DEPTH = 6           # halvings of the dv1 step where the boundary jumps
REFINE_RANGE = 40.0        # refine only within e^40 of the largest term


def retention_bias():
    """Ports of the cell in retention: WL low, both bitlines at VDDA, NMOS
    sources on the lifted array ground, bodies at VSS."""
    return {"bl": "rail", "blb": "rail", "wl": "0", "vdda": "rail", "vssa": "lift", "vss": "0"}


def supplies(rail, lift):
    return [f"vrail rail 0 {rail:.9g}", f"vlift lift 0 {lift:.9g}"]


def decks(cell, includes, rail, constants, bias=None, span=None, lift=0.0):
    """Nominal and perturbed open-loop sweeps; SPAN is the largest offset,
    LIFT the level of node lift (the array ground)."""
    bias = bias or retention_bias()
    span = rail if span is None else span
    supply = "\n".join(supplies(rail, lift))

    # nominal butterfly
    body = [supply] + cellmod.open_copy(cell, "n", bias)
    vectors = list(cellmod.outputs(cell, "n"))
    step = (rail + 2.0 * span) / (SWEEP_POINTS - 1)
    nominal = ngspice.sweep_deck("holdfail butterfly", includes, body,
                                 -span, rail + span + 0.5 * step, step, vectors, "butterfly.dat")

    # one copy a parameter and sign
    table = mismatch.perturbations(cell, constants)
    body = [supply] + cellmod.open_copy(cell, "n", bias)
    moved = list(cellmod.outputs(cell, "n"))
    for tag, _, _, _, _, offset, geometry in table:
        body += cellmod.open_copy(cell, tag, bias, offset, geometry)
        moved += list(cellmod.outputs(cell, tag))
    step = (rail + span) / SENSITIVITY_POINTS
    sensitivity = ngspice.sweep_deck("holdfail sensitivity", includes, body,
                                     -0.5 * span, rail + 0.5 * span + 0.5 * step, step, moved,
                                     "sensitivity.dat")
    return (nominal, vectors), (sensitivity, moved), table


def axis_offset(curves, select, sign, span, steps=60):
    """Smallest dv1 of SIGN on the dv2 = 0 axis that loses the state SELECT."""
    low, high = 0.0, sign * span
    if states_at(curves, high, select):
        return math.inf
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if states_at(curves, middle, select):
            low = middle
        else:
            high = middle
    return abs(0.5 * (low + high))


def states_at(curves, dv1, select):
    return bool(butterfly.states(curves, dv1, [0.0])[select][0])


def sweep(cell, includes, rail, directory, constants=None, bias=None, span=None, min_swing=0.5, lift=0.0):
    """Run both sweeps in DIRECTORY; returns the nominal curves and sensitivity."""
    constants = constants or mismatch.kit_constants()
    ngspice.write_spiceinit(directory)
    (nominal, vectors), (sensitivity, moved), table = decks(cell, includes, rail, constants, bias, span, lift)

    # one after the other, so a bench holds one simulator at a time
    ngspice.run(directory, "butterfly", nominal)
    ngspice.run(directory, "sensitivity", sensitivity)
    drive, columns = ngspice.read_sweep(os.path.join(directory, "butterfly.dat"), vectors, SWEEP_POINTS)
    curves = butterfly.Curves(drive, columns[vectors[0]], columns[vectors[1]], rail, min_swing)
    drive_s, moved_columns = ngspice.read_sweep(os.path.join(directory, "sensitivity.dat"), moved,
                                                SENSITIVITY_POINTS + 1)
    return curves, mismatch.Sensitivity(cell, drive_s, moved_columns, table)


def analyse(cell, includes, vret, directory, constants=None, lift=0.0):
    """Hold failure in retention bias with the array ground at LIFT; returns
    the figures and a report."""
    curves, sensitivity = sweep(cell, includes, vret, directory, constants, lift=lift)
    return figures(curves, sensitivity.sigma)


def _jump(a, b):
    if math.isinf(a) or math.isinf(b):
        return 0.0 if a == b else math.inf
    return abs(a - b)


def _terms(dv1, bound, sign, sigma1, sigma2):
    return np.array([-0.5 * (x / sigma1) ** 2 + probability.log_tail(sign * g, sigma2)
                     for x, g in zip(dv1, bound)])


def boundary_grid(curves, sigma1, sigma2, span, signs=((0, 1.0), (1, -1.0))):
    """Boundaries g1 and g0 on a dv1 grid, refined where either jumps.

    Where the boundary runs nearly parallel to dv2 it moves by more than a
    sigma between grid points, and the quadrature along dv1 would step over
    it; those intervals are halved while they carry weight. SIGNS pairs each
    boundary with the side of it that fails (+1 above, -1 below).
    """
    count = int(math.ceil(span / min(sigma1, sigma2) * GRID_PER_SIGMA))
    dv1 = list(np.linspace(-span, span, 2 * count + 1))
    step = min(sigma1, sigma2) / 2.0
    rows = {x: butterfly.boundary(curves, x, step, span) for x in dv1}
    for _ in range(REFINE_DEPTH):
        dv1 = sorted(rows)
        grid = np.array(dv1)
        added = []
        for select, sign in signs:
            bound = [rows[x][select] for x in dv1]
            terms = _terms(grid, bound, sign, sigma1, sigma2)
            floor = terms.max() - REFINE_RANGE
            for i in range(len(dv1) - 1):
                if _jump(bound[i], bound[i + 1]) > 0.25 * sigma2 and max(terms[i], terms[i + 1]) > floor:
                    added.append(0.5 * (dv1[i] + dv1[i + 1]))
        if not added:
            break
        for x in set(added):
            rows[x] = butterfly.boundary(curves, x, step, span)
    dv1 = sorted(rows)
    return np.array(dv1), [rows[x][0] for x in dv1], [rows[x][1] for x in dv1]


def most_probable(dv1, bound, offsets):
    """Index of the boundary point nearest the mean in sigma units.

    OFFSETS is (sigma1, sigma2, terms, mean1, mean2) as SIGMA_AT gives it.
    """
    sigma1, sigma2, _, mean1, mean2 = offsets
    bound = np.asarray(bound, dtype=float)
    finite = np.isfinite(bound)
    if not finite.any():
        return None
    distance = np.where(finite, ((dv1 - mean1) / sigma1) ** 2
                        + ((np.where(finite, bound, 0.0) - mean2) / sigma2) ** 2, np.inf)
    return int(np.argmin(distance))


def figures(curves, sigma_at, rounds=3):
    """Boundary, sigmas at the touch points, integral and closed form.

    SIGMA_AT(level_left, level_right) gives the input-offset sigmas, terms
    and means of both halves at those output levels (None for the nominal
    trip points).
    """
    span = curves.span()
    start = sigma_at(None, None)
    step = min(start[0], start[1]) / 2.0
    dv1, g1, g0 = boundary_grid(curves, start[0], start[1], span)

    # sigmas where each state vanishes most probably
    # Each state is integrated with its own sigmas and the two are added.
    # Where both are lost (far past the rail) that counts twice, which can
    # only raise the figure.
    never = np.full(dv1.size, math.inf)
    per_state = []
    for select, bound, other in ((0, g1, -never), (1, g0, never)):
        offsets, levels, _ = refine_offsets(curves, dv1, bound, select, start, sigma_at, rounds)
        sigma1, sigma2, terms, mean1, mean2 = offsets
        pair = (bound, other) if select == 0 else (other, bound)
        log_p = probability.log_failure(dv1, pair[0], pair[1], sigma1, sigma2,
                                        mean1=mean1, mean2=mean2)[0]
        per_state.append({"log_p": log_p, "sigma1": sigma1, "sigma2": sigma2,
                          "mean1": mean1, "mean2": mean2, "levels": levels, "terms": terms})
    log_p = probability.log_sum([state["log_p"] for state in per_state])

    # closed form from the nominal margins and axis offsets
    snm1, snm0 = butterfly.noise_margins(curves)
    at_zero = butterfly.boundary(curves, 0.0, step, span)
    lost1 = min(at_zero[0], axis_offset(curves, 0, -1, span))
    lost0 = min(-at_zero[1], axis_offset(curves, 1, 1, span))
    closed = []
    for state, snm, lost in zip(per_state, (snm1, snm0), (lost1, lost0)):
        sigma = math.sqrt(0.5 * (state["sigma1"] ** 2 + state["sigma2"] ** 2))
        closed.append(probability.log_closed_form(snm, lost, sigma))
    log_closed = probability.log_sum(closed)

    report = []
    for name, state, snm, lost in zip(("state 1", "state 0"), per_state, (snm1, snm0), (lost1, lost0)):
        touch = "nominal trip points" if state["levels"] is None else \
            f"Q {1e3 * state['levels'][0]:.2f} mV, QB {1e3 * state['levels'][1]:.2f} mV"
        report += [f"{name}: noise margin {1e3 * snm:.2f} mV, axis offset at loss {1e3 * lost:.2f} mV",
                   f"{name}: touch point {touch}",
                   f"{name}: sigma left {1e3 * state['sigma1']:.3f} mV, right {1e3 * state['sigma2']:.3f} mV",
                   f"{name}: mean left {1e3 * state['mean1']:+.3f} mV, right {1e3 * state['mean2']:+.3f} mV",
                   f"{name}: log10 P lost {state['log_p'] / math.log(10):.3f}",
                   f"{name}: input offset per one-sigma move (device parameter mV):"]
        report += [f"  {device} {parameter} {1e3 * shift:+.3f}" for device, parameter, shift in state["terms"]]
    report.append("boundary (dv1 g1 g0, mV):")
    report += [f"  {1e3 * x:.2f} {1e3 * a:.2f} {1e3 * b:.2f}" for x, a, b in zip(dv1, g1, g0)]
    sigmas = [state[key] for state in per_state for key in ("sigma1", "sigma2")]
    return {"log_pfail": log_p, "log_pfail_closed": log_closed,
            "snm": min(snm1, snm0), "sigma": max(sigmas),
            "states": per_state, "sigma_trip": start[:2],
            "levels": (curves.crossing("left"), curves.crossing("right")), "report": report}


def refine_offsets(curves, dv1, bound, select, start, sigma_at, rounds):
    """Input-offset sigmas taken where the curves touch at the most probable failure.

    Starts from START and moves to the touch point of the boundary's most
    probable point, ROUNDS times at most. Returns the offsets, the touch
    levels (None if none was found) and the index of the last most probable
    point.
    """
    offsets, levels, index = start, None, None
    for _ in range(rounds):
        index = most_probable(dv1, bound, offsets)
        if index is None:
            break
        touch = butterfly.touch_point(curves, dv1[index], bound[index], select)
        if touch is None:
            break
        levels = touch
        offsets = sigma_at(*touch)
    return offsets, levels, index


def write_figures(curves, sigma_at, select, rounds=3):
    """Probability that a write leaves the old state standing.

    SELECT 0: the old state is state 1 (Q high, written through BL low);
    SELECT 1: the old state is state 0 (written through BLB low). The write
    fails wherever the old state still exists.
    """
    span = curves.span()
    start = sigma_at(None, None)
    # the old state fails the write where it still exists
    dv1, g1, g0 = boundary_grid(curves, start[0], start[1], span, ((select, -1.0 if select == 0 else 1.0),))
    bound = g1 if select == 0 else g0

    offsets, levels, index = refine_offsets(curves, dv1, bound, select, start, sigma_at, rounds)
    sigma1, sigma2, terms, mean1, mean2 = offsets

    never = [math.inf] * dv1.size
    if select == 0:
        pair = (never, bound)
    else:
        pair = (bound, [-math.inf] * dv1.size)
    log_p = probability.log_failure(dv1, pair[0], pair[1], sigma1, sigma2, mean1=mean1, mean2=mean2)[0]
    distance = math.inf if index is None else \
        math.hypot((dv1[index] - mean1) / sigma1, (bound[index] - mean2) / sigma2)
    report = [f"old state {1 - select}: most probable failure {distance:.2f} sigma",
              f"sigma left {1e3 * sigma1:.3f} mV, right {1e3 * sigma2:.3f} mV",
              "touch point " + ("nominal trip points" if levels is None else
                                f"Q {1e3 * levels[0]:.2f} mV, QB {1e3 * levels[1]:.2f} mV")]
    report += [f"  {device} {parameter} {1e3 * shift:+.3f}" for device, parameter, shift in terms]
    return {"log_pfail": log_p, "distance": distance, "sigma": max(sigma1, sigma2),
            "report": report}
