import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import channel_bench as bench  # noqa: E402
import linearity as bench_linearity  # noqa: E402

VRT, VRB, VCOM = 2.75, 0.25, 1.5
CU = 140e-15


def ideal_taps():
    return VRB + np.arange(channel.TAPS) * (VRT - VRB) / 64


def string_with_unit(unit, ratio):
    """Taps of a string whose unit between tap unit and unit + 1 is ratio times the others."""
    resistors = np.ones(64)
    resistors[unit] = ratio
    return VRB + (VRT - VRB) * np.concatenate(([0.0], np.cumsum(resistors))) / resistors.sum()


def nominal_caps(msb_units=8.0, feedback_units=16.0):
    return [CU, 2 * CU, 4 * CU, msb_units * CU], CU, feedback_units * CU


# transfer


def test_code_fields_follow_the_sequencer():
    # grp 5, row 3, fine 9
    code = 5 * 128 + 3 * 16 + 9
    assert [int(field) for field in channel.code_fields(code)] == [3, 5, 9]
    assert channel.low_tap(code) == 43
    assert channel.low_tap(1023) == 63
    assert channel.low_tap(512) == 32
    assert np.array_equal(channel.low_tap(np.arange(1024)), np.arange(1024) >> 4)


def test_ideal_channel_gives_ideal_output():
    outputs = channel.transfer(ideal_taps(), *nominal_caps(), VCOM)
    expected = [bench.ideal_output(code, VRT, VRB, VCOM) for code in range(1024)]
    assert outputs == pytest.approx(expected, abs=1e-12)
    assert outputs[0] == pytest.approx(2.75)
    assert outputs[1023] == pytest.approx(1.5 - 511 * 2.5 / 1024)


def test_ideal_channel_is_linear():
    inl, dnl = channel.linearity(channel.transfer(ideal_taps(), *nominal_caps(), VCOM))
    assert np.max(np.abs(inl)) < 1e-9
    assert np.isnan(dnl[0])
    assert np.max(np.abs(dnl[1:])) < 1e-9


def test_feedback_gain_error_is_no_inl():
    # Cfb 3 % low scales the span but leaves the endpoint line straight
    outputs = channel.transfer(ideal_taps(), *nominal_caps(feedback_units=16 * 0.97), VCOM)
    assert outputs[0] - outputs[1023] == pytest.approx(1023 * 2.5 / 1024 / 0.97)
    inl, dnl = channel.linearity(outputs)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl[1:])) < 1e-9


def test_output_falls_with_the_string_offset():
    # the whole string 10 mV up moves nothing, because the reset references the plates to tap 32
    outputs = channel.transfer(ideal_taps() + 0.01, *nominal_caps(), VCOM)
    expected = [bench.ideal_output(code, VRT, VRB, VCOM) for code in range(1024)]
    assert outputs == pytest.approx(expected, abs=1e-12)


# resistor mismatch


def test_one_resistor_high_by_one_percent():
    # Unit 20 at 1.01 R: the string is 64.01 R and each step is V/64.01, 1.01 V/64.01 across unit
    # 20. Codes 0 to 1023 span 63 steps and 15/16 of the last, so the endpoint LSB is
    # V (64.01 x 16 - 1) / (64.01 x 16 x 1023) = V x 1023.16 / (1024.16 x 1023).
    # The 16 fine steps of segment 20 (codes 321 to 336) are 1.01 V / 1024.16 each:
    #   DNL = 1.01 x 1023 / 1023.16 - 1 = +0.009842
    # and every other step is V / 1024.16:
    #   DNL = 1023 / 1023.16 - 1 = -0.000156
    # Code 336 sits on tap 21, 21.01 steps up, so INL = 336.16 x 1023 / 1023.16 - 336 = +0.1074.
    inl, dnl = channel.linearity(channel.transfer(string_with_unit(20, 1.01), *nominal_caps(), VCOM))
    inside = np.arange(321, 337)
    assert dnl[inside] == pytest.approx(np.full(16, 0.009842), abs=2e-6)
    outside = np.setdiff1d(np.arange(1, 1024), inside)
    assert dnl[outside] == pytest.approx(np.full(outside.size, -0.000156), abs=1e-6)
    assert inl[336] == pytest.approx(0.1074, abs=1e-4)
    assert channel.worst(inl) == pytest.approx(inl[336])


