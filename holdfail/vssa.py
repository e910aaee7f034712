# ==============================================================================
# vssa.py : array ground level in retention, from two DC sweeps
# ==============================================================================
# VSSA settles where the held array's leakage into it equals what the clamp
# and the off footer take out. Each side is swept over VSSA on its own: one
# held cell (state set by .nodeset, WL low, bitlines and VDDA on the rail)
# times the number of cells, and the header with its retention controls. A
# plain operating point of both together is never used, because it can find
# every cell at its symmetric point. The replica column sits on its own rail,
# which the header cuts in retention, and the write paths end on VSS, so
# neither loads VSSA.
#
# Run on its own, from the project root with PDK_ROOT set:
#   python3 -m holdfail.vssa --corner ff --temp 85 [--vdd 1.32] [--vret 0.5]
# or on a model header and netlist that hold the cell and the header:
#   python3 -m holdfail.vssa --header H --netlist N --vdd 1.32 --vret 0.5 --work DIR

import argparse
import math
import os
import re
import sys

import numpy as np

from . import ngspice
from . import cell as cellmod

CELLS = 256
STEP = 0.002               # VSSA sweep step, V
TOP = 0.3                  # VSSA sweep end, V
HEADER = "awahold_header"

# header ports in retention: RETV at VDD turns MPV, the replica rail and the
# footer off; RETR low turns MPR on
HEADER_BIAS = {"vdd": "supply", "vret": "rail", "vdda": "rail", "vssa": "lift",
               "rvdd": "replica", "retv": "supply", "retr": "0", "vss": "0"}


class LevelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Intersection
# ------------------------------------------------------------------------------

def intersect(level, into, out_of):
    """VSSA where the current INTO the node equals the current OUT_OF it.

    INTO falls and OUT_OF rises with the level where they meet, which is the
    only stable point; the grid may come in either order. Exactly one such
    crossing must lie on the grid.
    """
    level = np.asarray(level, dtype=float)
    into = np.asarray(into, dtype=float)
    out_of = np.asarray(out_of, dtype=float)
    if level.ndim != 1 or level.shape != into.shape or level.shape != out_of.shape:
        raise LevelError("sweeps of unequal length")
    if level.size < 3:
        raise LevelError("sweeps too short")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(into)) and np.all(np.isfinite(out_of))):
        raise LevelError("sweep value not finite")
    order = np.argsort(level)
    level, into, out_of = level[order], into[order], out_of[order]
    if not np.all(np.diff(level) > 0):
        raise LevelError("sweep levels repeat")

    excess = into - out_of
    falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    rises = np.nonzero((excess[:-1] <= 0) & (excess[1:] > 0))[0]
    if rises.size:
        raise LevelError(f"the currents also cross the unstable way at {level[rises[0]]:.4g} V")
    if falls.size != 1:
        raise LevelError(f"the currents cross {falls.size} times on the sweep")
    i = falls[0]
    share = excess[i] / (excess[i] - excess[i + 1])
    return float(level[i] + share * (level[i + 1] - level[i]))


# ------------------------------------------------------------------------------
# Sweep decks
# ------------------------------------------------------------------------------

