import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from piers.adc import sar_logic
from piers.adc.sar_logic import LogicError
from piers.tech import gds

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "sar_logic.spice"
TOP = ["OUTP", "SMPT", "SMPB", "CLKC"] + [f"BIT{k}" for k in range(10)]
BOTTOM = ["CLK", "START", "EOC"] + [f"D{k}" for k in range(10)]


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    design, facts = sar_logic.sar_logic()
    path = tmp_path_factory.mktemp("sar_logic") / "sar_logic.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return design, facts, layout, layout.cell("sar_logic")


def _schematic_cells():
    """Kit cells of the schematic, with the slice subcircuit counted once for each of its instances."""
    text = NETLIST.read_text()
    body = re.search(r"\.subckt sar_logic_slice.*?\n(.*?)\.ends", text, re.S).group(1)
    slice_cells = Counter(line.split()[-1] for line in body.splitlines() if line.startswith("X"))
    top = re.search(r"\.subckt sar_logic .*?\n(.*?)\.ends", text, re.S).group(1)
    cells = Counter()
    for line in top.splitlines():
        if line.startswith("X"):
            name = line.split()[-1]
            if name == "sar_logic_slice":
                cells.update(slice_cells)
            else:
                cells[name] += 1
    return cells


def _drawn_cells(layout, top):
    found = Counter()
    for item in top.begin_instances_rec():
        name = layout.cell(item.inst_cell().cell_index()).name
        if name.startswith("sg13g2_") and not name.startswith("sg13g2_fill"):
            found[name] += 1
    return found


def test_every_schematic_cell_is_placed_once(built):
    _, _, layout, top = built
    expected = _schematic_cells()
    assert sum(expected.values()) == 10 * 5 + 27
    assert _drawn_cells(layout, top) == expected


def test_the_ten_slices_are_one_template(built):
    design, *_ = built
    slices = [instance for name, instance in design.instances.items() if re.fullmatch(r"X\d", name)]
    assert len(slices) == 10
    assert {instance.cellname for instance in slices} == {"sar_logic_slice"}
    assert Counter(instance.transform for instance in slices) == {"MX": 5, "MY": 5}


def test_cells_stand_on_the_site_grid(built):
    _, _, layout, top = built
    for item in top.begin_instances_rec():
        name = layout.cell(item.inst_cell().cell_index()).name
        if name.startswith("sg13g2_"):
            trans = item.trans() * item.inst_trans()
            assert trans.disp.x % 480 == 0, name
            assert trans.disp.y % 3780 == 0, name


def test_ports_sit_on_their_edges(built):
    design, facts, *_ = built
    height = round(facts["height_um"] * 1000)
    pins = {pin.netname: (pin.layer[0], pin.xy.tolist()) for pin in design.pins.values()}
    assert set(sar_logic.PORTS) <= set(pins)
    for net in TOP:
        metal, ((x0, y0), (x1, y1)) = pins[net]
        assert metal == "Metal4" and max(y0, y1) == height, net
    for net in BOTTOM:
        metal, ((x0, y0), (x1, y1)) = pins[net]
        assert metal == "Metal4" and min(y0, y1) == 0, net
    xs = sorted((pins[net][1][0][0] + pins[net][1][1][0]) / 2 for net in TOP)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 480


def test_probe_nets_are_labelled(built):
    design, *_ = built
    labels = {text.text for text in design.texts.values()}
    assert set(sar_logic.PROBES) <= labels


def test_schematic_and_generator_name_the_same_ports():
    text = NETLIST.read_text()
    header = re.search(r"\.subckt sar_logic (.*(?:\n\+.*)*)", text).group(1).replace("\n+", " ").split()
    assert header == list(sar_logic.PORTS)


def test_a_bad_name_is_refused():
    with pytest.raises(LogicError, match="name"):
        sar_logic.sar_logic(name="")
