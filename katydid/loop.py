"""Small-signal loop of the converter at every corner and operating point."""

import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from katydid.model import (CLOCKS, CORNERS, CROSSINGS, CPU_MINUTES_PER_US, CROSSOVER_LIMIT, LOADS, MARGIN_LIMIT,
                           MODULATOR_DELAY, NETWORK, PRESET_TIME, SETTLE_BAND, STEP_TIME, Corner, Network,
                           Plant, Stage, ccm_plant, dcm_plant, diode_drop, plant, positive, read_network)

# LOOP

def crossover_margin(frequency, loop):
    """Highest unity crossing and the least phase margin over all crossings."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise ValueError("loop gain is under 1 at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise ValueError("loop gain never falls through 1")
    results = []
    for i in crossings:
        fraction = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
        at = math.exp(math.log(frequency[i]) + fraction * math.log(frequency[i + 1] / frequency[i]))
        angle = phase[i] + fraction * (phase[i + 1] - phase[i])
        results.append((at, 180 + angle))
    return max(at for at, _ in results), min(margin for _, margin in results)


@dataclass(frozen=True)
class Point:
    corner: Corner
    clock: float
    load: float
    plant: Plant
    network: Network

    def modulator(self):
        return (1 - self.clock * self.corner.reset) / self.corner.ramp_height(self.clock)

    def loop(self, s):
        return -self.network.transfer(s) * self.modulator() * self.plant(s) * np.exp(-s * MODULATOR_DELAY)

    def figures(self):
        frequency = np.logspace(0, 7.3, 3000)
        loop = np.array([self.loop(2j * math.pi * f) for f in frequency])
        return crossover_margin(frequency, loop)

    def slow_pole(self, highest):
        return slowest_pole(self.loop, highest)


def closed_loop_poles(loop, highest):
    """Roots of 1 + T(s) below a frequency in Hz, by Newton's method from a grid."""
    def residual(s):
        return 1 + loop(s)

    found = []
    # the roots come in conjugate pairs, so the upper half-plane is searched
    for magnitude in 2 * math.pi * highest * np.logspace(-3, 0, 24):
        for angle in np.radians(np.linspace(100, 180, 9)):
            s = magnitude * complex(math.cos(angle), math.sin(angle))
            # far into the left half-plane the delay term overflows; such a start is dropped
            with np.errstate(all="ignore"):
                for _ in range(60):
                    h = 1e-7 * abs(s)
                    slope = (residual(s + h) - residual(s - h)) / (2 * h)
                    if slope == 0 or not np.isfinite(slope):
                        break
                    change = residual(s) / slope
                    s = s - change
                    if abs(change) < 1e-9 * abs(s):
                        break
                converged = np.isfinite(s) and abs(residual(s)) < 1e-6
            if converged and abs(s) < 2 * math.pi * highest:
                s = complex(s.real, abs(s.imag))
                if all(abs(s - other) > 1e-4 * abs(s) for other in found):
                    found.append(s)
    return sorted(found, key=lambda root: -root.real)


def slowest_pole(loop, highest):
    """Slowest closed-loop pole in rad/s, which sets the tail after a load step."""
    poles = closed_loop_poles(loop, highest)
    if not poles:
        raise ValueError("no closed-loop pole found")
    if poles[0].real >= 0:
        raise ValueError(f"closed loop unstable, pole at {poles[0]:.3g} rad/s")
    return poles[0]


def hold_time(swing, trip, r1, r2, c1):
    """Time for the integrator to move vc by a swing while fb sits at the uv trip.

    The error steps comp by R2/R1 times the trip at once, and the rest comes at
    trip/(R1 C1)."""
    positive(trip=trip, r1=r1, r2=r2, c1=c1)
    if swing < 0:
        raise ValueError(f"swing = {swing} must not be negative")
    return max(0.0, (swing - trip * r2 / r1) * r1 * c1 / trip)


def stage_at(corner, clock):
    return Stage(vin=corner.vin, clock=clock, switch=corner.switch, temperature=corner.temperature)


def point(corner, clock, load, text):
    stage = stage_at(corner, clock)
    return Point(corner, clock, load, plant(stage, load), Network(text, corner))


def recovery(corner, clock, text):
    """Hold at the uv trip while the integrator moves vc, then the slow mode's tail."""
    stage = stage_at(corner, clock)
    before, after = plant(stage, LOADS[0]), plant(stage, LOADS[1])
    swing = (after.duty - before.duty) * corner.ramp_height(clock) / (1 - clock * corner.reset)
    network = Network(text, corner)
    parts = network.parts()
    trip = corner.uv_trip
    hold = hold_time(swing, trip, parts.r1, parts.r2, parts.c1 + parts.c2)
    pole = Point(corner, clock, LOADS[1], after, network).slow_pole(10 * parts.zeros_hz()[0])
    tau = -1 / pole.real
    settle = hold + tau * math.log(trip / SETTLE_BAND)
    return {"swing": swing, "hold": hold, "tau": tau, "settle": settle,
            "run": STEP_TIME + settle}


