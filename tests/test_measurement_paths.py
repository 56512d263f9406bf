"""Known answers for the code between the simulator and the figures: edges, probes and sums."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "flow"))
import channel_bench as bench  # noqa: E402
import dc  # noqa: E402
import linearity  # noqa: E402
import model_bench  # noqa: E402
import post  # noqa: E402
import run_flow  # noqa: E402

VRT, VRB, VCOM = 2.75, 0.25, 1.5


# rising and falling steps

def test_a_lower_code_drives_the_output_up():
    assert bench.output_rises(920, 100)
    assert not bench.output_rises(100, 920)
    assert bench.output_rises(512, 511)
    for previous, code in ((920, 100), (100, 920), (512, 511), (511, 512)):
        higher = bench.ideal_output(code, VRT, VRB, VCOM) > bench.ideal_output(previous, VRT, VRB, VCOM)
        assert bench.output_rises(previous, code) == higher


def test_no_step_has_no_edge():
    with pytest.raises(ValueError):
        bench.output_rises(512, 512)


def step_table(line, rise_tau, fall_tau, source_ma=2.0, sink_ma=1.5):
    """Settle-deck table whose load settles exponentially, with its own time constant per edge.

    A2 draws a pulse of source_ma from VDDO on each rising step and sinks sink_ma into VSSO on each
    falling step, on 10 uA of standing current.
    """
    times = np.linspace(0, bench.stop_time([line]), 400001)
    load = np.full(times.shape, VCOM)
    source = np.full(times.shape, -10e-6)
    sink = np.full(times.shape, 10e-6)
    level = bench.ideal_output(line.codes[0], VRT, VRB, VCOM)
    for column, code in enumerate(line.codes):
        start, stop = line.load_time(column), line.end_time(column) + 0.5e-9
        inside = (times >= start) & (times < stop)
        target = bench.ideal_output(code, VRT, VRB, VCOM)
        if column == 0:
            load[inside] = target
        else:
            tau = rise_tau if target > level else fall_tau
            load[inside] = target + (level - target) * np.exp(-(times[inside] - start) / tau)
            pulse = inside & (times < start + 20e-9)
            if target > level:
                source[pulse] = -source_ma * 1e-3
            else:
                sink[pulse] = sink_ma * 1e-3
        level = target
    flat = np.full(times.shape, 1.0)
    return {"time": times, "v(vc)": load, "v(vcom)": VCOM * flat, "v(vrt)": VRT * flat, "v(vrb)": VRB * flat,
            "i(vddo_source)": source, "i(vsso_source)": sink}


SETTLE_LINE = bench.Line(1, [100, 920, 100, 920])


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 25e-9), (25e-9, 10e-9)])
def test_step_times_tell_the_edges_apart(rise_tau, fall_tau):
    # to 20 mV from a 2 V step: tau ln(100)
    line = SETTLE_LINE
    results = post.step_times(step_table(line, rise_tau, fall_tau), line, range(1, len(line.codes)))
    assert [rising for rising, _ in results] == [False, True, False]
    for rising, value in results:
        tau = rise_tau if rising else fall_tau
        assert value == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 25e-9), (25e-9, 10e-9)])
def test_model_bench_books_each_edge_as_its_own(rise_tau, fall_tau):
    rise, fall, peaks = model_bench.transistor_steps(step_table(SETTLE_LINE, rise_tau, fall_tau), SETTLE_LINE)
    assert rise == pytest.approx(rise_tau * math.log(100) * 1e9, rel=0.01)
    assert fall == pytest.approx(fall_tau * math.log(100) * 1e9, rel=0.01)
    assert peaks["transistor_source_ma"] == pytest.approx(2.0)
    assert peaks["transistor_sink_ma"] == pytest.approx(1.5)


def test_model_bench_fails_on_a_step_that_never_settles():
    with pytest.raises(SystemExit):
        model_bench.transistor_steps(step_table(SETTLE_LINE, 10e-9, 400e-9), SETTLE_LINE)


# linearity probes

def probe_readings(text, branches):
    """What each probe of the linearity deck reads, with the MDAC as its netlist connects it.

    Bit b's bottom plate is on VH while its select is high and on VL while it is low, the
    terminating unit stays on VL and Cfb sits between X and OUT. Each 'ac' reads the charge that
    the driven sources move into X.
    """
    fine, fine_complement, drive, readings = {}, {}, {}, []
    for line in text.splitlines():
        if match := re.fullmatch(r"alter vfine(\d)(b?) dc = (\S+)", line):
            (fine_complement if match.group(2) else fine)[int(match.group(1))] = float(match.group(3))
        elif match := re.fullmatch(r"alter vdrive_(\w+) acmag = (\S+)", line):
            drive[match.group(1)] = float(match.group(2))
        elif line.startswith("ac "):
            high = {bit: fine[bit] > 0 for bit in fine}
            assert all((fine_complement[bit] > 0) != high[bit] for bit in fine), "select and complement agree"
            charge = sum(branches[f"bit{bit}"] * drive["vh" if high[bit] else "vl"] for bit in high)
            charge += branches["term"] * drive["vl"] + branches["feedback"] * drive["out"]
            readings.append(charge)
    return readings


def test_each_probe_reads_its_own_branch():
    # unequal values, so that any other branch or sum shows
    branches = {"bit0": 1.1, "bit1": 2.3, "bit2": 4.7, "bit3": 9.1, "term": 0.9, "feedback": 17.3}
    readings = probe_readings(linearity.probes(3.3), branches)
    assert readings == pytest.approx([branches[name] for name in linearity.BRANCHES])


# dc error over the line

def test_droop_adds_to_each_error_with_its_sign():
    # +1 mV and -2 mV: a +1.5 mV droop makes +2.5 mV the worst, a -1.5 mV droop -3.5 mV
    assert dc.line_error([1e-3, -2e-3], [1.5e-3, 1.5e-3]) == pytest.approx(2.5e-3)
    assert dc.line_error([-2e-3, 1e-3], [1.5e-3, 1.5e-3]) == pytest.approx(2.5e-3)
    assert dc.line_error([1e-3, -2e-3], [-1.5e-3, -1.5e-3]) == pytest.approx(3.5e-3)
    assert dc.line_error([-2e-3, 1e-3], [-1.5e-3, -1.5e-3]) == pytest.approx(3.5e-3)


def test_each_code_takes_its_own_droop():
    # +1 mV with +0.5 mV of droop and -2 mV with -1 mV, then the droops the other way round
    assert dc.line_error([1e-3, -2e-3], [0.5e-3, -1e-3]) == pytest.approx(3e-3)
    assert dc.line_error([1e-3, -2e-3], [-1e-3, 0.5e-3]) == pytest.approx(2e-3)


def test_first_column_counts_when_the_droop_pulls_back():
    assert dc.line_error([3e-3], [-1e-3]) == pytest.approx(3e-3)


def test_no_errors_fail():
    with pytest.raises(ValueError):
        dc.line_error([], [])
    with pytest.raises(ValueError):
        dc.line_error([1e-3, 2e-3], [1e-3])


def test_transient_start_of_the_operating_point_fails():
    fallback = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")
    assert dc.log_fault(fallback) == "the operating point fell back on a transient start"
    assert dc.log_fault("Error: Transient op failed, timestep too small\n") == "ngspice failed"
    assert dc.log_fault("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n") == "ngspice failed"
    assert dc.log_fault("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


def test_y_offset_is_read_at_the_end_of_the_first_column():
    lines = bench.SCHEDULES["dc"]()
    times = np.linspace(0, bench.stop_time(lines), 100001)
    y = np.full(times.shape, 1.5)
    for line, offset in zip(lines, (0.03, 0.0, -0.04)):
        y[(times > line.load_time(0)) & (times < line.end_time(0) + 0.4e-9)] = 1.5 + offset
    data = {"time": times, f"v({dc.HOLD_NODE_Y})": y, f"v({dc.HOLD_NODE_R})": np.full(times.shape, 1.5)}
    assert dc.y_offsets(data, lines) == pytest.approx([0.03, 0.0, -0.04], abs=1e-9)


# flow derates and slack

SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


@pytest.mark.parametrize("sdc", [SDC, "set_timing_derate -late 1.05\nset_timing_derate -early 0.95\n",
                                 "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"])
def test_derates_of_five_percent_or_more_pass(sdc):
    run_flow.check_derates(sdc)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -late 1.0500\n", "set_timing_derate -early 0.9500\n",
                                 "set_timing_derate -early 0.9600\nset_timing_derate -late 1.0500\n",
                                 "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0400\n",
                                 "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n",
                                 "set_timing_derate -early\nset_timing_derate -late\n"])
def test_missing_or_small_derates_fail(sdc):
    with pytest.raises(ValueError):
        run_flow.check_derates(sdc)


@pytest.mark.parametrize("value", ["inf", "-inf", "1e+30", "100000000000000001988462483865600.0000", "nan"])
def test_infinite_slack_fails(value):
    # an unconstrained path reads as an infinite slack, which is no timing
    text = f"slow setup {value}\nslow hold 0.3\nfast setup 14.5\nfast hold 0.2\n"
    with pytest.raises(ValueError):
        run_flow.corner_slack(text)


# A2's quiescent current at two columns of one code

def test_quiescent_pairs_compare_columns_of_one_code():
    line = SETTLE_LINE
    table = step_table(line, 10e-9, 10e-9)
    # 40 uA at the end of the first code-100 column, 46 uA at the end of the second
    times = table["time"]
    source = table["i(vddo_source)"].copy()
    for column, current in ((0, 40e-6), (1, 30e-6), (2, 46e-6), (3, 29e-6)):
        end = line.end_time(column)
        source[(times > end - 25e-9) & (times <= end + 0.4e-9)] = -current
    table["i(vddo_source)"] = source
    figures = post.quiescent_pairs(table, line)
    assert figures["a2_quiescent_100_first_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["a2_quiescent_100_last_ua"] == pytest.approx(46.0, rel=1e-3)
    assert figures["a2_quiescent_100_change_ua"] == pytest.approx(6.0, rel=1e-3)
    assert figures["a2_quiescent_920_change_ua"] == pytest.approx(-1.0, rel=1e-3)


def test_quiescent_pairs_need_a_recurring_code():
    line = bench.Line(1, [100, 920])
    with pytest.raises(SystemExit):
        post.quiescent_pairs(step_table(line, 10e-9, 10e-9), line)


# decks that the model bench builds from the channel's benches

class _Captured(Exception):
    pass


@pytest.mark.parametrize("build", ["transistor_settling", "front_end"])
def test_model_bench_decks_include_only_files_that_exist(build, tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(model_bench, "corner", model_bench.Corner({
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}))
    decks = {}

    def capture(name, deck):
        decks[name] = deck
        raise _Captured

    monkeypatch.setattr(model_bench, "run", capture)
    with pytest.raises(_Captured):
        getattr(model_bench, build)()
    (deck,) = decks.values()
    includes = re.findall(r"(?im)^\.include\s+(\S+)", deck)
    assert includes
    for name in includes:
        path = Path(name) if Path(name).is_absolute() else tmp_path / name
        assert path.is_file(), f"{build} includes {name}, which the run folder does not hold"
