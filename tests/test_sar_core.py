import re
from pathlib import Path

import numpy as np
import pytest

from piers import tech as sg13
from piers.adc import sar_core as core
from piers.bench.cap_ratio import hand_unit_capacitance
from piers.checks import wide_space
from piers.primitives.banks import bank_names
from piers.tech import gds

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built():
    return core.sar_core(name="sar_core_test")


def _schematic_ports():
    text = (ROOT / "netlists" / "sar_core.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+sar_core\s+(.*)$", text)
    return match.group(1).split()


def test_every_schematic_port_is_labelled(built):
    design, _ = built
    labelled = {pin.netname for pin in design.pins.values()}
    assert set(_schematic_ports()) == set(core.PORTS)
    assert set(core.PORTS) <= labelled
    assert set(core.PROBES) <= labelled


def test_bank_channel_tracks_and_risers_are_distinct(built):
    _, facts = built
    tracks = facts["bank_tracks"]
    assert list(tracks) == bank_names(core.BITS)
    assert len(set(tracks.values())) == len(tracks)
    assert all(a - b == core.CHANNEL_PITCH for a, b in zip(list(tracks.values()), list(tracks.values())[1:]))


def test_blocks_stand_clear_of_each_other(built):
    _, facts = built
    buffer, comparator, hold = facts["buffer_box"], facts["comparator_box"], facts["hold_box"]
    assert buffer[2] + core.BLOCK_SPACE == comparator[0]
    assert hold[1] >= comparator[3] + core.HOLD_CAP_GAP
    assert buffer[1] == comparator[1] == core.BLOCK_Y


def test_servo_stands_on_the_buffer(built):
    _, facts = built
    buffer, servo = facts["buffer_box"], facts["servo_box"]
    assert (servo[0], servo[2]) == (buffer[0], buffer[2])
    assert servo[1] == buffer[3] + core.SERVO_GAP


def test_smpt_port_is_on_the_top_edge_over_the_buffer_pin(built):
    design, facts = built
    pins = {pin.netname: pin for pin in design.pins.values()}
    smpt = np.asarray(pins["SMPT"].xy)
    assert pins["SMPT"].layer[0] == "Metal4"
    top = max(np.asarray(rect.xy)[:, 1].max() for rect in design.rects.values())
    assert smpt[:, 1].max() == top
    buffer = facts["buffer_box"]
    # the buffer's SMPT pin stands at x = 10.89 um in its own frame, whose left edge is at -1.65 um
    assert smpt[:, 0].mean() == buffer[0] + 1650 + 10890


def test_hold_capacitor_matches_the_top_plate():
    text = (ROOT / "netlists" / "sar_core.spice").read_text()
    sizes = [(float(w), float(l)) for w, l in re.findall(r"(?m)^XCH\d HOLD VSS cap_cmim w=([\d.]+)u l=([\d.]+)u", text)]
    assert sizes == [*core.HOLD_PLATES, (core.HOLD_CORNER_UM, core.HOLD_CORNER_UM)]
    # 1.5 fF/um2 x 3291.75 um2 + 0.04 fF/um x 233.6 um = 4946.969 fF a plate over the ladder, and
    # 1.5 x 876.16 + 0.04 x 118.4 = 1318.976 fF over the comparator: 11212.914 fF by hand
    total = sum(hand_unit_capacitance(w, l) for w, l in sizes)
    assert total == pytest.approx(11212.914)
    # the array's 1024 units of 2.6 um, 10.556 fF each by the same densities, within 10 %
    assert total == pytest.approx(1024 * hand_unit_capacitance(2.6, 2.6), rel=0.1)
    # MIM.g: at most 5625 um2 a device
    assert all(w * l <= 5625 for w, l in sizes)


def test_hold_plates_stand_over_the_ladder_left_of_the_buffer(built):
    _, facts = built
    plates, buffer, servo = facts["hold_plates"], facts["buffer_box"], facts["servo_box"]
    assert len(plates) == len(core.HOLD_PLATES)
    assert all(a[2] == b[0] for a, b in zip(plates, plates[1:]))
    # the servo's XCP plate takes Metal5 from the servo's left edge, within the heights of the plates
    assert plates[-1][2] == servo[0] - core.PLATE_SPACE <= buffer[0] - core.PLATE_SPACE
    assert all(plate[1] >= core.VDD_RAIL_Y + core.RAIL_WIDTH // 2 for plate in plates)


def test_wider_hold_plate_reaches_left_and_keeps_its_space_to_the_servo(built, monkeypatch):
    _, facts = built
    # 0.3 um wider, the second plate moves the row's left edge 0.3 um to the left
    monkeypatch.setattr(core, "HOLD_PLATES", ((47.5, 69.3), (47.8, 69.3)))
    _, wider = core.sar_core(name="sar_core_wide_plates")
    assert wider["hold_plates"][-1][2] == facts["hold_plates"][-1][2] == wider["servo_box"][0] - core.PLATE_SPACE
    assert wider["hold_plates"][0][0] == facts["hold_plates"][0][0] - 300


def test_core_keeps_the_space_beside_wide_metal(built, tmp_path):
    # the kit's deck does not report a wide line beside another wide line (doc/wide_space.rst)
    design, _ = built
    path = tmp_path / "sar_core_test.gds"
    gds.write(design, path, sources=sg13.technology().sources)
    layout, cell = wide_space.read_layout(path)
    assert wide_space.violations(layout, cell, wide_space.load_rules()) == []


def test_hold_plate_past_the_lt_track_is_refused(monkeypatch):
    # the plates' Metal5 may reach 219.255 um, 1 um below the LT stack pad; 69.3 um tall they end at
    # 219.25 um, and 10 nm taller at 219.26 um
    monkeypatch.setattr(core, "HOLD_PLATES", ((47.5, 69.31), (47.5, 69.31)))
    with pytest.raises(core.CoreError, match="hold plate 1"):
        core.sar_core(name="sar_core_tall_plates")


def test_input_via_off_the_gate_strap_is_refused(monkeypatch):
    monkeypatch.setattr(core, "INP_VIA_X", -2000)
    with pytest.raises(core.CoreError, match="INP"):
        core.sar_core(name="sar_core_bad")


def test_top_via_stack_off_the_exit_strap_is_refused(monkeypatch):
    monkeypatch.setattr(core, "EXIT_VIA_Y", 139000)
    with pytest.raises(core.CoreError, match="exit strap"):
        core.sar_core(name="sar_core_low_stack")


def test_hold_stack_on_the_servo_is_refused(monkeypatch):
    # the stack's 1.64 um landing may start at the servo's right edge, 102.485 um; 2.4 um left of the
    # hold plate it starts at 102.78 um, and 2.7 um left at 102.48 um
    monkeypatch.setattr(core, "HOLD_VIA_X_GAP", 2700)
    with pytest.raises(core.CoreError, match="runs into the HOLD stack"):
        core.sar_core(name="sar_core_stack_on_servo")


def test_servo_top_pins_out_of_track_order_are_refused(monkeypatch):
    servo = core.vcm_servo

    def swapped(**kwargs):
        design, facts = servo(**kwargs)
        pins = dict(facts["pins"])
        pins["LB"], pins["LT"] = pins["LT"], pins["LB"]
        return design, {**facts, "pins": pins}

    monkeypatch.setattr(core, "vcm_servo", swapped)
    with pytest.raises(core.CoreError, match="not in the order"):
        core.sar_core(name="sar_core_swapped_servo")
