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
    assert found["xtop.xgate.xn"] == ("inner", "sg13_hv_nmos", ["vin", "clk", "xtop.mid"])
    # a node that is no port stays local to its instance
    assert found["xtop.xgate.xp"][2] == ["vin", "xtop.xgate.enb", "xtop.mid"]
    assert found["xtop.xpull"] == ("outer", "sg13_hv_nmos", ["vout", "clk", "0"])


def test_largest_picks_the_worst_device_in_either_order(devices):
    time = np.array([0.0, 1.0, 2.0])
    table = {"vin": np.array([0.0, 3.6, 0.0]), "clk": np.array([0.0, 0.0, 3.6]), "xtop.mid": np.zeros(3),
             "vout": np.array([0.0, 1.0, 2.0]), "xtop.xgate.enb": np.array([3.6, 3.6, 0.0]), "time": time}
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
