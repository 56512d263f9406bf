import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("first, second", [(0.4, -1.7), (-1.7, 0.4)])
def test_samples_kept_per_corner_in_either_order(tmp_path, first, second):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"dc_error,tt sample 1,{first},mV,x\ndc_error,tt sample 2,{second},mV,x\n"
                    "dc_error,ff_hot sample 1,0.9,mV,x\n")
    values = datasheet_table.read_values(path)
    assert values["dc_error"]["all"] == {"tt": [first, second], "ff_hot": [0.9]}
    assert values["dc_error"]["unit"] == "mV"
    low, _, high = datasheet_table.spread(values["dc_error"])
    assert low == (-1.7, "tt") and high == (0.9, "ff_hot")


def test_other_corners_left_out(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "settle_time,slow_hot,140,ns,x\nsettle_time,tt,127,ns,x\n")
    assert datasheet_table.read_values(path)["settle_time"]["all"] == {"tt": [127.0]}


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,unit\nsettle_time,tt,ns\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(path)
    path.write_text(HEADER + "settle_time,tt,fast,ns,x\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(path)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power at slow: 44.8 uW\npower_uw = 68.3\n")
    assert datasheet_table.required(datasheet_table.printed_figures(log), "power_uw", log) == 68.3
    with pytest.raises(SystemExit):
        datasheet_table.required(datasheet_table.printed_figures(log), "noise_uv_rms", log)
    with pytest.raises(SystemExit):
        datasheet_table.printed_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("order", [1, -1])
def test_spread_over_corners_and_samples(tmp_path, order):
    records = [("tt sample 1", 0.4), ("tt sample 2", 0.6), ("tt sample 3", 1.0),
               ("ss_cold sample 1", 0.2), ("ff_hot sample 1", 1.9)][::order]
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"dc_error,{where},{value},mV,x\n" for where, value in records))
    low, typical, high = datasheet_table.spread(datasheet_table.read_values(path)["dc_error"])
    assert low == (0.2, "ss_cold")
    assert typical == pytest.approx(0.6)
    assert high == (1.9, "ff_hot")


def test_row_at_tt_alone_has_no_extremes(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "supply_current,tt,0.677,mA,x\n")
    values = datasheet_table.read_values(path)
    assert datasheet_table.spread(values["supply_current"]) == (None, 0.677, None)
    text = datasheet_table.table(values, "r1")
    assert "from the sign-off run r1" in text
    block = text.split("supply current over a line")[1].split("* -")[0]
    assert "0.677" in block and "(tt)" not in block


def test_logic_power_at_each_corner_and_its_own_supply(tmp_path):
    folder = tmp_path / "spec"
    (folder / "flow" / "tt").mkdir(parents=True)
    (folder / "flow" / "tt" / "command.log").write_text("power_slow_uw = 54.0\npower_fast_uw = 66.0\n")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "supply_current,tt,0.7,mA,x\n")
    text = datasheet_table.power(folder, datasheet_table.read_values(path), "r1")
    # 54 uW at 1.08 V is 0.050 mA, 66 uW at 1.32 V is 0.050 mA
    assert "slow corner (1.08 V, 125 C)" in text and "54.0 uW (0.050 mA at 1.08 V)" in text
    assert "fast corner (1.32 V, -40 C)" in text and "66.0 uW (0.050 mA at 1.32 V)" in text
    (folder / "flow" / "tt" / "command.log").write_text("power_slow_uw = 54.0\n")
    with pytest.raises(SystemExit):
        datasheet_table.power(folder, datasheet_table.read_values(path), "r1")


def test_noise_gives_the_three_sigma_of_ktc(tmp_path):
    folder = tmp_path / "spec"
    for corner, ktc in (("ss_cold", 120.0), ("tt", 130.0), ("ff_hot", 140.0)):
        (folder / "model" / corner).mkdir(parents=True)
        (folder / "model" / corner / "command.log").write_text(f"ktc_noise_uv_rms = {ktc}\nnoise_uv_rms = 150\n")
    text = datasheet_table.noise(folder, "r1")
    assert "- 0.39" in text and "- 0.42" in text and "- 130.0" in text


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_rows_give_mean_three_sigma_and_worst(tmp_path, order):
    samples = [1.0, 2.0, 3.0, 6.0][::order]
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"dc_error,ss_cold sample {index},{value},mV,x\n"
                                     for index, value in enumerate(samples, 1)) + "dc_error,tt,0.5,mV,x\n")
    text = datasheet_table.mismatch(datasheet_table.read_values(path), "r1")
    # mean 3, sample sigma sqrt(14/3) = 2.160, 3 sigma 6.481, worst 6; tt has one value and no line
    block = text.split("* - video-to-COM error")[1]
    assert "- ss_cold" in block and "- 4\n" in block and "- 3\n" in block and "- 6.481" in block and "- 6\n" in block
    assert "- tt" not in text
