# ==============================================================================
# ngspice.py : sweep decks, runs and result files
# ==============================================================================

import os
import subprocess

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SweepError(Exception):
    pass


def write_spiceinit(directory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    osdi_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = os.path.join(osdi_dir, name)
        if not os.path.isfile(path):
            raise SweepError(f"missing {path}")
        lines.append(f"osdi '{path}'")
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def kit_header(path, section, temp, vdd, vret, seed=None):
    """A model header for runs outside signoff, in the form signoff writes."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    lines = [f"* {section} at {temp} C", f".lib {models} {section}", f".temp {temp}",
             f".param vdd={vdd:.9g}", f".param vret={vret:.9g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def sweep_deck(title, includes, body, start, stop, step, vectors, data_file):
    """A DC sweep of source vdrive that writes VECTORS with their names."""
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [".options method=gear reltol=1e-4", "vdrive drive 0 0"]
    lines += body
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vdrive {start:.9g} {stop:.9g} {step:.9g}",
              f"wrdata {data_file} " + " ".join(f"v({v})" for v in vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(directory, name, deck):
    """Write DECK and start ngspice on it; returns the process."""
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(directory, name + ".out"), "w")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=directory,
                            stdout=log, stderr=subprocess.STDOUT)


def finish(process, directory, name):
    code = process.wait()
    with open(os.path.join(directory, name + ".out")) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if code != 0 or errors:
        raise SweepError(f"{name}: ngspice exit {code}: " + "; ".join(errors[:3]))
    return text


def run(directory, name, deck):
    return finish(start(directory, name, deck), directory, name)


def read_sweep(path, vectors, points=None):
    """Read a wrdata file; returns the sweep and a dict of named columns."""
    if not os.path.isfile(path):
        raise SweepError(f"no sweep data in {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = handle.read().split("\n")
    wanted = [f"v({v})" for v in vectors]
    if len(header) != len(wanted) + 1 or [h.lower() for h in header[1:]] != wanted:
        raise SweepError(f"{path}: columns {header}, expected the sweep and {wanted}")
    try:
        data = np.array([[float(x) for x in r.split()] for r in rows if r.strip()])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 20:
        raise SweepError(f"{path}: {data.shape[0] if data.ndim else 0} rows, too few or ragged")
    if points is not None and data.shape[0] != points:
        raise SweepError(f"{path}: {data.shape[0]} points, expected {points}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: value not finite")
    sweep = data[:, 0]
    if not np.all(np.diff(sweep) > 0):
        raise SweepError(f"{path}: sweep not increasing")
    return sweep, {v: data[:, i + 1] for i, v in enumerate(vectors)}
