import pytest

from python import seq

COUNTS = ("failures", "checks")


def case_bench(top):
    return seq.Bench(name="seq", top=top, sources=(f"tests/cases/{top}.sv",), counts=COUNTS)


def test_counts_of_a_finished_run(tmp_path):
    assert seq.run(case_bench("seq_counts"), tmp_path) == {"failures": 3, "checks": 17}
    assert "seq.checks = 17" in (tmp_path / "seq.log").read_text()


def test_main_prints_each_count_under_its_own_name(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(seq.BENCHES, "seq", case_bench("seq_counts"))
    assert seq.main(["seq", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 3\nchecks = 17\n"


def test_compile_failure_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(seq.RunError, match="iverilog failed"):
        seq.run(case_bench("seq_broken"), tmp_path)
    monkeypatch.setitem(seq.BENCHES, "seq", case_bench("seq_broken"))
    assert seq.main(["seq", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_source_fails(tmp_path):
    with pytest.raises(seq.RunError):
        seq.run(case_bench("seq_absent"), tmp_path)


def test_crash_after_the_counts_fails(tmp_path):
    with pytest.raises(seq.RunError, match="vvp failed"):
        seq.run(case_bench("seq_crash"), tmp_path)


def test_run_without_its_failure_count_fails(tmp_path):
    with pytest.raises(ValueError, match="no failures printed"):
        seq.run(case_bench("seq_unfinished"), tmp_path)


def test_counts_of_other_benches_do_not_count():
    bench = case_bench("seq_counts")
    with pytest.raises(ValueError, match="no failures"):
        seq.counts(bench, "seqreset.failures = 0\nseq.checks = 4\n")
    with pytest.raises(ValueError, match="no failures"):
        seq.counts(bench, "note: seq.failures = 0\nseq.checks = 4\n")


@pytest.mark.parametrize("value", ["-1", "2.5", "x", "", "1 2"])
def test_garbled_count_fails(value):
    with pytest.raises(ValueError, match="not a count"):
        seq.counts(case_bench("seq_counts"), f"seq.failures = {value}\nseq.checks = 4\n")


def test_count_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        seq.counts(case_bench("seq_counts"), "seq.failures = 0\nseq.checks = 4\nseq.failures = 2\n")


def test_counts_keep_their_names_in_either_order():
    bench = case_bench("seq_counts")
    assert seq.counts(bench, "seq.checks = 4\nseq.failures = 1\n") == {"failures": 1, "checks": 4}
    assert seq.counts(bench, "seq.failures = 1\nseq.checks = 4\n") == {"failures": 1, "checks": 4}
