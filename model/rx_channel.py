# ============================================================================
# rx_channel.py  behavioural model of the row receive channel
# ============================================================================
"""Gain and poles, input noise, measured compression and the wake-up tail.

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
MAX_POLES = 4
FIT_AIM_DB = 0.1
FIT_SPAN = 2.0


def pole_response(freq, gain, poles):
    """H(f) = gain / prod(1 - s/p), poles in rad/s."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    response = np.full(s.shape, gain, dtype=complex)
    for pole in poles:
        response = response / (1 - s / pole)
    return response


def bandwidth(freq, response, reference=1e6):
    """-3 dB frequency against the gain at reference, interpolated on log f."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if freq.size != magnitude.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("the response needs rising frequencies, one value each")
    if not freq[0] <= reference <= freq[-1]:
        raise ModelError(f"the response does not reach {reference:.3g} Hz")
    level = 20 * np.log10(magnitude / np.interp(reference, freq, magnitude))
    below = np.nonzero((freq > reference) & (level < -3))[0]
    if below.size == 0:
        raise ModelError("the response does not fall 3 dB within the data")
    i = below[0]
    x = np.interp(-3, [level[i], level[i - 1]], [math.log(freq[i]), math.log(freq[i - 1])])
    return math.exp(x)


def gain_gap_db(freq, response, gain, poles, low, high):
    """Largest difference in dB between the poles' gain and a measured one,
    over the measured points from low to high."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"no measured points from {low:.3g} to {high:.3g} Hz")
    model = pole_response(freq[inside], gain, poles)
    return float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(response[inside])))))


def levy_fit(freq, response, order, iterations=8):
    """Gain and poles of an all-pole fit, by Levy's linear form with
    Sanathanan-Koerner reweighting.

    H (1 + b1 s + ... + bn s^n) = A is linear in A and b. Each point is
    weighted by 1/|H D|, with D the denominator of the previous pass, so
    that the fit converges on the relative error of H itself.
    """
    # s is scaled to the top of the band, so that the columns are of one size
    scale = 2 * math.pi * freq[-1]
    s = 2j * math.pi * freq / scale
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = [np.ones_like(response)] + [-(s**k) * response for k in range(1, order + 1)]
        columns = np.stack(columns, axis=1) * weight[:, None]
        target = response * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        denominator = 1 + sum(solution[k] * s**k for k in range(1, order + 1))
        weight = 1 / np.abs(response * denominator)
    gain, coefficients = solution[0], solution[1:]
    if coefficients[-1] == 0:
        raise ModelError(f"the fit of {order} poles found fewer")
    poles = np.roots(np.concatenate([coefficients[::-1], [1.0]])) * scale
    return float(gain), tuple(complex(p) for p in sorted(poles, key=abs))


