"""Figures of the channel testbenches, from the tables that their decks write."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import channel_bench as bench  # noqa: E402
import device_voltages  # noqa: E402

BAND = 20e-3
ERROR_LIMIT = 5e-3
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
        rising = bench.output_rises(line.codes[column - 1], line.codes[column])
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

    figures |= quiescent_pairs(data, line)
    figures |= device_stress("settle", data[bench.table_scale(data)])
    return figures


def quiescent_pairs(data, line):
    """A2's VDDO current at the ends of the first and the last column of each code that recurs.

    Two columns of one code should end at one current; a boost or clamp left on by the steps
    between them shows as a difference.
    """
    figures = {}
    for code in sorted(set(line.codes)):
        columns = [column for column, value in enumerate(line.codes) if value == code]
        if len(columns) < 2:
            continue
        currents = []
        for column in (columns[0], columns[-1]):
            end = line.end_time(column)
            currents.append(-bench.average(data, "i(vddo_source)", end - 20e-9, end) * 1e6)
        figures[f"a2_quiescent_{code}_first_ua"], figures[f"a2_quiescent_{code}_last_ua"] = currents
        figures[f"a2_quiescent_{code}_change_ua"] = currents[1] - currents[0]
    if not figures:
        raise SystemExit("no code recurs in the schedule, so the quiescent currents cannot be compared")
    return figures


def device_stress(name, times):
    """Largest MOS voltages of each block, and the largest terminal pair of any MOS less VDD, from the run's nodes."""
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 0 < supply < 10:
        raise SystemExit(f"SIGNOFF_VDD is '{os.environ.get('SIGNOFF_VDD', '')}', so the device voltages have no supply to compare with")
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}_nodes.raw"
    try:
        devices = device_voltages.channel_devices(ROOT)
        nodes = device_voltages.read_raw(raw)
        slack = 1e-6 * abs(times[-1])
        if abs(nodes["time"][-1] - times[-1]) > slack or abs(nodes["time"][0] - times[0]) > slack:
            raise ValueError(f"it spans {nodes['time'][0]:.4g} s to {nodes['time'][-1]:.4g} s, the run {times[0]:.4g} s to {times[-1]:.4g} s")
        blocks = device_voltages.largest(devices, nodes)
        excess, path, pair, time = device_voltages.overvoltage(devices, nodes, supply)
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"no device voltages from {raw.name}: {error}")

    figures = {}
    for (block, pair_name), (value, where) in sorted(blocks.items()):
        print(f"{block} v{pair_name} {value:.3f} V at {where}")
        figures[f"vmax_{block}_{pair_name}_v"] = value
    print(f"largest terminal pair of any MOS: {excess * 1e3:+.1f} mV from VDD {supply} V, "
          f"{device_voltages.PAIR_NAMES[pair]} of {path} at {time * 1e6:.4f} us")
    figures["overvoltage_v"] = excess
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
    """Furthest target, in the order tried toward a rail, before the first error over the limit."""
    if not targets or len(targets) != len(errors):
        raise ValueError(f"{len(targets)} targets for {len(errors)} errors")
    best = None
    for target, error in zip(targets, errors):
        if not abs(error) <= ERROR_LIMIT:
            break
        best = target
    else:
        print(f"the sweep reached its last point, {targets[-1]:.3f} V, without a miss; that point stands as the figure")
        return best
    if best is None:
        print("the first point tried already misses the limit; it stands in as the figure")
        return targets[0]
    print(f"first miss at {target:.3f} V; the reach is {best:.3f} V")
    return best


BENCHES = {"settle": settle, "function": function, "line": line, "startup": startup, "range": output_range}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {'|'.join(BENCHES)}")
    for name, value in BENCHES[sys.argv[1]]().items():
        print(f"{name} = {value:.6g}")
