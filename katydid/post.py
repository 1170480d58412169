"""Figures of the converter benches, read from the waveforms that each deck writes.

Run from the project's root as a bench's post script, e.g.
python3 -m katydid.post load_step --t-end 180u --step 100u
It reads BENCH.dat in $SIGNOFF_DIR and prints "name = value unit" lines.
"""

import argparse
import os
import sys

import numpy as np

from katydid import waveform
from katydid.waveform import MeasurementError

VOUT = 1.2
BAND = 0.03 * VOUT
OUT = "v(fb)"
SWITCH = ["v(pvin)", "v(lx)", "v(xdut.gp)"]
UV_GATE = "v(xdut.xuv.out2)"

# a steady window may move by 1 mV at most, its means taken over 2 us, which is
# a whole number of periods at 1 and 2 MHz
DRIFT_LIMIT = 1e-3
SPAN = 2e-6

# a load step's recovery is decided once the output ends within 1 mV of its level
# before the step
RECOVERY_BAND = 1e-3

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def seconds(text):
    """Parse a SPICE-style time such as 120u or 1.5m."""
    text = text.strip().lower()
    scale = SUFFIX.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a time: {text}") from error


def switch_stress(data):
    """Largest drain-source and gate-drain voltage across the PMOS switch."""
    source, drain, gate = (data[name] for name in SWITCH)
    return {
        "switch_vds_max_v": (float(np.max(np.abs(source - drain))), "V"),
        "switch_vgd_max_v": (float(np.max(np.abs(gate - drain))), "V"),
    }


def steady_before(data, start, stop):
    """Drift of the output across a window that must be steady, in mV."""
    change = waveform.steady(data["time"], data[OUT], start, stop, SPAN, DRIFT_LIMIT)
    return {"drift_mv": (1e3 * change, "mV")}


# BENCHES

def regulation(data, args):
    start = args.t_end - args.window
    drift = steady_before(data, start, args.t_end)
    time, vout = waveform.window(data["time"], data[OUT], start, args.t_end)
    error = waveform.worst_deviation([vout.min(), vout.max()], VOUT)
    threshold = 0.5 * float(np.mean(data["v(pvin)"]))
    pulse = waveform.shortest_low_pulse(data["time"], data["v(xdut.gp)"], threshold, start, args.t_end)
    return {
        "error_pct": (100 * abs(error) / VOUT, "%"),
        "vout_mean_v": (waveform.mean(time, vout), "V"),
        "ripple_mv": (1e3 * (vout.max() - vout.min()), "mV"),
        "shortest_pulse_ns": (1e9 * pulse, "ns"),
        **drift,
    }


def steady(data, args):
    return steady_before(data, args.t_end - args.window, args.t_end)


def load_step(data, args):
    if args.recovery_peak is None:
        raise MeasurementError("the load step needs --recovery-peak, the model's time of the recovery peak")
    drift = steady_before(data, args.step - args.window, args.step)
    _, undershoot, _ = waveform.step_response(data["time"], data[OUT], args.step, -1, args.window)
    time, supply, gate = data["time"], data["v(pvin)"], data[UV_GATE]
    after = time >= args.step
    pushing = after & (gate < 0.5 * supply)
    push_time = float(np.sum(np.diff(time)[pushing[:-1]]))
    figures = {
        "uv_push_us": (1e6 * push_time, "us"),
        "undershoot_mv": (1e3 * undershoot, "mV"),
        **drift,
    }
    try:
        overshoot, peak_time, entry = waveform.recovery(
            time, data[OUT], args.step, -1, args.window, args.recovery_peak, RECOVERY_BAND, SPAN)
    except MeasurementError as error:
        print(f"load_step: {error}", file=sys.stderr)
        return figures
    figures["recovery_mv"] = (1e3 * overshoot, "mV")
    figures["recovery_ratio"] = (overshoot / undershoot, "")
    figures["band_entry_us"] = (1e6 * entry, "us")
    if peak_time is not None:
        figures["recovery_peak_us"] = (1e6 * peak_time, "us")
    return figures


def line_step(data, args):
    drift = steady_before(data, args.step - args.window, args.step)
    time, vout = data["time"], data[OUT]
    t_before, v_before = waveform.window(time, vout, args.step - args.window, args.step)
    level = waveform.mean(t_before, v_before)
    _, v_after = waveform.window(time, vout, args.step, args.t_end)
    deviation = waveform.worst_deviation(v_after, level)
    return {
        "deviation_mv": (1e3 * abs(deviation), "mV"),
        "deviation_signed_mv": (1e3 * deviation, "mV"),
        **drift,
    }


def peak(data, args):
    return {"vout_peak_v": (float(np.max(data[OUT])), "V")}


def startup(data, args):
    settle = waveform.settle_time(data["time"], data[OUT], VOUT, BAND, args.step)
    return {"settle_us": (1e6 * settle, "us"), **peak(data, args)}


# uv_comp's push-up device conducts while its gate is low
EXTRA = {"load_step": [UV_GATE]}

BENCHES = {
    "regulation": regulation,
    "iq": steady,
    "efficiency": steady,
    "load_step": load_step,
    "line_step": line_step,
    "no_load": peak,
    "vin_ramp": peak,
    "clock_late": peak,
    "reenable": peak,
    "startup": startup,
}


def measure(bench, path, args):
    names = [OUT] + SWITCH + EXTRA.get(bench, [])
    data = waveform.load(path, names, args.t_end)
    figures = BENCHES[bench](data, args)
    figures.update(switch_stress(data))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--t-end", type=seconds, required=True, help="simulated stop time")
    parser.add_argument("--step", type=seconds, default=0.0, help="time of the disturbance")
    parser.add_argument("--window", type=seconds, default=10e-6, help="averaging window")
    parser.add_argument("--recovery-peak", type=seconds, default=None,
                        help="time after the step by which the model's recovery peak has passed")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")

    try:
        figures = measure(args.bench, os.path.join(args.dir, f"{args.bench}.dat"), args)
    except MeasurementError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, (value, unit) in figures.items():
        print(f"{name} = {value:.6g} {unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
