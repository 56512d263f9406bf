import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import servo_loop  # noqa: E402

FREQUENCY = np.logspace(1, 9, 321)

FLAT = """* amplifier, extracted by Magic
.subckt amplifier x out vcom vdd vss
X0 xa2_mid xa2_vbp vdd vdd sg13_hv_pmos w=10u l=0.5u
X7 xa2_servo xa2_mid {source} xa2_stail sg13_hv_pmos w=8u l=1u
X8 xa2_servo xa2_mid vcom vcom sg13_hv_pmos w=2u l=2u
X9 xa2_sa vcom xa2_sta xa2_stail sg13_hv_pmos w=8u l=1u
Cw1 xa2_mid vss 1e-15
.ends amplifier
"""

HIERARCHY = """.subckt a2 y out vcom vdd vss
xsb servo mid stb stail sg13_hv_pmos w=8u l=1u ng=1
xboost servo mid vcom vcom sg13_hv_pmos w=2u l=2u ng=1
.ends a2
.subckt amplifier x out vcom vdd vss
xa1 x r y vdd vss a1
xa2 y out vcom vdd vss a2
.ends amplifier
"""


def flat(source_first=False):
    text = FLAT.replace("{source}", "xa2_stb")
    if source_first:
        text = text.replace("X7 xa2_servo xa2_mid xa2_stb", "X7 xa2_stb xa2_mid xa2_servo")
    return text


# finding the servo's midpoint input

@pytest.mark.parametrize("source_first", [False, True])
def test_extracted_input_found_in_either_order(source_first):
    text, nodes = servo_loop.open_loop(flat(source_first))
    moved = [line for line in text.splitlines() if line.startswith("X7 ")]
    assert moved[0].split()[2] == "xa2_servo_gate"
    # the start-up device keeps its gate on the midpoint
    assert [line for line in text.splitlines() if line.startswith("X8 ")][0].split()[2] == "xa2_mid"
    assert nodes["mid"] == "xamp.xa2_mid"
    assert nodes["gate"] == "xamp.xa2_servo_gate"
    assert nodes["inner"]("gp") == "xamp.xa2_gp"


def test_schematic_input_found_inside_a2():
    text, nodes = servo_loop.open_loop(HIERARCHY)
    assert "xsb servo servo_gate stb stail" in text
    assert "xboost servo mid vcom vcom" in text
    assert nodes["mid"] == "xamp.xa2.mid"
    assert nodes["inner"]("vbp") == "xamp.xa2.vbp"


def test_missing_input_fails():
    with pytest.raises(servo_loop.NetlistError, match="0 devices"):
        servo_loop.open_loop(FLAT.replace("{source}", "xa2_stail"))


def test_two_inputs_fail():
    text = flat().replace("Cw1 ", "X10 xa2_stb xa2_mid xa2_servo xa2_stail sg13_hv_pmos w=8u l=1u\nCw1 ")
    with pytest.raises(servo_loop.NetlistError, match="2 devices"):
        servo_loop.open_loop(text)


def test_netlist_without_amplifier_fails():
    with pytest.raises(servo_loop.NetlistError):
        servo_loop.open_loop(".subckt a2 y vdd\n.ends a2\n")


# the deck around the broken loop

def test_closed_refresh_runs_the_reset_state(tmp_path):
    _, nodes = servo_loop.open_loop(flat())
    closed = servo_loop.loop_deck("header.spice", "net.spice", nodes, 1)
    opened = servo_loop.loop_deck("header.spice", "net.spice", nodes, 0)
    assert "vsy sy 0 {vdd}" in closed and "vrf rf 0 {vdd}" in closed and "vrfb rfb 0 0" in closed
    assert "egate_n" not in closed and "rs1 out vcom" in closed
    assert "vsy sy 0 0" in opened and "vrf rf 0 0" in opened and "egate_n" in opened
    assert "rdc_gate_p xamp.xa2_gp" in opened
    for deck in (closed, opened):
        assert "vinject xamp.xa2_servo_gate xamp.xa2_mid" in deck
        assert "vinject xa xf" not in deck


# Middlebrook's combination

def divider_runs(forward, source, load):
    """The two runs' readings for a forward gain A behind a source impedance into a load."""
    ratio = source / load
    voltage_ratio = forward + ratio
    load_current = ratio / (ratio + forward + 1)
    return voltage_ratio, load_current


