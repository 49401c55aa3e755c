import json
import os
import pathlib
import stat
import subprocess

import pytest

from python import flow_report

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
RUN = ROOT / "flow" / "run.sh"


def corners_report(slacks, unrouted=0):
    """A corner report in the flow's layout, from {(corner, check): {group: slack}}."""
    lines = []
    for (corner, check), groups in slacks.items():
        lines += [f"corner {corner} {check}", "Group                                    Slack",
                  "----------------------------------------------"]
        lines += [f"{group:<40}{slack:>6.4f}" for group, slack in groups.items()]
        lines.append("")
    lines.append(f"unrouted nets {unrouted}")
    return "\n".join(lines) + "\n"


def place(tmp_path, corners=None, final=None, route=None, drc=""):
    """Logs and reports folders from the cases, with any file replaced by the text given."""
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (reports / "6_finish_corners.rpt").write_text(
        corners if corners is not None else (CASES / "6_finish_corners.rpt").read_text())
    (logs / "6_report.json").write_text(final if final is not None else (CASES / "6_report.json").read_text())
    (logs / "5_2_route.json").write_text(route if route is not None else (CASES / "5_2_route.json").read_text())
    (reports / "5_route_drc.rpt").write_text(drc)
    return logs, reports


def metrics(name, **changes):
    values = json.loads((CASES / name).read_text())
    values.update(changes)
    return json.dumps(values)


