import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import refresh_mc  # noqa: E402


A2 = (ROOT / "circuits/a2.sp").read_text()


def test_path_read_from_the_a2_netlist():
    path = refresh_mc.refresh_path(A2)
    names = [device[0] for device in path]
    assert names[:len(refresh_mc.PATH_DEVICES)] == list(refresh_mc.PATH_DEVICES)
    nets = {name: nets for name, nets, _, _ in path}
    # during the refresh the output gates sit on the replica biases, the sources on the rails
    assert nets["xnout"] == ["out", "vbn", "0", "0"]
    assert nets["xpout"] == ["out", "vbp", "vdd", "vdd"]
    # the pair's sources reach the tail through their resistors, and only those resistors come along
    resistors = names[len(refresh_mc.PATH_DEVICES):]
    assert len(resistors) == 32 and all(name.startswith(("xrsa", "xrsb")) for name in resistors)
    ends = {net for name in resistors for net in nets[name][:2]}
    assert {nets["xsa"][2], nets["xsb"][2], nets["xtail"][0]} <= ends


def test_path_without_source_resistors_fails():
    text = "\n".join(line for line in A2.splitlines() if not line.startswith(("xrsa", "xrsb")))
    with pytest.raises(ValueError, match="source resistors"):
        refresh_mc.refresh_path(text)


def test_split_view_draws_each_finger_alone():
    device = ("xnout", ["out", "vbn", "0", "0"], "sg13_hv_nmos", {"w": "200u", "l": "0.6u", "ng": "20"})
    split = refresh_mc.instances(*device, "split")
    assert len(split) == 20
    assert all(" w=10u l=0.6u ng=1" in line for line in split)
    lumped = refresh_mc.instances(*device, "lumped")
    assert lumped == ["xnout out vbn 0 0 sg13_hv_nmos w=200u l=0.6u ng=20"]


def test_resistor_is_the_same_in_both_views():
    device = ("xrsa0", ["stail", "a1", "vss"], "rppd", {"w": "0.5u", "l": "25u"})
    assert refresh_mc.instances(*device, "split") == ["xrsa0 stail a1 vss rppd w=0.5u l=25u"]
    assert refresh_mc.instances(*device, "lumped") == refresh_mc.instances(*device, "split")


def test_single_finger_is_the_same_in_both_views():
    device = ("xsa", ["sa", "vcom", "stail", "stail"], "sg13_hv_pmos", {"w": "8u", "l": "1u", "ng": "1"})
    assert refresh_mc.instances(*device, "split") == refresh_mc.instances(*device, "lumped")


def test_missing_device_fails():
    text = ".subckt a2 out vdd vss\nxnout out gn vss vss sg13_hv_nmos w=200u l=0.6u ng=20\n.ends a2\n"
    with pytest.raises(ValueError, match="lacks"):
        refresh_mc.refresh_path(text)


def test_length_not_in_micrometres_fails():
    with pytest.raises(ValueError):
        refresh_mc.micro("600n")


def test_short_log_fails():
    log = "imbalance = 1e-6\nimbalance = -2e-6\n"
    assert refresh_mc.read_imbalance(log, 2) == pytest.approx([1e-6, -2e-6])
    with pytest.raises(ValueError):
        refresh_mc.read_imbalance(log, 3)
    with pytest.raises(ValueError):
        refresh_mc.read_imbalance("imbalance = nan?\n", 1)


def test_statistics_known_answer():
    values = np.array([1e-6, -1e-6, 3e-6, -3e-6])
    figures = refresh_mc.statistics(values)
    sigma = np.sqrt((1 + 1 + 9 + 9) / 3)
    assert figures["sigma_ua"] == pytest.approx(sigma)
    assert figures["three_sigma_ua"] == pytest.approx(3 * sigma)
    assert figures["max_ua"] == pytest.approx(3.0)
    # an offset mean adds to 3 sigma whichever its sign
    shifted = refresh_mc.statistics(values - 2e-6)
    assert shifted["three_sigma_ua"] == pytest.approx(2 + 3 * sigma)
    assert shifted["max_ua"] == pytest.approx(5.0)


def test_deck_holds_fixed_seed_and_one_thread():
    path = refresh_mc.refresh_path(A2)
    corner = {"name": "ss_cold", "process": "ss", "res": "wcs", "vdd": 3.0, "temp": -20}
    text = refresh_mc.deck(path, corner, "split", 5, 11)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and ".temp -20" in text
    assert "setseed 11" in text and "set num_threads=1" in text
    fingers = int(next(params["ng"] for name, _, _, params in path if name == "xpout"))
    assert fingers == 60
    assert text.count("xpout_") == fingers
    assert text.count(" rppd ") == 32


def test_typical_corner_takes_typical_resistors():
    path = refresh_mc.refresh_path(A2)
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    assert "res_typ_mismatch" in refresh_mc.deck(path, corner, "lumped", 5, 11)
