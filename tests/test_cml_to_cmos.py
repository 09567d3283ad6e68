"""cml_to_cmos's measures on made-up waveforms, and its bad inputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cml_to_cmos as bench  # noqa: E402

from bovra import cmlbench  # noqa: E402


def ramp_wave(edges, vdd=1.2, stop=None, step=1e-12, slope=5e-12):
    """out as straight ramps between 0 and vdd: edges are (time, rising)."""
    stop = stop or edges[-1][0] + 200e-12
    times, out = [], []
    level = 0.0 if edges[0][1] else vdd
    t = 0.0
    while t <= stop:
        value = level
        for when, rising in edges:
            if t >= when:
                share = min(1.0, (t - when) / slope)
                value = share * vdd if rising else (1 - share) * vdd
        times.append(t)
        out.append(value)
        t += step
    return {"t": times, "out": out, "vdd": vdd}


def toggles(rate_gbps, high_share, count, start=0.0):
    period = 2e-9 / rate_gbps
    edges = []
    for k in range(count):
        edges += [(start + k * period, True), (start + k * period + high_share * period, False)]
    return edges


# DUTY

@pytest.mark.parametrize("share", [0.41, 0.5, 0.59])
def test_duty_of_a_known_pattern(share):
    wave = ramp_wave(toggles(10, share, 12), stop=12 * 200e-12 + 200e-12)
    assert bench.duty(wave, 10, 4, 12 * 200e-12) == pytest.approx(100 * share, abs=0.2)


def test_duty_without_toggles_fails():
    wave = ramp_wave([(0.1e-9, True)], stop=3e-9)
    with pytest.raises(bench.BenchError, match="does not toggle"):
        bench.duty(wave, 10, 4, 2.9e-9)


def test_duty_of_each_part_of_one_run():
    # 41% for twelve periods, then 59%: each window sees its own part
    first = toggles(10, 0.41, 12)
    second = toggles(10, 0.59, 12, start=12 * 200e-12)
    wave = ramp_wave(first + second, stop=24 * 200e-12 + 200e-12)
    assert bench.duty(wave, 10, 4, 12 * 200e-12) == pytest.approx(41, abs=0.2)
    assert bench.duty(wave, 10, 4, 24 * 200e-12) == pytest.approx(59, abs=0.2)


# SOURCES

def test_chained_parts_start_where_the_last_one_ended():
    points, starts, stop = bench.chain([([0, 1] * 3, 2, 0.2, 10e-12), ([1, 0] * 12, 10, 1.2, None)])
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert starts == [0.0, pytest.approx(3e-9)]
    assert stop == pytest.approx(3e-9 + 2.4e-9 + bench.TAIL)
    # the second part's first bit, a one at 1200 mV, follows the square's last one at 200 mV
    assert (pytest.approx(3e-9 - 10e-12), 0.1) in [(pytest.approx(t), v) for t, v in points]
    assert points[-1][1] == -0.6


# DELAYS

def square_wave(own_rise, own_fall, buffer=10e-12):
    """vd, the converter's input and out for the bench's square wave."""
    half = bench.SQUARE_PERIOD / 2
    source, stop = bench.square(0.2)
    times = [k * 1e-12 for k in range(int(stop / 1e-12))]

    def sign_at(t, shift):
        k = int((t - shift) // half)
        return 1 if k % 2 == 1 and t >= shift + half else -1

    vd = [0.1 * sign_at(t, 0.0) for t in times]
    vin = [0.3 * sign_at(t, buffer) for t in times]
    out = []
    for t in times:
        k = int((t - buffer) // half)
        rising = k % 2 == 1
        delay = own_rise if rising else own_fall
        after = (t - buffer) - k * half
        high = (after >= delay) == rising
        out.append(1.2 if high else 0.0)
    return {"t": times, "vd": vd, "in": vin, "out": out, "vdd": 1.2}


@pytest.mark.parametrize("rise, fall", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_delay_is_the_slower_edge_either_way(rise, fall):
    own, total = bench.delays(square_wave(rise, fall))
    assert own == pytest.approx(50e-12, abs=1.5e-12)
    assert total == pytest.approx(60e-12, abs=1.5e-12)


def test_delay_without_an_output_edge_fails():
    wave = square_wave(30e-12, 30e-12)
    wave["out"] = [0.0] * len(wave["out"])
    with pytest.raises(bench.BenchError, match="crossing"):
        bench.delays(wave)


# WORST AND CONDITIONS

def result(delay, current, rates):
    return {"delay": delay, "current": current, "rates": rates}


def test_worst_in_both_orders():
    a = result(50e-12, 2e-3, [14, 15])
    b = result(60e-12, 1e-3, [16, 13])
    assert bench.worst_of([a, b]) == (60e-12, 2e-3, 13)
    assert bench.worst_of([b, a]) == (60e-12, 2e-3, 13)
    with pytest.raises(bench.BenchError):
        bench.worst_of([])


def test_conditions_step_each_setting_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.3")
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    found = dict(bench.conditions(False))
    assert found["corner"] == {}
    assert found["3 V iovdd"] == {"vddio": 3.0} and found["3.6 V iovdd"] == {"vddio": 3.6}
    assert found["1.08 V vdd"] == {"vdd": 1.08} and "1.32 V vdd" not in found
    assert found["125 C"] == {"temp": 125.0} and "-40 C" not in found


@pytest.mark.parametrize("variable, value", [("SIGNOFF_VDD", None), ("SIGNOFF_TEMP", "hot")])
def test_conditions_without_the_corner_fail(monkeypatch, variable, value):
    for name, setting in (("SIGNOFF_VDDIO", "3.3"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, setting)
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, value)
    with pytest.raises(bench.BenchError, match=variable):
        bench.conditions(False)


# INPUTS

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(out)\n0 0\n", "fewer than two"),
    ("time v(out)\n0 0\n1 x\n", "not numbers"),
    ("time v(out)\n0 0\n1 2 3\n", "columns"),
])
def test_garbled_waveform_fails(text, message):
    with pytest.raises(cmlbench.BenchError, match=message):
        cmlbench.read_table(text, 1)


def test_mean_current_without_a_window_fails():
    with pytest.raises(bench.BenchError, match="no window"):
        bench.mean_current({"t": [0.0, 1.0], "current": [1.0, 1.0]}, 2.0, 3.0)


def test_bench_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["--nominal-only"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
