"""The maximum-rate method of the plan (section "Verification").

A rate passes when a PRBS7 pattern (127 bits, sent twice) comes out with:

- every bit of the second pass right: the differential output, sampled at
  the eye centre (the bit's start plus a fixed latency plus half a unit
  interval), has the sent bit's sign;
- the eye open by at least half the nominal swing vertically: the least
  sample of a one less the greatest sample of a zero;
- the eye open by at least half a unit interval horizontally: a unit
  interval less the spread of the zero crossings about their bit
  boundaries.

Any wrong bit fails the rate, whatever the eye shows. The maximum rate is
the highest whole rate in Gb/s that passes, found by bisection between a
rate that must pass and the top of the search; a lowest rate that fails is
an error, not a figure.

Over several points (steps of supply and temperature, amplitudes), the
search runs once, at the corner's own point; every other point runs one
PRBS7 at that rate and is searched below it only where it fails. Where
pass or fail is monotonic in rate, the least rate is the one that a search
at every point would find.
"""

import math

PRBS7_LENGTH = 127


class RateError(Exception):
    pass


def prbs7(seed=0x7F):
    """One period of x^7 + x^6 + 1 from a non-zero seed, as 0 and 1."""
    if not 0 < seed < 128:
        raise RateError("a PRBS7 seed is a non-zero 7-bit number")
    state = seed
    bits = []
    for _ in range(PRBS7_LENGTH):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def interpolate(times, values, t):
    """Linear interpolation inside the waveform; outside it is an error."""
    if not times or t < times[0] or t > times[-1]:
        raise RateError(f"time {t:.4g} s is outside the waveform")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def crossings(times, values, start, stop):
    """Times of the zero crossings between start and stop."""
    found = []
    for i in range(1, len(times)):
        if times[i] <= start or times[i - 1] >= stop:
            continue
        a, b = values[i - 1], values[i]
        if (a < 0) != (b < 0) and a != b:
            found.append(times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a))
    return found


def judge(times, values, bits, rate_gbps, latency_s, swing):
    """Judges one run: the waveform carries `bits` twice at rate_gbps.
    Returns a dict with errors, height, width and the verdict."""
    if len(times) != len(values) or len(times) < 2:
        raise RateError("the waveform needs matching times and values")
    if any(b - a <= 0 for a, b in zip(times, times[1:])):
        raise RateError("the waveform's times do not rise")
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise RateError("the waveform holds a value that is not finite")
    if not swing > 0:
        raise RateError("the nominal swing must be positive")
    unit = 1e-9 / rate_gbps
    n = len(bits)
    samples = []
    for k in range(n, 2 * n):
        samples.append(interpolate(times, values, k * unit + latency_s + unit / 2))
    errors = sum(1 for bit, v in zip(bits, samples) if (v > 0) != (bit == 1))
    ones = [v for bit, v in zip(bits, samples) if bit == 1]
    zeros = [v for bit, v in zip(bits, samples) if bit == 0]
    height = min(ones) - max(zeros) if ones and zeros else -math.inf

    # crossings about the bit boundaries of the second pass
    start = n * unit + latency_s - unit / 2
    stop = 2 * n * unit + latency_s - unit / 2
    offsets = []
    for t in crossings(times, values, start, stop):
        k = round((t - latency_s) / unit)
        offsets.append(t - (k * unit + latency_s))
    width = unit - (max(offsets) - min(offsets)) if offsets else -math.inf
    passed = errors == 0 and height >= swing / 2 and width >= unit / 2
    return {"errors": errors, "height": height, "width": width, "unit": unit, "passed": passed}


def maximum(passes, low, high):
    """The highest whole rate in [low, high] for which passes(rate) holds,
    by bisection; passes must hold at low. Returns the rate and the rates tried.
    low is run only when no rate above it passes, as its run is the longest."""
    if not (isinstance(low, int) and isinstance(high, int)) or not 0 < low <= high:
        raise RateError("the search needs whole rates with 0 < low <= high")
    tried = []

    def check(rate):
        tried.append(rate)
        return passes(rate)

    if check(high):
        return high, tried
    good, bad = low, high
    while bad - good > 1:
        mid = (good + bad) // 2
        if check(mid):
            good = mid
        else:
            bad = mid
    if good == low and (low == high or not check(low)):
        raise RateError(f"the lowest rate of the search, {low} Gb/s, does not pass")
    return good, tried


def worst_rate(passes, points, low, high):
    """The least maximum rate over points, the first being the corner's own:
    searched there between low and high, then checked once at every other
    point and searched below that rate where it fails, in steps down of 1,
    2, 4 and so on from it, then by bisection, since such a point mostly
    lies a rate or two below the corner's. passes(rate, point)
    judges one run. Returns the worst rate, {point: rate} and the
    (point, rate) pairs tried."""
    if not points:
        raise RateError("the search needs at least one point")
    if len(set(points)) != len(points):
        raise RateError("the points of the search repeat")
    tried = []

    def trial(point, rate):
        tried.append((point, rate))
        return passes(rate, point)

    def downward(point, bad):
        """The highest passing rate below bad: steps down that double until
        one passes, then bisection between it and the last that failed."""
        step = 1
        while True:
            rate = max(bad - step, low)
            if trial(point, rate):
                good = rate
                break
            if rate == low:
                raise RateError(f"the lowest rate of the search, {low} Gb/s, does not pass at {point}")
            bad, step = rate, 2 * step
        while bad - good > 1:
            mid = (good + bad) // 2
            if trial(point, mid):
                good = mid
            else:
                bad = mid
        return good

    corner = maximum(lambda rate: trial(points[0], rate), low, high)[0]
    rates = {points[0]: corner}
    for point in points[1:]:
        if trial(point, corner):
            rates[point] = corner
        elif corner == low:
            raise RateError(f"the lowest rate of the search, {low} Gb/s, does not pass at {point}")
        else:
            rates[point] = downward(point, corner)
    return min(rates.values()), rates, tried
