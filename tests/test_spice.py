import pytest

from piers import spice


def test_corners_come_from_the_limits_file():
    table = spice.corners()
    assert list(table) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (table["ss_hot"].process, table["ss_hot"].vdd, table["ss_hot"].temp) == ("ss", 1.08, 85.0)


def test_missing_or_garbled_corner_table(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        spice.corners(garbled)
    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(spice.SimulationError, match="incomplete"):
        spice.corners(incomplete)


def test_header_names_the_corner_sections():
    text = spice.header(spice.corners()["ss_cold"])
    assert "mos_ss" in text and "res_wcs" in text and ".temp -40" in text and ".param vdd=1.08" in text


def test_values_parse_print_and_measure_lines():
    log = "c_p = 2.4e-14\nt_end               =  2.45e-09 from=  1e-09 to=  3e-09\nother line\n"
    assert spice.values(log, ["c_p", "t_end"]) == {"c_p": 2.4e-14, "t_end": 2.45e-09}


def test_values_refuse_missing_repeated_and_garbled():
    with pytest.raises(spice.SimulationError, match="no figure"):
        spice.values("a = 1\n", ["a", "b"])
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.values("a = 1\na = 2\n", ["a"])
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.values("a = 1.2.3\n", ["a"])
    with pytest.raises(spice.SimulationError, match="inf"):
        spice.values("a = inf\n", ["a"])


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nX1 a 0 nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n", tmp_path, "broken")
