from pathlib import Path

import pytest

from haavi.wiring import NetlistError, capacitors, core_wiring, spice_value

CASES = Path(__file__).parent / "cases"


def test_spice_values():
    assert spice_value("4.34e-18") == pytest.approx(4.34e-18)
    assert spice_value("2.5f") == pytest.approx(2.5e-15)
    assert spice_value("1meg") == pytest.approx(1e6)
    assert spice_value("3pF") == pytest.approx(3e-12)
    with pytest.raises(NetlistError):
        spice_value("abc")


def test_core_wiring_beyond_the_stages():
    core = capacitors(CASES / "wiring_core.spice", "core")
    stage = capacitors(CASES / "wiring_stage.spice", "stage")
    wiring = core_wiring(core, stage)
    assert wiring.rf_in == pytest.approx(1e-15)
    assert wiring.ld1 == pytest.approx(4e-15)
    assert wiring.ld2 == pytest.approx(6e-15)
    assert wiring.rf_out == pytest.approx(7e-15)
    assert wiring.ld2_to_out == pytest.approx(2e-15)


def test_capacitance_across_a_stage_is_refused():
    core = {("in", "ld2"): 1e-15, ("in", "vss"): 1e-15}
    with pytest.raises(NetlistError):
        core_wiring(core, {})


def test_core_with_less_than_its_stages_is_refused():
    with pytest.raises(NetlistError):
        core_wiring({("in", "vss"): 1e-15}, {("in", "vss"): 3e-15})


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        capacitors(CASES / "wiring_stage.spice", "core")


def test_capacitor_without_value_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(".subckt core in out\nCw0 in vss\n.ends\n")
    with pytest.raises(NetlistError):
        capacitors(path, "core")
