import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel_bench as bench  # noqa: E402
import post  # noqa: E402


def test_ideal_output_known_codes():
    assert bench.ideal_output(512, 2.75, 0.25, 1.5) == pytest.approx(1.5)
    assert bench.ideal_output(0, 2.75, 0.25, 1.5) == pytest.approx(2.75)
    assert bench.ideal_output(100, 2.75, 0.25, 1.5) == pytest.approx(2.505859, abs=1e-6)
    assert bench.ideal_output(920, 2.75, 0.25, 1.5) == pytest.approx(0.503906, abs=1e-6)
    # follows the pins, not the nominal values
    assert bench.ideal_output(0, 2.70, 0.25, 1.4) == pytest.approx(1.4 + 512 * 2.45 / 1024)


def test_column_timing():
    line = bench.Line(1, [100, 920])
    assert line.load_time(0) == pytest.approx(50.5e-9 + 21 * 50e-9)
    assert line.load_time(1) - line.load_time(0) == pytest.approx(300e-9)
    assert line.end_time(0) == pytest.approx(line.load_time(1) - 0.5e-9)


def exponential(amplitude, tau, target=1.0):
    times = np.linspace(0, 300e-9, 30001)
    return times, target + amplitude * np.exp(-times / tau)


@pytest.mark.parametrize("amplitude", [2.0, -2.0])
def test_settling_time_of_exponential(amplitude):
    times, values = exponential(amplitude, 10e-9)
    settled = bench.settling_time(times, values, 1.0, 0.02, 0.0, 300e-9)
    assert settled == pytest.approx(10e-9 * math.log(100), rel=1e-3)


def test_settling_time_counts_from_start():
    times, values = exponential(2.0, 10e-9)
    settled = bench.settling_time(times + 100e-9, values, 1.0, 0.02, 100e-9, 400e-9)
    assert settled == pytest.approx(10e-9 * math.log(100), rel=1e-3)


def test_settling_time_never_settles():
    times, values = exponential(2.0, 200e-9)
    assert bench.settling_time(times, values, 1.0, 0.02, 0.0, 300e-9) is None


def test_settling_time_counts_a_late_excursion():
    times, values = exponential(2.0, 10e-9)
    values = values.copy()
    values[(times > 200e-9) & (times < 210e-9)] += 0.05
    settled = bench.settling_time(times, values, 1.0, 0.02, 0.0, 300e-9)
    assert settled == pytest.approx(210e-9, abs=1e-10)


def synthetic_table(lines, error_of_column):
    times = np.linspace(0, bench.stop_time(lines), 200001)
    vc = np.full(times.shape, 1.5)
    for line in lines:
        for column, code in enumerate(line.codes):
            inside = (times >= line.load_time(column)) & (times <= line.end_time(column) + 0.4e-9)
            vc[inside] = bench.ideal_output(code, 2.75, 0.25, 1.5) + error_of_column(column)
    return {"time": times, "v(vc)": vc, "v(vcom)": np.full(times.shape, 1.5),
            "v(vrt)": np.full(times.shape, 2.75), "v(vrb)": np.full(times.shape, 0.25)}


def test_column_errors_sign_and_size():
    lines = [bench.Line(1, [100, 920, 512])]
    offsets = [3e-3, -1e-3, 0.5e-3]
    errors = bench.column_errors(synthetic_table(lines, lambda column: offsets[column]), lines)
    assert errors == pytest.approx(offsets, abs=1e-9)


def test_worst_takes_magnitude_in_both_orders():
    assert post.worst([-3e-3, 2e-3]) == pytest.approx(3e-3)
    assert post.worst([2e-3, -3e-3]) == pytest.approx(3e-3)


def test_reach_stops_at_first_miss():
    targets = [0.30, 0.25, 0.20, 0.15]
    assert post.reach(targets, [1e-3, 1e-3, 6e-3, 1e-3]) == pytest.approx(0.25)
    assert post.reach(targets, [1e-3, 1e-3, 1e-3, -6e-3]) == pytest.approx(0.20)
    assert post.reach(targets, [-6e-3, 1e-3, 1e-3, 1e-3]) == pytest.approx(0.30)


def test_average_of_ramp():
    times = np.linspace(0, 1e-6, 101)
    table = {"time": times, "i": times * 1e3}
    assert bench.average(table, "i", 0.2e-6, 0.6e-6) == pytest.approx(0.4e-3)


