import dataclasses
import math
import pathlib

import numpy as np
import pytest

from katydid import loop, model

IDEAL = dict(switch=0.0, coil=0.0, temperature=None, esr=0.0)
TT = model.CORNERS[0]

# the candidate network, with the boost's port on the node between R2 and C1
CELL = (pathlib.Path(__file__).parent / "cases" / "type3_candidate.spice").read_text()
# the cells' network, with no wind port and its first zero near 8 kHz
FOUR_PORT = model.NETWORK.read_text()


# PLANT

def test_ccm_plant_dc_gain():
    # 3.3 V into 24 ohm behind the coil's 1.48 ohm
    stage = model.Stage(vin=3.3, clock=2e6, switch=0.0, coil=1.48, temperature=None, esr=0.0)
    gain = abs(model.ccm_plant(stage, 50e-3)(2j * math.pi * 1.0))
    assert gain == pytest.approx(3.3 * 24 / (24 + 1.48), rel=0.002)


def test_dcm_duty_of_the_design_notes():
    # D = M sqrt(K/(1 - M)), K = 2 L fs / R: 0.090 at 1 MHz, 5 mA and 3.3 V
    ideal = model.Stage(vin=3.3, clock=1e6, **IDEAL)
    m, k = 1.2 / 3.3, 2 * 4.7e-6 * 1e6 / (1.2 / 5e-3)
    assert ideal.dcm_duty(5e-3) == pytest.approx(m * math.sqrt(k / (1 - m)), rel=0.003)
    assert ideal.dcm_duty(5e-3) == pytest.approx(0.090, abs=0.0015)
    # with the board's drops at tt, the notes' plant table gives 0.098
    board = model.Stage(vin=3.3, clock=1e6, switch=TT.switch, temperature=TT.temperature)
    assert board.dcm_duty(5e-3) == pytest.approx(0.098, abs=0.0015)


def test_output_below_the_diode_drop_is_continuous():
    stage = model.Stage(vin=3.3, clock=1e6)
    _, conducting = stage.dcm_current(0.2, -1.0)
    assert conducting == math.inf


# INTEGRATION

def test_first_order_step_through_the_integrator():
    tau = 2e-6

    def rhs(t, y):
        return np.array([(1.0 - y[0]) / tau])

    grid = np.array([tau, 2 * tau, 5 * tau])
    values = model.integrate(rhs, np.array([0.0]), 0.0, 5 * tau, np.array([1e-9]), grid)
    assert values[0] == pytest.approx(1 - np.exp(-grid / tau), abs=1e-5)


def test_event_ends_a_stretch_before_the_crossing():
    def rhs(t, y):
        return np.array([1e6])

    def crossing(t, y):
        return y[0] - 0.35

    crossing.terminal = True
    grid = np.arange(1, 11) * 0.1e-6
    values = model.integrate(rhs, np.array([0.0]), 0.0, 1e-6, np.array([1e-9]), grid, events=crossing)
    assert values.shape == (1, 3)
    assert values[0, -1] == pytest.approx(0.3, rel=1e-6)


def test_failed_integration_is_an_error():
    def rhs(t, y):
        return np.array([np.nan])

    with pytest.raises(RuntimeError):
        model.integrate(rhs, np.array([0.0]), 0.0, 1e-6, np.array([1e-9]))


# CONVERTER

def test_steady_state_holds():
    converter = model.Converter(CELL, TT, boost=model.PLAN_BOOST)
    for clock, load in ((1e6, 5e-3), (2e6, 50e-3)):
        state, mode = converter.steady(load, clock)
        times, trace, _, _ = converter.run(state, mode, 5e-6, model.Load(load), clock)
        assert mode == ("CCM" if clock == 2e6 else "DCM")
        assert np.ptp(trace["fb"]) < 50e-6
        assert trace["fb"][-1] == pytest.approx(model.VREF, abs=0.1e-3)
        assert not trace["uv"].any() and not trace["boost"].any()


def test_amplifier_offset_moves_the_level():
    high = model.Converter(CELL, TT, model.Offsets(amplifier=2e-3)).steady(5e-3, 1e6)[0]
    low = model.Converter(CELL, TT, model.Offsets(amplifier=-2e-3)).steady(5e-3, 1e6)[0]
    converter = model.Converter(CELL, TT)
    assert high[converter.vcap] - low[converter.vcap] == pytest.approx(4e-3, rel=1e-3)


