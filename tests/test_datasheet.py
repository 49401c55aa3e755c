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


def test_wake_table_lists_each_corner_and_the_largest_in_either_order():
    for first, second in ((4, 9), (9, 4)):
        text = datasheet.wake_table({"tt": 5, "ss_cold": first, "ss_hot": 7, "ff_hot": second})
        row = text.split("Least WAKE_COUNT")[1]
        assert [line.strip("- ").strip() for line in row.splitlines()[1:]] == ["5", str(first), "7", str(second), "9"]


def test_wake_table_says_none_where_no_count_serves():
    text = datasheet.wake_table({"tt": 5, "ss_cold": 16, "ss_hot": 7, "ff_hot": 4})
    row = text.split("Least WAKE_COUNT")[1]
    assert [line.strip("- ").strip() for line in row.splitlines()[1:]] == ["5", "none", "7", "4", "none"]


def test_wake_table_needs_every_corner():
    with pytest.raises(ValueError, match="corners"):
        datasheet.wake_table({"tt": 5, "ss_cold": 7, "ss_hot": 7})


def test_least_wake_counts_come_from_each_corners_wake_run(tmp_path, monkeypatch):
    from python import post
    counts = {"tt": 5, "ss_cold": 7, "ss_hot": 6, "ff_hot": 4}

    def judged(folder):
        assert folder.parent == tmp_path / "wake"
        return {"least_wake_count": counts[folder.name]}

    monkeypatch.setattr(post, "wake", judged)
    assert datasheet.least_wake_counts(tmp_path) == counts


def test_least_wake_counts_fail_without_the_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.least_wake_counts(tmp_path)


def test_timing_table_lists_each_corner_in_order():
    timing = {corner: (300 + k, 500 + k, 1800 - k, 240 + k, 60 - k)
              for k, corner in enumerate(datasheet.CORNERS)}
    text = datasheet.timing_table(timing)
    assert text.count("   * - ") == 6
    rows = [line for line in text.splitlines() if line.startswith("   * - ")]
    assert rows[1] == "   * - Clock-to-output, min (ps)"
    cells = text.split("Aperture delay after the pin clock falls (ps)")[1].split()
    assert [cell for cell in cells if cell != "-"][:4] == ["60", "59", "58", "57"]


def test_timing_table_needs_every_corner():
    with pytest.raises(ValueError, match="corners"):
        datasheet.timing_table({"tt": (1, 2, 3, 4, 5)})


def test_output_timing_fails_without_the_runs(tmp_path):
    with pytest.raises((OSError, ValueError)):
        datasheet.output_timing(tmp_path)
