import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402
import settling as model  # noqa: E402

R = 1.5


def linear_loop(crossover, peak=None, **changes):
    """A channel that reduces the model to the architecture's second-order loop.

    A1 and A2 are linear, the clamp and the boost are absent, the bus and second pole are far
    faster than the loop, and Cdac and Cfb are too small to feed the step forward into the load.
    peak, if given, limits A2's current each way.
    """
    gm1, gm2, c_fb = 1e-3, 10e-3, 10e-15
    beta = 0.5
    c_y = beta * gm1 * gm2 * model.LOAD_RESISTANCE / (2 * math.pi * crossover)
    span = np.linspace(-5.0, 5.0, 201)
    levels = np.linspace(R - 2.0, R + 2.0, 401)
    outputs = np.linspace(-5.0, 10.0, 16)
    half = gm2 / 2 * (levels - R)
    source, sink = 1e-3 - half, 1e-3 + half
    if peak is not None:
        source, sink = np.clip(source, 0.0, peak), np.clip(sink, 0.0, peak)
    values = dict(
        vrt=2.75, vrb=0.25, vcom=R, c_dac=c_fb, c_fb=c_fb, c_x=0.0, c_out=1e-15,
        rise=model.FrontEnd(0.0, 1e-12), fall=model.FrontEnd(0.0, 1e-12),
        a1=model.Curve("a1", span, gm1 * span), a1_saturation=1.0, boost_delay=10e-9, boost_ramp=10e-9,
        clamp=model.Curve("clamp", span + R, np.zeros_like(span)), c_y=c_y, c_miller=0.0,
        a2_source=model.Surface("source", levels, outputs, np.repeat(source[:, None], outputs.size, axis=1)),
        a2_sink=model.Surface("sink", levels, outputs, np.repeat(sink[:, None], outputs.size, axis=1)),
        shift_p=1.0, shift_n=1.0, miller_p=0.0, miller_n=0.0, tau_second=1e-12)
    values.update(changes)
    return model.Parameters(**values)


def second_order_step(time, crossover, zero):
    """Closed form of VC/Vtarget = wc wz / (s^2 + wc s + wc wz) for a unit step, zeta below one."""
    wc, wz = 2 * math.pi * crossover, 2 * math.pi * zero
    natural = math.sqrt(wc * wz)
    zeta = 0.5 * math.sqrt(wc / wz)
    damped = natural * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * natural * time)
    return 1 - decay * (np.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * time))


# settling measurement

def test_single_pole_settles_in_log_of_step_over_band():
    tau = 10e-9
    time = np.linspace(0, 200e-9, 20001)
    values = 2.0 * (1 - np.exp(-time / tau))
    assert model.settling_time(time, values, 2.0, 0.02) == pytest.approx(tau * math.log(2.0 / 0.02), rel=1e-4)


def test_settling_inside_from_the_start_is_immediate():
    time = np.linspace(0, 1e-6, 11)
    assert model.settling_time(time, np.full(11, 1.005), 1.0, 0.02) == 0.0


def test_settling_that_ends_outside_the_band_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        model.settling_time(time, 1 - np.exp(-time / 1e-6), 1.0, 0.02)


# the model's equations

def test_second_order_loop_matches_closed_form():
    crossover = 12e6
    p = linear_loop(crossover)
    step = model.Step(920, 100)
    response = model.simulate(p, step, 300e-9)
    start = model.ideal_output(920, 2.75, 0.25, R)
    size = model.ideal_output(100, 2.75, 0.25, R) - start
    expected = second_order_step(response.time, crossover, p.load_zero)
    assert 0.5 * math.sqrt(crossover / p.load_zero) == pytest.approx(0.686, abs=0.001)
    assert np.max(np.abs((response.vc - start) / size - expected)) < 0.01


