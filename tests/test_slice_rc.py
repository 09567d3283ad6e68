"""The slice array's rc netlist: the copy without Dn, and the Dn diodes put back."""

import klayout.db as db
import pytest

from bovra import slice_rc
from bovra.netlist import NetlistError

C_EXTRACTION = """* bovra_slice, extracted by Magic
.subckt bovra_slice iovdd iovss esd padp padn
X29 iovss padp dantenna l=0.64u w=28.6u
X59 padp esd dpantenna l=0.64u w=28.6u
X102 iovss padn dantenna l=0.64u
+ w=28.6u
C1 padp iovss 1f
.ends bovra_slice
"""

RC_COPY = """* bovra_slice_nodn, extracted by Magic
.subckt bovra_slice_nodn iovdd iovss esd padp padn
Rw1 padp padp__n1 0.5
X1 padp__n1 esd dpantenna l=0.64u w=28.6u
.ends bovra_slice_nodn
"""


# COPY WITHOUT DN

def strip_layout(path):
    """Two diode strips: one bare in the substrate (a dantenna), one in an NWell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bovra_slice")
    for x in (0, 40000):
        box = db.Box(x, 0, x + 28600, 640)
        for spec in slice_rc.REMOVED:
            top.shapes(layout.layer(*spec)).insert(box)
        top.shapes(layout.layer(8, 0)).insert(box.enlarged(50, 50))
    top.shapes(layout.layer(*slice_rc.NWELL)).insert(db.Box(39000, -1000, 70000, 2000))
    layout.write(str(path))


def test_copy_leaves_out_the_bare_strip_alone(tmp_path):
    strip_layout(tmp_path / "array.gds")
    assert slice_rc.copy_without_dn(tmp_path / "array.gds", tmp_path / "copy.gds", "copy") == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "copy.gds"))
    top = layout.top_cell()
    assert top.name == "copy"
    for spec in slice_rc.REMOVED:
        left = db.Region(top.shapes(layout.layer(*spec)))
        assert left.count() == 1 and left.bbox().left == 40000
    assert db.Region(top.shapes(layout.layer(8, 0))).count() == 2


def test_schematic_copy_counts_its_dantenna():
    text = (".subckt bovra_pad_pair a b\nXD1 iovss padp dantenna w=1u l=1u\n.ends bovra_pad_pair\n"
            ".subckt bovra_slice a b\nx1 a b bovra_pad_pair\n.ends bovra_slice\n")
    out, count = slice_rc.schematic_without_dn(text, "bovra_slice", "copy")
    assert count == 1
    assert "dantenna" not in out
    assert ".subckt copy a b" in out and ".ends copy" in out and "bovra_pad_pair" in out


# DN PUT BACK

def test_dn_lines_take_nodes_and_sizes_from_the_c_extraction():
    found = slice_rc.dn_lines(C_EXTRACTION, "bovra_slice")
    assert found == [(["iovss", "padp"], ["l=0.64u", "w=28.6u"]), (["iovss", "padn"], ["l=0.64u", "w=28.6u"])]


@pytest.mark.parametrize("line, error, message", [
    ("X7 iovss padp dantenna w=1u l", NetlistError, "cannot read the instance"),
    ("X7 iovss dantenna w=1u l=1u", slice_rc.SliceError, "1 nodes"),
    ("X7 iovss padp esd dantenna w=1u l=1u", slice_rc.SliceError, "3 nodes"),
])
def test_garbled_dantenna_fails(line, error, message):
    text = C_EXTRACTION.replace(".ends bovra_slice", f"{line}\n.ends bovra_slice")
    with pytest.raises(error, match=message):
        slice_rc.dn_lines(text, "bovra_slice")


def test_c_extraction_without_the_array_fails():
    with pytest.raises(NetlistError, match="no .subckt bovra_slice"):
        slice_rc.dn_lines(C_EXTRACTION.replace("bovra_slice", "other"), "bovra_slice")


def test_restore_names_the_array_and_adds_each_diode():
    text = slice_rc.restore(RC_COPY, slice_rc.dn_lines(C_EXTRACTION, "bovra_slice"))
    lines = text.splitlines()
    assert ".subckt bovra_slice iovdd iovss esd padp padn" in lines
    assert "XDN1 iovss padp dantenna l=0.64u w=28.6u" in lines
    assert "XDN2 iovss padn dantenna l=0.64u w=28.6u" in lines
    assert lines[-1] == ".ends bovra_slice" and "bovra_slice_nodn" not in text


def test_restore_refuses_a_node_that_is_no_port():
    with pytest.raises(slice_rc.SliceError, match="padp__n1 is no port"):
        slice_rc.restore(RC_COPY, [(["iovss", "padp__n1"], ["l=1u", "w=1u"])])


def test_restore_refuses_a_name_in_use():
    text = RC_COPY.replace("X1 padp__n1", "XDN1 padp__n1")
    with pytest.raises(slice_rc.SliceError, match="already has an instance XDN1"):
        slice_rc.restore(text, [(["iovss", "padp"], ["l=1u", "w=1u"])])


# BUILD

def test_missing_layout_fails(tmp_path):
    schematic = tmp_path / "slice.spice"
    schematic.write_text(".subckt bovra_slice a\n.ends bovra_slice\n")
    with pytest.raises(slice_rc.SliceError, match="no such file"):
        slice_rc.build(tmp_path / "none.gds", schematic, tmp_path / "work")


def test_strip_count_against_the_schematic_fails_before_extraction(tmp_path):
    strip_layout(tmp_path / "array.gds")
    schematic = tmp_path / "slice.spice"
    schematic.write_text(".subckt bovra_slice a\nXD1 iovss padp dantenna w=1u l=1u\n"
                         "XD2 iovss padn dantenna w=1u l=1u\n.ends bovra_slice\n")
    with pytest.raises(slice_rc.SliceError, match="1 dantenna strips and the schematic 2"):
        slice_rc.build(tmp_path / "array.gds", schematic, tmp_path / "work")
    assert not (tmp_path / "work" / "extract.log").exists()


def test_a_failed_build_leaves_no_netlist(tmp_path):
    out = tmp_path / "bovra_slice.spice"
    out.write_text("stale")
    code = slice_rc.main([str(tmp_path / "none.gds"), str(tmp_path / "none.spice"),
                          "--work", str(tmp_path / "work"), "-o", str(out)])
    assert code == 1
    assert not out.exists()