def test_loading_by_the_gate_is_taken_out():
    forward = np.array([1000.0, 3.0 - 4.0j, 0.2j])
    source = np.array([1e3, 5e3 + 2e3j, 8e3])
    load = np.array([1e9, 4e4 - 1e4j, 2e4])
    voltage_ratio, load_current = divider_runs(forward, source, load)
    expected = forward * load / (load + source)
    assert np.allclose(servo_loop.loop_gain(voltage_ratio, load_current), expected, rtol=1e-12)
    # the voltage run alone reads high where the gate loads the midpoint
    assert abs(voltage_ratio[2]) > 2 * abs(expected[2])


def test_no_load_current_gives_the_voltage_ratio():
    voltage_ratio = np.array([50.0 - 10.0j, 0.5 + 0.1j])
    assert np.allclose(servo_loop.loop_gain(voltage_ratio, np.zeros(2)), voltage_ratio)


# margins of the two refresh states

def integrator_and_pole(crossing, pole):
    s = 2j * np.pi * FREQUENCY
    wc, wp = 2 * np.pi * crossing, 2 * np.pi * pole
    return wc * math.sqrt(1 + (wc / wp) ** 2) / (s * (1 + s / wp))


def expected_margin(crossing, pole):
    return 90 - math.degrees(math.atan(crossing / pole))


@pytest.mark.parametrize("worse", ["open", "closed"])
def test_smaller_margin_of_either_state(worse):
    better = "closed" if worse == "open" else "open"
    loops = {worse: (FREQUENCY, integrator_and_pole(8e6, 6e6)), better: (FREQUENCY, integrator_and_pole(3e6, 12e6))}
    figures = servo_loop.margins(loops)
    assert figures[f"{worse}_pm_deg"] == pytest.approx(expected_margin(8e6, 6e6), abs=0.5)
    assert figures[f"{better}_pm_deg"] == pytest.approx(expected_margin(3e6, 12e6), abs=0.5)
    assert figures[f"{worse}_fc_mhz"] == pytest.approx(8, rel=0.01)
    assert figures[f"{better}_fc_mhz"] == pytest.approx(3, rel=0.01)
    assert figures["pm_deg"] == figures[f"{worse}_pm_deg"]


def test_second_crossing_fails():
    gain = integrator_and_pole(5e6, 50e6)
    gain[FREQUENCY > 2e8] *= 1e4
    with pytest.raises(ValueError, match="again"):
        servo_loop.margins({"open": (FREQUENCY, gain), "closed": (FREQUENCY, integrator_and_pole(5e6, 50e6))})


def test_missing_state_fails():
    with pytest.raises(ValueError):
        servo_loop.margins({"open": (FREQUENCY, integrator_and_pole(5e6, 50e6))})


# the simulator's tables

def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_tables_read_and_combined(tmp_path):
    gain = integrator_and_pole(4e6, 40e6)
    write(tmp_path / "servo_loop_open_voltage.dat", " frequency tv_re tv_im",
          zip(FREQUENCY, gain.real, gain.imag))
    write(tmp_path / "servo_loop_open_current.dat", " frequency load_re load_im",
          zip(FREQUENCY, np.zeros(FREQUENCY.size), np.zeros(FREQUENCY.size)))
    frequency, loop = servo_loop.read_loop(tmp_path, "open")
    assert np.allclose(loop, gain, rtol=1e-5)
    assert frequency[0] == pytest.approx(10)


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "table.dat"
    write(path, "frequency re im", [(1, 2, 3), (2, 3, 4)])
    with pytest.raises(ValueError, match="columns"):
        servo_loop.read_table(path, ("tv_re", "tv_im"))
    path.write_text("frequency tv_re tv_im\n1 2 3\n2 3\n")
    with pytest.raises(ValueError):
        servo_loop.read_table(path, ("tv_re", "tv_im"))
    path.write_text("frequency tv_re tv_im\n1 2 3\n2 nan 4\n")
    with pytest.raises(ValueError):
        servo_loop.read_table(path, ("tv_re", "tv_im"))
    path.write_text("frequency tv_re tv_im\n2 2 3\n1 3 4\n")
    with pytest.raises(ValueError):
        servo_loop.read_table(path, ("tv_re", "tv_im"))
    path.write_text("")
    with pytest.raises(ValueError):
        servo_loop.read_table(path, ("tv_re", "tv_im"))


def test_runs_on_different_frequencies_fail(tmp_path):
    write(tmp_path / "servo_loop_closed_voltage.dat", "frequency tv_re tv_im", [(1, 2, 3), (2, 3, 4)])
    write(tmp_path / "servo_loop_closed_current.dat", "frequency load_re load_im", [(1, 0, 0), (3, 0, 0)])
    with pytest.raises(ValueError, match="different frequencies"):
        servo_loop.read_loop(tmp_path, "closed")


def test_without_signoff_it_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        servo_loop.main()
    assert stop.value.code != 0