def test_landed_hold_at_the_uv_trip_matches_the_loop_calculation():
    text = FOUR_PORT
    figures = model.simulate(text, model.Case("step", TT, 1e6, uv_reference="vref"))
    expected = loop.recovery(TT, 1e6, text)["hold"]
    assert figures["hold"] == pytest.approx(expected, rel=0.15)
    # uv_comp holds FB near its trip, 17.9 mV below VREF
    assert figures["undershoot"] == pytest.approx(TT.uv_trip, abs=3e-3)


def test_two_sided_boost_draws_below_and_sources_above():
    boost = model.Boost(2e-6, span=20e-3, sides="both", sense="error")
    assert boost.drawn(1, 10e-3) == pytest.approx(1e-6)
    assert boost.drawn(1, 50e-3) == pytest.approx(2e-6)
    assert boost.drawn(1, -10e-3) == 0.0
    assert boost.drawn(-1, -10e-3) == pytest.approx(-1e-6)
    assert boost.drawn(-1, 10e-3) == 0.0


def test_boost_sources_from_wind_with_fb_above_inn():
    converter = model.Converter(CELL, TT, boost=model.Boost(1e-6, sides="both", sense="error"))
    state, _ = converter.steady(5e-3, 1e6)
    inn = converter.node(state, "inn")
    assert converter.boost_current(state, inn + 10e-3, -1) == pytest.approx(-0.5e-6)
    assert converter.boost_current(state, inn - 10e-3, 1) == pytest.approx(0.5e-6)
    assert converter.boost_current(state, inn - 10e-3, -1) == 0.0


def step_trace(boost, hysteresis=None):
    converter = model.Converter(model.FAST.read_text(), TT, boost=boost, hysteresis=hysteresis)
    state, mode = converter.steady(5e-3, 1e6)
    load = model.Load(5e-3, 50e-3, model.LEAD)
    return converter.run(state, mode, model.LEAD + 150e-6, load, 1e6)[:2]


@pytest.mark.parametrize("hold", [30e-6, 60e-6])
def test_boost_holds_after_both_trips_clear(hold):
    times, trace = step_trace(model.Boost(1.5e-6, span=0.2, sides="both", hold=hold))
    tripped = np.nonzero(trace["uv"] | trace["up"])[0]
    boosting = np.nonzero(trace["boost"])[0]
    assert len(tripped) and len(boosting)
    # the comparators act two logic steps after they see FB, the boost one step after them
    assert times[boosting[-1]] - times[tripped[-1]] == pytest.approx(hold, abs=0.35e-6)
    assert trace["boost"][tripped[-1]:boosting[-1] + 1].all()


def test_hysteresis_cuts_the_toggling_at_the_trip():
    counts = []
    for hysteresis in (0.0, 3e-3):
        _, trace = step_trace(None, hysteresis)
        counts.append(np.count_nonzero(np.diff(trace["uv"].astype(int)) == 1))
    assert counts[1] < counts[0]
    with pytest.raises(ValueError):
        model.Converter(CELL, TT, hysteresis=-1e-3)


def test_unknown_boost_option_is_refused():
    for options in ({"sides": "source"}, {"sense": "comp"}, {"upper": -1e-3}, {"charge": 0.0}, {"hold": 0.0}):
        with pytest.raises(ValueError):
            model.Boost(1e-6, **options)


# FIGURES

def trace(points, step=10e-6, end=200e-6, dt=0.1e-6):
    """Piecewise-linear FB about 1.2 V through (time after the step, offset) points."""
    times = np.arange(0, end + dt / 2, dt)
    at, offset = zip(*points)
    fb = 1.2 + np.interp(times - step, (-step,) + at, (0.0,) + offset)
    return times, fb