def test_second_order_loop_settling_time():
    crossover = 12e6
    p = linear_loop(crossover)
    time = np.linspace(0, 300e-9, 300001)
    expected = model.settling_time(time, second_order_step(time, crossover, p.load_zero), 1.0, 0.02 / 2.002)
    settled, _ = model.step_settling(p, model.Step(920, 100))
    assert settled == pytest.approx(expected, rel=0.02)


def test_loop_gain_crossover_of_the_linear_loop():
    crossover = 20e6
    p = linear_loop(crossover)
    frequency = np.logspace(5, 9, 401)
    # |T| = wc / w * sqrt(1 + (wz / w)^2) falls through one above the asymptotic crossover
    wz = p.load_zero / crossover
    exact = crossover * math.sqrt((1 + math.sqrt(1 + 4 * wz ** 2)) / 2)
    level = model.ideal_output(100, 2.75, 0.25, R)
    assert model.crossover(frequency, model.loop_gain(p, level, frequency)) == pytest.approx(exact, rel=0.01)


def test_slewing_at_peak_current_into_50_pf():
    peak = 2e-3
    p = linear_loop(60e6, peak=peak)
    response = model.simulate(p, model.Step(920, 100), 300e-9)
    start = model.ideal_output(920, 2.75, 0.25, R)
    size = model.ideal_output(100, 2.75, 0.25, R) - start
    crossing = [float(np.interp(fraction, (response.vc - start) / size, response.time)) for fraction in (0.1, 0.4)]
    # 0.3 of the 2.002 V step at 2 mA into 50 pF
    assert crossing[1] - crossing[0] == pytest.approx(0.3 * size * 50e-12 / peak, rel=0.03)
    assert np.max(response.current) == pytest.approx(peak, rel=0.01)


def test_falling_step_mirrors_rising_step_in_a_symmetric_loop():
    p = linear_loop(12e6)
    rise, _ = model.step_settling(p, model.Step(920, 100))
    fall, _ = model.step_settling(p, model.Step(100, 920))
    assert rise == pytest.approx(fall, rel=0.01)


def test_bus_pole_delays_the_settling():
    fast, _ = model.step_settling(linear_loop(12e6), model.Step(920, 100))
    slow_bus = model.FrontEnd(0.0, 8e-9)
    slow, _ = model.step_settling(linear_loop(12e6, rise=slow_bus), model.Step(920, 100))
    delayed, _ = model.step_settling(linear_loop(12e6, rise=model.FrontEnd(5e-9, 1e-12)), model.Step(920, 100))
    assert slow > fast + 4e-9
    assert delayed - fast == pytest.approx(5e-9, rel=0.05)


def test_gates_follow_their_shares_of_y_and_out():
    p = linear_loop(12e6, shift_p=0.86, shift_n=0.82, miller_p=0.012, miller_n=0.026)
    level_p, level_n = model.gate_levels(p, R - 0.5, R + 1.0)
    assert level_p == pytest.approx(R - 0.43 + 0.012)
    assert level_n == pytest.approx(R - 0.41 + 0.026)


def test_held_gates_move_the_rest_point_with_out():
    # OUT 1 V above COM lifts both gates through Cgd, so Y settles lower than the bench's DC paths put it
    p = linear_loop(12e6, miller_p=0.02, miller_n=0.02)
    held, _ = model.rest_state(p, R + 1.0)
    bench, _ = model.rest_state(p, R + 1.0, gates_on_bench_paths=True)
    assert bench == pytest.approx(R, abs=1e-6)
    assert held == pytest.approx(R - 0.02, abs=1e-4)


def test_front_end_fit_recovers_delay_and_time_constant():
    time = np.linspace(0, 300e-9, 3001)
    start = 100e-9
    charge = np.where(time > start + 2e-9, 1 - np.exp(-(time - start - 2e-9) / 6e-9), 0.0)
    front, misfit = model.fit_front_end(time, charge, start)
    assert front.delay == pytest.approx(2e-9, abs=0.1e-9)
    assert front.tau == pytest.approx(6e-9, rel=0.02)
    assert misfit < 0.02


# worst of the two edges

