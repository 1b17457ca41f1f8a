# ============================================================================
# rx_channel.py  behavioural model of the row receive channel
# ============================================================================
"""Gain and two poles, input noise, soft compression and the wake-up tail.

Every voltage is referred to the row-bus node, as the rows of the
specification are, except the wake-up, which is a level at OUT.
"""

import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

SETTLE_BAND = 0.010
REFERENCE = 20e-6


class ModelError(ValueError):
    """Data that cannot give the parameter asked of it."""


# ---------------------------------------------------------------- gain and poles
def two_pole_response(freq, gain, poles):
    """H(f) = gain / ((1 - s/p1)(1 - s/p2)), poles in rad/s."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    p1, p2 = poles
    return gain / ((1 - s / p1) * (1 - s / p2))


def fit_two_poles(freq, response, low=1e5):
    """Gain and two poles of a measured response, by Levy's linear fit.

    The fit runs from low to the -3 dB frequency, where the echo lies and
    further poles matter least. H (1 + b1 s + b2 s^2) = A is linear in A, b1
    and b2. Each point is weighted by 1/|H|, so the fit follows the relative
    error.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size != response.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("the response needs rising frequencies, one value each")
    start = np.nonzero(freq >= low)[0]
    if start.size == 0:
        raise ModelError(f"the response ends below {low:.3g} Hz")
    magnitude = np.abs(response)
    below = np.nonzero((freq > low) & (magnitude < magnitude[start[0]] / math.sqrt(2)))[0]
    if below.size == 0:
        raise ModelError("the response does not fall 3 dB within the data")
    inside = (freq >= low) & (freq <= freq[below[0]])
    if np.count_nonzero(inside) < 6:
        raise ModelError(f"{np.count_nonzero(inside)} points in the fit band, 6 needed")
    f, h = freq[inside], response[inside]
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ModelError("the response holds zero, nan or inf")
    # s is scaled to the top of the band, so that the columns are of one size
    scale = 2 * math.pi * f[-1]
    s = 2j * math.pi * f / scale
    weight = 1 / np.abs(h)
    # unknowns A, b1, b2: A - b1 s H - b2 s^2 H = H
    columns = np.stack([np.ones_like(h), -s * h, -s**2 * h], axis=1) * weight[:, None]
    target = h * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    (gain, b1, b2), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    if b2 == 0:
        raise ModelError("the fit found one pole")
    poles = np.roots([b2, b1, 1.0]) * scale
    if np.any(poles.real >= 0):
        raise ModelError(f"the fit found an unstable pole: {poles}")
    return float(gain), tuple(complex(p) for p in sorted(poles, key=abs))


# ---------------------------------------------------------------- noise
def noise_density(freq, white, corner):
    """Input noise density in V/rtHz: a white floor with a 1/f corner."""
    return white * np.sqrt(1 + corner / np.asarray(freq, dtype=float))


def fit_noise(freq, density, band=(1e4, 2e7)):
    """White floor and 1/f corner from a density, by a linear fit of its square."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"{np.count_nonzero(inside)} points in the noise band, 4 needed")
    f, power = freq[inside], density[inside] ** 2
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ModelError("the noise density holds zero, nan or inf")
    # relative error: power / power_i = a / power_i + b / (f power_i)
    matrix = np.stack([1 / power, 1 / (f * power)], axis=1)
    (floor, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    if floor <= 0 or flicker < 0:
        raise ModelError(f"the noise fit is not physical: {floor:.3g}, {flicker:.3g}")
    return math.sqrt(floor), flicker / floor


def noise_samples(count, rate, white, corner, rng):
    """Gaussian noise sampled at rate with the density of noise_density.

    White noise of variance rate * white^2 / 2 has a one-sided density of
    white; its spectrum is then shaped by sqrt(1 + corner / f).
    """
    samples = rng.standard_normal(count) * white * math.sqrt(rate / 2)
    spectrum = np.fft.rfft(samples)
    freq = np.fft.rfftfreq(count, 1 / rate)
    shape = np.ones_like(freq)
    shape[1:] = np.sqrt(1 + corner / freq[1:])
    shape[0] = 0.0
    return np.fft.irfft(spectrum * shape, count)


def density_estimate(samples, rate, segment=1024):
    """One-sided density in V/rtHz, averaged over Hann-windowed segments."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size // segment
    if count < 1:
        raise ModelError(f"{samples.size} samples, {segment} needed")
    window = np.hanning(segment)
    blocks = samples[: count * segment].reshape(count, segment)
    blocks = blocks - blocks.mean(axis=1, keepdims=True)
    power = np.abs(np.fft.rfft(blocks * window, axis=1)) ** 2
    scale = 2 / (rate * np.sum(window**2))
    return np.fft.rfftfreq(segment, 1 / rate), np.sqrt(power.mean(axis=0) * scale)


# ---------------------------------------------------------------- compression
def tanh_fundamental_gain(amplitude):
    """Fundamental gain of tanh for a sine of the given peak amplitude."""
    phase = (np.arange(256) + 0.5) * (2 * math.pi / 256)
    wave = np.sin(phase)
    return 2 * np.mean(np.tanh(amplitude * wave) * wave) / amplitude


