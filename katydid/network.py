"""Type III compensation network: zeros, poles and mid-band gain from its parts."""

import math
from dataclasses import dataclass


def corner_hz(resistance, capacitance):
    """Frequency of the pole or zero of one RC pair."""
    if resistance <= 0 or capacitance <= 0:
        raise ValueError(f"R = {resistance} and C = {capacitance} must be positive")
    return 1.0 / (2 * math.pi * resistance * capacitance)


@dataclass
class Type3:
    """R1 from fb to the inverting input with R3 + C3 across it; R2 + C1 from the
    output back to the input with C2 across both."""

    r1: float
    r2: float
    r3: float
    c1: float
    c2: float
    c3: float

    def zeros_hz(self):
        return sorted([corner_hz(self.r2, self.c1), corner_hz(self.r1 + self.r3, self.c3)])

    def poles_hz(self):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return sorted([corner_hz(self.r2, series), corner_hz(self.r3, self.c3)])

    def integrator_hz(self):
        """Unity-gain frequency of the integrator alone, 1 / (2 pi R1 (C1 + C2))."""
        return corner_hz(self.r1, self.c1 + self.c2)

    def gain(self, frequency):
        """Complex gain comp/fb (inverting) of an ideal amplifier with this network."""
        s = 2j * math.pi * frequency
        z_in = 1 / (1 / self.r1 + 1 / (self.r3 + 1 / (s * self.c3)))
        z_feedback = 1 / (s * self.c2 + 1 / (self.r2 + 1 / (s * self.c1)))
        return -z_feedback / z_in
