"""The clamp generator: its gate strap lands on the core's gate bar in every variant drawn, or the generator raises, and the variants meet the stand-in rules."""

import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bovra import rules_standin

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "clamp"

METAL1 = (8, 0)
CONT = (6, 0)
GATPOLY = (5, 0)
PITCH_OVER_L = 0.38     # contacted finger pitch of the kit's MOS PCells, less L
COLUMN_MARGIN = 1.0     # past the finger ends, for the gate bar


# CHECK

class StrapError(Exception):
    pass


def core_window(params):
    """The y span of the clamp core, gate bars included, from the generator's parameters."""
    core = params.get("core")
    if not isinstance(core, dict):
        raise StrapError("the parameters have no core")
    try:
        if core["style"] == "columns":
            return core["y"] - COLUMN_MARGIN, core["y"] + core["finger_w"] + COLUMN_MARGIN
        if core["style"] == "bands":
            ys = [band["y"] for band in core["bands"]]
            if not ys:
                raise StrapError("the core has no bands")
            return min(ys), max(ys) + core["fingers"] * (core["l"] + PITCH_OVER_L) + 0.3
    except (KeyError, TypeError) as error:
        raise StrapError(f"the core parameters lack {error}") from error
    raise StrapError(f"unknown core style {core['style']!r}")


def strap_misses(gds, params):
    """Core gate contacts that the Metal1 carrying the trig label does not cover, as (x, y) in um.

    A gate contact is a Cont inside GatPoly within the core's y span. Metal1 is
    merged first, so the strap and the gate bar count as one only where they
    touch or overlap.
    """
    y0, y1 = core_window(params)
    if not Path(gds).is_file():
        raise StrapError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise StrapError(f"cannot read {gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StrapError(f"{gds} has {len(tops)} top cells")
    top = tops[0]

    def shapes(layer):
        return top.begin_shapes_rec(layout.layer(*layer))

    labels = db.Texts(shapes(METAL1)).with_text("trig", False)
    if labels.is_empty():
        raise StrapError(f"{gds} has no trig label on Metal1")
    strap = db.Region(shapes(METAL1)).merged().interacting(labels)
    if strap.is_empty():
        raise StrapError(f"the trig label in {gds} lies on no Metal1")

    bbox = top.dbbox()
    window = db.Region(db.DBox(bbox.left, y0, bbox.right, y1).to_itype(layout.dbu))
    gatpoly = db.Region(shapes(GATPOLY)).merged()
    contacts = db.Region(shapes(CONT)).inside(gatpoly).inside(window)
    if contacts.is_empty():
        raise StrapError(f"{gds} has no gate contacts between y {y0} and {y1}")
    centres = (polygon.bbox().center() for polygon in contacts.not_inside(strap).each())
    return sorted((round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3)) for point in centres)


# CHECK TESTS

COLUMNS = {"core": {"style": "columns", "y": 2.0, "finger_w": 5.0}}


