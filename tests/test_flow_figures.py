import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

POWER_TABLE = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.0e-05   1.0e-06   1.0e-06   1.2e-05  30.0%
----------------------------------------------------------------
Total                3.0e-05   8.0e-06   {leakage}   4.0e-05 100.0%
"""


def sta_log(path, setup, hold, recovery=9.1, removal=2.7, leakage="1.95e-06"):
    path.write_text(f"worst slack max {setup}\nworst slack min {hold}\n"
                    f"worst check recovery {recovery}\nworst check removal {removal}\n"
                    + POWER_TABLE.format(leakage=leakage))
    return path


def route(path, drc=0, antenna=0):
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 31,
                                "detailedroute__route__drc_errors": drc,
                                "detailedroute__antenna__violating__nets": antenna}))
    return path


def run_main(tmp_path, slow, fast, logs=CASES / "logs_clean"):
    count = tmp_path / "drc.rpt"
    count.write_text("0\n")
    return figures.main(route(tmp_path / "route.json"), count, sta_log(tmp_path / "slow.log", *slow),
                        sta_log(tmp_path / "fast.log", *fast), sta_log(tmp_path / "leak.log", 8.4, 0.15), logs)


@pytest.mark.parametrize("slow, fast", [((5.7, 0.6), (8.4, 0.15)), ((8.4, 0.15), (5.7, 0.6))])
def test_worst_of_both_corners_in_either_order(tmp_path, capsys, slow, fast):
    run_main(tmp_path, slow, fast)
    out = capsys.readouterr().out
    assert "setup_slack_ns = 5.7000" in out
    assert "hold_slack_ns = 0.1500" in out
    assert "recovery_slack_ns = 9.1000" in out
    assert "removal_slack_ns = 2.7000" in out
    assert "logic_leakage_ua = 1\n" in out


# recovery below setup and removal below hold, in one corner and then the other
@pytest.mark.parametrize("slow, fast", [((5.7, 0.6, 2.9, 0.3), (8.4, 0.5, 7.5, 1.8)),
                                        ((8.4, 0.5, 7.5, 1.8), (5.7, 0.6, 2.9, 0.3))])
def test_recovery_and_removal_count_as_setup_and_hold(tmp_path, capsys, slow, fast):
    run_main(tmp_path, slow, fast)
    out = capsys.readouterr().out
    assert "setup_slack_ns = 2.9000" in out
    assert "hold_slack_ns = 0.3000" in out
    assert "recovery_slack_ns = 2.9000" in out
    assert "removal_slack_ns = 0.3000" in out


# setup and hold below recovery and removal, the corners crossed
@pytest.mark.parametrize("slow, fast", [((1.2, 0.6, 2.9, 0.3), (8.4, 0.05, 7.5, 1.8)),
                                        ((8.4, 0.05, 7.5, 1.8), (1.2, 0.6, 2.9, 0.3))])
def test_setup_and_hold_below_recovery_and_removal(tmp_path, capsys, slow, fast):
    run_main(tmp_path, slow, fast)
    out = capsys.readouterr().out
    assert "setup_slack_ns = 1.2000" in out
    assert "hold_slack_ns = 0.0500" in out
    assert "recovery_slack_ns = 2.9000" in out
    assert "removal_slack_ns = 0.3000" in out


def test_negative_slack_passes_through(tmp_path):
    found = figures.slacks(sta_log(tmp_path / "slow.log", -0.25, 0.1, -0.5, -0.02))
    assert found == {"max": -0.25, "min": 0.1, "recovery": -0.5, "removal": -0.02}


def test_violations_add_routing_antenna_and_layout(tmp_path):
    count = tmp_path / "drc.rpt"
    count.write_text("2\n")
    assert figures.violations(route(tmp_path / "route.json", drc=3, antenna=1), count) == 6


def test_leakage_is_power_over_supply(tmp_path):
    assert figures.leakage_ua(sta_log(tmp_path / "leak.log", 1, 1, leakage="3.9e-06")) == pytest.approx(2.0)


def test_missing_hold_line_fails(tmp_path):
    log = tmp_path / "slow.log"
    log.write_text("worst slack max 5.7\nworst check recovery 9.1\nworst check removal 2.7\n")
    with pytest.raises(figures.FlowError):
        figures.slacks(log)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_missing_recovery_or_removal_line_fails(tmp_path, kind):
    log = sta_log(tmp_path / "slow.log", 5.7, 0.6)
    log.write_text("".join(line for line in log.read_text().splitlines(True) if kind not in line))
    with pytest.raises(figures.FlowError, match=kind):
        figures.slacks(log)


def test_garbled_drc_count_fails(tmp_path):
    count = tmp_path / "drc.rpt"
    count.write_text("none\n")
    with pytest.raises(figures.FlowError):
        figures.violations(route(tmp_path / "route.json"), count)


def test_missing_route_metric_fails(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    count = tmp_path / "drc.rpt"
    count.write_text("0\n")
    with pytest.raises(figures.FlowError):
        figures.violations(path, count)


def test_a_clean_log_reads():
    assert figures.slacks(CASES / "sta_clean.log") == {"max": 5.696, "min": 0.1458, "recovery": 9.1463,
                                                       "removal": 2.7002}
    assert figures.leakage_ua(CASES / "sta_clean.log") == pytest.approx(1.0)
    figures.sta_warnings([CASES / "sta_clean.log", *figures.flow_logs(CASES / "logs_clean")])


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_unclocked.log", "sta_no_clocks.log",
                                  "sta_infinite.log", "sta_nan.log", "sta_garbled.log", "sta_twice.log",
                                  "sta_no_recovery.log", "sta_removal_twice.log"])
def test_an_untimed_or_garbled_log_fails(name):
    with pytest.raises(figures.FlowError):
        figures.slacks(CASES / name)


def test_an_infinite_leakage_fails():
    with pytest.raises(figures.FlowError):
        figures.leakage_ua(CASES / "sta_infinite_leakage.log")


def test_a_truncated_route_report_fails(tmp_path):
    count = tmp_path / "drc.rpt"
    count.write_text("0\n")
    with pytest.raises(figures.FlowError):
        figures.violations(CASES / "route_truncated.json", count)


def script(tmp_path, logs, folder):
    count = tmp_path / "drc.rpt"
    count.write_text("0\n")
    return subprocess.run([sys.executable, ROOT / "flow" / "figures.py", route(tmp_path / "route.json"), count, *logs,
                           folder], capture_output=True, text=True)


def test_a_clean_run_passes_the_script(tmp_path):
    run = script(tmp_path, [CASES / "sta_clean.log"] * 3, CASES / "logs_clean")
    assert run.returncode == 0, run.stderr
    assert "setup_slack_ns = 5.6960" in run.stdout
    assert "hold_slack_ns = 0.1458" in run.stdout


def test_an_unconstrained_corner_fails_the_script(tmp_path):
    logs = [CASES / "sta_clean.log", CASES / "sta_unconstrained.log", CASES / "sta_clean.log"]
    run = script(tmp_path, logs, CASES / "logs_clean")
    assert run.returncode != 0
    assert "unconstrained endpoint" in run.stderr
    assert "slack" not in run.stdout


def test_an_sdc_object_not_found_in_the_flow_fails_the_script(tmp_path):
    run = script(tmp_path, [CASES / "sta_clean.log"] * 3, CASES / "logs_sdc_warning")
    assert run.returncode != 0
    assert "[WARNING STA-0349] instance 'nosuch_reg*' not found." in run.stderr
    assert "2_1_floorplan.log" in run.stderr
    assert "slack" not in run.stdout


@pytest.mark.parametrize("corner", [0, 1, 2])
def test_an_sdc_object_not_found_in_a_timing_session_fails_the_script(tmp_path, corner):
    logs = [CASES / "sta_clean.log"] * 3
    logs[corner] = CASES / "sta_sdc_warning.log"
    run = script(tmp_path, logs, CASES / "logs_clean")
    assert run.returncode != 0
    assert "Warning 349: constraint.sdc line 54, instance 'nosuch_reg*' not found." in run.stderr
    assert "slack" not in run.stdout


def test_an_empty_log_folder_fails_the_script(tmp_path):
    folder = tmp_path / "logs"
    folder.mkdir()
    run = script(tmp_path, [CASES / "sta_clean.log"] * 3, folder)
    assert run.returncode != 0
    assert "no flow logs" in run.stderr
