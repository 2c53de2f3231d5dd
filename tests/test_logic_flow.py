"""Tests of the sequencer flow's figures script."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "logic" / "flow" / "figures.py"
BAR = "=" * 74
RULE = "-" * 74


def block(title, body):
    return f"\n{BAR}\n{title}\n{RULE}\n{body}\n"


def path(slack, corner, kind):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a\nEndpoint: b\nPath Group: clk\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"                                  {slack:.2f}   slack ({verdict})\n\n")


def finish_report(setup=0.42, hold=(0.31, 0.12), slew=1, capacitance=0, fanout=0, hold_corner="fast"):
    text = block("finish report_worst_slack", f"worst slack max {setup:.2f}")
    text += block("finish report_checks -path_delay min", "".join(path(s, hold_corner, "min") for s in hold))
    text += block("finish report_checks -path_delay max", path(setup, "slow", "max"))
    text += block("finish max_slew_violation_count", f"max slew violation count {slew}")
    text += block("finish max_fanout_violation_count", f"max fanout violation count {fanout}")
    text += block("finish max_cap_violation_count", f"max cap violation count {capacitance}")
    return text


def tree(folder, finish=None, drc=2, antenna_runs=(5, 3), metrics=None, setup=0.42, hold=0.12):
    reports = folder / "reports" / "sky130hd" / "kiskadee_screen" / "base"
    logs = folder / "logs" / "sky130hd" / "kiskadee_screen" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish_report() if finish is None else finish)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(
            "".join(f"violation type: Short\n\tsrcs: n{i} n{i + 1}\n\tbbox = ( 0, 0 ) - ( 1, 1 ) on Layer met1\n"
                    for i in range(drc)))
    if antenna_runs is not None:
        (logs / "5_2_route.log").write_text(
            "".join(f"[INFO ANT-0002] Found {count} net violations.\n" for count in antenna_runs))
    (logs / "6_report.json").write_text(json.dumps(
        metrics if metrics is not None else {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_known_report(tmp_path):
    found = figures(run(tree(tmp_path)))
    assert found == {"violations": 2 + 3 + 1, "setup_slack_ns": 0.42, "hold_slack_ns": 0.12}


@pytest.mark.parametrize("hold", [(0.31, 0.12), (0.12, 0.31)])
def test_worst_hold_in_either_order(tmp_path, hold):
    folder = tree(tmp_path, finish=finish_report(hold=hold))
    assert figures(run(folder))["hold_slack_ns"] == pytest.approx(0.12)


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = tree(tmp_path, finish=finish_report(setup=-0.25, hold=(-0.05, 0.2)), setup=-0.25, hold=-0.05)
    found = figures(run(folder))
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(-0.05)


def test_last_antenna_check_counts(tmp_path):
    folder = tree(tmp_path, drc=0, antenna_runs=(0, 4), finish=finish_report(slew=0))
    assert figures(run(folder))["violations"] == 4


def test_clean_drc_report_is_zero(tmp_path):
    folder = tree(tmp_path, drc=0, antenna_runs=(7, 0), finish=finish_report(slew=0))
    assert figures(run(folder))["violations"] == 0


@pytest.mark.parametrize("missing", ["drc", "antenna", "finish"])
def test_missing_report_fails(tmp_path, missing):
    folder = tree(tmp_path, drc=None if missing == "drc" else 2, antenna_runs=None if missing == "antenna" else (1,))
    if missing == "finish":
        (folder / "reports" / "sky130hd" / "kiskadee_screen" / "base" / "6_finish.rpt").unlink()
    result = run(folder)
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout


def test_garbled_slack_fails(tmp_path):
    folder = tree(tmp_path, finish=finish_report().replace("worst slack max 0.42", "worst slack max n/a"))
    assert run(folder).returncode != 0


def test_missing_count_fails(tmp_path):
    folder = tree(tmp_path, finish=finish_report().replace("max cap violation count 0", "max cap violation count"))
    assert run(folder).returncode != 0


def test_single_corner_fails(tmp_path):
    folder = tree(tmp_path, finish=finish_report(hold_corner="slow"))
    assert run(folder).returncode != 0


def test_metrics_disagreeing_fail(tmp_path):
    assert run(tree(tmp_path, hold=0.02)).returncode != 0


def test_metrics_missing_a_key_fail(tmp_path):
    assert run(tree(tmp_path, metrics={"finish__timing__setup__ws": 0.42})).returncode != 0


def test_finer_metric_is_the_figure(tmp_path):
    folder = tree(tmp_path, finish=finish_report(setup=0.0), setup=-0.004, hold=0.12)
    assert figures(run(folder))["setup_slack_ns"] == pytest.approx(-0.004)
