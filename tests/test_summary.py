import pytest

from python import summary

ROWS = ["ramp_cm_codes", "ramp_cm_transitions"]


def write_values(folder, lines, header="row,where,value,unit,netlist"):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join([header, *lines]) + "\n")


def runs(codes, errors):
    """values.csv lines of both rows, one point a pair of figures."""
    lines = []
    for index, (code, error) in enumerate(zip(codes, errors)):
        lines.append(f"ramp_cm_codes,tt common_mode=1.{index},{code},codes,schematic")
        lines.append(f"ramp_cm_transitions,tt common_mode=1.{index},{error},LSB,schematic")
    return lines


def test_table_of_known_values(tmp_path, capsys):
    write_values(tmp_path, runs([0, 2, 1], [0.21, 0.46, 0.23]) + ["other_row,tt,5,mV,schematic"])
    assert summary.main([str(tmp_path), *ROWS, "--points", "3", "--write", str(tmp_path / "out.txt")]) == 0
    text = (tmp_path / "out.txt").read_text()
    assert text == capsys.readouterr().out
    assert "| tt common_mode=1.1 | 2 | 0.46 |" in text
    assert "Worst ramp_cm_codes: 2 codes at tt common_mode=1.1" in text
    assert "Worst ramp_cm_transitions: 0.46 LSB at tt common_mode=1.1" in text
    assert "Netlists: schematic" in text
    assert "other_row" not in text


@pytest.mark.parametrize("values", [{"a": 0.12, "b": 0.47, "c": 0.3}, {"c": 0.3, "b": 0.47, "a": 0.12}])
def test_worst_is_the_largest_in_either_order(values):
    assert summary.worst(values) == ("b", 0.47)


def test_worst_keeps_its_sign():
    assert summary.worst({"low": -0.6, "high": 0.25}) == ("high", 0.25)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        summary.read_values(tmp_path / "spec" / "values.csv", ROWS)
    assert summary.main([str(tmp_path), *ROWS]) == 1


@pytest.mark.parametrize("lines, header, words", [
    (runs([0, 1], [0.2, 0.3]), "row,where,value", "header"),
    (runs([0, 1], [0.2, "nan"]), "row,where,value,unit,netlist", "finite"),
    (runs([0, 1], [0.2, "0.3 LSB"]), "row,where,value,unit,netlist", "finite"),
    (runs([0, 1], [0.2, 0.3])[:-1], "row,where,value,unit,netlist", "different points"),
    (runs([0], [0.2]) + runs([1], [0.3]), "row,where,value,unit,netlist", "second value"),
    (runs([0], [0.2])[:1], "row,where,value,unit,netlist", "no value of row ramp_cm_transitions"),
    (["ramp_cm_codes,tt,0,codes"], "row,where,value,unit,netlist", "fields"),
])
def test_garbled_values_fail(tmp_path, lines, header, words):
    write_values(tmp_path, lines, header)
    with pytest.raises(ValueError, match=words):
        summary.read_values(tmp_path / "spec" / "values.csv", ROWS)
    assert summary.main([str(tmp_path), *ROWS]) == 1


def test_wrong_count_of_points_fails(tmp_path):
    write_values(tmp_path, runs([0, 1], [0.2, 0.3]))
    assert summary.main([str(tmp_path), *ROWS, "--points", "10"]) == 1
