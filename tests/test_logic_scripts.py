import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "flow"))
import logic  # noqa: E402
import run_flow  # noqa: E402

# Logic bench figures
BENCH_OUTPUT = """mismatch at 1477.0 ns, age 20 after the rising edge: grp = 00010000, expected 00000001
sequencer_tb: 67991 checks over 9 lines
logic.failures = 23666
tb/sequencer_tb.sv:180: $finish called at 121445000 (1ps)
"""


def test_figure_is_read():
    assert logic.read_figure(BENCH_OUTPUT, "logic.failures") == 23666


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        logic.read_figure(BENCH_OUTPUT, "logic.unknown_outputs")


@pytest.mark.parametrize("line", ["logic.failures = ", "logic.failures = 1e3", "logic.failures = -4",
                                  "logic.failures = x"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        logic.read_figure(line + "\n", "logic.failures")


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        logic.read_figure("logic.failures = 0\nlogic.failures = 3\n", "logic.failures")


def test_failed_compile_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN", tmp_path)
    with pytest.raises(SystemExit):
        logic.simulate("no_such_tb")


# Corner slack
SLOW = "slow setup 14.0610\nslow hold 0.3698\n"
FAST = "fast setup 14.5503\nfast hold -0.0929\n"


@pytest.mark.parametrize("text", [SLOW + FAST, FAST + SLOW])
def test_worse_corner_in_both_orders(text):
    setup, hold = run_flow.corner_slack(text)
    assert setup == pytest.approx(14.061)
    assert hold == pytest.approx(-0.0929)


def test_setup_and_hold_from_other_corners():
    setup, hold = run_flow.corner_slack("slow setup 2.5\nslow hold 0.8\nfast setup 3.0\nfast hold 0.2\n")
    assert (setup, hold) == (2.5, 0.2)


@pytest.mark.parametrize("text", ["", SLOW, SLOW + "fast setup 14.5\n", SLOW + "fast setup 14.5\nfast hold nan?\n",
                                  SLOW + FAST + "slow setup 1.0\n", SLOW + "worst slack max 14.06\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        run_flow.corner_slack(text)


# Routing violations
DRC_REPORT = """violation type: Short
\tsrcs: net:_012_ net:_034_
\tbbox = ( 40.32, 51.87 ) - ( 40.5, 52.05 ) on Layer Metal2
violation type: Metal3.Spacing
\tsrcs: net:_020_ net:clk
\tbbox = ( 12.0, 8.4 ) - ( 12.3, 8.6 ) on Layer Metal3
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 3 net violations.
"""


def test_route_violations_counted():
    assert run_flow.route_violations(DRC_REPORT, ROUTE_LOG) == 2
    assert run_flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_report_against_log_fails():
    with pytest.raises(ValueError):
        run_flow.route_violations("", ROUTE_LOG)
    with pytest.raises(ValueError):
        run_flow.route_violations(DRC_REPORT, "")


def test_antenna_violations_from_last_check():
    assert run_flow.antenna_violations(ROUTE_LOG) == 3
    with pytest.raises(ValueError):
        run_flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# Power
TIMING_PATH = """finish report_checks -path_delay max
Startpoint: s1_late$_DFF_NN1_ (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: fast
Total                  1.00e-03   1.00e-03   1.00e-03   9.99e-01 100.0%
"""
POWER_HEADER = """finish report_power
--------------------------------------------------------------------------
"""
POWER_SLOW = """Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.99e-05   2.01e-07   7.44e-08   3.02e-05  69.7%
----------------------------------------------------------------
Total                  3.68e-05   6.33e-06   2.09e-07   4.33e-05 100.0%
"""
POWER_FAST = POWER_SLOW.replace("slow", "fast").replace("4.33e-05", "6.60e-05")


@pytest.mark.parametrize("tables", [POWER_SLOW + POWER_FAST, POWER_FAST + POWER_SLOW])
def test_power_per_corner(tables):
    power = run_flow.corner_power_uw(TIMING_PATH + POWER_HEADER + tables)
    assert power["slow"] == pytest.approx(43.3)
    assert power["fast"] == pytest.approx(66.0)


@pytest.mark.parametrize("text", ["", POWER_SLOW + POWER_FAST, POWER_HEADER + POWER_SLOW,
                                  TIMING_PATH + POWER_HEADER + POWER_SLOW,
                                  POWER_HEADER + POWER_SLOW + POWER_FAST.replace("6.60e-05", "n/a"),
                                  POWER_HEADER + POWER_SLOW.split("Total")[0] + POWER_FAST])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(ValueError):
        run_flow.corner_power_uw(text)


def test_derates_required():
    run_flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(ValueError):
        run_flow.check_derates("set_timing_derate -late 1.0500\n")
