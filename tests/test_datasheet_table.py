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
