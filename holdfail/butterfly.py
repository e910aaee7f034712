# ==============================================================================
# butterfly.py : stable states, noise margins and failure boundary
# ==============================================================================
# dv1 shifts the trip point of the left inverter (input QB, output Q) up,
# dv2 that of the right inverter (input Q, output QB). An input offset moves
# a transfer curve along its input axis and nothing else, so the curves of one
# sweep serve every offset pair. State 1 is Q high.

import math

import numpy as np


class BoundaryError(Exception):
    pass


class Curves:
    """Transfer curves of the two halves against the gate drive."""

    def __init__(self, drive, left, right, vdda, min_swing=0.5):
        self.drive = np.asarray(drive, dtype=float)
        self.left = np.asarray(left, dtype=float)
        self.right = np.asarray(right, dtype=float)
        self.vdda = float(vdda)
        if not (self.drive.shape == self.left.shape == self.right.shape) or self.drive.size < 20:
            raise BoundaryError("transfer curves of unequal length or too short")
        if not np.all(np.isfinite(self.drive)) or not np.all(np.diff(self.drive) > 0):
            raise BoundaryError("gate drive not increasing")
        for name, out in (("left", self.left), ("right", self.right)):
            if not np.all(np.isfinite(out)):
                raise BoundaryError(f"{name} curve not finite")
            if out[0] - out[-1] < min_swing * self.vdda:
                raise BoundaryError(f"{name} curve does not invert")
        if self.drive[0] > 0 or self.drive[-1] < self.vdda:
            raise BoundaryError("gate drive does not span the rail")

    def span(self):
        """Largest offset the sweep covers on both sides."""
        return min(-self.drive[0], self.drive[-1] - self.vdda)

    def crossing(self, side, level=None):
        """Input where a curve passes LEVEL, or its own input when None."""
        out = self.left if side == "left" else self.right
        diff = out - (self.drive if level is None else level)
        index = np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0]
        if index.size != 1:
            raise BoundaryError(f"{side} curve crosses {index.size} times")
        i = index[0]
        return self.drive[i] + diff[i] * (self.drive[i + 1] - self.drive[i]) / (diff[i] - diff[i + 1])


def states(curves, dv1, dv2, points=1200):
    """Whether state 1 and state 0 exist, for one dv1 and an array of dv2."""
    dv2 = np.atleast_1d(np.asarray(dv2, dtype=float))
    margin = 0.05 * curves.vdda
    q = np.linspace(-margin, curves.vdda + margin, points)
    qb = np.interp((q[None, :] - dv2[:, None]).ravel(), curves.drive, curves.right).reshape(dv2.size, points)
    loop = np.interp((qb - dv1).ravel(), curves.drive, curves.left).reshape(dv2.size, points)
    h = loop - q[None, :]

    # stable fixed points: the loop map falls through the diagonal
    stable = (h[:, :-1] > 0) & (h[:, 1:] <= 0)
    high = stable & (q[None, :-1] > qb[:, :-1])
    low = stable & (q[None, :-1] <= qb[:, :-1])
    return high.any(axis=1), low.any(axis=1)


def _first(flags):
    index = np.nonzero(flags)[0]
    return None if index.size == 0 else index[0]


def _last(flags):
    index = np.nonzero(flags)[0]
    return None if index.size == 0 else index[-1]


def boundary(curves, dv1, step, span=None, refine=2):
    """Failure boundary at one dv1.

    Returns (g1, g0): state 1 is lost for dv2 above g1, state 0 for dv2
    below g0; -inf and +inf stand for everywhere and nowhere in the span.
    Where existence is not monotonic in dv2 (only far past the rail, where
    both nodes sit low), the edge nearest the origin is taken, which can only
    enlarge the failing region.
    """
    span = curves.span() if span is None else span
    dv2 = np.arange(-span, span + 0.5 * step, step)
    has1, has0 = states(curves, dv1, dv2)

    # state 1: first loss going up
    index = _first(~has1)
    if index is None:
        g1 = math.inf
    elif index == 0:
        g1 = -math.inf
    else:
        low, high = dv2[index - 1], dv2[index]
        for _ in range(refine):
            grid = np.linspace(low, high, 33)
            inner = _first(~states(curves, dv1, grid)[0])
            low, high = grid[max(inner - 1, 0)], grid[inner]
        g1 = 0.5 * (low + high)

    # state 0: last loss going up
    index = _last(~has0)
    if index is None:
        g0 = -math.inf
    elif index == dv2.size - 1:
        g0 = math.inf
    else:
        low, high = dv2[index], dv2[index + 1]
        for _ in range(refine):
            grid = np.linspace(low, high, 33)
            inner = _last(~states(curves, dv1, grid)[1])
            low, high = grid[inner], grid[min(inner + 1, grid.size - 1)]
        g0 = 0.5 * (low + high)
    return g1, g0


def touch_point(curves, dv1, dv2, select, points=4000):
    """Storage node voltages (Q, QB) where a vanishing state touches.

    On the boundary the stable point of the state and the metastable point
    merge: for state 1 (SELECT 0) at the last local maximum of F(Q) - Q on
    the Q-high side, for state 0 at the first local minimum on the Q-low side.
    Returns None when there is no such extremum.
    """
    margin = 0.05 * curves.vdda
    q = np.linspace(-margin, curves.vdda + margin, points)
    qb = np.interp(q - dv2, curves.drive, curves.right)
    h = np.interp(qb - dv1, curves.drive, curves.left) - q
    inner = np.arange(1, points - 1)
    if select == 0:
        peaks = inner[(h[inner] >= h[inner - 1]) & (h[inner] > h[inner + 1]) & (q[inner] > qb[inner])]
        index = peaks[-1] if peaks.size else None
    else:
        peaks = inner[(h[inner] <= h[inner - 1]) & (h[inner] < h[inner + 1]) & (q[inner] < qb[inner])]
        index = peaks[0] if peaks.size else None
    if index is None:
        return None
    return float(q[index]), float(qb[index])


def noise_margins(curves, dv1=0.0, dv2=0.0, points=4000):
    """Static noise margin of the lobe of state 1 and of state 0 (0 if lost)."""
    root2 = math.sqrt(2.0)

    # right curve: x = Q, y = QB; left curve: y = QB, x = Q
    xa, ya = curves.drive + dv2, curves.right
    xb, yb = curves.left[::-1], (curves.drive + dv1)[::-1]
    va, ua = (xa - ya) / root2, (xa + ya) / root2
    vb, ub = (xb - yb) / root2, (xb + yb) / root2
    if not (np.all(np.diff(va) > 0) and np.all(np.diff(vb) > 0)):
        raise BoundaryError("transfer curve not monotonic")
    v = np.linspace(max(va[0], vb[0]), min(va[-1], vb[-1]), points)
    separation = np.interp(v, va, ua) - np.interp(v, vb, ub)

    crossings = np.nonzero(np.sign(separation[:-1]) * np.sign(separation[1:]) < 0)[0]
    if crossings.size < 3:
        return 0.0, 0.0
    if crossings.size > 3:
        raise BoundaryError(f"butterfly has {crossings.size} crossings")
    low, middle, high = crossings
    lobe1 = np.max(np.abs(separation[middle + 1:high + 1])) / root2
    lobe0 = np.max(np.abs(separation[low + 1:middle + 1])) / root2
    return float(lobe1), float(lobe0)