# TABLES

GBW_LOW = 0.8  # the amplifier's GBW under which the rows must still hold


def loop_rows(text, corners=CORNERS + CROSSINGS, gbw_scale=1.0):
    rows = []
    for corner in corners:
        corner = dataclasses.replace(corner, gbw=corner.gbw * gbw_scale)
        for clock in CLOCKS:
            for load in LOADS:
                here = point(corner, clock, load, text)
                crossover, margin = here.figures()
                rows.append((corner.name, clock, load, here.plant, crossover, margin))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        raise SystemExit("usage: python3 -m katydid.loop [NETWORK]")
    text = (Path(argv[0]) if argv else NETWORK).read_text()
    out = sys.stdout

    out.write("| corner | VIN | diode at 50 mA | switch | Vp 1 / 2 MHz | reset | EA gain | GBW | uv trip | rppd | rhigh | cmim |\n")
    out.write("|---|---|---|---|---|---|---|---|---|---|---|---|\n")
    for c in CORNERS:
        out.write(f"| {c.name} | {c.vin:.1f} V | {diode_drop(0.05, c.temperature):.3f} V | {c.switch:.3f} ohm "
                  f"| {c.vp_1mhz:.3f} / {c.vp_2mhz:.3f} V | {c.reset * 1e9:.1f} ns | {c.gain_db:.1f} dB "
                  f"| {c.gbw / 1e6:.1f} MHz | {c.uv_trip * 1e3:.1f} mV | {c.rppd:.3f} | {c.rhigh:.3f} | {c.cmim:.3f} |\n")

    out.write("\n| corner | zeros | poles | integrator |\n|---|---|---|---|\n")
    for c in CORNERS:
        parts = Network(text, c).parts()
        zeros = " and ".join(f"{z / 1e3:.2f}" for z in parts.zeros_hz())
        poles = " and ".join(f"{p / 1e3:.0f}" for p in parts.poles_hz())
        out.write(f"| {c.name} | {zeros} kHz | {poles} kHz | {parts.integrator_hz() / 1e3:.2f} kHz |\n")

    out.write("\n| corner | clock | load | mode | duty | boundary | crossover | margin to 100 kHz "
              "| phase margin | margin to 45 deg |\n|---|---|---|---|---|---|---|---|---|---|\n")
    worst_crossover, worst_margin = 0.0, 180.0
    for name, clock, load, here, crossover, margin in loop_rows(text):
        worst_crossover, worst_margin = max(worst_crossover, crossover), min(worst_margin, margin)
        out.write(f"| {name} | {clock / 1e6:.0f} MHz | {load * 1e3:.0f} mA | {here.mode} | {here.duty:.3f} "
                  f"| {here.boundary * 1e3:.0f} mA | {crossover / 1e3:.1f} kHz "
                  f"| {(CROSSOVER_LIMIT - crossover) / 1e3:.1f} kHz | {margin:.1f} deg "
                  f"| {margin - MARGIN_LIMIT:.1f} deg |\n")

    out.write("\n| corner | clock | vc swing | hold at the uv trip | slow time constant "
              "| within 1 mV after the step | run length | CPU minutes |\n|---|---|---|---|---|---|---|---|\n")
    total = [0.0, 0.0]
    for c in CORNERS:
        for clock in CLOCKS:
            r = recovery(c, clock, text)
            simulated = (PRESET_TIME + r["run"]) * 1e6
            cpu = [rate * simulated for rate in CPU_MINUTES_PER_US]
            total = [t + x for t, x in zip(total, cpu)]
            out.write(f"| {c.name} | {clock / 1e6:.0f} MHz | {r['swing'] * 1e3:.0f} mV | {r['hold'] * 1e6:.0f} us "
                      f"| {r['tau'] * 1e6:.0f} us | {r['settle'] * 1e6:.0f} us | {r['run'] * 1e6:.0f} us "
                      f"| {cpu[0]:.0f} to {cpu[1]:.0f} |\n")
    out.write(f"\nhighest crossover {worst_crossover / 1e3:.1f} kHz, lowest phase margin {worst_margin:.1f} deg, "
              f"six load steps {total[0]:.0f} to {total[1]:.0f} CPU minutes\n")
    return 0 if worst_crossover <= CROSSOVER_LIMIT and worst_margin >= MARGIN_LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
