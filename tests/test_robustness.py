import pathlib

import pytest

from katydid import robustness

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/katydid_buck.toml"
STEPS = ["--base-step", "20n", "--changed-step", "15n", "--commit", "abc1234"]


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},schematic\n" for line in lines))
    return str(path)


def test_converter_rows_come_from_converter_decks():
    rows = robustness.converter_rows(CONFIG)
    assert {"regulation", "load_step_undershoot", "no_load", "startup_settle"} <= rows
    assert not {"ov_trip_corners", "ramp_fsel", "regulation_mismatch"} & rows


@pytest.mark.parametrize("pair", [("33.0", "33.9"), ("33.9", "33.0")])
def test_pair_within_one_millivolt_agrees(tmp_path, pair, capsys):
    base = values(tmp_path / "a.csv", [f"load_step_undershoot,tt fsel=0,{pair[0]},mV"])
    changed = values(tmp_path / "b.csv", [f"load_step_undershoot,tt fsel=0,{pair[1]},mV"])
    assert robustness.main([CONFIG, base, changed] + STEPS) == 0
    assert "| load_step_undershoot | tt fsel=0 | " in capsys.readouterr().out


@pytest.mark.parametrize("pair", [("100.0", "104.0"), ("104.0", "100.0")])
def test_pair_three_percent_apart_disagrees(tmp_path, pair, capsys):
    base = values(tmp_path / "a.csv", [f"startup_settle,tt,{pair[0]},us"])
    changed = values(tmp_path / "b.csv", [f"startup_settle,tt,{pair[1]},us"])
    assert robustness.main([CONFIG, base, changed] + STEPS) == 0
    out = capsys.readouterr().out
    assert "0 of 1 pairs agree" in out and out.rstrip().endswith("| no |")


def test_regulation_error_compared_in_millivolts():
    assert robustness.tolerance("regulation", 0.2, "%") == pytest.approx(0.0833, rel=0.01)


def test_block_rows_are_left_out(tmp_path, capsys):
    base = values(tmp_path / "a.csv", ["no_load,tt fsel=0,1.25,V", "ramp_fsel,tt,0.99,"])
    changed = values(tmp_path / "b.csv", ["no_load,tt fsel=0,1.2505,V", "ramp_fsel,tt,0.5,"])
    assert robustness.main([CONFIG, base, changed] + STEPS) == 0
    assert "ramp_fsel" not in capsys.readouterr().out


def test_row_in_one_run_only_fails(tmp_path):
    base = values(tmp_path / "a.csv", ["no_load,tt fsel=0,1.25,V", "no_load,tt fsel=1,1.25,V"])
    changed = values(tmp_path / "b.csv", ["no_load,tt fsel=0,1.25,V"])
    assert robustness.main([CONFIG, base, changed] + STEPS) == 1


def test_garbled_value_fails(tmp_path):
    base = values(tmp_path / "a.csv", ["no_load,tt fsel=0,high,V"])
    changed = values(tmp_path / "b.csv", ["no_load,tt fsel=0,1.25,V"])
    assert robustness.main([CONFIG, base, changed] + STEPS) == 1


def test_missing_run_fails(tmp_path):
    changed = values(tmp_path / "b.csv", ["no_load,tt fsel=0,1.25,V"])
    assert robustness.main([CONFIG, str(tmp_path / "none.csv"), changed] + STEPS) == 1


def test_two_configurations_side_by_side(tmp_path, capsys):
    base = values(tmp_path / "a.csv", ["no_load,tt fsel=0,1.25,V"])
    changed = values(tmp_path / "b.csv", ["no_load,tt fsel=0,1.2504,V"])
    start_base = values(tmp_path / "c.csv", ["vin_ramp_peak,tt,1.26,V"])
    start_changed = values(tmp_path / "d.csv", ["vin_ramp_peak,tt,1.20,V"])
    argv = [CONFIG, base, changed, "benches/startup_cases.toml", start_base, start_changed, *STEPS]
    assert robustness.main(argv) == 0
    out = capsys.readouterr().out
    assert "1 of 2 pairs agree" in out and "| vin_ramp_peak | tt |" in out


def test_configuration_without_its_values_fails(tmp_path):
    base = values(tmp_path / "a.csv", ["no_load,tt fsel=0,1.25,V"])
    assert robustness.main([CONFIG, base] + STEPS) == 1
