import re
from pathlib import Path

import pytest

from piers.adc import sar_core as core
from piers.bench.cap_ratio import hand_unit_capacitance
from piers.primitives.banks import bank_names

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


def test_hold_capacitor_is_at_least_one_picofarad():
    text = (ROOT / "netlists" / "sar_core.spice").read_text()
    width, length = (float(value) for value in re.search(r"(?m)^XCH HOLD VSS cap_cmim w=([\d.]+)u l=([\d.]+)u", text).groups())
    assert (width, length) == (core.HOLD_UM, core.HOLD_UM)
    # 1.5 fF/um2 x 784 um2 + 0.04 fF/um x 112 um = 1176 fF + 4.48 fF = 1180.48 fF by hand
    assert hand_unit_capacitance(width, length) == pytest.approx(1180.48)
    assert hand_unit_capacitance(width, length) >= 1000


def test_input_via_off_the_gate_strap_is_refused(monkeypatch):
    monkeypatch.setattr(core, "INP_VIA_X", -2000)
    with pytest.raises(core.CoreError, match="INP"):
        core.sar_core(name="sar_core_bad")


def test_top_via_stack_off_the_exit_strap_is_refused(monkeypatch):
    monkeypatch.setattr(core, "EXIT_VIA_Y", 139000)
    with pytest.raises(core.CoreError, match="exit strap"):
        core.sar_core(name="sar_core_low_stack")
