import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel_bench as bench  # noqa: E402
import slew  # noqa: E402

A2 = (ROOT / "circuits/a2.sp").read_text()
AMPLIFIER = (ROOT / "circuits/amplifier.sp").read_text()
LINE = bench.SCHEDULES["slew"]()[0]


def extracted(a2_text=A2, drop=None, extra=()):
    """A flat amplifier as Magic writes it: A2's devices split into 10 um fingers, renumbered, every
    other finger with drain and source swapped, the nets inside the rppd chains unnamed, a wiring
    capacitor, and one device of A1 that must be left alone."""
    instance, _, devices, _ = slew.a2_devices(a2_text, AMPLIFIER)
    lengths = {name: params["l"] for name, _, _, params in slew.instances(a2_text, "a2")}
    other = {net for device in devices if device.model != "rppd" for net in device.nets}
    unnamed = {net: f"net_{k}" for k, net in enumerate(sorted({net for device in devices for net in device.nets
                                                                 if device.model == "rppd"} - other))}
    lines, index = [], 0
    for device in devices:
        if device.model == "cap_cmim":
            lines.append(f"X{index} {device.nets[0]} {device.nets[1]} cap_cmim l=26u w=26u")
            index += 1
            continue
        if device.model == "rppd":
            ends = " ".join(unnamed.get(net, net) for net in device.nets)
            lines.append(f"X{index} {ends} rppd l=25u w=0.5u")
            index += 1
            continue
        count = max(1, round(device.width / 10))
        for finger in range(count):
            if device.name == drop and finger == 0:
                continue
            drain, gate, source, bulk = device.nets
            if finger % 2:
                drain, source = source, drain
            lines.append(f"X{index} {drain} {gate} {source} {bulk} {device.model} "
                         f"ad=1.9p pd=10.38u as=1.9p ps=10.38u w={device.width / count:g}u l={lengths[device.name]}")
            index += 1
    lines.append("X900 y x vss vss sg13_hv_nmos w=4u l=1u")
    lines.append(f"Cw0 vdd {instance}_servo 2.5e-17")
    lines.extend(extra)
    return (".subckt amplifier x out vcom sy syb rf rfb ib1 ib2 ib3 ib4 vdd vss vddo vsso\n"
            + "\n".join(lines) + "\n.ends amplifier\n")


# classification

def test_every_entry_device_of_a2_has_a_part():
    _, rename, devices, _ = slew.a2_devices(A2, AMPLIFIER)
    names = {device.name for device in slew.entry_devices(devices, rename)}
    assert names == set(slew.PARTS)
    assert {"xnout", "xnrep", "xsink", "xgk"}.isdisjoint(names)
    assert not any(name.startswith(("xrz", "xrsa", "xrsb", "xcs")) for name in names)


def test_parts_of_the_main_branches():
    assert slew.PARTS["xpout"] == "output"
    assert slew.PARTS["xprep"] == "replica"
    assert slew.PARTS["xtail"] == "servo"
    assert slew.PARTS["xboost"] == "servo"
    assert slew.PARTS["xfs"] == "clamp"
    assert slew.PARTS["xpb"] == "bias"


def test_extracted_fingers_found_by_their_nets():
    probes = slew.finger_probes(extracted(), A2, AMPLIFIER)
    _, _, devices, _ = slew.a2_devices(A2, AMPLIFIER)
    widths = {device.name: device.width for device in devices}
    assert set(probes) == set(slew.PARTS)
    assert len(probes["xpout"]) == round(widths["xpout"] / 10)
    assert len(probes["xprep"]) == round(widths["xprep"] / 10)
    assert all(vector.startswith("@n.xchan.xamp.x") and vector.endswith(".nsg13_hv_pmos[ids]")
               for vector in probes["xpout"])
    assert len(probes["xboost"]) == 1
    assert "@n.xchan.xamp.x900.nsg13_hv_nmos[ids]" not in sum(probes.values(), [])
    assert not any("rppd" in vector for vector in sum(probes.values(), []))


def test_schematic_amplifier_keeps_the_names():
    probes = slew.finger_probes(AMPLIFIER, A2, AMPLIFIER)
    assert probes["xpout"] == ["@n.xchan.xamp.xa2.xpout.nsg13_hv_pmos[ids]"]
    assert probes["xnref"] == ["@n.xchan.xamp.xa2.xnref.nsg13_hv_nmos[ids]"]


