"""The safe-operating-area check: limits, the worst device, and bad input."""

from pathlib import Path

import pytest

from bovra import soa
from bovra.netlist import subckt

CASES = Path(__file__).parent / "cases" / "soa"
OUTER = ["vcc", "0", "inp", "inn", "outp", "outn", "bias"]


def found(case="cell.spice"):
    ports, body = subckt((CASES / case).read_text(), "cell")
    return soa.devices(body, "xdut.", ports, OUTER)


def waves(**nodes):
    """Two time points; every node at 0 V unless given (a value or a pair)."""
    names = ["vcc", "inp", "inn", "outp", "outn", "bias", "xdut.tail"]
    out = {}
    for name in names:
        value = nodes.get(name.replace("xdut.", ""), 0.0)
        out[name] = list(value) if isinstance(value, tuple) else [value, value]
    return out


def margin_of(table, device, pair):
    rows = [row for row in table if row[0] == device and row[1] == pair]
    assert len(rows) == 1
    return rows[0][4]


def test_reads_the_waveform_file():
    read = soa.read_waves((CASES / "waves.txt").read_text())
    assert read["xdut.tail"] == [1.9, 2.0]
    table, skipped = soa.margins(found(), read)
    assert skipped == ["xdut.XR1"]
    # XQ2: collector outn 3.2, emitter tail 2.0 at the second point
    assert margin_of(table, "xdut.XQ2", "vce") == pytest.approx(1.6 - 1.2)


@pytest.mark.parametrize("nodes, device, pair, limit", [
    ({"outp": 1.6, "tail": 0.0}, "xdut.XQ1", "vce", 1.6),
    ({"inp": 1.6, "tail": 0.0}, "xdut.XQ1", "vbe", 1.6),
    ({"inp": 0.0, "outp": 5.1, "tail": 0.0}, "xdut.XQ1", "vbc", 5.1),
    ({"outp": 1.32}, "xdut.XMN", "vds", 1.32),
    ({"bias": 1.32}, "xdut.XMN", "vgs", 1.32),
    ({"outn": 3.6}, "xdut.XMH", "vds", 3.6),
])
def test_just_inside_and_just_past_each_limit(nodes, device, pair, limit):
    inside = {k: v - 0.001 if v else v for k, v in nodes.items()}
    past = {k: v + 0.001 if v else v for k, v in nodes.items()}
    table, _ = soa.margins(found(), waves(**inside))
    assert margin_of(table, device, pair) == pytest.approx(0.001, abs=1e-9)
    table, _ = soa.margins(found(), waves(**past))
    assert margin_of(table, device, pair) == pytest.approx(-0.001, abs=1e-9)
    assert soa.worst(table)[4] < 0


def test_reverse_voltage_counts():
    table, _ = soa.margins(found(), waves(inp=(0.0, 0.0), tail=(0.0, 1.7)))
    assert margin_of(table, "xdut.XQ1", "vbe") == pytest.approx(-0.1)


def test_peak_over_time():
    table, _ = soa.margins(found(), waves(outp=(1.0, 1.5), tail=(0.0, 0.0)))
    assert margin_of(table, "xdut.XQ1", "vce") == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [((1.5, 1.2), "xdut.XQ1"), ((1.2, 1.5), "xdut.XQ2")])
def test_worst_of_two_unequal_margins_in_both_orders(first, second):
    outp, outn = first
    table, _ = soa.margins(found("pair.spice"), waves(outp=outp, outn=outn, tail=0.0, inp=0.5, inn=0.5))
    name, pair, limit, peak, margin = soa.worst(table)
    assert (name, pair) == (second, "vce")
    assert margin == pytest.approx(0.1)


def test_port_nodes_are_the_outer_nodes():
    by_name = {name: terminals for name, _, terminals in found()}
    assert by_name["xdut.XQ1"] == {"c": "outp", "b": "inp", "e": "xdut.tail", "bn": "0"}


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not numbers"),
    ("short_row.txt", "columns"),
    ("no_header.txt", "no header"),
    ("current.txt", "not a node voltage"),
    ("header_only.txt", "no time point"),
])
def test_garbled_waveforms_fail(case, message):
    with pytest.raises(soa.SoaError, match=message):
        soa.read_waves((CASES / case).read_text())


