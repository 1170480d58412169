import cmath
import dataclasses
import math

import numpy as np
import pytest

from katydid import loop, model
from katydid.network import Type3

IDEAL = dict(switch=0.0, coil=0.0, temperature=None, esr=0.0)


def magnitude(plant, frequency):
    return abs(plant(2j * math.pi * frequency))


# PLANT

def test_ccm_plant_gain_and_real_poles():
    stage = loop.Stage(vin=3.3, clock=2e6, switch=0.0, coil=1.48, temperature=None, esr=0.0)
    plant = loop.ccm_plant(stage, 50e-3)
    assert plant.mode == "CCM"
    assert plant.duty == pytest.approx((1.2 + 0.05 * 1.48) / 3.3, rel=1e-6)

    # 3.3 V into 24 ohm behind 1.48 ohm; poles from s^2 LCR + s (L + Rs R C) + R + Rs
    assert magnitude(plant, 1.0) == pytest.approx(3.108, rel=0.002)
    for frequency in (1e3, 10e3, 30e3, 100e3):
        s = 2j * math.pi * frequency
        two_poles = 3.108 / ((1 + s / (2 * math.pi * 16.88e3)) * (1 + s / (2 * math.pi * 33.90e3)))
        assert abs(plant(s)) == pytest.approx(abs(two_poles), rel=0.01)
        assert cmath.phase(plant(s)) == pytest.approx(cmath.phase(two_poles), abs=0.01)


def test_dcm_plant_matches_the_closed_form():
    # design notes' plant table: 1 MHz, 5 mA, D = 0.090, pole 0.17 kHz; and 50 mA, 1.7 kHz
    stage = loop.Stage(vin=3.3, clock=1e6, **IDEAL)
    light = loop.dcm_plant(stage, 5e-3)
    assert light.mode == "DCM"
    assert light.duty == pytest.approx(0.0902, rel=0.005)
    assert magnitude(light, 0.01) == pytest.approx(2 * 1.2 / 0.0902 * (1 - 1.2 / 3.3) / (2 - 1.2 / 3.3), rel=0.01)
    assert magnitude(light, 170.5) == pytest.approx(magnitude(light, 0.01) / math.sqrt(2), rel=0.01)

    heavy = loop.dcm_plant(stage, 50e-3)
    assert heavy.duty == pytest.approx(0.285, rel=0.005)
    assert magnitude(heavy, 1705) == pytest.approx(magnitude(heavy, 0.01) / math.sqrt(2), rel=0.01)


def test_boundary_picks_the_mode():
    stage = loop.Stage(vin=3.3, clock=2e6, **IDEAL)
    # (VIN - VOUT) D / (2 L fs) with D = VOUT/VIN
    assert stage.boundary() == pytest.approx(2.1 * (1.2 / 3.3) / (2 * 4.7e-6 * 2e6), rel=0.001)
    assert loop.plant(stage, 50e-3).mode == "CCM"
    assert loop.plant(stage, 5e-3).mode == "DCM"
    assert loop.plant(loop.Stage(vin=3.3, clock=1e6, **IDEAL), 50e-3).mode == "DCM"


def test_diode_drop_of_the_board_model():
    assert loop.diode_drop(50e-3, 27) == pytest.approx(0.319, abs=0.002)
    assert loop.diode_drop(50e-3, -40) > loop.diode_drop(50e-3, 27) > loop.diode_drop(50e-3, 125)


# LOOP FIGURES

def test_textbook_phase_margin():
    # T = 1/(s (s + 1)) crosses at 0.786 rad/s with 51.8 degrees
    omega = np.logspace(-2, 2, 4000)
    s = 1j * omega
    crossover, margin = loop.crossover_margin(omega, 1 / (s * (s + 1)))
    assert crossover == pytest.approx(math.sqrt((math.sqrt(5) - 1) / 2), rel=0.002)
    assert margin == pytest.approx(51.83, abs=0.1)


def test_integrator_has_ninety_degrees():
    omega = np.logspace(0, 5, 2000)
    crossover, margin = loop.crossover_margin(omega, 1e3 / (1j * omega))
    assert crossover == pytest.approx(1e3, rel=0.002)
    assert margin == pytest.approx(90, abs=0.1)


def test_loop_that_never_crosses_fails():
    omega = np.logspace(0, 3, 100)
    with pytest.raises(ValueError):
        loop.crossover_margin(omega, np.full(omega.size, 0.5 + 0j))
    with pytest.raises(ValueError):
        loop.crossover_margin(omega, np.full(omega.size, 5.0 + 0j))


def test_closed_loop_poles_of_known_loops():
    # K/s closes at -K; K (s + z)/s^2 closes at the roots of s^2 + K s + K z
    pole = loop.slowest_pole(lambda s: 2 * math.pi * 1e3 / s, 10e3)
    assert pole == pytest.approx(-2 * math.pi * 1e3, rel=1e-6)

    gain, zero = 2e4, 2e3
    poles = loop.closed_loop_poles(lambda s: gain * (s + zero) / s**2, 10e3)
    expected = sorted(np.roots([1, gain, gain * zero]), key=lambda root: -root.real)
    assert len(poles) == 2
    for found, known in zip(poles, expected):
        assert found == pytest.approx(known, rel=1e-6)


def test_unstable_loop_is_refused():
    # two integrators and a pole: the closed loop has a right-half-plane pair
    with pytest.raises(ValueError):
        loop.slowest_pole(lambda s: 1e8 / (s**2 * (1 + s / 1e3)), 10e3)