def test_one_resistor_low_turns_the_sign():
    inl, dnl = channel.linearity(channel.transfer(string_with_unit(20, 0.99), *nominal_caps(), VCOM))
    assert dnl[330] == pytest.approx(0.99 * 1023 / (63.99 * 16 - 1) - 1, abs=1e-9)
    assert dnl[330] < -0.0098
    assert inl[336] < -0.107


# capacitor mismatch


def test_msb_unit_high_at_the_major_carry():
    # One of the 8 units of bit 3 is 2 % high, so bit 3 is 8.02 Cu and Cdac 16.02 Cu. The step from
    # fine 7 to fine 8 swaps 7 Cu for 8.02 Cu (1.02 steps of Vseg/16), every other step is one. A
    # segment spans 16.02, and codes 0 to 1023 span 63 x 16.02 + 15.02 = 1024.28, so
    #   DNL(16k + 8) = 1.02 x 1023 / 1024.28 - 1 = +0.018725
    #   DNL(other)   = 1023 / 1024.28 - 1 = -0.001250
    inl, dnl = channel.linearity(channel.transfer(ideal_taps(), *nominal_caps(msb_units=8.02), VCOM))
    carries = np.arange(8, 1024, 16)
    assert dnl[carries] == pytest.approx(np.full(carries.size, 0.018725), abs=1e-6)
    others = np.setdiff1d(np.arange(1, 1024), carries)
    assert dnl[others] == pytest.approx(np.full(others.size, -0.001250), abs=1e-6)
    assert channel.worst(dnl[1:]) == pytest.approx(0.018725, abs=1e-6)


def test_msb_of_seven_units_loses_the_step():
    # the planted capacitor fault: 7 Cu against bits 2 to 0 of 7 Cu, so the 7 to 8 step is zero,
    # DNL -1, and the span is 63 x 15 + 14 = 959 steps for 1023 codes
    inl, dnl = channel.linearity(channel.transfer(ideal_taps(), *nominal_caps(msb_units=7.0), VCOM))
    carries = np.arange(8, 1024, 16)
    assert dnl[carries] == pytest.approx(np.full(carries.size, -1.0), abs=1e-9)
    assert dnl[9] == pytest.approx(1023 / 959 - 1, abs=1e-9)
    assert abs(channel.worst(dnl[1:])) > 0.5


# worst of a set


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.7, 0.5], -0.7),
    ([0.5, -0.7, 0.2], -0.7),
    ([-0.2, 0.7], 0.7),
    ([0.7, -0.2], 0.7),
])
def test_worst_takes_magnitude_in_both_orders(values, expected):
    assert channel.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, np.nan]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(ValueError):
        channel.worst(values)


# garbled inputs


@pytest.mark.parametrize("taps", [
    ideal_taps()[:64],
    np.append(ideal_taps(), 2.8),
    np.where(np.arange(65) == 10, np.nan, ideal_taps()),
    ideal_taps()[::-1],
    np.where(np.arange(65) == 40, ideal_taps()[39], ideal_taps()),
])
def test_transfer_refuses_bad_taps(taps):
    with pytest.raises(ValueError):
        channel.transfer(taps, *nominal_caps(), VCOM)


@pytest.mark.parametrize("caps", [
    ([CU, 2 * CU, -4 * CU, 8 * CU], CU, 16 * CU),
    ([CU, 2 * CU, 4 * CU, 8 * CU], 0.0, 16 * CU),
    ([CU, 2 * CU, 4 * CU, 8 * CU], CU, np.nan),
    ([CU, 2 * CU, 4 * CU], CU, 16 * CU),
])
def test_transfer_refuses_bad_capacitors(caps):
    with pytest.raises(ValueError):
        channel.transfer(ideal_taps(), *caps, VCOM)


