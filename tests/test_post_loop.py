import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_loop  # noqa: E402

FREQUENCY = np.logspace(3, 9, 241)


def loop_with_load_zero(crossing, zero, pole):
    s = 2j * np.pi * FREQUENCY
    wc, wz, wp = (2 * np.pi * value for value in (crossing, zero, pole))
    gain = wc ** 2 * math.sqrt(1 + (wc / wp) ** 2) / math.sqrt(1 + (wc / wz) ** 2)
    return gain * (1 + s / wz) / (s ** 2 * (1 + s / wp))


def test_two_integrators_and_the_load_zero():
    crossing, margin = post_loop.phase_margin(FREQUENCY, loop_with_load_zero(20e6, 6.4e6, 200e6))
    expected = math.degrees(math.atan(20 / 6.4) - math.atan(20 / 200))
    assert crossing == pytest.approx(20e6, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_lower_crossover_has_less_margin():
    _, slow = post_loop.phase_margin(FREQUENCY, loop_with_load_zero(10e6, 6.4e6, 200e6))
    _, fast = post_loop.phase_margin(FREQUENCY, loop_with_load_zero(20e6, 6.4e6, 200e6))
    assert slow < fast


def test_phase_below_minus_180_at_low_frequency():
    # three integrators and a double zero: the wrapped phase starts at +90 degrees
    s = 2j * np.pi * FREQUENCY
    wz = 2 * np.pi * 2e6
    wc = 3 * wz
    gain = wc ** 3 / (1 + 9)
    loop = gain * (1 + s / wz) ** 2 / s ** 3
    _, margin = post_loop.phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(2 * math.degrees(math.atan(3)) - 90, abs=0.5)


def test_single_integrator():
    s = 2j * np.pi * FREQUENCY
    crossing, margin = post_loop.phase_margin(FREQUENCY, 2 * np.pi * 5e6 / s)
    assert crossing == pytest.approx(5e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.1)


def test_gain_below_one_everywhere_fails():
    with pytest.raises(ValueError):
        post_loop.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("frequency re im\n1e3 2.0\n")
    with pytest.raises(ValueError):
        post_loop.read_loop(path)
    path.write_text("frequency re im\n")
    with pytest.raises(ValueError):
        post_loop.read_loop(path)
