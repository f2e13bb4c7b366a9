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


# Transconductor

@dataclass
class Transconductor:
    """Differential output current per side, i = sum of a_k vd^k, with its input-referred noise."""

    coefficients: np.ndarray
    limit: float
    noise_white: float = 0.0
    flicker_corner: float = 0.0

    def __post_init__(self):
        self.coefficients = np.asarray(self.coefficients, dtype=float)
        if self.coefficients.ndim != 1 or self.coefficients.size < 2 or not np.all(np.isfinite(self.coefficients)):
            raise ModelError("a transconductor needs finite coefficients up to at least the linear term")
        if not self.coefficients[1] > 0:
            raise ModelError("transconductance must be positive, not %r" % self.coefficients[1])
        if not self.limit > 0:
            raise ModelError("fit range must be positive, not %r" % self.limit)
        if self.noise_white < 0 or self.flicker_corner < 0:
            raise ModelError("noise parameters must not be negative")

    @property
    def gm(self):
        return self.coefficients[1]

    @property
    def offset(self):
        """Input at which the output current is zero."""
        return self.input_for(0.0)

    def input_for(self, current):
        """Input inside the fitted range at which the output current equals `current` (Newton)."""
        polynomial = np.polynomial.Polynomial(self.coefficients) - current
        slope = polynomial.deriv()
        vd = -polynomial.coef[0] / self.gm
        with np.errstate(all="ignore"):
            for _ in range(20):
                vd -= polynomial(vd) / slope(vd)
        scale = max(abs(current), self.gm * self.limit)
        if not (math.isfinite(vd) and abs(vd) <= self.limit and abs(polynomial(vd)) <= 1e-9 * scale):
            raise ModelError("no input within +-%.3g V gives %.4g A" % (self.limit, current))
        return float(vd)

    def current(self, vd):
        # Horner, in place of polyval's Python loop over coefficient arrays
        result = np.full_like(np.asarray(vd, dtype=float), self.coefficients[-1])
        for a in self.coefficients[-2::-1]:
            result = result * vd + a
        return result

    def noise_density(self, frequency):
        """Input-referred noise density in V^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        return self.noise_white * (1 + self.flicker_corner / frequency)

    def harmonic(self, amplitude, order, points=4096):
        """Static harmonic `order` of the output current over its fundamental, for a sine of `amplitude`."""
        self.check_range(amplitude)
        phase = 2 * math.pi * np.arange(points) / points
        spectrum = np.fft.rfft(self.current(amplitude * np.sin(phase)))
        return abs(spectrum[order]) / abs(spectrum[1])

    def check_range(self, swing):
        if swing > self.limit * (1 + 1e-9):
            raise ModelError("input swing %.3g V exceeds the fitted range of %.3g V" % (swing, self.limit))


def fit_transconductor(vd, current, degree, limit):
    """Polynomial of `degree` fitted to a DC transfer over |vd| <= limit."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape:
        raise ModelError("DC transfer has mismatched columns")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ModelError("DC transfer holds a value that is not finite")
    if np.any(np.diff(vd) <= 0):
        raise ModelError("DC transfer input is not strictly increasing")
    if vd[0] > -limit * (1 - 1e-6) or vd[-1] < limit * (1 - 1e-6):
        raise ModelError("DC transfer spans %.3g..%.3g V, not +-%.3g V" % (vd[0], vd[-1], limit))
    inside = np.abs(vd) <= limit * (1 + 1e-6)
    if np.count_nonzero(inside) < 4 * (degree + 1):
        raise ModelError("too few DC points for a polynomial of degree %d" % degree)
    fit = np.polynomial.Polynomial.fit(vd[inside], current[inside], degree).convert()
    residual = np.max(np.abs(fit(vd[inside]) - current[inside]))
    if residual > 1e-4 * np.max(np.abs(current[inside])):
        raise ModelError("polynomial misses the DC transfer by %.3g A" % residual)
    return fit.coef, limit


