# ==============================================================================
# synthetic.py : logistic transfer curves for the calculator tests
# ==============================================================================

import numpy as np

from holdfail import butterfly

RAIL = 1.0


def logistic(x, trip, steepness):
    return RAIL / (1.0 + np.exp(steepness * (x - trip)))


def curves(left_trip=0.5, right_trip=0.5, steepness=12.0, points=3001):
    drive = np.linspace(-RAIL, 2.0 * RAIL, points)
    return butterfly.Curves(drive, logistic(drive, left_trip, steepness),
                            logistic(drive, right_trip, steepness), RAIL)