def box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def gate_bar(path, strap_from=1.4, bar_x1=9.5, label="trig", label_layer=METAL1, label_x=4.25, stray=False,
             second_top=False):
    """A gate bar under y 2 with two contacts at x 1 and 8, and a strap from strap_from up to y 10."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("clampcase")

    def add(layer, shape):
        top.shapes(layout.layer(*layer)).insert(shape)

    add(GATPOLY, box(0.5, 1.0, 9.5, 1.6))
    for x in (1.0, 8.0):
        add(CONT, box(x, 1.22, x + 0.16, 1.38))
    add(METAL1, box(0.5, 1.1, bar_x1, 1.4))
    add(METAL1, box(4.0, strap_from, 4.5, 10.0))
    if label:
        add(label_layer, db.Text(label, db.Trans(db.Point(round(label_x * 1000), 8000))))
    if stray:
        # a support gate contact, out of the core's span and off the strap
        add(GATPOLY, box(0.5, 20.0, 1.5, 20.6))
        add(CONT, box(1.0, 20.22, 1.16, 20.38))
    if second_top:
        layout.create_cell("other")
    layout.write(str(path))
    return path


def test_a_strap_that_abuts_the_bar_meets_it(tmp_path):
    assert strap_misses(gate_bar(tmp_path / "a.gds"), COLUMNS) == []


def test_a_strap_one_nanometre_short_of_the_bar_misses_every_contact(tmp_path):
    assert strap_misses(gate_bar(tmp_path / "a.gds", strap_from=1.401), COLUMNS) == [(1.08, 1.3), (8.08, 1.3)]


def test_a_contact_off_the_bar_is_a_miss(tmp_path):
    assert strap_misses(gate_bar(tmp_path / "a.gds", bar_x1=8.0), COLUMNS) == [(8.08, 1.3)]


def test_gate_contacts_out_of_the_core_are_not_counted(tmp_path):
    assert strap_misses(gate_bar(tmp_path / "a.gds", stray=True), COLUMNS) == []


def test_the_band_window_spans_the_bands_in_either_order():
    lower = {"y": 10.0}
    upper = {"y": 30.0}
    bands = {"style": "bands", "fingers": 10, "l": 0.12}
    for order in ([lower, upper], [upper, lower]):
        assert core_window({"core": dict(bands, bands=order)}) == pytest.approx((10.0, 35.3))


@pytest.mark.parametrize("params, message", [
    ({}, "no core"),
    ({"core": {"style": "rings", "y": 2.0}}, "unknown core style 'rings'"),
    ({"core": {"style": "columns", "y": 2.0}}, "lack 'finger_w'"),
    ({"core": {"style": "bands", "fingers": 10, "l": 0.12, "bands": []}}, "no bands"),
])
def test_garbled_parameters_fail(params, message):
    with pytest.raises(StrapError, match=message):
        core_window(params)


@pytest.mark.parametrize("options, message", [
    ({"label": None}, "no trig label"),
    ({"label_layer": (10, 0)}, "no trig label"),
    ({"label": "det"}, "no trig label"),
    ({"label_x": 6.0}, "the trig label in .* lies on no Metal1"),
    ({"second_top": True}, "has 2 top cells"),
])
def test_a_layout_without_one_labelled_strap_fails(tmp_path, options, message):
    with pytest.raises(StrapError, match=message):
        strap_misses(gate_bar(tmp_path / "a.gds", **options), COLUMNS)


def test_a_layout_without_gate_contacts_in_the_core_fails(tmp_path):
    params = {"core": {"style": "columns", "y": 40.0, "finger_w": 5.0}}
    with pytest.raises(StrapError, match="no gate contacts between y 39.0 and 46.0"):
        strap_misses(gate_bar(tmp_path / "a.gds"), params)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(StrapError, match="no layout"):
        strap_misses(tmp_path / "missing.gds", COLUMNS)


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream" * 10)
    with pytest.raises(StrapError, match="cannot read"):
        strap_misses(path, COLUMNS)


# KLAYOUT RUNS

def klayout_env(scratch):
    """The kit's PCells, and a TMPDIR of the run's own."""
    return dict(os.environ, TMPDIR=str(scratch),
                KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))


# GENERATOR CHECKS
# The generator's strap placement and checks, called on hand-set state in one
# KLayout run. Symbols are written with a leading colon.

BUS = {"name": "clampcase", "width": 60.0, "kind": "hv",
       "core": {"style": ":columns", "fingers": 30, "blocks": 1, "l": 0.45, "gate": ":bottom"},
       "support": {"y": 2.39, "order": [":resistor", ":capacitor", ":driver"]},
       "lines": {"drain": ":plate", "source": ":rail"}}
HV = dict(BUS, core=dict(BUS["core"], gate=":top"),
          support={"y": 92.0, "order": [":driver", ":capacitor", ":resistor"]})
LV = {"name": "clampcase", "width": 20.0, "kind": "lv",
      "core": {"style": ":bands", "fingers": 30, "l": 0.13, "bands": [{"y": 140.3}, {"y": 162.3}]},
      "support": {"y": 2.39, "order": [":resistor", ":capacitor", ":driver"]},
      "lines": {"drain": ":stack", "source": ":stack"}, "ties": [2.0, 136.8]}
LV_RAILS = dict(LV, lines={"drain": ":rail", "source": ":rail"})

BUS_PATH = {"core_y": [96.0, 133.0], "trig_y": 75.66, "strap_y": [75.41, 95.8],
            "parts": {"resistor": [2.39, 45.61], "capacitor": [45.61, 73.91], "driver": [73.91, 81.98]}}
HV_PATH = {"core_y": [37.0, 89.0], "trig_y": 93.75, "strap_y": [89.2, 94.0],
           "parts": {"driver": [92.0, 100.07], "capacitor": [100.07, 128.37], "resistor": [128.37, 171.59]}}
LV_PATH = {"trig_y": 116.76, "strap_y": [116.51, 177.9],
           "parts": {"resistor": [2.39, 45.61], "capacitor": [45.61, 115.01], "driver": [115.01, 122.2]}}


def placed(name, x0, x1, strap=None, error=None):
    return dict(name=name, params=BUS, call=["place_strap", x0, x1]), strap, error


def spaced(name, strap, pmos_x=31.0, run_end=37.0, params=BUS, error=None):
    return dict(name=name, params=params, set={"strap": strap}, call=["check_strap_x", pmos_x, run_end]), strap, error


def tied(name, strap, error=None):
    return dict(name=name, params=LV, set={"strap": strap}, call=["band_ties"]), strap, error


def path(name, params, state, error=None, **changes):
    return dict(name=name, params=params, set=dict(state, **changes), call=["check_strap_path"]), None, error


GENERATOR_CASES = [
    placed("bar over the centre", 2.84, 53.86, [29.75, 30.25]),
    placed("bar left of the centre", 2.84, 27.36, [26.86, 27.36]),
    placed("bar right of the centre", 40.0, 50.0, [40.0, 40.5]),
    placed("bar as long as the strap", 10.0, 10.5, [10.0, 10.5]),
    placed("bar just shorter than the strap", 10.0, 10.499,
           error="the gate bar is 0.499 um long, shorter than the 0.5 um strap (core fingers 30, l 0.45)"),

    spaced("strap at the centre", [29.75, 30.25]),
    spaced("strap at M1.b from the left side ties", [1.28, 1.78], error="of the drain line on Metal2"),
    spaced("strap just inside M1.b of the left side ties", [1.279, 1.779], error="of the side ties on Metal1"),
    spaced("strap just inside M1.b of the right side ties", [58.221, 58.721], error="of the side ties on Metal1"),
    spaced("trig run at Mn.b from the drain line", [2.41, 2.91]),
    spaced("trig run just inside Mn.b of the drain line", [2.409, 2.909],
           error="the trig run at x 2.409 to 37.0 comes within 0.21 um of the drain line on Metal2 "
                 "(width 60.0, core fingers 30, blocks 1, l 0.45)"),
    spaced("strap at M1.b from the driver", [30.32, 30.82]),
    spaced("strap just inside M1.b of the driver", [30.321, 30.821], error="of the driver on Metal1"),
    spaced("trig run ending at Mn.b from the source line", [29.75, 30.25], run_end=56.39),
    spaced("trig run ending just inside Mn.b of the source line", [29.75, 30.25], run_end=56.391,
           error="the trig run at x 29.75 to 56.391 comes within 0.21 um of the source line"),
    spaced("strap at M1.b from the drain stack", [6.18, 6.68], pmos_x=11.0, run_end=13.0, params=LV),
    spaced("strap just inside M1.b of the drain stack", [6.179, 6.679], pmos_x=11.0, run_end=13.0, params=LV,
           error="of the drain line's via stack on Metal1"),

    tied("band ties of one contact left of the strap", [1.4, 1.9]),
    tied("band ties narrower than a contact left of the strap", [1.399, 1.899],
         error="the band ties have no room beside the strap at x 1.399 (width 20.0)"),
    tied("band ties of one contact right of the strap", [18.1, 18.6]),
    tied("band ties narrower than a contact right of the strap", [18.101, 18.601], error="no room beside the strap"),

    path("bus clamp as drawn", BUS, BUS_PATH),
    path("no driver", dict(BUS, support={"y": 2.39, "order": [":resistor", ":capacitor"]}),
         {k: v for k, v in BUS_PATH.items() if k != "strap_y"},
         error="support order [:resistor, :capacitor] has no :driver, so nothing drives the core's gate"),
    path("strap down to the capacitor's top", BUS, BUS_PATH, strap_y=[73.91, 95.8]),
    path("strap into the capacitor", BUS, BUS_PATH, strap_y=[73.909, 95.8],
         error="would cross the capacitor: put :driver next to the core in support order"),
    path("support ending M1.b under the gate poly", BUS, BUS_PATH,
         parts=dict(BUS_PATH["parts"], driver=[73.91, 95.12])),
    path("support ending just inside M1.b of the gate poly", BUS, BUS_PATH,
         parts=dict(BUS_PATH["parts"], driver=[73.91, 95.121]),
         error="the support block from y 2.39 to 95.121 overlaps the core from y 96.0 to 133.0 (support y 2.39)"),
    path("strap up to the fingers", BUS, BUS_PATH, strap_y=[75.41, 96.0]),
    path("strap into the fingers", BUS, BUS_PATH, strap_y=[75.41, 96.001],
         error="the strap from the driver's trig pad at y 75.66 would cross the core's fingers: "
               "core gate :bottom must face the support block"),
    path("hv clamp as drawn", HV, HV_PATH),
    path("strap down into the fingers", HV, HV_PATH, strap_y=[88.999, 94.0], error="core gate :top must face"),
    path("support starting M1.b over the gate poly", HV, HV_PATH,
         parts=dict(HV_PATH["parts"], driver=[89.88, 100.07])),
    path("support starting just inside M1.b of the gate poly", HV, HV_PATH,
         parts=dict(HV_PATH["parts"], driver=[89.879, 100.07]), error="overlaps the core"),
    path("lv clamp as drawn", LV, LV_PATH),
    path("support up to the stacks", LV, LV_PATH, parts=dict(LV_PATH["parts"], driver=[115.01, 137.22])),
    path("support just into M1.b of the stacks", LV, LV_PATH, parts=dict(LV_PATH["parts"], driver=[115.01, 137.221]),
         error="the support block reaches y 137.221, over the bands' ties and stacks from y 137.22 (support y 2.39)"),
    path("support just into M1.b of the stacks, parts the other way round", LV, LV_PATH,
         parts={"driver": [115.01, 137.221], "capacitor": [45.61, 115.01], "resistor": [2.39, 45.61]},
         error="over the bands' ties and stacks from y 137.22"),
    path("support just into M1.b of the stacks, bands the other way round",
         dict(LV, core=dict(LV["core"], bands=[{"y": 162.3}, {"y": 140.3}])), LV_PATH,
         parts=dict(LV_PATH["parts"], driver=[115.01, 137.221]), error="from y 137.22"),
    path("support up to the ties, no stacks", LV_RAILS, LV_PATH, parts=dict(LV_PATH["parts"], driver=[115.01, 139.06])),
    path("support just into M1.b of the ties, no stacks", LV_RAILS, LV_PATH,
         parts=dict(LV_PATH["parts"], driver=[115.01, 139.061]), error="from y 139.06"),
]


@pytest.fixture(scope="module")
def generator_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("checks")
    cases = folder / "cases.json"
    out = folder / "results.json"
    cases.write_text(json.dumps([case for case, _, _ in GENERATOR_CASES]))
    scratch = folder / "tmp"
    scratch.mkdir()
    run = subprocess.run(["klayout", "-zz", "-rd", f"cases={cases}", "-rd", f"out={out}",
                          "-r", str(CASES / "checks.rb")],
                         cwd=ROOT, env=klayout_env(scratch), capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return {result["name"]: result for result in json.loads(out.read_text())}


@pytest.mark.parametrize("case, strap, error", GENERATOR_CASES, ids=[case["name"] for case, _, _ in GENERATOR_CASES])
def test_the_generator_places_and_checks_the_strap(generator_results, case, strap, error):
    result = generator_results[case["name"]]
    if error:
        assert error in result.get("error", ""), result
    else:
        assert "error" not in result, result
        if strap:
            assert result["strap"] == pytest.approx(strap)


# GENERATOR VARIANTS

def draw(case, folder):
    """Runs one driver in tests/cases/clamp with its own TMPDIR; returns the run, the GDS and the parameters."""
    scratch = folder / "tmp"
    scratch.mkdir(parents=True)
    gds = folder / f"{case}.gds"
    params = folder / f"{case}.json"
    run = subprocess.run(["klayout", "-zz", "-rd", f"out={gds}", "-rd", f"params={params}",
                          "-r", str(CASES / f"{case}.rb")],
                         cwd=ROOT, env=klayout_env(scratch), capture_output=True, text=True, timeout=120)
    return run, gds, params


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    runs = {}

    def get(case):
        if case not in runs:
            runs[case] = draw(case, tmp_path_factory.mktemp(case))
        return runs[case]
    return get


@pytest.mark.parametrize("case", [
    "bus", "bus_blocks_1", "bus_blocks_3", "hv", "hv_fingers_20", "lv", "lv_bands_30",
])
def test_the_strap_lands_on_the_gate_bar(drawn, case):
    run, gds, params = drawn(case)
    assert run.returncode == 0, run.stderr
    assert strap_misses(gds, json.loads(params.read_text())) == []


@pytest.mark.parametrize("case, message", [
    ("bus_one_finger", "the gate bar is 0.45 um long, shorter than the 0.5 um strap (core fingers 1, l 0.45)"),
    ("hv_gate_bottom", "would cross the core's fingers: core gate :bottom must face the support block"),
    ("lv_driver_first", "would cross the capacitor: put :driver next to the core in support order"),
])
def test_a_variant_the_generator_cannot_serve_raises(drawn, case, message):
    run, gds, _ = drawn(case)
    assert run.returncode != 0
    assert message in run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("case", [
    pytest.param("bus_blocks_1", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: one block has no tie column, so the core from x 21.1 to 27.7 um "
        "is over 20 um from a substrate tie (LU.b)")),
    "bus", "bus_blocks_3", "hv", "hv_fingers_20", "lv", "lv_bands_30",
])
def test_every_variant_is_clean_in_the_stand_in_rules(drawn, case, tmp_path):
    run, gds, _ = drawn(case)
    assert run.returncode == 0, run.stderr
    _, found = rules_standin.check(gds, rules_standin.kit_rules(), tmp_path)
    assert not any(found.values()), found