def test_linearity_refuses_bad_outputs():
    outputs = channel.transfer(ideal_taps(), *nominal_caps(), VCOM)
    with pytest.raises(ValueError):
        channel.linearity(outputs[:1000])
    with pytest.raises(ValueError):
        channel.linearity(np.where(np.arange(1024) == 5, np.nan, outputs))
    with pytest.raises(ValueError):
        channel.linearity(np.full(1024, 1.5))


# hold droop


def test_hold_droop_signs():
    c_fb = c_dac = 2.24e-12
    # charge into X pulls the output down by Q/Cfb
    assert channel.hold_droop(1e-15, 0.0, c_fb, 1e-12, c_dac, 50e-6) == pytest.approx(-50e-21 / c_fb)
    # a rising R moves the output up by the noise gain of two
    assert channel.hold_droop(0.0, 1e-15, c_fb, 1e-12, c_dac, 50e-6) == pytest.approx(2 * 50e-21 / 1e-12)
    with pytest.raises(ValueError):
        channel.hold_droop(0.0, 0.0, 0.0, 1e-12, c_dac, 50e-6)


# bench output


def printed(taps=None, caps=None):
    taps = ideal_taps() if taps is None else taps
    caps = caps or {"bit0": CU, "bit1": 2 * CU, "bit2": 4 * CU, "bit3": 8 * CU, "term": CU, "feedback": 16 * CU}
    lines = [f"tap_{index} = {value:.10e}" for index, value in enumerate(taps)]
    lines += [f"cap_{name} = {value:.10e}" for name, value in caps.items()]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_value():
    taps, caps = bench_linearity.parse(printed())
    assert taps == pytest.approx(ideal_taps())
    assert caps["bit3"] == pytest.approx(8 * CU)
    assert caps["feedback"] == pytest.approx(16 * CU)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("tap_37 = ", "tap_x = "),
    lambda text: text.replace("cap_term = ", "cap_terminal = "),
    lambda text: text + "tap_3 = 1.0\n",
    lambda text: text.replace("cap_bit2 = 5.6000000000e-13", "cap_bit2 = 5.6e-1.3"),
])
def test_parse_refuses_garbled_output(garble):
    with pytest.raises(SystemExit):
        bench_linearity.parse(garble(printed()))


def write_sample(path, taps, msb_units=8.0):
    outputs = channel.transfer(taps, *nominal_caps(msb_units=msb_units), VCOM)
    bench_linearity.write_table(path, outputs, *channel.linearity(outputs))
    return path


def test_table_round_trip(tmp_path):
    path = write_sample(tmp_path / "linearity.csv", string_with_unit(20, 1.01))
    codes, inl, dnl = bench_linearity.read_table(path)
    assert np.array_equal(codes, np.arange(1024))
    assert inl[336] == pytest.approx(0.1074, abs=1e-4)
    assert dnl[330] == pytest.approx(0.009842, abs=2e-6)


def test_table_refuses_missing_value(tmp_path):
    path = write_sample(tmp_path / "linearity.csv", ideal_taps())
    rows = path.read_text().splitlines()
    rows[100] = "99,1.7,,0.0"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        bench_linearity.read_table(path)
    path.write_text("\n".join(rows[:500]) + "\n")
    with pytest.raises(ValueError):
        bench_linearity.read_table(path)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_sample_in_any_order(tmp_path, order):
    # the 7-unit sample has DNL -1, twice its limit, and beats INL 0.11 of the string sample
    samples = [
        write_sample(tmp_path / "ideal.csv", ideal_taps()),
        write_sample(tmp_path / "string.csv", string_with_unit(20, 1.01)),
        write_sample(tmp_path / "seven.csv", ideal_taps(), msb_units=7.0),
    ]
    paths = [samples[index] for index in order]
    path, score = bench_linearity.worst_sample(paths)
    assert path.name == "seven.csv"
    assert score == pytest.approx(2.0, abs=1e-9)


def test_worst_sample_by_inl(tmp_path):
    samples = [
        write_sample(tmp_path / "ideal.csv", ideal_taps()),
        write_sample(tmp_path / "string.csv", string_with_unit(20, 1.01)),
    ]
    for paths in (samples, samples[::-1]):
        path, score = bench_linearity.worst_sample(paths)
        assert path.name == "string.csv"
        assert score == pytest.approx(0.1074, abs=1e-4)