def test_empty_waveforms_fail():
    with pytest.raises(soa.SoaError, match="empty"):
        soa.read_waves("")


def test_missing_node_fails():
    partial = waves()
    del partial["xdut.tail"]
    with pytest.raises(soa.SoaError, match="node xdut.tail has no waveform"):
        soa.margins(found(), partial)


def test_unknown_model_fails():
    with pytest.raises(soa.SoaError, match="no limits are known for model jfetmodel"):
        found("unknown.spice")


def test_nothing_to_judge_fails():
    with pytest.raises(soa.SoaError, match="no device with a voltage limit"):
        soa.margins(found("resistors.spice"), waves())


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    code = soa.main(["--netlist", str(CASES / "cell.spice"), "--cell", "cell", "--instance", "xdut",
                     "--nodes", " ".join(OUTER), "--waves", str(tmp_path / "none.txt")])
    assert code == 1
    assert "soa_margin_v" not in capsys.readouterr().out


def test_command_prints_the_margin(capsys):
    code = soa.main(["--netlist", str(CASES / "cell.spice"), "--cell", "cell", "--instance", "xdut",
                     "--nodes", " ".join(OUTER), "--waves", str(CASES / "waves.txt")])
    assert code == 0
    assert capsys.readouterr().out.splitlines()[0].startswith("soa_margin_v = ")


# ASCII RAW FILES

def raw_text(name="tran.raw"):
    return (CASES / name).read_text()


def test_reads_a_transient_raw_file():
    assert soa.read_raw(raw_text()) == {"vcc": [3.0, 3.3], "xdut.tail": [1.9, 2.0]}


def test_reads_an_operating_point_raw_file():
    assert soa.read_raw(raw_text("op.raw")) == {"vcc": [3.3], "xdut.tail": [1.8]}


@pytest.mark.parametrize("change, message", [
    (("\nVariables:", "\nNames:"), "no variable list"),
    (("Flags: real", "Flags: complex"), "not one real plot"),
    (("No. Points: 2", "No. Points: two"), "no count"),
    (("No. Points: 2", "No. Points: 3"), "numbers, not"),
    (("\t3\tv(xdut.tail)", "\t4\tv(xdut.tail)"), "unreadable variable line"),
    (("3.300000000000000e+00", "3.3volt"), "not numbers"),
    (("3.300000000000000e+00", "nan"), "not finite"),
    ((" 1\t1.0", " 7\t1.0"), "numbered 7"),
    (("v(vcc)\tvoltage", "vcc\tvoltage"), "not named v"),
])
def test_garbled_raw_files_fail(change, message):
    old, new = change
    assert old in raw_text()
    with pytest.raises(soa.SoaError, match=message):
        soa.read_raw(raw_text().replace(old, new, 1))


def test_raw_file_without_voltages_fails():
    text = raw_text().replace("v(vcc)\tvoltage", "i(vcc)\tcurrent")
    text = text.replace("v(xdut.tail)\tvoltage", "i(xdut.tail)\tcurrent")
    with pytest.raises(soa.SoaError, match="no node voltage"):
        soa.read_raw(text)


def test_cut_raw_file_fails():
    text = raw_text()
    with pytest.raises(soa.SoaError):
        soa.read_raw(text[:text.index("Values:")])
    with pytest.raises(soa.SoaError, match="numbers, not"):
        soa.read_raw(text[:-40])


@pytest.mark.parametrize("excess, margin", [(1.6e-11, -1e-6), (-1.5e-12, -1e-6), (-0.9e-6, -1e-6), (0.9e-6, -1e-6),
                                            (1.1e-6, -1.1e-6), (-1.1e-6, 1.1e-6)])
def test_a_margin_within_a_microvolt_of_zero_is_a_miss(excess, margin):
    table, _ = soa.margins(found(), waves(outn=3.6 + excess))
    assert margin_of(table, "xdut.XMH", "vds") == pytest.approx(margin, abs=1e-12)
