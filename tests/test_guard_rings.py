import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from piers.checks import guard_rings
from piers.checks.guard_rings import CANNOT_RUN, FAILED, OK, GuardRingError
from piers.tech import gds

CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "delete_ring_shapes.py"
STRIP = 500  # nm, tap strip width


def nmos(w="2u", ng="2"):
    return "nmos", {"model": "sg13_lv_nmos", "w": w, "l": "0.5u", "ng": ng}


def pmos(w="2u", ng="2"):
    return "pmos", {"model": "sg13_lv_pmos", "w": w, "l": "0.5u", "ng": ng}


# SCHEMATIC

def test_devices_below_pairs_and_npn():
    devices = guard_rings.schematic_devices(CASES / "guard_two_pairs.spice", "two_pairs")
    assert [(device.path, device.w, device.ng) for device in devices] == [
        ("xwide.xm1", 4e-6, 2), ("xwide.xm2", 4e-6, 2), ("xnarrow.xm1", 2e-6, 2), ("xnarrow.xm2", 2e-6, 2)]
    npn, = guard_rings.schematic_devices(CASES / "guard_npn.spice", "npn_unit")
    assert (npn.kind, npn.fingers, npn.finger_width, npn.l) == ("npn", 2, pytest.approx(70e-9), 900e-9)


# LAYOUT BUILDERS

def place(tech, top, pcell, x, y, drop=()):
    name, params = pcell
    cell = tech.bridge.cell(name, params)
    if drop:
        cell = tech.bridge.without(cell, drop)
    child = gds._copy_cell(top.layout(), [tech.bridge.layout], cell.name)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def ring(tech, top, tap, box, gap=False, drop=()):
    """A ring of ptap1 or ntap1 strips around box (x0, y0, x1, y1) in nm; drop applies to the left strip."""
    x0, y0, x1, y1 = box

    def strip(width, height):
        return tap, {"w": f"{width / 1000:g}u", "l": f"{height / 1000:g}u"}

    place(tech, top, strip(x1 - x0, STRIP), x0, y0)
    place(tech, top, strip(x1 - x0, STRIP), x0, y1 - STRIP)
    place(tech, top, strip(STRIP, y1 - y0), x0, y0, drop)
    # the gap opens the right strip above the bottom one
    bottom = y0 + STRIP + 1000 if gap else y0
    place(tech, top, strip(STRIP, y1 - bottom), x1 - STRIP, bottom)


def write(tmp_path, cell, build):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    build(top)
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def pair(tech, device=nmos(), tap="ptap1", outside=None, **ring_options):
    """Two devices in a ring; outside, if given, is a device placed beside the ring."""
    def build(top):
        place(tech, top, device, 0, 0)
        place(tech, top, device, 3000, 0)
        if tap:
            ring(tech, top, tap, (-3000, -3000, 8000, 5000), **ring_options)
        if outside:
            place(tech, top, outside, 12000, 0)
    return build


def run(capsys, layout, schematic, cell):
    code = guard_rings.main([str(layout), str(schematic), cell])
    output = capsys.readouterr()
    return code, output.out + output.err


# NORMAL OPERATION

def test_guarded_pair_passes(tech, tmp_path, capsys):
    layout = write(tmp_path, "diff_pair", pair(tech))
    code, text = run(capsys, layout, CASES / "guard_nmos_pair.spice", "diff_pair")
    assert code == OK
    assert "ok nmos 1 x 0.5 um: 4 needed, 4 guarded" in text
    assert text.strip().endswith("guard rings: diff_pair: 4 of 4 fingers guarded")


def test_pmos_pair_in_ntap_ring_passes(tech, tmp_path, capsys):
    layout = write(tmp_path, "diff_pair", pair(tech, pmos(), "ntap1"))
    code, text = run(capsys, layout, CASES / "guard_pmos_pair.spice", "diff_pair")
    assert code == OK, text


def test_npn_emitters_in_ptap_ring(tech, tmp_path, capsys):
    def build(top, tap=True):
        place(tech, top, ("npn13G2", {"Nx": 2, "Ny": 1}), 0, 0)
        if tap:
            ring(tech, top, "ptap1", (-6000, -6000, 8000, 6500))
    layout = write(tmp_path, "npn_unit", build)
    assert run(capsys, layout, CASES / "guard_npn.spice", "npn_unit")[0] == OK
    layout = write(tmp_path, "npn_unit", lambda top: build(top, tap=False))
    code, text = run(capsys, layout, CASES / "guard_npn.spice", "npn_unit")
    assert code == FAILED and "npn 0.07 x 0.9 um: 2 needed, 0 guarded" in text


def test_other_size_unguarded_does_not_matter(tech, tmp_path, capsys):
    layout = write(tmp_path, "diff_pair", pair(tech, outside=nmos("1u", "1")))
    assert run(capsys, layout, CASES / "guard_nmos_pair.spice", "diff_pair")[0] == OK