def _tanh_1db_amplitude():
    """Peak amplitude, in units of the knee, at which tanh is 1 dB down."""
    low, high = 0.01, 5.0
    target = 10 ** (-1 / 20)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tanh_fundamental_gain(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


TANH_1DB = _tanh_1db_amplitude()


def compress(u, knee):
    """Soft compression of an input-referred signal with its knee in volts."""
    return knee * np.tanh(np.asarray(u) / knee)


# ---------------------------------------------------------------- wake-up
@dataclass
class Step:
    """One release step: OUT shifts by shift and then settles as
    amplitude * exp(-(t - time) / tau) onto its new level."""
    name: str
    time: float
    shift: float
    amplitude: float
    tau: float


def fit_tail(t, deviation, floor=0.5e-3, thresholds=12):
    """Amplitude and time constant of a settling tail.

    For each threshold x from half the peak down to floor, the time at which
    |deviation| last exceeds x is found, and ln x = ln|A| - T/tau is fitted.
    Ringing within the envelope does not move these times much. A tail whose
    peak stays under 4 floor returns (0, 0).
    """
    t = np.asarray(t, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if t.size < 16 or t.size != deviation.size:
        raise ModelError("a tail needs 16 or more points, with one time each")
    magnitude = np.abs(deviation)
    peak = magnitude.max()
    if peak < 4 * floor:
        return 0.0, 0.0
    levels = np.geomspace(0.5 * peak, floor, thresholds)
    times = []
    for level in levels:
        above = np.nonzero(magnitude > level)[0]
        last = above[-1]
        if last == t.size - 1:
            raise ModelError(f"the tail is still above {level * 1e3:.2f} mV at the window's end")
        a, b = magnitude[last], magnitude[last + 1]
        times.append(t[last] + (a - level) / (a - b) * (t[last + 1] - t[last]))
    times = np.array(times) - t[0]
    slope, intercept = np.polyfit(times, np.log(levels), 1)
    if slope >= 0:
        raise ModelError("the tail does not decay")
    sign = np.sign(deviation[np.nonzero(magnitude > floor)[0][-1]])
    return float(sign * math.exp(intercept)), float(-1 / slope)


def wake_level(t, start, steps):
    """OUT after RX_EN: the level asleep plus each step from its own time."""
    t = np.asarray(t, dtype=float)
    level = np.full_like(t, start)
    for step in steps:
        after = t >= step.time
        elapsed = t[after] - step.time
        tail = step.amplitude * np.exp(-elapsed / step.tau) if step.tau > 0 else 0.0
        level[after] += step.shift + tail
    return level


def wake_time(start, steps, band=SETTLE_BAND, reference=REFERENCE, resolution=1e-9):
    """Time after RX_EN from which OUT stays within band of its level at reference."""
    t = np.arange(0, reference + resolution / 2, resolution)
    level = wake_level(t, start, steps)
    outside = np.nonzero(np.abs(level - level[-1]) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise ModelError("the modelled output is still outside the band at the reference")
    return float(t[outside[-1] + 1])


# ---------------------------------------------------------------- channel
@dataclass
class Channel:
    """The fitted channel at one corner."""
    corner: str
    gain: float                 # bus to OUT, low-frequency asymptote
    poles: list                 # rad/s, [re, im] pairs
    noise_white: float          # V/rtHz at the bus
    noise_corner: float         # Hz
    in_1db_vpp: float           # bus amplitude at 1 dB compression
    start_level: float          # OUT asleep, V
    steps: list = field(default_factory=list)

    @property
    def pole_values(self):
        return [complex(re, im) for re, im in self.poles]

    @property
    def knee(self):
        """Input-referred knee of the tanh that compresses 1 dB at in_1db_vpp."""
        return self.in_1db_vpp / 2 / TANH_1DB

    def response(self, freq):
        return two_pole_response(freq, self.gain, self.pole_values)

    def wake_steps(self):
        return [Step(**step) for step in self.steps]

    def wake_level(self, t):
        return wake_level(t, self.start_level, self.wake_steps())

    def wake_time(self):
        return wake_time(self.start_level, self.wake_steps())

    def output(self, rate, bus, rng=None):
        """OUT for a bus voltage sampled at rate from RX_EN, as a deviation
        from the settled level: noise is added at the bus, the two poles
        shape the sum, the tanh compresses it, and the gain and the wake-up
        tail follow."""
        bus = np.asarray(bus, dtype=float)
        if rng is not None:
            bus = bus + noise_samples(bus.size, rate, self.noise_white, self.noise_corner, rng)
        padded = 2 * bus.size
        freq = np.fft.rfftfreq(padded, 1 / rate)
        shape = self.response(freq) / self.gain
        shaped = np.fft.irfft(np.fft.rfft(bus, padded) * shape, padded)[: bus.size]
        t = np.arange(bus.size) / rate
        tail = self.wake_level(t) - self.wake_level(np.array([REFERENCE]))[0]
        return self.gain * compress(shaped, self.knee) + tail

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
            return cls(**data)
        except (OSError, ValueError, TypeError) as error:
            raise ModelError(f"cannot read a channel from {path}: {error}") from error
