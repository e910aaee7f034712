# ==============================================================================
# mismatch.py : kit mismatch and equivalent trip-point sigma
# ==============================================================================
# The kit varies each device's delvto, factuo (mobility), w and l. Each is
# moved by one sigma either way in its own open-loop copy, the input offset of
# the half it acts on is taken at a given output level, and the squares are
# summed. The offset is the move along the input axis, not the move of the
# trip point, which is smaller by the gain over one plus the gain. A curve
# does not move by the same amount both ways, so the offsets also get a mean.
# delvto is applied as a gate offset and factuo as the multiplier m, which
# scales the channel current as the mobility factor does. Only squares are
# summed, so the sign of each move does not matter.

import math
import os
import re

import numpy as np

from . import cell as cellmod

KIT_FILE = ("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
KIT_KEYS = {"delvto": "delvto_mm", "factuo": "factuo_mm", "w": "dw_mm", "l": "dl_mm"}


class MismatchError(Exception):
    pass


def kit_constants(path=None):
    """{kind: {parameter: value}} from the kit's sg13_lv mismatch file."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MismatchError("PDK_ROOT is not set")
        path = os.path.join(root, *KIT_FILE)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MismatchError(f"kit mismatch file: {error}") from None
    constants = {}
    for kind in ("nmos", "pmos"):
        constants[kind] = {}
        for key, suffix in KIT_KEYS.items():
            found = re.findall(rf"^\s*\.param\s+sg13g2_lv_{kind}_{suffix}\s*=\s*(\S+)", text, re.M | re.I)
            if len(found) != 1:
                raise MismatchError(f"{path}: sg13g2_lv_{kind}_{suffix} found {len(found)} times")
            constants[kind][key] = cellmod.spice_number(found[0])
    return constants


def device_sigmas(device, constants):
    """One-sigma value of each mismatch parameter of a device."""
    k = constants[device.kind]
    area = device.w * device.l * 1e12
    return {"delvto": k["delvto"] / math.sqrt(area),
            "factuo": k["factuo"] / math.sqrt(area),
            "w": k["w"],
            "l": k["l"]}


def perturbations(cell, constants):
    """(tag, device, parameter, sigma, sign, gate_offset, geometry) of every copy."""
    result = []
    for index, device in enumerate(cell.devices):
        for parameter, sigma in device_sigmas(device, constants).items():
            for sign in (1, -1):
                offset, geometry = {}, {}
                if parameter == "delvto":
                    offset[device.name] = sign * sigma
                elif parameter == "factuo":
                    geometry[device.name] = (0.0, 0.0, 1.0 + sign * sigma)
                elif parameter == "w":
                    geometry[device.name] = (sign * sigma, 0.0, 1.0)
                else:
                    geometry[device.name] = (0.0, sign * sigma, 1.0)
                tag = f"s{index}{parameter}{'p' if sign > 0 else 'm'}"
                result.append((tag, device, parameter, sigma, sign, offset, geometry))
    return result


def trip_point(drive, out):
    """Input where the output equals the input."""
    diff = out - drive
    index = np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0]
    if index.size != 1:
        raise MismatchError(f"transfer curve crosses its input {index.size} times")
    i = index[0]
    return drive[i] + diff[i] * (drive[i + 1] - drive[i]) / (diff[i] - diff[i + 1])


def crossing(drive, out, level):
    """Input where a falling transfer curve passes LEVEL."""
    diff = out - level
    index = np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0]
    if index.size != 1:
        raise MismatchError(f"transfer curve passes {level:.4g} V {index.size} times")
    i = index[0]
    return drive[i] + diff[i] * (drive[i + 1] - drive[i]) / (diff[i] - diff[i + 1])


class Sensitivity:
    """Perturbed transfer curves, read as input offsets at any output level."""

    def __init__(self, cell, drive, columns, table, nominal="n"):
        self.cell = cell
        self.drive = np.asarray(drive, dtype=float)
        self.columns = columns
        self.tags = {(device.name, parameter, sign): tag
                     for tag, device, parameter, _, sign, _, _ in table}
        self.nominal = nominal
        self.trip = {node: trip_point(self.drive, columns[f"{node}_{nominal}"])
                     for node in (cell.q, cell.qb)}

    def sigma(self, level_left=None, level_right=None):
        """Sigma and mean of the input offset of the left and right halves.

        Each offset is the move of a curve along its input axis where it
        passes the given output level (the nominal trip point when None).
        The mean is the second-order term, half the sum of the two moves of
        each parameter. Returns (sigma_left, sigma_right, terms, mean_left,
        mean_right), terms holding the first-order move of each parameter.
        """
        cell = self.cell
        level = {cell.q: self.trip[cell.q] if level_left is None else level_left,
                 cell.qb: self.trip[cell.qb] if level_right is None else level_right}
        centre = {node: crossing(self.drive, self.columns[f"{node}_{self.nominal}"], level[node])
                  for node in level}
        variance = {cell.q: 0.0, cell.qb: 0.0}
        mean = {cell.q: 0.0, cell.qb: 0.0}
        terms = []
        for device in cell.devices:
            node = cell.half_of(device)
            for parameter in ("delvto", "factuo", "w", "l"):
                plus, minus = [crossing(self.drive,
                                        self.columns[f"{node}_{self.tags[(device.name, parameter, sign)]}"],
                                        level[node]) - centre[node] for sign in (1, -1)]
                shift = 0.5 * (plus - minus)
                variance[node] += shift * shift
                mean[node] += 0.5 * (plus + minus)
                terms.append((device.name, parameter, shift))
        return (math.sqrt(variance[cell.q]), math.sqrt(variance[cell.qb]), terms,
                mean[cell.q], mean[cell.qb])