def test_hold_time():
    # 250 mV at 18 mV/(2.34 Mohm x 35 pF), less the 1.27 x 18 mV step
    hold = loop.hold_time(0.25, 18e-3, 2.34e6, 2.97e6, 35e-12)
    assert hold == pytest.approx(1.034e-3, rel=0.002)
    assert loop.hold_time(0.01, 18e-3, 1e6, 2e6, 35e-12) == 0.0
    with pytest.raises(ValueError):
        loop.hold_time(0.25, -18e-3, 2.34e6, 2.97e6, 35e-12)


# NETWORK

CELL = """
.subckt type3 fb inn comp vc
xr1 fb inn 0 rppd w=0.5u l=1000u b=0 $ a comment
xc3 mid3 fb cap_cmim w=20u l=20u
xr3 mid3 inn 0 rppd w=0.5u l=100u b=0
xr2 inn mid2 0 rhigh w=0.5u l=500u b=0
xc1a mid2 comp cap_cmim w=50u l=50u
xc1b mid2 comp cap_cmim w=50u l=50u
xc2 inn comp cap_cmim w=5u l=5u
xriso comp vc 0 rppd w=0.5u l=195u b=0
cwire_mid2 mid2 0 6f
.ends type3
"""


def test_network_parts_from_the_netlist():
    corner = loop.CORNERS[0]
    parts = loop.Network(CELL, corner).parts()
    assert parts.r1 == pytest.approx(507.8 * 1000 + 140, rel=1e-6)
    assert parts.r2 == pytest.approx(3238 * 500 + 321, rel=1e-6)
    assert parts.c1 == pytest.approx(2 * (1.5e-15 * 2500 + 0.04e-15 * 200), rel=1e-6)

    hot = dataclasses.replace(corner, rhigh=0.5, rppd=2.0, cmim=1.1)
    scaled = loop.Network(CELL, hot).parts()
    assert scaled.r2 == pytest.approx(parts.r2 * 0.5, rel=1e-6)
    assert scaled.r1 == pytest.approx(parts.r1 * 2.0, rel=1e-6)
    assert scaled.c1 == pytest.approx(parts.c1 * 1.1, rel=1e-6)


def test_network_solution_matches_the_ideal_amplifier():
    corner = loop.CORNERS[0]
    network = loop.Network(CELL, corner, external={})
    ideal = network.parts()
    for frequency in (100.0, 3e3, 30e3):
        s = 2j * math.pi * frequency
        solved = network.transfer(s, gain=1e9, gbw=1e15)
        # the resistors' end capacitance and Riso move it by well under 2%
        assert solved == pytest.approx(ideal.gain(frequency), rel=0.02)
    assert network.transfer(2j * math.pi * 100.0, gain=1e9, gbw=1e15).real < 0


@pytest.mark.parametrize("gbw_scale", [1.0, loop.GBW_LOW])
def test_the_fast_network_meets_the_loop_rows(gbw_scale):
    # every locked corner and crossing, both clocks and loads, and the amplifier 20% slow
    rows = loop.loop_rows(model.FAST.read_text(), gbw_scale=gbw_scale)
    assert len(rows) == 32
    assert max(row[4] for row in rows) <= loop.CROSSOVER_LIMIT
    assert min(row[5] for row in rows) >= loop.MARGIN_LIMIT


@pytest.mark.xfail(strict=True, reason="listed miss: the cells' network leaves about 33 degrees at "
                   "fast_hot, 2 MHz, 5 mA (loop_phase_margin in signoff/pending)")
def test_the_cell_meets_the_loop_rows():
    rows = loop.loop_rows(loop.NETWORK.read_text(), corners=loop.CORNERS)
    assert min(row[5] for row in rows) >= loop.MARGIN_LIMIT


def test_the_network_with_an_8_khz_zero_is_caught():
    # the cells' network, first zero near 8 kHz, leaves about 33 degrees at fast_hot, 2 MHz, 5 mA
    text = loop.NETWORK.read_text()
    rows = loop.loop_rows(text, corners=loop.CORNERS)
    worst = min(rows, key=lambda row: row[5])
    assert worst[:3] == ("fast_hot", 2e6, 5e-3)
    assert worst[5] < loop.MARGIN_LIMIT


def test_unknown_element_is_refused():
    with pytest.raises(ValueError):
        loop.read_network(CELL.replace("cwire_mid2 mid2 0 6f", "xm1 a b c d sg13_hv_nmos w=1u l=1u"))
    with pytest.raises(ValueError):
        loop.read_network(CELL.replace("w=0.5u l=100u", "w=1u l=100u"))
    with pytest.raises(ValueError):
        loop.read_network("* nothing here\n")


# INPUTS

def test_missing_or_negative_input_is_refused():
    corner = loop.CORNERS[0]
    with pytest.raises(ValueError):
        dataclasses.replace(corner, vp_1mhz=None)
    with pytest.raises(ValueError):
        dataclasses.replace(corner, switch=-0.5)
    with pytest.raises(ValueError):
        dataclasses.replace(corner, gbw=float("nan"))
    with pytest.raises(ValueError):
        loop.Stage(vin=-3.3, clock=1e6)
    with pytest.raises(ValueError):
        loop.Stage(vin=3.3, clock=1e6, coil=-1.0)
    with pytest.raises(ValueError):
        loop.ccm_plant(loop.Stage(vin=3.3, clock=2e6), 0.0)
    with pytest.raises(ValueError):
        loop.plant(loop.Stage(vin=3.3, clock=1e6), -5e-3)
    with pytest.raises(ValueError):
        loop.diode_drop(-1e-3, 27)
    assert isinstance(loop.Network(CELL, corner).parts(), Type3)