def test_known_run(tmp_path, capsys):
    logs, reports = place(tmp_path)
    assert flow_report.main([str(logs), str(reports)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [
        "flow: setup 4.1140 ns at slow; hold 0.1139 ns at fast; 0 DRC, 0 antenna nets, 0 unrouted nets",
        "setup_slack_ns = 4.1140",
        "hold_slack_ns = 0.1139",
        "violations = 0",
    ]


def test_corner_report_of_the_run():
    corners, unrouted = flow_report.read_corners(CASES / "6_finish_corners.rpt")
    assert unrouted == 0
    assert corners["slow"]["setup"] == {"asynchronous": 6.8234, "seqclk": 4.1140}
    assert corners["fast"]["hold"] == {"asynchronous": 2.7330, "seqclk": 0.1139}
    assert flow_report.worst_slacks(corners, "setup", ["slow", "fast"]) == {"slow": 4.1140, "fast": 6.1224}
    assert flow_report.worst_slacks(corners, "hold", ["slow", "fast"]) == {"slow": 0.6275, "fast": 0.1139}


def test_drc_report_with_three_violations():
    assert flow_report.count_drc(CASES / "5_route_drc_three.rpt") == 3


def test_violations_add_up(tmp_path, capsys):
    route = metrics("5_2_route.json", detailedroute__route__drc_errors=3,
                    detailedroute__antenna__violating__nets=1)
    corners = (CASES / "6_finish_corners.rpt").read_text().replace("unrouted nets 0", "unrouted nets 2")
    logs, reports = place(tmp_path, corners=corners, route=route,
                          drc=(CASES / "5_route_drc_three.rpt").read_text())
    assert flow_report.main([str(logs), str(reports)]) == 0
    out = capsys.readouterr().out
    assert "violations = 6\n" in out
    assert "3 DRC, 1 antenna nets, 2 unrouted nets" in out


@pytest.mark.parametrize("slacks", [{"slow": 0.52, "fast": 0.21}, {"fast": 0.21, "slow": 0.52}])
def test_worst_corner_in_either_order(slacks):
    assert flow_report.worst(slacks) == ("fast", 0.21)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_from_a_report(tmp_path, capsys, order):
    slacks = {
        "slow": {"setup": {"seqclk": 1.25, "asynchronous": 3.5}, "hold": {"seqclk": 0.4, "asynchronous": 0.9}},
        "fast": {"setup": {"seqclk": 2.75, "asynchronous": 0.5}, "hold": {"seqclk": 0.08, "asynchronous": 1.1}},
    }
    report = corners_report({(corner, check): slacks[corner][check]
                             for corner in order for check in ("setup", "hold")})
    final = metrics("6_report.json", finish__timing__setup__ws=0.5, finish__timing__hold__ws=0.08)
    logs, reports = place(tmp_path, corners=report, final=final)
    assert flow_report.main([str(logs), str(reports)]) == 0
    out = capsys.readouterr().out
    assert "setup 0.5000 ns at fast; hold 0.0800 ns at fast" in out
    assert "setup_slack_ns = 0.5000\n" in out
    assert "hold_slack_ns = 0.0800\n" in out


def test_negative_slack_stays_negative(tmp_path, capsys):
    report = corners_report({
        ("slow", "setup"): {"seqclk": -0.3125}, ("slow", "hold"): {"seqclk": 0.61},
        ("fast", "setup"): {"seqclk": 5.0}, ("fast", "hold"): {"seqclk": -0.0421},
    })
    final = metrics("6_report.json", finish__timing__setup__ws=-0.3125, finish__timing__hold__ws=-0.0421)
    logs, reports = place(tmp_path, corners=report, final=final)
    assert flow_report.main([str(logs), str(reports)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = -0.3125\n" in out
    assert "hold_slack_ns = -0.0421\n" in out


@pytest.mark.parametrize("name", ["reports/6_finish_corners.rpt", "logs/6_report.json",
                                  "logs/5_2_route.json", "reports/5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    logs, reports = place(tmp_path)
    (tmp_path / name).unlink()
    assert flow_report.main([str(logs), str(reports)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "No such file" in captured.err


CORNERS = (CASES / "6_finish_corners.rpt").read_text()


@pytest.mark.parametrize("corners, words", [
    (CORNERS.replace("seqclk                                  0.1139", "seqclk                                  n/a"),
     "not a number"),
    (CORNERS.replace("4.1140", "nan"), "not a finite number"),
    (CORNERS.replace("unrouted nets 0\n", ""), "no line 'unrouted nets N'"),
    (CORNERS.replace("corner fast", "corner typical"), "corners"),
    (CORNERS.replace("corner fast hold", "corner slow hold"), "second hold section"),
    (CORNERS + "No paths found.\n", "after the unrouted count"),
    (CORNERS.replace("Group                                    Slack", "Slack by group", 1), "cannot read"),
    (CORNERS.replace("asynchronous                            2.7330\n", "asynchronous 2.7330 ns\n"),
     "not a row"),
    ("corner slow setup\nGroup Slack\n-----\n\n" + CORNERS, "ends before its rows"),
    ("", "no line 'unrouted nets N'"),
])
def test_garbled_corner_report_fails(tmp_path, capsys, corners, words):
    logs, reports = place(tmp_path, corners=corners)
    with pytest.raises(flow_report.ReportError, match=words):
        flow_report.figures(logs, reports)
    assert flow_report.main([str(logs), str(reports)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("final, route, drc, words", [
    ("{\"finish__timing__setup__ws\": 4.11", None, "", "Expecting"),
    (metrics("6_report.json", finish__timing__hold__ws="0.11"), None, "", "not a finite number"),
    (json.dumps({"finish__timing__setup__ws": 4.11397}), None, "", "no metric finish__timing__hold__ws"),
    (metrics("6_report.json", finish__timing__hold__ws=0.2278), None, "", "final metrics"),
    (metrics("6_report.json", finish__timing__setup__ws=-4.11397), None, "", "final metrics"),
    (None, None, (CASES / "5_route_drc_three.rpt").read_text(), "routing metrics"),
    (None, metrics("5_2_route.json", detailedroute__route__drc_errors=3),
     "".join((CASES / "5_route_drc_three.rpt").read_text().splitlines(True)[:-1]), "ends inside a violation"),
    (None, None, "3 violations\n", "cannot read"),
    (None, metrics("5_2_route.json", detailedroute__antenna__violating__nets=-1), "", "antenna count"),
    (None, "[]", "", "no metrics table"),
])
def test_garbled_metrics_or_drc_fail(tmp_path, capsys, final, route, drc, words):
    logs, reports = place(tmp_path, final=final, route=route, drc=drc)
    with pytest.raises(flow_report.ReportError, match=words):
        flow_report.figures(logs, reports)
    assert flow_report.main([str(logs), str(reports)]) == 1
    assert " = " not in capsys.readouterr().out


# THE RUN SCRIPT
# A stand-in for the flow's Makefile: it fails, writes nothing, or writes the cases' reports,
# as FAKE says; tools that the script looks for are stubs on PATH.

FAKE_MAKEFILE = """\
%:
\t@case "$(FAKE)" in fail) echo "stand-in flow failed"; exit 2;; silent) exit 0;; esac; \\
\tlogs=$(WORK_HOME)/logs/sky130hd/wake_seq/base; reports=$(WORK_HOME)/reports/sky130hd/wake_seq/base; \\
\tmkdir -p $$logs $$reports && cp $(CASES)/6_report.json $(CASES)/5_2_route.json $$logs/ && \\
\tcp $(CASES)/6_finish_corners.rpt $$reports/ && touch $$reports/5_route_drc.rpt
"""


def run_script(tmp_path, fake):
    flow_home, tools, work = tmp_path / "orfs", tmp_path / "bin", tmp_path / "work"
    flow_home.mkdir()
    tools.mkdir()
    (flow_home / "Makefile").write_text(FAKE_MAKEFILE)
    for tool in ("openroad", "yosys"):
        (tools / tool).write_text("#!/bin/sh\nexit 0\n")
        (tools / tool).chmod(stat.S_IRWXU)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), FAKE=fake, CASES=str(CASES),
                       PATH=f"{tools}:{os.environ['PATH']}",
                       PDK_ROOT=str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    return subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_the_figures(tmp_path):
    done = run_script(tmp_path, "ok")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[1:] == [
        "setup_slack_ns = 4.1140", "hold_slack_ns = 0.1139", "violations = 0"]


@pytest.mark.parametrize("fake, words", [("fail", "the OpenROAD flow failed"), ("silent", "No such file")])
def test_script_fails_without_figures(tmp_path, fake, words):
    done = run_script(tmp_path, fake)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert words in done.stderr