def fit_noise(frequency, density, gm, source_resistance, temperature):
    """White level (V^2/Hz) and flicker corner (Hz) of the input-referred noise.

    `density` is the output current noise (A/sqrt(Hz)). The block's source resistors sit in series
    with its gates, so their thermal noise is taken off the input-referred density.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 4:
        raise ModelError("noise record has mismatched columns or too few points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s <= 0):
        raise ModelError("noise record holds a value that is not finite and positive")
    if np.any(np.diff(f) <= 0):
        raise ModelError("noise record frequency is not strictly increasing")
    resistor = 4 * BOLTZMANN * (temperature + KELVIN) * source_resistance
    referred = (s / gm) ** 2 - resistor
    if np.any(referred <= 0):
        raise ModelError("input noise falls below the source resistors' own")

    # S = white + white*corner/f, least squares relative to S
    design = np.column_stack((1 / referred, 1 / (f * referred)))
    (white, product), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if not white > 0 or product < 0:
        raise ModelError("noise record does not fit a white floor with flicker")
    return white, product / white


# Filter

PERIODS = 64
POINTS = 2 ** 16
SETTLE_PERIODS = 4
HARMONICS = 9


@dataclass
class Filter:
    """Node equations of the biquad with a polynomial transconductor in each place.

      C1 dv1/dt = i_in(vin) - i_fb(v2)
      C2 dv2/dt = i_fw(v1) - i_dmp(v2)

    All voltages are differential and the capacitances are differential (floating + grounded/2).
    """

    input: Transconductor
    feedback: Transconductor
    forward: Transconductor
    damping: Transconductor
    c1: float
    c2: float
    source_resistance: float
    temperature: float

    def __post_init__(self):
        if not (self.c1 > 0 and self.c2 > 0):
            raise ModelError("node capacitances must be positive")

    # Linear response

    def linear(self, frequency):
        """Output v2 per unit input at each frequency, and per unit input noise of each transconductor."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        g_in, g_fb, g_fw, g_dmp = (t.gm for t in (self.input, self.feedback, self.forward, self.damping))
        # (C1 s) v1 + g_fb v2 = g_in (vin + e_in) - g_fb e_fb
        # -g_fw v1 + (C2 s + g_dmp) v2 = g_fw e_fw - g_dmp e_dmp
        determinant = self.c1 * s * (self.c2 * s + g_dmp) + g_fb * g_fw
        per_node1 = g_fw / determinant
        per_node2 = self.c1 * s / determinant
        return {
            "signal": g_in * per_node1,
            "input": g_in * per_node1,
            "feedback": -g_fb * per_node1,
            "forward": g_fw * per_node2,
            "damping": -g_dmp * per_node2,
        }

    def corner(self):
        """-3 dB frequency of the linear response, by bisection on a log scale."""
        reference = abs(self.linear(1.0)["signal"])
        low, high = 1e3, 1e8
        if abs(self.linear(high)["signal"]) > reference / math.sqrt(2):
            raise ModelError("response does not fall 3 dB below 100 MHz")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.linear(middle)["signal"]) > reference / math.sqrt(2):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def output_offset(self):
        """Output at zero input, where the feedback transconductor balances the input one at node 1."""
        return self.feedback.input_for(float(self.input.current(0.0)))

    # Noise

    def noise_density(self, frequency):
        """Output noise density in V^2/Hz, from the four transconductors and the source resistors."""
        frequency = np.asarray(frequency, dtype=float)
        gains = self.linear(frequency)
        total = 4 * BOLTZMANN * (self.temperature + KELVIN) * self.source_resistance * np.abs(gains["signal"]) ** 2
        for place in ("input", "feedback", "forward", "damping"):
            total = total + getattr(self, place).noise_density(frequency) * np.abs(gains[place]) ** 2
        return total

    def output_noise(self, low=1e3, high=1e6, points=2000):
        """RMS output noise from low to high."""
        frequency = np.geomspace(low, high, points)
        density = self.noise_density(frequency)
        # trapezoids on a log grid: integral of S df = integral of S f dln(f)
        integrand = density * frequency
        return math.sqrt(np.sum(np.diff(np.log(frequency)) * (integrand[1:] + integrand[:-1]) / 2))

    # Long record

    def record(self, amplitudes, frequency, periods=PERIODS, points=POINTS, settle_periods=SETTLE_PERIODS):
        """Output v2 over `periods` whole periods of a sine input of each peak amplitude (RK4).

        Returns the record, shaped (amplitudes, points), and for each amplitude whether every
        transconductor stayed inside its fitted range. The record starts after `settle_periods`
        periods from rest.
        """
        amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
        step = periods / frequency / points
        start = settle_periods * points // periods
        omega = 2 * math.pi * frequency
        shared = self.feedback is self.damping

        def slope(t, v1, v2):
            drive = self.input.current(amplitudes * math.sin(omega * t))
            back = self.feedback.current(v2)
            damp = back if shared else self.damping.current(v2)
            return (drive - back) / self.c1, (self.forward.current(v1) - damp) / self.c2

        v1 = np.zeros_like(amplitudes)
        v2 = np.zeros_like(amplitudes)
        swing1 = np.zeros_like(amplitudes)
        swing2 = np.zeros_like(amplitudes)
        output = np.empty((amplitudes.size, points))
        with np.errstate(over="ignore", invalid="ignore"):
            for n in range(start + points):
                t = n * step
                k1 = slope(t, v1, v2)
                k2 = slope(t + step / 2, v1 + step / 2 * k1[0], v2 + step / 2 * k1[1])
                k3 = slope(t + step / 2, v1 + step / 2 * k2[0], v2 + step / 2 * k2[1])
                k4 = slope(t + step, v1 + step * k3[0], v2 + step * k3[1])
                v1 = v1 + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
                v2 = v2 + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
                swing1 = np.fmax(swing1, np.abs(v1))
                swing2 = np.fmax(swing2, np.abs(v2))
                if n >= start:
                    output[:, n - start] = v2
        inside = ((amplitudes <= self.input.limit) & (swing1 <= self.forward.limit)
                  & (swing2 <= min(self.feedback.limit, self.damping.limit))
                  & np.all(np.isfinite(output), axis=1))
        return output, inside

    def thd(self, amplitudes, frequency, periods=PERIODS, points=POINTS):
        """THD in dBc (harmonics 2 to 9) of the output for each peak input amplitude.

        An amplitude that drives any transconductor past its fitted range gives NaN.
        """
        output, inside = self.record(amplitudes, frequency, periods, points)
        return np.array([spectrum_thd(row, periods) if ok else np.nan for row, ok in zip(output, inside)])

    def dynamic_range(self, amplitudes, frequency, level=-40.0, low=1e3, high=1e6):
        """Largest input at `level` dBc THD, found between the given amplitudes, over the output noise.

        Returns the dynamic range in dB, that input's peak amplitude, and the THD curve.
        """
        amplitudes = np.asarray(amplitudes, dtype=float)
        if amplitudes.ndim != 1 or amplitudes.size < 2 or np.any(np.diff(amplitudes) <= 0):
            raise ModelError("amplitudes must rise")
        curve = self.thd(amplitudes, frequency)
        above = np.nonzero(np.nan_to_num(curve, nan=np.inf) > level)[0]
        if above.size == 0:
            raise ModelError("THD stays below %.1f dBc up to the largest amplitude" % level)
        i = above[0]
        if i == 0 or not np.isfinite(curve[i]):
            raise ModelError("THD crosses %.1f dBc outside the amplitudes that the fit covers" % level)
        # interpolate on a log amplitude scale
        fraction = (level - curve[i - 1]) / (curve[i] - curve[i - 1])
        largest = math.exp(math.log(amplitudes[i - 1]) + fraction * math.log(amplitudes[i] / amplitudes[i - 1]))
        signal = largest * abs(self.linear(frequency)["signal"]) / math.sqrt(2)
        return 20 * math.log10(signal / self.output_noise(low, high)), largest, curve


def spectrum_thd(record, periods, highest=HARMONICS):
    """THD in dBc of a record that holds exactly `periods` periods of its fundamental."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ModelError("record must be one finite row")
    if highest * periods >= record.size // 2:
        raise ModelError("harmonic %d lies above half the sample rate" % highest)
    spectrum = np.abs(np.fft.rfft(record))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ModelError("no fundamental in the record")
    harmonics = spectrum[[k * periods for k in range(2, highest + 1)]]
    return 20 * math.log10(math.sqrt(np.sum(harmonics ** 2)) / fundamental)