def test_fingers_of_three_kit_rounded(tech, tmp_path, capsys):
    schematic = tmp_path / "diff_pair.spice"
    schematic.write_text((CASES / "guard_nmos_pair.spice").read_text().replace("w=2u l=0.5u ng=2", "w=4u l=0.5u ng=3"))
    layout = write(tmp_path, "diff_pair", pair(tech, nmos("4u", "3")))
    code, text = run(capsys, layout, schematic, "diff_pair")
    assert code == OK and "nmos 1.33 x 0.5 um: 6 needed, 6 guarded" in text


# FAILURES IN THE LAYOUT

@pytest.mark.parametrize("variant", [
    {"tap": None},
    {"gap": True},
    {"drop": [("Metal1", "drawing")]},
    {"drop": [("Cont", "drawing")]},
    {"tap": "ntap1"},
], ids=["no_ring", "gap", "no_metal1_left", "no_cont_left", "ntap_around_nmos"])
def test_broken_ring_fails(tech, tmp_path, capsys, variant):
    layout = write(tmp_path, "diff_pair", pair(tech, **variant))
    code, text = run(capsys, layout, CASES / "guard_nmos_pair.spice", "diff_pair")
    assert code == FAILED
    assert "FAIL nmos 1 x 0.5 um: 4 needed, 0 guarded, 4 drawn" in text
    assert text.strip().endswith("guard rings: diff_pair: FAILED, 0 of 4 fingers guarded")


def test_needed_size_outside_ring_fails(tech, tmp_path, capsys):
    def build(top):
        place(tech, top, nmos(), 0, 0)
        ring(tech, top, "ptap1", (-3000, -3000, 5000, 5000))
        place(tech, top, nmos(), 12000, 0)
    layout = write(tmp_path, "diff_pair", build)
    code, text = run(capsys, layout, CASES / "guard_nmos_pair.spice", "diff_pair")
    assert code == FAILED
    assert "4 needed, 2 guarded, 4 drawn; unguarded at (12.590, 0.500) (13.470, 0.500)" in text


def test_finger_just_off_size_fails(tech, tmp_path, capsys):
    schematic = tmp_path / "diff_pair.spice"
    schematic.write_text((CASES / "guard_nmos_pair.spice").read_text().replace("w=2u", "w=2.01u"))
    layout = write(tmp_path, "diff_pair", pair(tech))
    code, text = run(capsys, layout, schematic, "diff_pair")
    assert code == FAILED and "nmos 1.005 x 0.5 um: 4 needed, 0 guarded, 0 drawn" in text


@pytest.mark.parametrize("short", ["narrow", "wide"])
def test_one_short_group_fails_in_any_order(tech, tmp_path, capsys, short):
    wide, narrow = nmos("4u"), nmos("2u")

    def build(top):
        place(tech, top, wide, 0, 0)
        place(tech, top, narrow, 4000, 0)
        place(tech, top, wide if short == "narrow" else narrow, 7000, 0)
        ring(tech, top, "ptap1", (-3000, -3000, 10000, 5000))
        place(tech, top, narrow if short == "narrow" else wide, 14000, 0)
        place(tech, top, wide, 20000, 0)
    layout = write(tmp_path, "two_pairs", build)
    code, text = run(capsys, layout, CASES / "guard_two_pairs.spice", "two_pairs")
    lines = text.strip().splitlines()
    assert code == FAILED
    assert lines[0].startswith(("FAIL" if short == "narrow" else "ok") + " nmos 1 x 0.5 um: 4 needed")
    assert lines[1].startswith(("FAIL" if short == "wide" else "ok") + " nmos 2 x 0.5 um: 4 needed")
    assert lines[2] == "guard rings: two_pairs: FAILED, 6 of 8 fingers guarded"


# INPUTS THAT STOP THE CHECK

def test_missing_or_unreadable_schematic(tech, tmp_path, capsys):
    layout = write(tmp_path, "diff_pair", pair(tech))
    schematic = tmp_path / "diff_pair.spice"
    code, text = run(capsys, layout, schematic, "diff_pair")
    assert code == CANNOT_RUN and "is missing" in text
    schematic.write_bytes(b"\xff\xfe.subckt diff_pair\n")
    code, text = run(capsys, layout, schematic, "diff_pair")
    assert code == CANNOT_RUN and "cannot be read" in text


@pytest.mark.parametrize("cell, case, message", [
    ("mirror", "guard_no_pair.spice", "nothing to check"),  # empty device list
    ("diff_pair", "guard_garbled.spice", "guard_garbled.spice:5: cannot read '2x'"),
    ("strongarm", "guard_nmos_pair.spice", "no subcircuit strongarm"),
])
def test_schematic_that_cannot_be_checked(tech, tmp_path, capsys, cell, case, message):
    layout = write(tmp_path, cell, pair(tech))
    code, text = run(capsys, layout, CASES / case, cell)
    assert code == CANNOT_RUN and message in text


