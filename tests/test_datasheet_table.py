import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("first, second", [(0.4, -1.7), (-1.7, 0.4)])
def test_worst_sample_in_either_order(tmp_path, first, second):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"dc_error,tt sample 1,{first},mV,x\ndc_error,tt sample 2,{second},mV,x\n"
                    "dc_error,ff_hot sample 1,0.9,mV,x\n")
    values = datasheet_table.read_values(path)
    assert values["dc_error"]["corners"] == {"tt": -1.7, "ff_hot": 0.9}
    assert values["dc_error"]["unit"] == "mV"


def test_other_corners_left_out(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "settle_time,slow_hot,140,ns,x\nsettle_time,tt,127,ns,x\n")
    assert datasheet_table.read_values(path)["settle_time"]["corners"] == {"tt": 127.0}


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