def test_vector_file_loads_each_code(tmp_path):
    lines = [bench.Line(1, [64, 1023]), bench.Line(28, [5])]
    path = tmp_path / "codes.txt"
    bench.write_sources(path, lines)
    rows = [text.split() for text in path.read_text().splitlines() if not text.startswith("*")]
    events = [(float(row[0]), row[1] == "1s", int("".join(word[0] for word in row[2:]), 2)) for row in rows]

    def state(time):
        return [event for event in events if event[0] <= time][-1]

    for line in lines:
        # LINE is high at exactly one rising edge: the one that starts the line
        assert state(bench.clock_edge(line.start_edge))[1]
        assert not state(bench.clock_edge(line.start_edge - 1))[1]
        assert not state(bench.clock_edge(line.start_edge + 1))[1]
        for column, code in enumerate(line.codes):
            assert state(line.load_time(column))[2] == code


def test_vector_file_rejects_bad_code(tmp_path):
    with pytest.raises(ValueError):
        bench.write_sources(tmp_path / "codes.txt", [bench.Line(1, [1024])])


def test_read_table_rejects_garbled(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(vc)\n0 1.0\n1e-9\n")
    with pytest.raises(ValueError):
        bench.read_table(path)
    path.write_text("")
    with pytest.raises((ValueError, IndexError)):
        bench.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_table(tmp_path / "absent.dat")


def test_value_outside_run_fails():
    table = {"time": np.array([0.0, 1e-6]), "v(vc)": np.array([1.0, 2.0])}
    with pytest.raises(ValueError):
        bench.value_at(table, "v(vc)", 2e-6)


def test_range_vcom_moves_only_between_lines(tmp_path):
    path = tmp_path / "vcom.sp"
    bench.range_vcom_source(path)
    text = path.read_text().split("pwl(", 1)[1].rstrip(")\n").replace("\n+", " ")
    words = text.split()
    times = [float(word) for word in words[0::2]]
    lines = bench.range_lines()
    # each level holds from before its LINE until after its column end
    for index, line in enumerate(lines):
        hold_start, hold_end = times[2 * index], times[2 * index + 1]
        assert hold_start < bench.clock_edge(line.start_edge) - 20e-9
        if index + 1 < len(lines):
            assert hold_end > line.end_time(0)


def test_clock_file_edges(tmp_path):
    path = tmp_path / "clock.txt"
    bench.write_clock(path, 200e-9)
    rows = [row.split() for row in path.read_text().splitlines() if not row.startswith("*")]
    times = [float(time) for time, _ in rows]
    levels = [level for _, level in rows]
    assert levels[:3] == ["0s", "1s", "0s"]
    assert times[1] == pytest.approx(bench.clock_edge(0))
    assert times[2] - times[1] == pytest.approx(25e-9)
    assert times[3] - times[1] == pytest.approx(50e-9)
    # every rising edge before the stop time, and none after it
    rising = [time for time, level in zip(times, levels) if level == "1s"]
    assert len(rising) == 3
    assert all(earlier < later for earlier, later in zip(times, times[1:]))


def test_clock_file_refuses_early_stop(tmp_path):
    with pytest.raises(ValueError):
        bench.write_clock(tmp_path / "clock.txt", 10e-9)


@pytest.mark.parametrize("name", ["settle", "function", "line", "startup", "range"])
def test_each_deck_runs_to_the_end_of_its_schedule(name):
    text = (Path(__file__).resolve().parents[1] / "benches" / f"{name}.sp").read_text()
    stops = re.findall(r"(?m)^tran \S+ (\S+)u ", text)
    assert len(stops) == 1
    stop = float(stops[0]) * 1e-6
    needed = bench.stop_time(bench.SCHEDULES[name]())
    assert needed - 1e-12 <= stop < needed + 10e-9


def test_reach_of_a_sweep_without_a_miss_is_its_last_point(capsys):
    assert post.reach([0.30, 0.20, 0.10], [1e-3, -1e-3, 2e-3]) == pytest.approx(0.10)
    assert "without a miss" in capsys.readouterr().out


def test_reach_counts_an_unmeasured_point_as_a_miss():
    assert post.reach([0.30, 0.20, 0.10], [1e-3, float("nan"), 1e-3]) == pytest.approx(0.30)


def test_reach_needs_one_error_per_target():
    with pytest.raises(ValueError):
        post.reach([0.30, 0.20], [1e-3])
    with pytest.raises(ValueError):
        post.reach([], [])