def test_missing_layout(tmp_path, capsys):
    code, text = run(capsys, tmp_path / "diff_pair.gds", CASES / "guard_nmos_pair.spice", "diff_pair")
    assert code == CANNOT_RUN and "is missing" in text


def test_unreadable_layout_and_wrong_top_cell(tech, tmp_path, capsys):
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout\n")
    assert run(capsys, junk, CASES / "guard_nmos_pair.spice", "diff_pair")[0] == CANNOT_RUN
    layout = write(tmp_path, "other", pair(tech))
    code, text = run(capsys, layout, CASES / "guard_nmos_pair.spice", "diff_pair")
    assert code == CANNOT_RUN and "no top cell named diff_pair" in text


@pytest.mark.parametrize("old, new, message", [
    ("* diff_pair", "+ w=1u\n* diff_pair", "continuation line with nothing to continue"),
    ("XM1 D1", "+ XM1 D1", "cannot parse 'xm1' as name=value"),
    (".ENDS diff_pair", "", "diff_pair has no .ends"),
    ("m=1\nXM2", "m=1\nXM3 D2 G2 S VSS nosuchcell\nXM2", "nosuchcell is not defined"),
    ("m=1\nXM2", "m=1\nXself D1 G1 D2 G2 S VSS diff_pair\nXM2", "diff_pair instantiates itself"),
    ("w=w l=l ng=ng m=1\nXM2", "w={2*w} l=l ng=ng m=1\nXM2", "expressions are not supported"),
    (".ENDS diff_pair", ".ENDS diff_pair\n.subckt top A VSS\nXpair A A A A A VSS diff_pair m=2\n.ends top", "m must be 1"),
    (".ENDS diff_pair", ".ENDS diff_pair\n.subckt top A VSS\nXpair A A A A A VSS diff_pair wf=1u\n.ends top", "no parameter wf"),
    (".ENDS diff_pair", ".ENDS diff_pair\n.subckk top A", "unknown control line .subckk"),
])
def test_refused_schematic(tech, tmp_path, capsys, old, new, message):
    text = (CASES / "guard_nmos_pair.spice").read_text()
    assert old in text
    schematic = tmp_path / "diff_pair.spice"
    schematic.write_text(text.replace(old, new, 1))
    cell = "top" if "subckt top" in new else "diff_pair"
    layout = write(tmp_path, cell, pair(tech))
    code, output = run(capsys, layout, schematic, cell)
    assert code == CANNOT_RUN and message in output


def test_layer_missing_from_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(guard_rings, "LAYERS", guard_rings.LAYERS + ("Metal9",))
    with pytest.raises(GuardRingError, match="Metal9.drawing is not in the kit's layer table"):
        guard_rings.check(tmp_path / "diff_pair.gds", CASES / "guard_nmos_pair.spice", "diff_pair")


def test_wrong_kit(tmp_path):
    with pytest.raises(GuardRingError, match="kit 'nokit' is not supported"):
        guard_rings.check(tmp_path / "diff_pair.gds", CASES / "guard_nmos_pair.spice", "diff_pair", kit="nokit")


@pytest.mark.parametrize("text, expected", [("4u", 4e-6), ("0.5U", 0.5e-6), ("1meg", 1e6), ("2m", 2e-3),
                                            ("3f", 3e-15), ("1e-6", 1e-6), ("{w}", 2e-6), ("'w'", 2e-6)])
def test_values(text, expected):
    assert guard_rings.value(text, {"w": 2e-6}, "here") == pytest.approx(expected)


@pytest.mark.parametrize("text", ["4x", "4uu", "2*w", "", "v"])
def test_garbled_values(text):
    with pytest.raises(GuardRingError):
        guard_rings.value(text, {"w": 2e-6}, "here")


# FAULT STEP

def test_fault_step_deletes_the_ring(tech, tmp_path):
    layout = write(tmp_path, "diff_pair", pair(tech))
    command = [sys.executable, "-m", "piers.checks.guard_rings", str(layout), str(CASES / "guard_nmos_pair.spice"), "diff_pair"]
    assert subprocess.run(command, capture_output=True).returncode == OK
    subprocess.run([sys.executable, str(FAULT), str(layout)], check=True, capture_output=True)
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == FAILED, result.stdout + result.stderr


def test_sized_pair_cells_count_as_pairs(tmp_path):
    netlist = tmp_path / "pairs.spice"
    netlist.write_text(".subckt diff_pair_w2_l1_nf4_cc D1 G1 D2 G2 S VSS\n"
                       "XM1 D1 G1 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1\n"
                       "XM2 D2 G2 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1\n.ends\n"
                       ".subckt diff_pairs D1 G1 D2 G2 S VSS\n"
                       "XM1 D1 G1 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1\n.ends\n")
    assert len(guard_rings.schematic_devices(netlist, "diff_pair_w2_l1_nf4_cc")) == 2
    with pytest.raises(guard_rings.GuardRingError, match="nothing to check"):
        guard_rings.check(tmp_path / "none.gds", netlist, "diff_pairs")
