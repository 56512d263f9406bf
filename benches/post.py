"""Figures of the channel testbenches, from the tables that their decks write."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import channel_bench as bench  # noqa: E402
import device_voltages  # noqa: E402

BAND = 20e-3
ERROR_LIMIT = 5e-3
# settle.sp saves every node above this supply, 50 mV above the 3.3 V rating
ALL_NODES_SUPPLY = 3.35
ROOT = Path(__file__).resolve().parent.parent


def table(name):
    return bench.read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat")


def worst(errors):
    return max(abs(error) for error in errors)


def step_times(data, line, columns):
    """Settling time of each column's step to BAND of its ideal value, in ns (None: never)."""
    times, load = data[bench.table_scale(data)], data["v(vc)"]
    results = []
    for column in columns:
        start, stop = line.load_time(column), line.end_time(column)
        target = bench.ideal_output(line.codes[column], bench.value_at(data, "v(vrt)", stop),
                                    bench.value_at(data, "v(vrb)", stop), bench.value_at(data, "v(vcom)", stop))
        rising = line.codes[column] < line.codes[column - 1]
        settled = bench.settling_time(times, load, target, BAND, start, stop)
        results.append((rising, None if settled is None else settled * 1e9))
    return results


def settle():
    line = bench.SCHEDULES["settle"]()[0]
    data = table("settle")
    results = step_times(data, line, range(1, len(line.codes)))
    figures = {}
    for rising, name in ((True, "rise_ns"), (False, "fall_ns")):
        values = [value for edge, value in results if edge == rising]
        if not values:
            raise SystemExit(f"no {name[:4]} step in the schedule")
        if None in values:
            print(f"a {name[:4]} step did not settle within its column; the column length stands in")
        figures[name] = max(column_length() if value is None else value for value in values)
    figures["time_ns"] = max(figures.values())

    # A2's quiescent current at the end of the reset and at the end of the last column shows
    # whether the steps left the boost or the clamp on
    reset_end = bench.clock_edge(line.start_edge + bench.RESET_CLOCKS - 1)
    last_end = line.end_time(len(line.codes) - 1)
    figures["a2_quiescent_before_ua"] = -bench.average(data, "i(vddo_source)", reset_end - 20e-9, reset_end) * 1e6
    figures["a2_quiescent_after_ua"] = -bench.average(data, "i(vddo_source)", last_end - 20e-9, last_end) * 1e6
    figures |= device_stress("settle")
    return figures


def device_stress(name):
    """Largest MOS voltages of each block, from the run's node table above the 3.3 V rating."""
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}_nodes.raw"
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not raw.exists():
        if not supply <= ALL_NODES_SUPPLY:
            raise SystemExit(f"{raw.name} is missing at VDD {supply} V")
        print(f"device voltages are taken above the 3.3 V rating only, this run is at {supply} V")
        return {}
    subcircuits = device_voltages.read_subcircuits(sorted((ROOT / "circuits").glob("*.sp")))
    fixture = device_voltages.logical_lines((ROOT / "benches/channel_fixture.sp").read_text())
    devices = device_voltages.flatten([line for line in fixture if line.startswith("xchan ")], subcircuits)
    if not devices:
        raise SystemExit("no MOS found below the channel")
    figures = {}
    for (block, pair), (value, path) in sorted(device_voltages.largest(devices, device_voltages.read_raw(raw)).items()):
        print(f"{block} v{pair} {value:.3f} V at {path}")
        figures[f"vmax_{block}_{pair}_v"] = value
    return figures


def column_length():
    return bench.COLUMN_CLOCKS * bench.CLOCK_PERIOD * 1e9


def function():
    data = table("function")
    errors = bench.column_errors(data, bench.SCHEDULES["function"]())
    for code, error in zip(bench.SCHEDULES["function"]()[0].codes, errors):
        print(f"code {code:4d}: {error * 1e3:+.3f} mV")
    return {"worst_error_mv": worst(errors) * 1e3}


def supply_current(data, start, stop):
    names = ["i(vdd_source)", "i(vddo_source)", "i(vddc_source)", "i(vrt_source)"]
    return -sum(bench.average(data, name, start, stop) for name in names)


def line():
    data = table("line")
    schedule = bench.SCHEDULES["line"]()
    errors = bench.column_errors(data, schedule)
    start = bench.clock_edge(schedule[0].start_edge)
    stop = start + bench.LINE_CLOCKS * bench.CLOCK_PERIOD
    figures = {"worst_error_mv": worst(errors) * 1e3, "supply_ma": supply_current(data, start, stop) * 1e3,
               "first_error_mv": abs(errors[0]) * 1e3, "last_error_mv": abs(errors[-1]) * 1e3}

    # A2's quiescent current at the end of the second and last columns, which hold the same code,
    # shows whether the level shift stored at the reset drifted over the line
    line = schedule[0]
    for name, column in (("second", 1), ("last", len(line.codes) - 1)):
        end = line.end_time(column)
        figures[f"a2_quiescent_{name}_ua"] = -bench.average(data, "i(vddo_source)", end - 20e-9, end) * 1e6
    return figures


def startup():
    errors = bench.column_errors(table("startup"), bench.SCHEDULES["startup"]())
    return {"fast_ramp_error_mv": abs(errors[0]) * 1e3, "slow_ramp_error_mv": abs(errors[1]) * 1e3,
            "error_mv": worst(errors) * 1e3}


def output_range():
    data = table("range")
    lines = bench.range_lines()
    errors = bench.column_errors(data, lines)
    count = len(bench.RANGE_MARGINS)
    ideal = [bench.ideal_output(line.codes[0], bench.value_at(data, "v(vrt)", line.end_time(0)),
                                bench.value_at(data, "v(vrb)", line.end_time(0)),
                                bench.value_at(data, "v(vcom)", line.end_time(0))) for line in lines]
    for target, error in zip(ideal, errors):
        print(f"output {target:.3f} V: {error * 1e3:+.3f} mV")
    return {"low_v": reach(ideal[:count], errors[:count]), "high_v": reach(ideal[count:], errors[count:])}


def reach(targets, errors):
    """Furthest target, in the order tried, up to which every error met the limit."""
    best = None
    for target, error in zip(targets, errors):
        if abs(error) > ERROR_LIMIT:
            break
        best = target
    if best is None:
        print("the first point tried already misses the limit; it stands in as the figure")
        return targets[0]
    return best


BENCHES = {"settle": settle, "function": function, "line": line, "startup": startup, "range": output_range}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {'|'.join(BENCHES)}")
    for name, value in BENCHES[sys.argv[1]]().items():
        print(f"{name} = {value:.6g}")