def test_recovery_figures_of_a_known_trace():
    times, fb = trace([(0, 0), (5e-6, -20e-3), (40e-6, 4e-3), (90e-6, 0.5e-3), (190e-6, 0.5e-3)])
    figures = model.disturbance(times, fb, 10e-6)
    assert figures["undershoot"] == pytest.approx(20e-3, rel=1e-3)
    assert figures["ratio"] == pytest.approx(0.2, rel=1e-3)
    assert figures["peak_time"] == pytest.approx(40e-6, abs=0.2e-6)
    # 4 mV falling to 0.5 mV over 50 us crosses 1 mV at 82.9 us
    assert figures["band_entry"] == pytest.approx(40e-6 + 50e-6 * 3 / 3.5, abs=0.2e-6)


def test_rise_before_the_minimum_is_not_a_recovery():
    times, fb = trace([(0, 0), (2e-6, 6e-3), (8e-6, -20e-3), (60e-6, -0.5e-3), (190e-6, -0.5e-3)])
    figures = model.disturbance(times, fb, 10e-6)
    assert figures["ratio"] == 0.0
    assert figures["peak_time"] is None
    assert figures["overshoot"] == pytest.approx(6e-3, rel=1e-3)


def test_overshoot_after_the_band_entry_is_seen():
    times, fb = trace([(0, 0), (5e-6, -20e-3), (30e-6, -0.5e-3), (60e-6, -0.5e-3), (120e-6, 3e-3),
                       (160e-6, 0.2e-3), (190e-6, 0.2e-3)])
    figures = model.disturbance(times, fb, 10e-6)
    assert figures["ratio"] == pytest.approx(0.15, rel=1e-3)
    assert figures["peak_time"] == pytest.approx(120e-6, abs=0.2e-6)
    assert figures["band_entry"] > 120e-6


