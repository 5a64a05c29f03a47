import importlib.util
import json
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss", "ss_hot", "ff", "ff_cold"]


def load_tool():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def tool():
    return load_tool()


# LOCATIONS

def test_where_with_sample_and_parameters(tool):
    assert tool.parse_where("ss lp=1 sample 2") == ("ss", (("lp", "1"),), 2)
    assert tool.parse_where("tt en0=0 lp=0") == ("tt", (("en0", "0"), ("lp", "0")), None)


@pytest.mark.parametrize("text", ["", "tt lp=0 sample", "tt lp=0 stray", "tt =1"])
def test_unreadable_where_is_refused(tool, text):
    with pytest.raises(ValueError):
        tool.parse_where(text)


def test_folder_names_take_the_longest_corner(tool):
    assert tool.parse_folder("ss_hot_lp_1_sample_3", CORNERS) == ("ss_hot", (("lp", "1"),), 3)
    assert tool.parse_folder("tt_lp_0_temp_85", CORNERS) == ("tt", (("lp", "0"), ("temp", "85")), None)
    with pytest.raises(ValueError):
        tool.parse_folder("fs_lp_0", CORNERS)


# VALUES.CSV

def test_values_are_read(tool):
    values = tool.read_values(CASES / "run" / "spec" / "values.csv")
    feedthrough = [value for value in values if value.row == "feedthrough"]
    assert [value.sample for value in feedthrough] == [1, 2]
    assert feedthrough[1].value == -58.7 and feedthrough[1].lp == 0
    assert {value.netlist for value in values} == {"extracted"}


def test_missing_values_file_fails(tool, tmp_path):
    with pytest.raises(tool.DatasheetError, match="no such file"):
        tool.read_values(tmp_path / "values.csv")


def test_bad_value_line_fails_with_its_line(tool, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrack_bw,tt lp=0,8.18,GHz,schematic\n"
                    "track_bw,ss lp=0,,GHz,schematic\n")
    with pytest.raises(tool.DatasheetError, match=":3:"):
        tool.read_values(path)


