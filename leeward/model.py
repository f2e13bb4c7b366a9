"""Model of errors and noise of the leeward-gm biquad."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    """Parameters or sweeps that the model cannot use."""


# Linear biquad
#
# Differential node equations, with G the transconductance per side and C1, C2 the
# differential node capacitances:
#   C1 dv1/dt = G (vin - v2)
#   C2 dv2/dt = G (v1 - v2)
# so w0 = G / sqrt(C1 C2), Q = sqrt(C2 / C1) and the DC gain is 1.

def corner_ratio(q):
    """-3 dB frequency over the natural frequency of a second-order low-pass."""
    if not q > 0:
        raise ModelError("Q must be positive, not %r" % q)
    # |H|^2 = 1 / ((1 - x^2)^2 + x^2/Q^2) = 1/2, solved for x^2
    b = 1 / q ** 2 - 2
    x2 = (-b + math.sqrt(b * b + 4)) / 2
    return math.sqrt(x2)


@dataclass
class Biquad:
    """Second-order low-pass from its -3 dB corner and Q."""

    corner: float
    q: float

    def __post_init__(self):
        if not self.corner > 0:
            raise ModelError("corner frequency must be positive, not %r" % self.corner)
        self.natural = 2 * math.pi * self.corner / corner_ratio(self.q)

    def state_matrices(self):
        """A and B of x' = A x + B vin, with x = (v1, v2)."""
        w0, q = self.natural, self.q
        a = np.array([[0.0, -w0 * q], [w0 / q, -w0 / q]])
        b = np.array([w0 * q, 0.0])
        return a, b

    def transition(self, period):
        """Exact one-step update x[n+1] = phi x[n] + gamma vin for vin held over `period`."""
        if not period > 0:
            raise ModelError("step must be positive, not %r" % period)
        a, b = self.state_matrices()
        values, vectors = np.linalg.eig(a)
        if abs(values[0] - values[1]) < 1e-9 * abs(values[0]):
            raise ModelError("Q = 0.5 gives a repeated pole, which this update does not handle")
        phi = (vectors @ np.diag(np.exp(values * period)) @ np.linalg.inv(vectors)).real
        gamma = np.linalg.solve(a, (phi - np.eye(2)) @ b)
        return phi, gamma

    def response(self, frequency):
        """v2 / vin at each frequency."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        w0, q = self.natural, self.q
        return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)

    def wake(self, period, steps, vin, state=(0.0, 0.0)):
        """Output v2 after each of `steps` clock periods, from a precharged state (both nodes at zero)."""
        phi, gamma = self.transition(period)
        x = np.array(state, dtype=float)
        out = np.empty(steps)
        for n in range(steps):
            x = phi @ x + gamma * vin
            out[n] = x[1]
        return out