def test_swapped_step_gives_no_undershoot():
    times, fb = trace([(0, 0), (5e-6, 20e-3), (60e-6, 0.0)])
    figures = model.disturbance(times, fb, 10e-6)
    assert figures["undershoot"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ratio"] is None
    assert figures["overshoot"] == pytest.approx(20e-3, rel=1e-3)


def test_trace_ending_outside_the_band_is_undecided():
    times, fb = trace([(0, 0), (5e-6, -20e-3), (190e-6, -1.5e-3)])
    assert model.disturbance(times, fb, 10e-6)["band_entry"] is None
    times, fb = trace([(0, 0), (5e-6, -20e-3), (150e-6, 3e-3), (190e-6, 5e-3)])
    assert model.disturbance(times, fb, 10e-6)["peak_time"] is None
    times, fb = trace([(0, 0), (5e-6, -0.3)], end=180e-6)
    assert model.start_up(times, fb, 0.0)["settle"] is None


def test_truncated_trace_fails():
    times, fb = trace([(0, 0), (5e-6, -20e-3)])
    with pytest.raises(ValueError):
        model.disturbance(times[:50], fb[:50], 10e-6)
    with pytest.raises(ValueError):
        model.disturbance(times, fb[:-1], 10e-6)
    with pytest.raises(ValueError):
        model.disturbance(times, np.where(times > 50e-6, np.nan, fb), 10e-6)


def test_start_up_settle_and_peak():
    times = np.arange(0, 200e-6, 0.1e-6)
    fb = np.interp(times, (0, 60e-6, 80e-6, 120e-6), (0.0, 1.25, 1.25, 1.2))
    figures = model.start_up(times, fb, 0.0)
    # 1.25 V falls to the band's 1.236 V 28% of the way from 80 to 120 us
    assert figures["settle"] == pytest.approx(80e-6 + 40e-6 * 0.014 / 0.05, abs=0.2e-6)
    assert figures["peak"] == pytest.approx(1.25, abs=1e-6)


def test_run_length_takes_the_later_figure():
    early_peak = {"band_entry": 80e-6, "peak_time": 50e-6}
    late_peak = {"band_entry": 50e-6, "peak_time": 80e-6}
    for figures in (early_peak, late_peak):
        assert model.run_length(figures) == pytest.approx(1.2 * 80e-6)
    assert model.run_length({"band_entry": None, "peak_time": 50e-6}) is None
    low, high = model.cpu_minutes(100e-6)
    assert (low, high) == pytest.approx((0.12 * 132.25, 0.25 * 132.25))


# WORST PICKS

def test_worst_in_both_orders():
    assert model.worst([1e-6, 3e-6]) == model.worst([3e-6, 1e-6]) == 3e-6
    assert model.worst([1e-6, 3e-6], min) == model.worst([3e-6, 1e-6], min) == 1e-6
    assert model.worst([1e-6, None]) is None
    assert model.worst([None, 1e-6]) is None
    with pytest.raises(ValueError):
        model.worst([])


def test_run_lengths_take_the_slowest_case_in_both_orders():
    fast = (model.Case("step", TT, 1e6), {"band_entry": 60e-6, "peak_time": 40e-6})
    slow = (model.Case("step", TT, 1e6), {"band_entry": 90e-6, "peak_time": 70e-6})
    start = (model.Case("start", TT), {"settle": 100e-6, "peak": 1.25})
    for rows in ([fast, slow, start], [start, slow, fast]):
        assert model.run_lengths(rows) == {("tt", 1e6): pytest.approx(1.2 * 90e-6)}
    undecided = (model.Case("step", TT, 1e6), {"band_entry": None, "peak_time": None})
    for rows in ([fast, undecided], [undecided, fast]):
        assert model.run_lengths(rows) == {("tt", 1e6): None}


def test_window_point_needs_both_the_step_and_the_start():
    good_step = {"band_entry": 90e-6, "ratio": 0.15}
    assert model.recovers(good_step)
    assert not model.recovers(dict(good_step, band_entry=110e-6))
    assert not model.recovers(dict(good_step, ratio=0.25))
    assert not model.recovers(dict(good_step, band_entry=None))
    assert model.starts_clean({"settle": 110e-6, "peak": 1.27})
    assert not model.starts_clean({"settle": 125e-6, "peak": 1.27})
    assert not model.starts_clean({"settle": 110e-6, "peak": 1.285})


# INPUTS

def test_missing_or_garbled_corner_figure_is_refused():
    for name, value in (("valley", None), ("ov_trip", float("nan")), ("clamp", -1.7), ("softstart_ramp", 0.0)):
        with pytest.raises(ValueError):
            dataclasses.replace(TT, **{name: value})


def test_network_with_a_wrong_port_is_refused():
    with pytest.raises(ValueError):
        model.Converter(CELL.replace("fb inn comp vc wind", "fb inn comp out wind"), TT)
    with pytest.raises(ValueError):
        model.Converter(CELL.replace("fb inn comp vc wind", "fb inn comp vc wind extra"), TT)


def test_unparsable_value_is_refused():
    with pytest.raises(ValueError):
        model.Converter(CELL.replace("l=200u", "l=2o0u"), TT)
    with pytest.raises(ValueError):
        model.Converter(CELL.replace("cwire_wind wind 0 6f", "cwire_wind wind 0 six"), TT)


def test_boost_needs_the_wind_port():
    with pytest.raises(ValueError):
        model.Converter(FOUR_PORT, TT, boost=model.PLAN_BOOST)
    with pytest.raises(ValueError):
        model.Boost(-1e-6)
    with pytest.raises(ValueError):
        model.Converter(CELL, TT, uv_reference="fb")


def test_command_fails_on_a_missing_or_garbled_network(tmp_path, capsys):
    assert model.main([str(tmp_path / "missing.spice")]) == 2
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CELL.replace("w=9.4u", "w=nine"))
    assert model.main([str(garbled)]) == 2
    assert "model:" in capsys.readouterr().err


def test_a_weak_uv_push_is_caught(monkeypatch):
    # at fast_hot and 2 MHz a push of 2.5 uA leaves the output about 13 mV under the trip,
    # and 3.7 uA, what a push from the beta multiplier gave there, stops it near the trip
    fast_hot = model.CORNERS[2]
    undershoot = {}
    for push in (2.5e-6, 3.7e-6):
        monkeypatch.setattr(model, "UV_PUSH", push * fast_hot.rppd)
        case = model.Case("step", fast_hot, 2e6, uv_reference="vref")
        undershoot[push] = model.simulate(FOUR_PORT, case)["undershoot"]
    assert undershoot[3.7e-6] < undershoot[2.5e-6] - 5e-3
    assert undershoot[3.7e-6] == pytest.approx(fast_hot.uv_trip, abs=3e-3)