def test_worse_picks_the_larger_in_both_orders():
    assert model.worse(130.0, 120.0) == (130.0, "rise")
    assert model.worse(120.0, 130.0) == (130.0, "fall")


def test_worst_error_picks_the_larger_edge_in_both_orders():
    # rising 10 % off, falling 2 % off, then the other way round
    assert model.worst_error_pct(110.0, 122.4, 100.0, 120.0) == pytest.approx(10.0)
    assert model.worst_error_pct(122.4, 110.0, 120.0, 100.0) == pytest.approx(10.0)
    assert model.worst_error_pct(90.0, 120.0, 100.0, 120.0) == pytest.approx(10.0)


def test_bench_takes_the_worst_step_of_each_edge_in_both_orders():
    assert model_bench.worst_by_edge([(False, 121.0), (True, 127.0), (False, 124.0)]) == (127.0, 124.0)
    assert model_bench.worst_by_edge([(False, 124.0), (True, 127.0), (False, 121.0)]) == (127.0, 124.0)


def test_bench_fails_on_a_step_that_never_settled():
    with pytest.raises(SystemExit):
        model_bench.worst_by_edge([(False, 121.0), (True, None)])
    with pytest.raises(SystemExit):
        model_bench.worst_by_edge([(False, 121.0), (False, 124.0)])


def test_error_against_a_zero_transistor_time_fails():
    with pytest.raises(ValueError):
        model.error_pct(100.0, 0.0)


# noise

def test_ktc_known_answer():
    # X: sqrt(kT 4.48 pF) / 2.24 pF = 60.8 uV; R: sqrt(kT / 1 pF) doubled = 128.7 uV, at 300 K
    total = model.ktc_output_noise(4.48e-12, 2.24e-12, 1e-12, 2.24e-12, 300.0)
    assert total == pytest.approx(math.hypot(60.81e-6, 128.73e-6), rel=0.002)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(3, 9, 121)
    density = np.full_like(frequency, 10e-9)
    assert model.integrated_noise(frequency, density, 1e4, 1.01e6) == pytest.approx(10e-6, rel=1e-3)


def test_noise_band_outside_the_run_fails():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(ValueError):
        model.integrated_noise(frequency, np.ones_like(frequency), 1e3, 1e6)


# missing or garbled parameters

@pytest.mark.parametrize("name, value", [("c_y", None), ("c_y", float("nan")), ("tau_second", -1e-9),
                                         ("shift_p", "0.85"), ("c_dac", 0.0), ("rise", (1e-9, 6e-9))])
def test_missing_or_garbled_parameter_raises(name, value):
    with pytest.raises(ValueError):
        linear_loop(12e6, **{name: value})


def test_curve_must_rise_and_be_finite():
    with pytest.raises(ValueError):
        model.Curve("a1", [0.0, 0.2, 0.1, 0.3], [0, 1, 2, 3])
    with pytest.raises(ValueError):
        model.Curve("a1", [0.0, 0.1, 0.2, 0.3], [0, 1, float("nan"), 3])


def test_surface_shape_must_match_its_grid():
    with pytest.raises(ValueError):
        model.Surface("source", np.arange(5.0), np.arange(4.0), np.zeros((4, 5)))


def test_front_end_needs_a_positive_time_constant():
    with pytest.raises(ValueError):
        model.FrontEnd(1e-9, 0.0)


def test_bench_needs_its_environment():
    with pytest.raises(SystemExit):
        model_bench.Corner({"SIGNOFF_DIR": "/tmp"})


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e3\n\t1e-8\n 1\t1e4\n")
    with pytest.raises(SystemExit):
        model_bench.read_raw(path)


def test_raw_file_reads_its_vectors(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e3\n\t1e-8\n 1\t1e4\n\t2e-8\n")
    vectors = model_bench.read_raw(path)
    assert vectors["frequency"].tolist() == [1e3, 1e4]
    assert vectors["onoise_spectrum"].tolist() == [1e-8, 2e-8]