def test_device_on_no_known_net_fails():
    stray = "X901 vdd xa2_vbp xa2_nowhere vdd sg13_hv_pmos w=10u l=0.5u"
    with pytest.raises(ValueError, match="matches no device"):
        slew.finger_probes(extracted(extra=[stray]), A2, AMPLIFIER)


def test_device_on_a_resistor_chain_node_fails():
    # a MOS between two of the chain's unnamed nets, gated by the midpoint
    stray = "X902 net_0 xa2_mid net_1 vss sg13_hv_nmos w=2u l=1u"
    with pytest.raises(ValueError, match="matches no device"):
        slew.finger_probes(extracted(extra=[stray]), A2, AMPLIFIER)


def test_extracted_resistor_from_a_supply_fails():
    stray = "X903 vdd xa2_servo vss rppd l=25u w=0.5u"
    with pytest.raises(ValueError, match="X903"):
        slew.finger_probes(extracted(extra=[stray]), A2, AMPLIFIER)


def test_unknown_device_on_a2_nets_fails():
    stray = "X904 xa2_mid vss rhigh l=10u w=0.5u"
    with pytest.raises(ValueError, match="X904"):
        slew.finger_probes(extracted(extra=[stray]), A2, AMPLIFIER)


def test_missing_finger_fails():
    with pytest.raises(ValueError, match="xprep"):
        slew.finger_probes(extracted(drop="xprep"), A2, AMPLIFIER)


def test_new_entry_device_without_a_part_fails():
    text = A2.replace(".ends a2", "xleak vdd vss vss vss sg13_hv_nmos w=1u l=0.6u ng=1\n.ends a2")
    _, rename, devices, _ = slew.a2_devices(text, AMPLIFIER)
    with pytest.raises(ValueError, match="xleak"):
        slew.entry_devices(devices, rename)


def test_resistor_on_a_supply_fails():
    text = A2.replace(".ends a2", "xload vdd sz vss rppd w=1u l=10u\n.ends a2")
    _, rename, devices, _ = slew.a2_devices(text, AMPLIFIER)
    with pytest.raises(ValueError, match="cannot be read"):
        slew.entry_devices(devices, rename)


def test_length_units():
    assert slew.micrometres("0.5u") == pytest.approx(0.5)
    assert slew.micrometres("600n") == pytest.approx(0.6)
    assert slew.micrometres("5e-07") == pytest.approx(0.5)
    with pytest.raises(ValueError):
        slew.micrometres("0.5 um")


# currents

PROBES = {"xpout": ["@pout0", "@pout1"], "xrn": ["@rn"], "xprep": ["@prep"], "xnref": ["@nref"],
          "xpref": ["@pref"], "xtail": ["@tail"], "xboost": ["@boost"], "xch": ["@ch"], "xcl": ["@cl"],
          "xga": ["@ga"], "xgs": ["@gs"], "xfs": ["@fs"], "xpb": ["@pb"]}


def column_steps(values):
    """A vector holding values[k] through column k, and values[0] through the reset."""
    times = np.linspace(0, bench.stop_time([LINE]), 52001)
    vector = np.full(times.shape, float(values[0]))
    for column, value in enumerate(values):
        vector[times >= LINE.load_time(column)] = value
    return times, vector


def table(standing_vddo, standing_vsso, source_peak=0.0, sink_peak=0.0, source_column=3, sink_column=2,
          replica=12e-6):
    """VDDO and VSSO currents as the bench writes them (VDDO negative), with a 10 ns pulse of the
    given height above the standing current early in one column each, and A2's branches at rest."""
    times, vddo = column_steps(standing_vddo)
    _, vsso = column_steps(standing_vsso)
    for column, peak, vector, sign in ((source_column, source_peak, vddo, 1), (sink_column, sink_peak, vsso, 1)):
        start = LINE.load_time(column) + 20e-9
        pulse = (times >= start) & (times <= start + 10e-9)
        vector[pulse] += sign * peak
    data = {"time": times, "i(vddo_source)": -vddo, "i(vsso_source)": vsso}
    data["@pout0"] = vddo / 2
    data["@pout1"] = -vddo / 2
    data |= {"@rn": np.zeros(times.shape), "@prep": np.full(times.shape, replica)}
    for name, value in (("@nref", 5e-6), ("@pref", 1e-6), ("@tail", 1.5e-6), ("@boost", -0.2e-6),
                        ("@ch", 0.0), ("@cl", 0.0), ("@ga", 2e-6), ("@gs", 1.5e-6), ("@fs", 1.5e-6),
                        ("@pb", 1.5e-6)):
        data[name] = np.full(times.shape, value)
    return data


