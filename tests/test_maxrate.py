"""The maximum-rate method on waveforms drawn here, with known eyes."""

import math

import pytest

from bovra import maxrate

RATE = 25.0
UNIT = 1e-9 / RATE
SWING = 0.4           # nominal differential swing, V
EDGE = 0.05 * UNIT    # linear transition time


def nrz(bits, latency=0.0, levels=None, shifts=None, step=UNIT / 40):
    """Differential NRZ of bits sent twice: +/- SWING / 2, linear edges of
    EDGE centred on each bit boundary plus latency. levels[k] replaces bit k's
    level and shifts[k] moves the edge that starts bit k (k counts over both
    passes)."""
    sent = bits + bits
    levels = levels or {}
    shifts = shifts or {}

    def level(k):
        if k < 0:
            k = 0
        if k >= len(sent):
            k = len(sent) - 1
        return levels.get(k, SWING / 2 if sent[k] else -SWING / 2)

    times, values = [], []
    t, stop = 0.0, len(sent) * UNIT + latency + UNIT
    while t <= stop:
        k = math.floor((t - latency) / UNIT)
        v = level(k)
        # the edge into bit k and the one into bit k + 1
        for edge in (k, k + 1):
            centre = edge * UNIT + latency + shifts.get(edge, 0.0)
            if abs(t - centre) < EDGE / 2:
                before, after = level(edge - 1), level(edge)
                v = before + (after - before) * ((t - centre) / EDGE + 0.5)
            elif edge == k + 1 and t >= centre:
                v = level(edge)
            elif edge == k and t < centre:
                v = level(edge - 1)
        times.append(t)
        values.append(v)
        t += step
    return times, values


BITS = maxrate.prbs7()
N = len(BITS)


def test_prbs7_period():
    assert len(BITS) == 127
    assert sum(BITS) == 64
    runs = "".join(map(str, BITS + BITS[:7]))
    assert "1111111" in runs and "11111111" not in runs
    assert "000000" in runs and "0000000" not in runs
    with pytest.raises(maxrate.RateError):
        maxrate.prbs7(0)


def test_clean_eye_passes_with_latency():
    times, values = nrz(BITS, latency=0.37 * UNIT)
    result = maxrate.judge(times, values, BITS, RATE, 0.37 * UNIT, SWING)
    assert result["passed"] and result["errors"] == 0
    assert result["height"] == pytest.approx(SWING)


def one_after_zero():
    """Index in the second pass of a lone one, between zeros."""
    for k in range(1, N - 1):
        if BITS[k] == 1 and BITS[k - 1] == 0 and BITS[k + 1] == 0:
            return N + k
    raise AssertionError("PRBS7 holds a lone one")


# judged against a nominal swing of 0.6 V, so that the eye closes to its
# limit (0.3 V) while every bit is still right
NOMINAL = 0.6


@pytest.mark.parametrize("delta, passes", [(0.1 - 0.002, True), (0.1 + 0.002, False)])
def test_vertical_just_inside_and_past(delta, passes):
    k = one_after_zero()
    times, values = nrz(BITS, levels={k: SWING / 2 - delta})
    result = maxrate.judge(times, values, BITS, RATE, 0.0, NOMINAL)
    assert result["errors"] == 0
    assert result["height"] == pytest.approx(SWING - delta, abs=1e-9)
    assert result["passed"] is passes


@pytest.mark.parametrize("spread, passes", [(UNIT / 2 - 0.2e-12, True), (UNIT / 2 + 0.2e-12, False)])
def test_horizontal_just_inside_and_past(spread, passes):
    # one edge early by half the spread, another late by half
    edges = [k for k in range(N + 1, 2 * N) if BITS[k - N] != BITS[k - N - 1]]
    shifts = {edges[3]: -spread / 2, edges[10]: spread / 2}
    times, values = nrz(BITS, shifts=shifts, step=UNIT / 400)
    result = maxrate.judge(times, values, BITS, RATE, 0.0, SWING)
    assert result["errors"] == 0
    assert result["width"] == pytest.approx(UNIT - spread, abs=0.05e-12)
    assert result["passed"] is passes


def test_eye_that_never_opens():
    times = [i * UNIT / 10 for i in range(10 * (2 * N + 2))]
    result = maxrate.judge(times, [0.0] * len(times), BITS, RATE, 0.0, SWING)
    assert not result["passed"]
    assert result["errors"] == sum(BITS)
    assert result["width"] == -math.inf


def test_dropped_pulse_fails():
    k = one_after_zero()
    times, values = nrz(BITS, levels={k: -SWING / 2})
    result = maxrate.judge(times, values, BITS, RATE, 0.0, SWING)
    assert result["errors"] == 1
    assert not result["passed"]


