import numpy as np
import pytest

from katydid import post
from tests.test_waveform import NAMES, dip, write


def run(capsys, argv):
    code = post.main(argv)
    lines = capsys.readouterr().out.splitlines()
    return code, dict((line.split(" = ")[0], float(line.split(" = ")[1].split()[0])) for line in lines)


def converter_run(tmp_path, bench, vout, time, extra=None):
    lx = np.where(np.sin(2 * np.pi * 1e6 * time) > 0, 3.25, -0.45)
    columns = {"v(fb)": vout, "v(pvin)": np.full_like(time, 3.3), "v(lx)": lx,
               "v(xdut.gp)": np.where(lx > 0, 0.0, 3.3), **(extra or {})}
    write(tmp_path / f"{bench}.dat", time, columns)


def uv_gate(time, start, stop):
    return {"v(xdut.xuv.out2)": np.where((time >= start) & (time < stop), 0.2, 3.3)}


STEP_ARGS = ["load_step", "--t-end", "200u", "--step", "100u", "--recovery-peak", "40u"]


def load_step_run(tmp_path, capsys, gate=None):
    time = np.linspace(0, 200e-6, 40001)
    extra = uv_gate(time, *gate) if gate else None
    converter_run(tmp_path, "load_step", dip(time, 100e-6, 0.030, 5e-6, 0.006), time, extra)
    return run(capsys, STEP_ARGS + ["--dir", str(tmp_path)])


def test_load_step_figures(tmp_path, capsys):
    code, figures = load_step_run(tmp_path, capsys, (100.5e-6, 103.5e-6))
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(30, rel=0.01)
    assert figures["recovery_ratio"] == pytest.approx(0.2, rel=0.01)
    assert figures["switch_vds_max_v"] == pytest.approx(3.75, rel=0.01)
    assert figures["switch_vgd_max_v"] == pytest.approx(3.75, rel=0.01)
    assert figures["uv_push_us"] == pytest.approx(3.0, rel=0.01)


def test_uv_push_before_the_step_is_not_counted(tmp_path, capsys):
    code, figures = load_step_run(tmp_path, capsys, (90e-6, 101e-6))
    assert code == 0
    assert figures["uv_push_us"] == pytest.approx(1.0, rel=0.01)


def test_unrecovered_load_step_prints_no_recovery(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 40001)
    vout = np.minimum(dip(time, 100e-6, 0.030, 5e-6, 0.0), 1.2 - 0.015 * (time > 105e-6))
    converter_run(tmp_path, "load_step", vout, time, uv_gate(time, 100.5e-6, 103.5e-6))
    code, figures = run(capsys, STEP_ARGS + ["--dir", str(tmp_path)])
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(30, rel=0.01)
    assert "recovery_ratio" not in figures


def test_load_step_tail_ending_low_has_no_overshoot(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 40001)
    vout = dip(time, 100e-6, 0.030, 5e-6, 0.0) - 0.0005 * (time > 115e-6)
    converter_run(tmp_path, "load_step", vout, time, uv_gate(time, 100.5e-6, 103.5e-6))
    code, figures = run(capsys, STEP_ARGS + ["--dir", str(tmp_path)])
    assert code == 0
    assert figures["recovery_ratio"] == 0
    assert "recovery_peak_us" not in figures
    # the 2 us mean lags the return at 15 us by about 1 us
    assert 15 < figures["band_entry_us"] < 17


def test_load_step_ending_before_the_model_peak_prints_no_recovery(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 40001)
    converter_run(tmp_path, "load_step", dip(time, 100e-6, 0.030, 5e-6, 0.006), time,
                  uv_gate(time, 100.5e-6, 103.5e-6))
    args = STEP_ARGS[:-1] + ["150u", "--dir", str(tmp_path)]
    code, figures = run(capsys, args)
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(30, rel=0.01)
    assert "recovery_ratio" not in figures


def test_truncated_load_step_fails(tmp_path, capsys):
    time = np.linspace(0, 150e-6, 30001)
    converter_run(tmp_path, "load_step", dip(time, 100e-6, 0.030, 5e-6, 0.006), time,
                  uv_gate(time, 100.5e-6, 103.5e-6))
    code, figures = run(capsys, STEP_ARGS + ["--dir", str(tmp_path)])
    assert code == 1 and not figures


def test_load_step_without_the_model_peak_fails(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 40001)
    converter_run(tmp_path, "load_step", dip(time, 100e-6, 0.030, 5e-6, 0.006), time,
                  uv_gate(time, 100.5e-6, 103.5e-6))
    code, figures = run(capsys, STEP_ARGS[:-2] + ["--dir", str(tmp_path)])
    assert code == 1 and not figures


def test_load_step_without_uv_gate_fails(tmp_path, capsys):
    code, figures = load_step_run(tmp_path, capsys)
    assert code == 1 and not figures


def test_regulation_error_includes_ripple(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 20001)
    vout = 1.21 + 0.004 * np.sin(2 * np.pi * 1e6 * time)
    converter_run(tmp_path, "regulation", vout, time)
    code, figures = run(capsys, ["regulation", "--dir", str(tmp_path), "--t-end", "100u"])
    assert code == 0
    assert figures["error_pct"] == pytest.approx(100 * 0.014 / 1.2, rel=0.01)
    assert figures["ripple_mv"] == pytest.approx(8, rel=0.01)
    assert figures["shortest_pulse_ns"] == pytest.approx(500, rel=0.01)
    assert abs(figures["drift_mv"]) < 0.05


def settling_output(time, drift_v):
    """1.2 V with 1 MHz ripple, moving by drift_v across the last 10 us of 40 us."""
    return 1.2 + 0.0015 * np.sin(2 * np.pi * 1e6 * time) + drift_v * (time - 30e-6) / 10e-6


def test_regulation_in_a_steady_window(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 40001)
    converter_run(tmp_path, "regulation", settling_output(time, 0.5e-3), time)
    code, figures = run(capsys, ["regulation", "--dir", str(tmp_path), "--t-end", "40u", "--window", "10u"])
    assert code == 0
    assert figures["drift_mv"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("drift_v", [1.5e-3, -1.5e-3])
def test_regulation_in_a_drifting_window_fails(tmp_path, capsys, drift_v):
    time = np.linspace(0, 40e-6, 40001)
    converter_run(tmp_path, "regulation", settling_output(time, drift_v), time)
    code, figures = run(capsys, ["regulation", "--dir", str(tmp_path), "--t-end", "40u", "--window", "10u"])
    assert code == 1 and not figures


def test_load_step_after_a_drifting_window_fails(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 40001)
    vout = dip(time, 100e-6, 0.030, 5e-6, 0.006) + np.where(time < 100e-6, 2e-3 * (time - 90e-6) / 10e-6, 0.0)
    converter_run(tmp_path, "load_step", vout, time, uv_gate(time, 100.5e-6, 103.5e-6))
    code, figures = run(capsys, STEP_ARGS + ["--dir", str(tmp_path)])
    assert code == 1 and not figures


def test_missing_run_fails(tmp_path, capsys):
    assert post.main(["no_load", "--dir", str(tmp_path), "--t-end", "100u"]) == 1


def test_truncated_run_fails(tmp_path, capsys):
    time = np.linspace(0, 50e-6, 1001)
    converter_run(tmp_path, "no_load", 1.2 + 0 * time, time)
    assert post.main(["no_load", "--dir", str(tmp_path), "--t-end", "100u"]) == 1
