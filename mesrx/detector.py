import math
from typing import NamedTuple

import numpy as np


class PhaseFit(NamedTuple):
    """step(theta) = a + b cos(theta - theta0), theta0 in degrees, b >= 0."""

    a: float
    b: float
    theta0: float


def fit_phases(steps, phases_deg=(0, 90, 180, 270)):
    """Least-squares fit of a + b cos(theta - theta0) to the steps at phases_deg.

    For four quarter turns this is a = mean, b cos(theta0) = (s0 - s180) / 2
    and b sin(theta0) = (s90 - s270) / 2.
    """
    steps = np.asarray(steps, dtype=float)
    theta = np.radians(np.asarray(phases_deg, dtype=float))
    if steps.shape != theta.shape or len(steps) < 3 or not np.all(np.isfinite(steps)):
        raise ValueError("need a finite step at each of three or more phases")
    basis = np.column_stack([np.ones_like(theta), np.cos(theta), np.sin(theta)])
    (a, in_phase, quadrature), *_ = np.linalg.lstsq(basis, steps, rcond=None)
    theta0 = math.degrees(math.atan2(quadrature, in_phase)) % 360
    return PhaseFit(float(a), math.hypot(in_phase, quadrature), theta0)


def worst_step(fit):
    """Least step over all phases."""
    return fit.a - fit.b


def worst_phase_deg(fit):
    """Phase of the least step."""
    return (fit.theta0 + 180) % 360
