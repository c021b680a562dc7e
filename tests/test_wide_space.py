import json

import klayout.db as db
import pytest

from piers.checks import wide_space
from piers.checks.wide_space import CANNOT_RUN, FAILED, OK, WideSpaceError
from piers.tech.layers import layer

# The kit's values, in nm: Mn.f asks 600 beside a line wider than 10000 over a run of more than 10000,
# Mn.e 240 beside a line wider than 390 over a run of more than 1000, and M1.e 220 beside a line wider
# than 300 over a run of more than 1000.
WIDE = 10005  # just wider than Mn.f's 10 um, on the 5 nm grid
TALL = 20000


@pytest.fixture(scope="module")
def rules():
    return wide_space.load_rules()


def write(path, boxes, metal="Metal5"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    index = layout.layer(*layer(metal))
    for box in boxes:
        top.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def found(path, rules):
    layout, cell = wide_space.read_layout(path)
    return sorted((v.rule.name, v.space) for v in wide_space.violations(layout, cell, rules))


def test_rule_values_are_the_kits(rules):
    values = {rule.name: (rule.layer, rule.width, rule.run, rule.space) for rule in rules}
    assert values["M5.f"] == (layer("Metal5"), 10000, 10000, 600)
    assert values["M2.e"] == (layer("Metal2"), 390, 1000, 240)
    assert values["M1.e"] == (layer("Metal1"), 300, 1000, 220)
    assert values["M1.f"] == (layer("Metal1"), 10000, 10000, 600)


@pytest.mark.parametrize("gap, expected", [(595, [("M5.f", 595)]), (600, [])])
def test_two_wide_lines_just_inside_and_at_the_space(tmp_path, rules, gap, expected):
    # both lines are wide, the case that the kit's deck leaves out
    path = write(tmp_path / "two.gds", [(0, 0, WIDE, TALL), (WIDE + gap, 0, 2 * WIDE + gap, TALL)])
    assert found(path, rules) == expected


def test_lines_of_exactly_the_width_are_not_wide(tmp_path, rules):
    path = write(tmp_path / "ten.gds", [(0, 0, 10000, TALL), (10595, 0, 20595, TALL)])
    assert found(path, rules) == []


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("run, expected", [(10000, []), (10005, [("M5.f", 500)])])
def test_narrow_line_beside_a_wide_one_in_both_orders(tmp_path, rules, wide_left, run, expected):
    # a 1 um line 0.5 um from the wide one, over a run of exactly 10 um and just past it
    wide = (0, 0, WIDE, TALL)
    narrow = (WIDE + 500, 0, WIDE + 1500, run) if wide_left else (-1500, 0, -500, run)
    path = write(tmp_path / "pair.gds", [wide, narrow] if wide_left else [narrow, wide])
    assert found(path, rules) == expected


@pytest.mark.parametrize("width, gap, expected", [
    (395, 235, [("M2.e", 235)]),  # both lines just wider than 0.39 um, just inside 0.24 um
    (395, 240, []),  # at the space
    (390, 235, []),  # not wider than 0.39 um; 0.235 um keeps Mn.b
])
def test_metal2_lines_of_mn_e(tmp_path, rules, width, gap, expected):
    path = write(tmp_path / "m2.gds", [(0, 0, width, 2000), (width + gap, 0, 2 * width + gap, 2000)], "Metal2")
    assert found(path, rules) == expected


def test_main_fails_on_a_violation_and_passes_a_clean_layout(tmp_path, capsys):
    bad = write(tmp_path / "bad.gds", [(0, 0, WIDE, TALL), (WIDE + 420, 0, 2 * WIDE + 420, TALL)])
    clean = write(tmp_path / "clean.gds", [(0, 0, WIDE, TALL), (WIDE + 600, 0, 2 * WIDE + 600, TALL)])
    assert wide_space.main([str(clean), str(bad)]) == FAILED
    out = capsys.readouterr().out
    assert "top: M5.f: 0.42 um beside a line wider than 10 um" in out
    assert "2 layouts, 1 violations" in out
    assert wide_space.main([str(clean)]) == OK


def test_missing_and_garbled_layouts_cannot_be_checked(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert wide_space.main([str(tmp_path / "absent.gds")]) == CANNOT_RUN
    assert wide_space.main([str(garbled)]) == CANNOT_RUN
    assert wide_space.main([]) == CANNOT_RUN
    err = capsys.readouterr().err
    assert "absent.gds: no such layout" in err and "garbled.gds: cannot read" in err and "no layout given" in err


def test_two_top_cells_cannot_be_checked(tmp_path):
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(WideSpaceError, match="2 top cells"):
        wide_space.read_layout(tmp_path / "two.gds")


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("Mn_f_cr"), "no rule value Mn_f_cr"),
    (lambda values: values.update(Mn_f="0.6"), "Mn_f is '0.6', not a positive length"),
    (lambda values: values.update(M1_e_w=0), "M1_e_w is 0, not a positive length"),
])
def test_missing_or_garbled_rule_values_fail(tmp_path, change, message):
    values = json.loads((wide_space.kit_root() / wide_space.RULE_VALUES).read_text())
    change(values["drc_rules"])
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    with pytest.raises(WideSpaceError, match=message):
        wide_space.load_rules(path=path)


def test_unreadable_rule_values_fail(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("{")
    with pytest.raises(WideSpaceError, match="cannot read the kit's rule values"):
        wide_space.load_rules(path=path)
    with pytest.raises(WideSpaceError, match="cannot read the kit's rule values"):
        wide_space.load_rules(path=tmp_path / "absent.json")


@pytest.mark.parametrize("run, expected", [(1000, []), (1005, [("M2.e", 235)])])
def test_metal2_run_of_mn_e_at_and_just_past_the_run(tmp_path, rules, run, expected):
    path = write(tmp_path / "m2run.gds", [(0, 0, 395, 3000), (630, 0, 1025, run)], "Metal2")
    assert found(path, rules) == expected


@pytest.mark.parametrize("width, gap, run, expected", [
    (305, 215, 2000, [("M1.e", 215)]),  # just wider than 0.3 um, just inside 0.22 um
    (305, 220, 2000, []),  # at the space
    (300, 215, 2000, []),  # not wider than 0.3 um; 0.215 um keeps M1.b
    (305, 215, 1000, []),  # a run of exactly 1 um
])
def test_metal1_lines_of_m1_e(tmp_path, rules, width, gap, run, expected):
    path = write(tmp_path / "m1.gds", [(0, 0, width, run), (width + gap, 0, 2 * width + gap, run)], "Metal1")
    assert found(path, rules) == expected


def test_layout_without_metal_cannot_be_checked(tmp_path, rules):
    path = write(tmp_path / "poly.gds", [(0, 0, 1000, 1000)], "GatPoly")
    with pytest.raises(WideSpaceError, match="no shape on the layers of M1.e"):
        found(path, rules)
    assert wide_space.main([str(path)]) == CANNOT_RUN
