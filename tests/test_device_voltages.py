import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import device_voltages as stress  # noqa: E402

NETLIST = """* two levels
.subckt inner a b en vdd vss
xn a en b vss sg13_hv_nmos w=1u l=0.6u $ switch
xp a enb b vdd sg13_hv_pmos w=2u
+ l=0.5u
.ends inner
.subckt outer in out clk vdd vss
xgate in mid clk vdd vss inner
xload mid out cap_cmim w=10u l=10u
xpull out clk vss vss sg13_hv_nmos w=4u l=0.6u
.ends outer
"""


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


@pytest.fixture
def devices(tmp_path):
    (tmp_path / "cells.sp").write_text(NETLIST)
    subcircuits = stress.read_subcircuits([tmp_path / "cells.sp"])
    return stress.flatten(["xtop vin vout clk vdd 0 outer"], subcircuits)


def test_flatten_maps_ports_and_inner_nodes(devices):
    found = {path: (block, model, nodes) for block, path, model, nodes in devices}
    assert set(found) == {"xtop.xgate.xn", "xtop.xgate.xp", "xtop.xpull"}
    assert found["xtop.xgate.xn"] == ("inner", "sg13_hv_nmos", ["vin", "clk", "xtop.mid", "0"])
    # a node that is no port stays local to its instance
    assert found["xtop.xgate.xp"][2] == ["vin", "xtop.xgate.enb", "xtop.mid", "vdd"]
    assert found["xtop.xpull"] == ("outer", "sg13_hv_nmos", ["vout", "clk", "0", "0"])


def test_largest_picks_the_worst_device_in_either_order(devices):
    time = np.array([0.0, 1.0, 2.0])
    table = {"vin": np.array([0.0, 3.6, 0.0]), "clk": np.array([0.0, 0.0, 3.6]), "xtop.mid": np.zeros(3),
             "vout": np.array([0.0, 1.0, 2.0]), "xtop.xgate.enb": np.array([3.6, 3.6, 0.0]), "vdd": np.full(3, 3.6),
             "time": time}
    worst = stress.largest(devices, table)
    # xn: vgs = clk - vin reaches -3.6 at t=1 and +3.6 at t=2
    assert worst[("inner", "gs")] == (pytest.approx(3.6), "xtop.xgate.xn")
    assert worst[("inner", "ds")] == (pytest.approx(3.6), "xtop.xgate.xn")
    assert worst[("outer", "gd")][0] == pytest.approx(1.6)
    table["xtop.xgate.enb"] = np.array([3.6, 3.6, 9.0])
    worst = stress.largest(list(reversed(devices)), table)
    assert worst[("inner", "gs")] == (pytest.approx(9.0), "xtop.xgate.xp")


def test_extracted_names_fall_back_to_flat_paths():
    table = {"xchan.xamp.xa1_fold1": np.ones(2)}
    assert stress.node_voltage(table, "xchan.xamp.xa1.fold1")[0] == 1.0
    with pytest.raises(KeyError):
        stress.node_voltage(table, "xchan.xamp.xa1.fold2")


def test_read_raw_known_values(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "b"], [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]])
    table = stress.read_raw(tmp_path / "run.raw")
    assert list(table["a"]) == [1.0, 3.0]
    assert list(table["b"]) == [2.0, 4.0]


def test_read_raw_short_data_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 3.0]])
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:-8])
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "run.raw")


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "bad.sp").write_text(".subckt open a b\nxn a b a 0 sg13_hv_nmos w=1u\n")
    with pytest.raises(ValueError):
        stress.read_subcircuits([tmp_path / "bad.sp"])
    (tmp_path / "short.sp").write_text(".subckt few a b\nxn a b sg13_hv_nmos w=1u\n.ends few\n")
    subcircuits = stress.read_subcircuits([tmp_path / "short.sp"])
    with pytest.raises(ValueError):
        stress.flatten(["xtop p q few"], subcircuits)


def quiet_table(times, **nodes):
    table = {"time": np.asarray(times, dtype=float)}
    for name in ("vin", "clk", "xtop.mid", "vout", "xtop.xgate.enb", "vdd"):
        table[name] = np.zeros(len(times))
    table.update({name.replace("__", "."): np.asarray(values, dtype=float) for name, values in nodes.items()})
    return table


def test_overvoltage_known_answer(devices):
    # vout rises to 3.85 V at t=2 with xpull's source and bulk at ground: 0.25 V beyond 3.6 V
    table = quiet_table([0.0, 1e-9, 2e-9, 3e-9], vout=[0.0, 1.0, 3.85, 0.0], clk=[0.1] * 4, vdd=[3.6] * 4)
    excess, path, pair, time = stress.overvoltage(devices, table, 3.6)
    assert (path, pair, time) == ("xtop.xpull", "ds", 2e-9)
    assert excess == pytest.approx(0.25)
    # half the supply fails the factor of two
    assert stress.overvoltage(devices, table, 1.8)[0] == pytest.approx(2.05)


def test_overvoltage_counts_magnitude_and_bulk(devices):
    # the PMOS drain below ground, against its bulk on vdd: drain to bulk is 3.6 + 0.3
    table = quiet_table([0.0, 1e-9, 2e-9], vin=[0.0, -0.3, 0.0], vdd=[3.6] * 3)
    excess, path, pair, time = stress.overvoltage(devices, table, 3.6)
    assert (path, pair, time) == ("xtop.xgate.xp", "db", 1e-9)
    assert excess == pytest.approx(0.3)