def test_inverted_output_fails():
    times, values = nrz(BITS)
    result = maxrate.judge(times, [-v for v in values], BITS, RATE, 0.0, SWING)
    assert result["errors"] == N
    assert not result["passed"]


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1e-12], [0.0], "matching"),
    ([0.0, 0.0, 1e-12], [0.0, 0.1, 0.2], "do not rise"),
    ([0.0, 1e-12], [0.0, float("nan")], "not finite"),
    ([0.0, 1e-12], [0.0, 0.1], "outside the waveform"),
])
def test_bad_waveforms_fail(times, values, message):
    with pytest.raises(maxrate.RateError, match=message):
        maxrate.judge(times, values, BITS, RATE, 0.0, SWING)


def test_bisection_finds_the_highest_whole_rate():
    rate, tried = maxrate.maximum(lambda r: r <= 27, 1, 64)
    assert rate == 27
    assert len(tried) <= 8
    assert maxrate.maximum(lambda r: r <= 64, 1, 64)[0] == 64
    assert maxrate.maximum(lambda r: r <= 1, 1, 64)[0] == 1


def test_bisection_fails_when_the_lowest_rate_fails():
    with pytest.raises(maxrate.RateError, match="lowest rate"):
        maxrate.maximum(lambda r: False, 1, 64)
    with pytest.raises(maxrate.RateError, match="lowest rate"):
        maxrate.maximum(lambda r: False, 5, 5)


def test_lowest_rate_runs_only_when_nothing_above_it_passes():
    assert 1 not in maxrate.maximum(lambda r: r <= 2, 1, 64)[1]
    rate, tried = maxrate.maximum(lambda r: r <= 1, 1, 64)
    assert rate == 1 and tried[-1] == 1 and tried.count(1) == 1
    assert maxrate.maximum(lambda r: r <= 5, 5, 5) == (5, [5])


@pytest.mark.parametrize("low, high", [(0, 10), (10, 5), (1.5, 10)])
def test_bisection_needs_whole_rates(low, high):
    with pytest.raises(maxrate.RateError):
        maxrate.maximum(lambda r: True, low, high)


# WORST RATE OVER POINTS
def limits(**highest):
    """passes(rate, point) for points that pass up to their own rate."""
    return lambda rate, point: rate <= highest[point]


def rates_tried(tried, point):
    return [rate for where, rate in tried if where == point]


def test_point_failing_at_the_corner_rate_is_searched_down():
    worst, rates, tried = maxrate.worst_rate(limits(corner=72, hot=65, cold=90), ["corner", "hot", "cold"], 1, 128)
    assert worst == 65
    assert rates == {"corner": 72, "hot": 65, "cold": 72}
    assert rates_tried(tried, "hot")[0] == 72
    assert max(rates_tried(tried, "hot")[1:]) <= 71
    assert 1 not in rates_tried(tried, "hot")


def test_point_just_below_the_corner_takes_one_more_run():
    _, rates, tried = maxrate.worst_rate(limits(corner=13, hot=12), ["corner", "hot"], 4, 40)
    assert rates["hot"] == 12
    assert rates_tried(tried, "hot") == [13, 12]


@pytest.mark.parametrize("highest", [4, 5, 6, 7, 9, 10, 11, 12])
def test_downward_search_finds_every_rate_below_the_corner(highest):
    _, rates, tried = maxrate.worst_rate(limits(corner=13, hot=highest), ["corner", "hot"], 4, 40)
    assert rates["hot"] == highest
    assert all(4 <= rate <= 13 for rate in rates_tried(tried, "hot"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_two_other_points_in_both_orders(order):
    points = ["corner"] + ["slow", "slower"][::order]
    worst, rates, _ = maxrate.worst_rate(limits(corner=72, slow=60, slower=50), points, 1, 128)
    assert worst == 50
    assert rates == {"corner": 72, "slow": 60, "slower": 50}


@pytest.mark.parametrize("highest", [{"corner": 72, "dead": 0}, {"corner": 1, "dead": 0}])
def test_point_failing_at_the_lowest_rate_raises(highest):
    with pytest.raises(maxrate.RateError, match="lowest rate"):
        maxrate.worst_rate(limits(**highest), ["corner", "dead"], 1, 128)


def test_points_that_pass_run_one_trial_each():
    points = ["corner", "hot", "cold", "low supply"]
    worst, rates, tried = maxrate.worst_rate(limits(corner=27, hot=40, cold=27, **{"low supply": 64}), points, 1, 64)
    assert worst == 27 and set(rates.values()) == {27}
    assert [t for t in tried if t[0] != "corner"] == [("hot", 27), ("cold", 27), ("low supply", 27)]


def test_corner_point_alone_is_the_plain_search():
    rate, plain = maxrate.maximum(lambda r: r <= 27, 1, 64)
    worst, rates, tried = maxrate.worst_rate(limits(corner=27, hot=30), ["corner", "hot"], 1, 64)
    assert rates["corner"] == rate == 27
    assert rates_tried(tried, "corner") == plain


@pytest.mark.parametrize("points", [[], ["corner", "corner"]])
def test_points_empty_or_repeated_fail(points):
    with pytest.raises(maxrate.RateError):
        maxrate.worst_rate(lambda rate, point: True, points, 1, 64)