def subckt_ports(text, name):
    """Port names of subcircuit NAME in a netlist, lower case."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    found = [line.lower().split()[2:] for line in lines
             if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(found) != 1:
        raise LevelError(f"subcircuit {name} found {len(found)} times")
    return [p for p in found[0] if "=" not in p]


def cell_deck(cell, includes, vret):
    """One cell in each state, WL low, bitlines and VDDA at VRET, over VSSA."""
    bias = {"bl": "rail", "blb": "rail", "wl": "0", "vdda": "rail", "vssa": "lift", "vss": "0"}
    missing = set(cell.ports) - set(bias)
    if missing:
        raise LevelError(f"no retention bias for cell ports {sorted(missing)}")
    lines = [f"* held cell over VSSA"]
    lines += [f".include {path}" for path in includes]
    lines += [".options method=gear reltol=1e-4",
              f"vrail rail 0 {vret:.9g}",
              "vlift lift 0 0"]
    ports = " ".join(bias[p] for p in cell.ports)
    for tag, high in (("one", cell.q), ("zero", cell.qb)):
        low = cell.qb if high == cell.q else cell.q
        lines.append(f"vm{tag} lift lift_{tag} 0")
        lines.append(f"x{tag} {ports.replace('lift', f'lift_{tag}')} {cell.name}")
        lines.append(f".nodeset v(x{tag}.{high})={vret:.9g} v(x{tag}.{low})=0")
    vectors = ["i(vmone)", "i(vmzero)", "v(xone.%s)" % cell.q, "v(xone.%s)" % cell.qb,
               "v(xzero.%s)" % cell.q, "v(xzero.%s)" % cell.qb]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vlift 0 {TOP:.9g} {STEP:.9g}",
              "wrdata cell_sweep.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def header_deck(ports, includes, vdd, vret):
    """The header in retention, its VSSA pin swept."""
    missing = [p for p in ports if p not in HEADER_BIAS]
    if missing:
        raise LevelError(f"no retention bias for header ports {missing}")
    lines = ["* header in retention over VSSA"]
    lines += [f".include {path}" for path in includes]
    lines += [".options method=gear reltol=1e-4",
              f"vsupply supply 0 {vdd:.9g}",
              f"vrail rail 0 {vret:.9g}",
              "vlift lift 0 0",
              f"xhdr {' '.join(HEADER_BIAS[p] for p in ports)} {HEADER}"]
    vectors = ["i(vlift)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vlift 0 {TOP:.9g} {STEP:.9g}",
              "wrdata header_sweep.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def read_columns(path, vectors):
    """A wrdata table with the sweep first; returns the sweep and the columns."""
    if not os.path.isfile(path):
        raise LevelError(f"no sweep data in {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if [h.lower() for h in header[1:]] != [v.lower() for v in vectors]:
        raise LevelError(f"{path}: columns {header[1:]}, expected {vectors}")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise LevelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(vectors) + 1 or data.shape[0] < 3:
        raise LevelError(f"{path}: too few or ragged rows")
    return data[:, 0], {v: data[:, i + 1] for i, v in enumerate(vectors)}


def level(cell, netlist_text, includes, vdd, vret, directory, cells=CELLS):
    """VSSA level and the currents at it; runs both sweeps in DIRECTORY."""
    ports = subckt_ports(netlist_text, HEADER)
    ngspice.write_spiceinit(directory)
    cell_text, cell_vectors = cell_deck(cell, includes, vret)
    header_text, header_vectors = header_deck(ports, includes, vdd, vret)
    # one after the other: each takes well under a second
    ngspice.run(directory, "cell_sweep", cell_text)
    ngspice.run(directory, "header_sweep", header_text)

    lift, columns = read_columns(os.path.join(directory, "cell_sweep.dat"), cell_vectors)
    lift_h, header_columns = read_columns(os.path.join(directory, "header_sweep.dat"), header_vectors)
    if lift.shape != lift_h.shape or not np.allclose(lift, lift_h, atol=1e-9):
        raise LevelError("the two sweeps have different VSSA grids")

    # Both copies must hold their state. Near the top of the sweep at a low
    # rail they may not, so the sweep is cut where the first one lets go and
    # the crossing must lie below that.
    q1, qb1, q0, qb0 = (columns[v] for v in cell_vectors[2:])
    swing = 0.5 * (vret - lift)
    lost = np.nonzero((q1 - qb1 < swing) | (qb0 - q0 < swing))[0]
    if lost.size:
        if lost[0] < 3:
            raise LevelError("a held cell lost its state at the bottom of the VSSA sweep")
        keep = slice(0, lost[0])
        lift, lift_h = lift[keep], lift_h[keep]
        columns = {key: value[keep] for key, value in columns.items()}
        header_columns = {key: value[keep] for key, value in header_columns.items()}

    # ammeters read the current from VSSA into each cell's source pin, so the
    # cells push minus that into VSSA; the sweep source takes the header's
    per_cell = -0.5 * (columns["i(vmone)"] + columns["i(vmzero)"])
    array = cells * per_cell
    clamp = -header_columns["i(vlift)"]
    found = intersect(lift, array, clamp)
    return {"vssa": found,
            "i_array": float(np.interp(found, lift, array)),
            "i_cell": float(np.interp(found, lift, per_cell)),
            "i_cell_unlifted": float(per_cell[0])}


# ------------------------------------------------------------------------------
# Outside signoff
# ------------------------------------------------------------------------------

def project_netlist(folder):
    """The project's cell and header in one file in FOLDER; returns its text and path."""
    text = "".join(open(os.path.join("cells", f"{name}.spice")).read()
                   for name in ("awahold_cell", HEADER))
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return text, path


def corner_header(folder, corner, temp, vdd, vret):
    """Model header with the thin- and thick-oxide MOS, resistor and capacitor
    sections that the header needs, typical passives."""
    path = ngspice.kit_header(os.path.join(folder, "header.spice"), f"mos_{corner}", temp, vdd, vret)
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    with open(path, "a") as handle:
        handle.write(f".lib {models}/cornerMOShv.lib mos_{corner}\n"
                     f".lib {models}/cornerRES.lib res_typ\n"
                     f".lib {models}/cornerCAP.lib cap_typ\n")
    return path


def level_at(corner, temp, vdd, vret, folder):
    """VSSA level of the project's cells at one corner, outside signoff."""
    os.makedirs(folder, exist_ok=True)
    text, path = project_netlist(folder)
    header = corner_header(folder, corner, temp, vdd, vret)
    return level(cellmod.read_cell(text), text, [header, path], vdd, vret, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdfail.vssa")
    parser.add_argument("--corner", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vret", type=float, default=0.5)
    parser.add_argument("--work", default="build/vssa")
    args = parser.parse_args(argv)
    given = args.header is not None and args.netlist is not None
    if given == (args.corner is not None):
        parser.error("give either --corner and --temp, or --header and --netlist")
    try:
        if given:
            if args.vdd is None:
                parser.error("--header needs --vdd")
            folder = os.path.abspath(args.work)
            os.makedirs(folder, exist_ok=True)
            with open(args.netlist) as handle:
                text = handle.read()
            result = level(cellmod.read_cell(text), text, [os.path.abspath(args.header), os.path.abspath(args.netlist)],
                           args.vdd, args.vret, folder)
        else:
            if args.temp is None:
                parser.error("--corner needs --temp")
            vdd = args.vdd if args.vdd is not None else {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.32}[args.corner]
            folder = os.path.abspath(os.path.join(args.work, f"{args.corner}_{args.temp:g}_{1e3 * args.vret:g}"))
            result = level_at(args.corner, args.temp, vdd, args.vret, folder)
    except (OSError, KeyError, cellmod.NetlistError, ngspice.SweepError, LevelError) as error:
        print(f"vssa: {error}", file=sys.stderr)
        return 1
    print(f"vssa_mv = {1e3 * result['vssa']:.2f}")
    print(f"i_array_na = {1e9 * result['i_array']:.3f}")
    print(f"i_cell_na = {1e9 * result['i_cell']:.5f}")
    print(f"i_cell_unlifted_na = {1e9 * result['i_cell_unlifted']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
