"""The datasheet's table: limits and values read, worst values picked, bad input refused."""

import pytest

from python import datasheet

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_values_are_grouped_by_row_and_corner(tmp_path):
    path = write(tmp_path, "swing,tt,298,mV,schematic\nswing,tt,300,mV,schematic\n"
                           "swing,ff_hot,283,mV,schematic\noffset_sigma,\"ss_hot, sigma of 30 samples\",5.9,mV,schematic\n")
    values = datasheet.read_values(path)
    assert values["swing"] == {"tt": [298.0, 300.0], "ff_hot": [283.0]}
    assert values["offset_sigma"] == {"ss_hot": [5.9]}


def test_table_takes_min_and_max_in_either_order():
    limits = {name: (None, 10, "u") for name, _, _ in datasheet.TABLE}
    for first, second in ((2.0, 7.0), (7.0, 2.0)):
        values = {"swing": {"tt": [5.0], "ss_cold": [first], "ff_hot": [second]}}
        text = datasheet.table(values, limits)
        block = text.split("CML swing, every gate type")[1].split("   * -")[0]
        cells = [line.strip("- ").strip() for line in block.splitlines()[1:6]]
        assert cells == ["<= 10", "2", "5", "7", "u"]


def test_a_row_not_run_says_so():
    limits = {name: (0, None, "ns") for name, _, _ in datasheet.TABLE}
    text = datasheet.table({}, limits)
    assert text.count("not run") == len(datasheet.TABLE)
    assert ">= 0" in text


def test_a_row_missing_from_the_configuration_fails():
    with pytest.raises(ValueError, match="no row"):
        datasheet.table({}, {})


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError, match="is 'nan\\?'"):
        datasheet.read_values(write(tmp_path, "swing,tt,nan?,mV,schematic\n"))
    with pytest.raises(ValueError, match="is 'nan'"):
        datasheet.read_values(write(tmp_path, "swing,tt,nan,mV,schematic\n"))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError, match="not a signoff values table"):
        datasheet.read_values(tmp_path / "other.csv")
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "none.csv")


def test_spectrum_peaks_at_the_signal_bin():
    import numpy as np
    count, cycles = 64, 31
    codes = np.round(7.5 + 7.5 * np.sin(2 * np.pi * cycles * np.arange(count) / count))
    db = datasheet.spectrum_db(codes)
    assert int(np.argmax(db)) + 1 == cycles
    assert db.max() == 0
    with pytest.raises(ValueError):
        datasheet.spectrum_db(codes[:8])