def fit_poles(freq, response, low=1e5, span=FIT_SPAN):
    """Gain and the fewest poles, up to MAX_POLES, that follow a measured
    response within FIT_AIM_DB from low to span times its -3 dB frequency,
    or the stable fit that comes closest."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size != response.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("the response needs rising frequencies, one value each")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError("the response holds zero, nan or inf")
    top = span * bandwidth(freq, response)
    inside = (freq >= low) & (freq <= top)
    if np.count_nonzero(inside) < 3 * MAX_POLES:
        raise ModelError(f"{np.count_nonzero(inside)} points in the fit band, "
                         f"{3 * MAX_POLES} needed")
    f, h = freq[inside], response[inside]
    best = None
    for order in range(2, MAX_POLES + 1):
        gain, poles = levy_fit(f, h, order)
        if any(p.real >= 0 for p in poles):
            continue
        gap = gain_gap_db(f, h, gain, poles, low, top)
        if gap <= FIT_AIM_DB:
            return gain, poles
        if best is None or gap < best[0]:
            best = (gap, gain, poles)
    if best is None:
        raise ModelError("every fit found an unstable pole")
    return best[1], best[2]


def pole_groups(poles):
    """Natural frequency in Hz and Q of each conjugate pair, and of each two
    real poles taken in order of size; a last real pole alone has no Q."""
    poles = [complex(p) for p in poles]
    is_real = [abs(p.imag) <= 1e-9 * abs(p) for p in poles]
    pairs = [p for p, flat in zip(poles, is_real) if not flat and p.imag > 0]
    real = sorted((p.real for p, flat in zip(poles, is_real) if flat), key=abs)
    groups = [(p, p.conjugate()) for p in pairs]
    groups += [(complex(a), complex(b)) for a, b in zip(real[0::2], real[1::2])]
    result = []
    for a, b in groups:
        w0 = math.sqrt(abs(a * b))
        result.append((w0 / (2 * math.pi), w0 / -(a + b).real))
    if len(real) % 2:
        result.append((abs(real[-1]) / (2 * math.pi), None))
    return sorted(result, key=lambda group: group[0])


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
def analytic(x):
    """x + j H{x}, by FFT over twice the length, so that the ends do not wrap."""
    x = np.asarray(x, dtype=float)
    padded = 2 * x.size
    spectrum = np.fft.fft(x, padded)
    spectrum[1:x.size] *= 2
    spectrum[x.size + 1:] = 0
    return np.fft.ifft(spectrum)[: x.size]


def table_gain(table, amplitude):
    """Complex gain of a compression table at each envelope amplitude,
    against the table's first row.

    The table holds rows of bus amplitude (V peak), gain (V/V) and phase
    (rad) at the carrier, in rising amplitude, the first row below any
    compression. Below it the gain is 1. Between rows the gain in dB and the
    phase are interpolated on log amplitude. Above the last row the output
    amplitude and phase are held, as OUT stays at its limits there.
    """
    rows = np.asarray(table, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2:
        raise ModelError("a compression table needs two or more rows of three values")
    if not np.all(np.isfinite(rows)):
        raise ModelError("the compression table holds nan or inf")
    if np.any(rows[:, 0] <= 0) or np.any(np.diff(rows[:, 0]) <= 0) or np.any(rows[:, 1] <= 0):
        raise ModelError("a compression table needs rising, positive amplitudes and gains")
    amplitude = np.asarray(amplitude, dtype=float)
    first, top = rows[0, 0], rows[-1, 0]
    position = np.log(np.clip(amplitude, first, top))
    level = np.interp(position, np.log(rows[:, 0]), 20 * np.log10(rows[:, 1] / rows[0, 1]))
    phase = np.interp(position, np.log(rows[:, 0]), rows[:, 2] - rows[0, 2])
    held = top / np.maximum(amplitude, top)
    return 10 ** (level / 20) * held * np.exp(1j * phase)


def compress(u, table):
    """An input-referred signal, each instant scaled by the table's gain at
    its envelope, so that a tone of a row's amplitude follows that row."""
    signal = analytic(u)
    return np.real(signal * table_gain(table, np.abs(signal)))