STANDING = [50e-6, 65e-6, 40e-6, 65e-6, 50e-6]


def test_sourced_peak_above_the_current_before_its_step():
    data = table(STANDING, STANDING, source_peak=2.0e-3, sink_peak=2.5e-3)
    sourced, sunk = slew.peaks(data, LINE)
    # the sourced pulse sits in column 3 (code 100), so 40 uA of code 920 comes off
    assert sourced == pytest.approx(2.0e-3 + 65e-6 - 40e-6, rel=1e-4)
    # the sunk pulse sits in column 2 (code 920), so 65 uA of code 100 comes off
    assert sunk == pytest.approx(2.5e-3 + 40e-6 - 65e-6, rel=1e-4)


@pytest.mark.parametrize("source, sink", [(2.0e-3, 2.5e-3), (2.5e-3, 2.0e-3)])
def test_peak_is_the_smaller_in_both_orders(source, sink):
    flat = [50e-6] * 5
    data = table(flat, flat, source_peak=source, sink_peak=sink)
    figures = slew.figures(data, LINE, PROBES)
    assert figures["peak_ma"] == pytest.approx(min(source, sink) * 1e3, rel=1e-4)
    assert figures["sourced_ma"] == pytest.approx(source * 1e3, rel=1e-4)
    assert figures["sunk_ma"] == pytest.approx(sink * 1e3, rel=1e-4)


def test_quiescent_sums_the_parts_at_the_worst_column():
    data = table(STANDING, STANDING, source_peak=2.2e-3, sink_peak=2.6e-3)
    total, code, parts = slew.quiescent(data, LINE, PROBES)
    assert code == 100
    assert parts["output"] == pytest.approx(65e-6)
    assert parts["replica"] == pytest.approx(12e-6 + 5e-6 + 1e-6)
    assert parts["servo"] == pytest.approx(1.5e-6 + 0.2e-6)
    assert parts["clamp"] == pytest.approx(2e-6 + 1.5e-6 + 1.5e-6)
    assert parts["bias"] == pytest.approx(1.5e-6)
    assert total == pytest.approx(65e-6 + 18e-6 + 1.7e-6 + 5e-6 + 1.5e-6)
    figures = slew.figures(data, LINE, PROBES)
    peak = 2.2e-3 + 65e-6 - 40e-6
    assert figures["peak_ratio"] == pytest.approx(peak / total, rel=1e-4)


@pytest.mark.parametrize("standing, code", [([50e-6, 65e-6, 40e-6, 60e-6, 50e-6], 100),
                                            ([50e-6, 40e-6, 65e-6, 40e-6, 50e-6], 920)])
def test_worst_column_in_both_orders(standing, code):
    _, worst, parts = slew.quiescent(table(standing, standing), LINE, PROBES)
    assert worst == code
    assert parts["output"] == pytest.approx(65e-6)


def test_output_part_must_agree_with_vddo():
    data = table(STANDING, STANDING)
    data["@pout1"] = data["@pout1"] * 0.8
    with pytest.raises(ValueError, match="VDDO"):
        slew.quiescent(data, LINE, PROBES)


def test_missing_vector_fails():
    data = table(STANDING, STANDING)
    del data["@pref"]
    with pytest.raises(ValueError, match="@pref"):
        slew.quiescent(data, LINE, PROBES)


def test_garbled_vector_fails():
    data = table(STANDING, STANDING)
    data["@tail"] = np.full(data["time"].shape, np.nan)
    with pytest.raises(ValueError, match="finite"):
        slew.quiescent(data, LINE, PROBES)


def test_short_run_fails():
    data = table(STANDING, STANDING, source_peak=2e-3, sink_peak=2e-3)
    cut = data["time"] < LINE.load_time(3)
    with pytest.raises(ValueError):
        slew.figures({name: vector[cut] for name, vector in data.items()}, LINE, PROBES)


def test_no_current_fails():
    zero = [0.0] * 5
    with pytest.raises(ValueError, match="no current"):
        slew.figures(table(zero, zero), LINE, {"xpout": ["@pout0"]})
