from pathlib import Path

import pytest

from haavi.values import ValuesError, read_values

CASE = Path(__file__).parent / "cases" / "values.csv"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def lines_of(path):
    header, *rows = path.read_text().splitlines()
    return header, rows


def write(tmp_path, header, rows):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_least_typical_greatest_and_spread(tmp_path, reverse):
    header, rows = lines_of(CASE)
    rows = read_values(write(tmp_path, header, rows[::-1] if reverse else rows), CORNERS)

    gain = rows["gain"]
    assert (gain.least().text, gain.greatest().text) == ("18.25", "22.0")
    assert [value.text for value in gain.at("tt")] == ["20.5"]
    assert gain.spread() is None

    spread = rows["gain_mismatch"].spread()
    assert (spread[0].text, spread[1].text) == ("19.8", "21.3")
    assert rows["gain_mismatch"].least() is None
    assert rows["gain_mismatch"].sample_corners == {"tt"}

    vce = rows["vce"]
    assert vce.conditions == {"temp=85 vdd=2.5"}
    assert (vce.least().number, vce.at("tt")[0].number, vce.greatest().number) == (1.36, 1.40, 1.44)
    assert (vce.unit, vce.netlist) == ("V", "layout")

    assert rows["leak"].at("tt") == []
    assert rows["k"].unit == ""


@pytest.mark.parametrize("garbled", [
    "gain,ss_cold,18.2x,dB,schematic",
    "gain,ss_cold,18.2,dB",
    "gain,ss_cold,18.2,dB,schematic,extra",
    "gain,slow,18.2,dB,schematic",
    "gain_mismatch,tt sample,20.0,dB,schematic",
    "gain,ss_cold vdd,18.2,dB,schematic",
    "gain,ss_cold,18.2,dB,drawn",
    "gain,ss_cold,18.2,V,schematic",
    "gain,tt,20.5,dB,schematic",
    "gain,ss_cold,nan,dB,schematic",
    "",
])
def test_garbled_line_fails(tmp_path, garbled):
    header, rows = lines_of(CASE)
    with pytest.raises(ValuesError):
        read_values(write(tmp_path, header, rows[:4] + [garbled] + rows[4:]), CORNERS)


def test_empty_or_missing_table_fails(tmp_path):
    header, _ = lines_of(CASE)
    with pytest.raises(ValuesError):
        read_values(write(tmp_path, header, []), CORNERS)
    with pytest.raises(ValuesError):
        read_values(tmp_path / "absent.csv", CORNERS)
