import cmath
import math

import pytest

from katydid.network import Type3, corner_hz


def test_ten_kilohertz_zero():
    assert corner_hz(10e3, 1.59e-9) == pytest.approx(10e3, rel=0.01)


def test_zero_scales_inversely():
    assert corner_hz(20e3, 1.59e-9) == pytest.approx(5e3, rel=0.01)


def test_nonpositive_part_refused():
    with pytest.raises(ValueError):
        corner_hz(0, 1e-9)
    with pytest.raises(ValueError):
        corner_hz(10e3, -1e-9)


def test_network_zeros_lead_the_integrator():
    network = Type3(r1=100e3, r2=10e3, r3=2e3, c1=1.59e-9, c2=20e-12, c3=300e-12)
    assert network.zeros_hz()[0] == pytest.approx(5.2e3, rel=0.01)
    assert network.zeros_hz()[1] == pytest.approx(10e3, rel=0.01)
    assert network.poles_hz()[0] == pytest.approx(265e3, rel=0.01)

    # the two zeros below 30 kHz add well over 90 degrees of lead there
    ratio = network.gain(30e3) / network.gain(100.0)
    assert math.degrees(cmath.phase(ratio)) > 90

    # far below the zeros the network is an integrator
    assert abs(network.gain(10.0)) == pytest.approx(network.integrator_hz() / 10.0, rel=0.02)