def clip_fundamental(amplitude, low, high):
    """Fundamental of a sine of the given peak amplitude clipped at low < 0 < high.

    Each half wave keeps half of a symmetric clipper's fundamental,
    (2/pi)(asin r + r sqrt(1 - r^2)) with r its limit over the amplitude.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    safe = np.maximum(amplitude, 1e-30)
    total = 0.0
    for limit in (high, -low):
        r = np.minimum(limit / safe, 1.0)
        total = total + (np.arcsin(r) + r * np.sqrt(1 - r**2)) / math.pi
    return amplitude * total


def clip_expansion(wanted, low, high, points=600):
    """Factor by which a sine of fundamental `wanted` must grow so that,
    clipped at low and high, its fundamental is still `wanted`. Beyond what
    a square wave between the limits reaches, the factor stays at its last
    value."""
    if not low < 0 < high:
        raise ModelError(f"the limits {low} and {high} do not hold the settled level")
    wanted = np.asarray(wanted, dtype=float)
    grid = np.geomspace(min(high, -low), 1e3 * max(high, -low), points)
    reached = clip_fundamental(grid, low, high)
    amplitude = np.interp(wanted, reached, grid)
    return np.where(wanted > grid[0], amplitude / np.maximum(wanted, 1e-30), 1.0)


def tone_gain(channel, amplitude, freq, rate=500e6, cycles=60, ramp=12):
    """The channel's gain at freq for a bus tone of the given peak amplitude.

    The tone rises and falls over `ramp` cycles of a raised cosine, because
    the envelope of a tone that starts or stops at once is off by about
    1/(pi w t) at a time t from the edge. The gain is taken over the whole
    cycles about the middle that span a third of the tone.
    """
    count = int(round(cycles / freq * rate))
    t = np.arange(count) / rate
    edge = np.clip(np.minimum(t, t[-1] - t) * freq / ramp, 0, 1)
    window = 0.5 - 0.5 * np.cos(math.pi * edge)
    out = channel.output(rate, amplitude * window * np.sin(2 * math.pi * freq * t))
    span = int(round(math.floor(cycles / 3) / freq * rate))
    middle = slice((count - span) // 2, (count - span) // 2 + span)
    phase = 2 * math.pi * freq * t[middle]
    wave = out[middle] - out[middle].mean()
    return 2 * abs(np.mean(wave * np.exp(-1j * phase))) / amplitude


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
    Ringing within the envelope does not move these times much. The amplitude
    is at most the peak, because a step that rises before it decays would
    otherwise be carried back to its start far above what it reached. A tail
    whose peak stays under 4 floor returns (0, 0).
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
    return float(sign * min(math.exp(intercept), peak)), float(-1 / slope)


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
    compression: list           # [bus V peak, gain V/V, phase rad] at the carrier
    out_limits: list            # lowest and highest OUT, V
    in_1db_vpp: float           # bus amplitude at 1 dB compression
    start_level: float          # OUT asleep, V
    steps: list = field(default_factory=list)

    @property
    def pole_values(self):
        return [complex(re, im) for re, im in self.poles]

    def response(self, freq):
        return pole_response(freq, self.gain, self.pole_values)

    def wake_steps(self):
        return [Step(**step) for step in self.steps]

    def wake_level(self, t):
        return wake_level(t, self.start_level, self.wake_steps())

    def wake_time(self):
        return wake_time(self.start_level, self.wake_steps())

    def output(self, rate, bus, rng=None):
        """OUT for a bus voltage sampled at rate from RX_EN, as a deviation
        from the settled level: noise is added at the bus, the compression
        table scales the sum, the gain and poles shape it, the wake-up tail
        is added, and OUT is clipped at its limits.

        The clipping compresses too, and the table already holds all of the
        compression, so the shaped signal's envelope is first expanded by
        what the clipping will take off again.
        """
        bus = np.asarray(bus, dtype=float)
        if rng is not None:
            bus = bus + noise_samples(bus.size, rate, self.noise_white, self.noise_corner, rng)
        compressed = compress(bus, self.compression)
        padded = 2 * bus.size
        freq = np.fft.rfftfreq(padded, 1 / rate)
        shaped = np.fft.irfft(np.fft.rfft(compressed, padded) * self.response(freq),
                              padded)[: bus.size]
        settled = self.wake_level(np.array([REFERENCE]))[0]
        low, high = self.out_limits[0] - settled, self.out_limits[1] - settled
        signal = analytic(shaped)
        expanded = np.real(signal * clip_expansion(np.abs(signal), low, high))
        tail = self.wake_level(np.arange(bus.size) / rate) - settled
        return np.clip(expanded + tail, low, high)

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
            channel = cls(**data)
            table_gain(channel.compression, 0.0)
            low, high = channel.out_limits
            if not low < high:
                raise ModelError(f"OUT's limits {low} and {high} are not in order")
        except (OSError, ValueError, TypeError) as error:
            raise ModelError(f"cannot read a channel from {path}: {error}") from error
        return channel