def test_wrong_header_fails(tool, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ntrack_bw,8.18\n")
    with pytest.raises(tool.DatasheetError, match="header"):
        tool.read_values(path)


# LOGS

def test_figures_and_unparsed_lines(tool, tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain = 0.46\nleak_p = 5e-08 at= 5e-10\ngain = 0.47\nnote = not measured\ntext line\n")
    figures, unparsed = tool.read_figures(log)
    assert figures == {"gain": 0.47}
    assert unparsed == ["note = not measured"]


# IM3 SWEEP

def test_sweep_rows_and_left_out_rows(tool):
    rows, skipped, comments = tool.read_sweep(CASES / "im3_sweep.csv")
    assert [row["kind"] for row in rows] == ["model"] * 3 + ["transistor"]
    assert rows[1]["im3_dbc"] == -66.0
    assert sorted(skipped) == ["a number that cannot be read", "status failed"]
    assert comments[0] == "kind: model or transistor"


def test_sweep_without_a_column_fails(tool, tmp_path):
    path = tmp_path / "im3_sweep.csv"
    path.write_text("# kind only\nkind,corner\nmodel,tt\n")
    with pytest.raises(tool.DatasheetError, match="lacks the columns"):
        tool.read_sweep(path)


# JUDGEMENT

def test_worst_is_nearest_either_limit(tool):
    row = {"min": -0.5, "max": 0.5}
    values = [tool.Value("flatness", "", "tt", (), None, number, "dB", "x") for number in (-0.3, 0.45, 0.1)]
    assert tool.worst(values, row).value == 0.45
    assert tool.meets(0.45, row) and not tool.meets(-0.6, row)
    assert math.isclose(tool.margin(-0.6, row), -0.1)


# ROUNDING

@pytest.mark.parametrize("value, unit, text", [
    (79.34, "dBc", "79.3"), (79.35, "dBc", "79.4"), (-58.66, "dB", "-58.7"), (-58.64, "dB", "-58.6"),
    (-0.04, "dB", "0.0"), (31.06, "dBm", "31.1"),
    (8.176, "GHz", "8.18"), (8.174, "GHz", "8.17"),
    (0.04963, "mV", "0.0496"), (0.04967, "mV", "0.0497"), (91.84, "uA", "91.8"), (91.86, "µA", "91.9"),
    (0.00494, "%FS", "0.0049"), (0.00496, "%FS", "0.0050"),
    (59.46, "mW", "59.5"), (59.44, "mW", "59.4"), (33.44, "ns", "33.4"), (37.86, "ns", "37.9"),
    (1.198, "V", "1.20"), (1.194, "V", "1.19"),
    (0.46781, "", "0.468"), (0.46749, "", "0.467"), (1234.5, "ohm", "1230"), (0.0058, "%", "0.00580"),
    (0, "%FS", "0"),
])
def test_figures_are_rounded_by_unit(tool, value, unit, text):
    assert tool.number(value, unit) == text


@pytest.mark.parametrize("value, text", [(1.486, "1.486"), (1.4779, "1.48"), (1.5049, "1.505"), (1.3704, "1.37")])
def test_vce_near_its_limit_keeps_three_decimals(tool, value, text):
    assert tool.number(value, "V", {"max": 1.5}) == text


def test_limits_are_not_rounded(tool):
    assert tool.limit_text({"max": 1.25, "unit": "dB"}) == "≤ 1.25 dB"
    assert tool.limit_text({"min": 0.35, "unit": "V", "project": True}) == "≥ 0.35 V (project)"
    assert tool.limit_text({"min": -0.5, "max": 0.5, "unit": "dB"}) == "-0.5 to 0.5 dB"


def test_printed_figures_take_their_unit_from_the_name(tool):
    assert [tool.unit_of(name) for name in ("pedestal_mv", "noise_out_uv", "floor_dbc", "wake_ns", "gain")] == \
        ["mV", "µV", "dBc", "ns", ""]


# WHOLE DATASHEET

def test_datasheet_of_a_small_run(tool, tmp_path):
    out = tmp_path / "datasheet.md"
    tool.main(["--run", str(CASES / "run"), "--sweep", str(CASES / "im3_sweep.csv"),
               "--out", str(out), "--plots", str(tmp_path / "plots")])
    text = out.read_text()

    assert "Generated by tools/datasheet.py from the run folder tests/cases/datasheet/run" in text
    assert "| wake |" in text and "Row wake is not in this run." in text
    assert "**fail** (1 of 1)" in text                         # flatness at -0.6 dB
    assert "| tt | fast | 250 | absent | absent | 123 | 52.1 | absent | absent |" in text
    assert "| tt | low power | absent | absent | absent |" in text
    assert "im3: follower: ngspice failed" in text
    assert "`tests/cases/datasheet/run/spec/function/tt_lp_0/post.log: gain_note = not measured`" in text
    assert "sfdr/tt_lp_0/sfdr.txt is not in this run" in text
    assert (tmp_path / "plots" / "track_response.png").is_file()
    assert (tmp_path / "plots" / "im3_frequency.png").is_file()
    assert "> status: ok, or why the row has no figure" in text
    assert "**Not signed off.** tests/cases/datasheet/run holds no report.json" in text
    assert "| function_tt |" in text and "| 0.0049 %FS (fast)<br>0.0021 %FS (low power) |" in text
    assert "| 1.48 V (fast, en0=0) |" in text                   # 0.022 V under 1.5 V
    assert "| xin.xrlp | rppd | input_stage | 17.5 % |" in text


def test_garbled_noise_breakdown_fails(tool, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "im3" / "tt_lp_0" / "noise_devices.txt").write_text("xdut.xin.xrlp rppd 17.5\n")
    with pytest.raises(SystemExit, match="cannot read"):
        tool.main(["--run", str(run), "--sweep", str(CASES / "im3_sweep.csv"),
                   "--out", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path / "plots")])


def test_missing_limits_file_fails(tool, tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        tool.main(["--run", str(CASES / "run"), "--limits", str(tmp_path / "none.toml"),
                   "--out", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path / "plots")])


def write_with_report(tool, tmp_path, report):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "report.json").write_text(json.dumps(report))
    out = tmp_path / "datasheet.md"
    tool.main(["--run", str(run), "--sweep", str(CASES / "im3_sweep.csv"),
               "--out", str(out), "--plots", str(tmp_path / "plots")])
    return out.read_text().split("\n## ")[0]


def test_verdict_other_than_pass_is_at_the_top(tool, tmp_path):
    top = write_with_report(tool, tmp_path, {"verdict": "FAIL", "checks": {
        "spec": {"status": "fail"}, "faults": {"status": "pass"}, "lint": {"status": "open"}}})
    assert "**Not signed off.**" in top and "is SIGNOFF FAIL, not SIGNOFF PASS." in top
    assert "Checks failed: spec. Checks open: lint." in top


def test_pass_verdict_is_stated_plainly(tool, tmp_path):
    top = write_with_report(tool, tmp_path, {"verdict": "PASS", "checks": {"spec": {"status": "pass"}}})
    assert "Not signed off" not in top and "is SIGNOFF PASS." in top


def test_missing_verdict_is_not_a_pass(tool, tmp_path):
    top = write_with_report(tool, tmp_path, {"checks": {}})
    assert "**Not signed off.**" in top and "records no verdict" in top