def test_overvoltage_picks_the_worst_in_either_order(devices):
    table = quiet_table([0.0, 1e-9, 2e-9], vout=[0.0, 3.7, 0.0], xtop__xgate__enb=[0.0, 0.0, -3.8])
    for order in (devices, list(reversed(devices))):
        excess, path, pair, time = stress.overvoltage(order, table, 3.6)
        assert (path, time) == ("xtop.xgate.xp", 2e-9)
        assert excess == pytest.approx(0.2)
    table["xtop.xgate.enb"] = np.array([0.0, 0.0, -3.65])
    for order in (devices, list(reversed(devices))):
        excess, path, _pair, time = stress.overvoltage(order, table, 3.6)
        assert (path, time) == ("xtop.xpull", 1e-9)
        assert excess == pytest.approx(0.1)


def test_overvoltage_within_the_supply_is_negative(devices):
    table = quiet_table([0.0, 1e-9], vout=[0.0, 2.9])
    assert stress.overvoltage(devices, table, 3.0)[0] == pytest.approx(-0.1)


def test_overvoltage_missing_or_bad_node_fails(devices):
    table = quiet_table([0.0, 1e-9])
    del table["xtop.mid"]
    with pytest.raises(KeyError):
        stress.overvoltage(devices, table, 3.6)
    table = quiet_table([0.0, 1e-9], vout=[0.0, np.nan])
    with pytest.raises(ValueError):
        stress.overvoltage(devices, table, 3.6)
    with pytest.raises(ValueError):
        stress.overvoltage([], quiet_table([0.0, 1e-9]), 3.6)


def test_save_cards_name_every_node_both_ways(devices):
    cards = stress.save_cards(devices).splitlines()
    assert all(card.startswith(".save v(") for card in cards)
    assert ".save v(xtop.xgate.enb) v(xtop.xgate_enb)" in cards
    assert ".save v(xtop.mid)" in cards
    assert not any("v(0)" in card for card in cards)
    named = {word[2:-1] for card in cards for word in card.split()[1:]}
    assert {node for *_, nodes in devices for node in nodes} - {"0"} <= named


def test_committed_save_list_matches_the_circuits():
    expected = stress.save_cards(stress.channel_devices())
    committed = stress.SAVE_LIST.read_text().splitlines()
    assert [line for line in committed if not line.startswith("*")] == expected.splitlines(), "run make codes"


def channel_raw(path, times, nodes, overrides):
    names = ["time"] + [f"v({node})" for node in nodes]
    rows = []
    for index, time in enumerate(times):
        rows.append([time] + [overrides.get(node, [0.0] * len(times))[index] for node in nodes])
    write_raw(path, names, rows)


@pytest.fixture
def channel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    nodes = sorted({node for *_, terminals in stress.channel_devices() for node in terminals} - {"0"})
    return tmp_path, nodes


def test_device_stress_known_answer_in_either_order(channel):
    import post
    folder, nodes = channel
    times = [0.0, 1e-6, 2e-6]
    # one shifter node 0.3 V beyond VDD at 1 us, another 0.2 V beyond at 2 us
    first, second = "xchan.xls_row3.a", "xchan.xls_sx.b"
    for high, low, when in ((first, second, 1e-6), (second, first, 2e-6)):
        overrides = {"vdd": [3.6] * 3, high: [0.0, 3.9, 0.0] if when == 1e-6 else [0.0, 0.0, 3.9],
                     low: [0.0, 0.0, 3.8] if when == 1e-6 else [0.0, 3.8, 0.0]}
        channel_raw(folder / "settle_nodes.raw", times, nodes, overrides)
        figures = post.device_stress("settle", np.array(times))
        assert figures["overvoltage_v"] == pytest.approx(0.3)
        assert figures["vmax_level_shifter_ds_v"] == pytest.approx(3.9)


def test_device_stress_prints_where(channel, capsys):
    import post
    folder, nodes = channel
    channel_raw(folder / "settle_nodes.raw", [0.0, 1e-6, 2e-6], nodes,
                {"vdd": [3.6] * 3, "xchan.xls_rf.b": [0.0, 0.0, -0.2]})
    post.device_stress("settle", np.array([0.0, 1e-6, 2e-6]))
    printed = capsys.readouterr().out
    assert "+200.0 mV from VDD 3.6 V" in printed and "xchan.xls_rf." in printed and "at 2.0000 us" in printed


def test_device_stress_fails_without_its_inputs(channel, monkeypatch):
    import post
    folder, nodes = channel
    times = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(SystemExit):
        post.device_stress("settle", times)
    channel_raw(folder / "settle_nodes.raw", times, nodes[1:], {})
    with pytest.raises(SystemExit):
        post.device_stress("settle", times)
    channel_raw(folder / "settle_nodes.raw", times, nodes, {})
    with pytest.raises(SystemExit):
        post.device_stress("settle", np.array([0.0, 1e-6, 3e-6]))
    data = (folder / "settle_nodes.raw").read_bytes()
    (folder / "settle_nodes.raw").write_bytes(data[:-100])
    with pytest.raises(SystemExit):
        post.device_stress("settle", times)
    channel_raw(folder / "settle_nodes.raw", times, nodes, {})
    post.device_stress("settle", times)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        post.device_stress("settle", times)
