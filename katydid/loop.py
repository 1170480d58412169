"""Small-signal loop of the converter at every corner and operating point."""

import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from katydid.network import Type3

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "cells" / "type3.spice"

# BOARD (benches/board.inc)
VOUT = 1.2
INDUCTANCE = 4.7e-6
COIL_RESISTANCE = 1.48
CAPACITANCE = 10e-6
ESR = 10e-3
SCHOTTKY = {"saturation": 1e-6, "emission": 1.05, "series": 0.5, "gap": 0.69, "xti": 2.0}
NOMINAL_KELVIN = 300.15
BOLTZMANN_OVER_Q = 8.617333e-5

# LIMITS
CROSSOVER_LIMIT = 100e3
MARGIN_LIMIT = 45.0
SETTLE_BAND = 1e-3

# OPERATING POINTS
CLOCKS = (1e6, 2e6)
LOADS = (5e-3, 50e-3)
STEP_TIME = 30e-6
PRESET_TIME = 2.25e-6
CPU_MINUTES_PER_US = (0.14, 0.4)

# PWM comparator and driver delay, their budgets of 15 and 10 ns
MODULATOR_DELAY = 25e-9

# KIT PASSIVES
# Hand-run ngspice decks with the kit's corner libraries (.op of one resistor, .ac of
# one capacitor, 2026-12-24): a 0.5 um wide body at tt gives these per um and at both
# heads, and each corner scales the resistor by the factor in its Corner, temperature
# coefficient included. Every resistor end carries 47.5 fF per 1000 um of body.
RESISTOR_PER_UM = {"rppd": 507.8, "rhigh": 3238.0}
RESISTOR_HEADS = {"rppd": 140.0, "rhigh": 321.0}
RESISTOR_WIDTH = 0.5e-6
RESISTOR_END_CAPACITANCE = 0.0475e-15
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 0.04e-15

# LOADS OUTSIDE THE CELL
# inn: half of the input device's 0.88 pF cgg (the tail follows inn by half, ea_loop
# .op at tt, slow_cold and fast_hot) plus its drain overlap with the mirror's gain, and
# the top level's 8 fF of wire; vc: 40 fF of wire and the PWM comparator's gate
EXTERNAL_CAPACITANCE = {"inn": 0.5e-12 + 8e-15, "vc": 130e-15}


@dataclass(frozen=True)
class Corner:
    name: str
    vin: float  # V
    temperature: float  # C
    vp_1mhz: float  # V, ramp bench
    vp_2mhz: float  # V, ramp bench
    reset: float  # s, ramp bench
    switch: float  # ohm, switch bench
    gain_db: float  # ea_loop
    gbw: float  # Hz, ea_loop
    uv_trip: float  # V below VREF, uv_trip bench
    rppd: float  # body over tt
    rhigh: float  # body over tt
    cmim: float  # over tt

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in ("name", "temperature"):
                if value is None:
                    raise ValueError(f"corner input {field.name} is missing")
                continue
            if value is None or not math.isfinite(value) or value <= 0:
                raise ValueError(f"corner {self.name}: {field.name} = {value} must be positive")

    def ramp_height(self, clock):
        return {1e6: self.vp_1mhz, 2e6: self.vp_2mhz}[clock]


# CORNERS
# Block benches by `signoff sim signoff/katydid_buck.toml BENCH --corner C`, schematic,
# 2026-12-24: ramp (vp_1mhz_v, vp_2mhz_v, reset_ns), switch (ron_ohm), ea_loop
# (gain_db, gbw_mhz) and uv_trip (trip_mv_below). ea_loop ran with a candidate
# network as its load; its gain and GBW lie within 0.1 dB and 0.4 MHz of the CI run
# of 2026-12-23 with the landed network.
CORNERS = (
    Corner("tt", 3.3, 27, 1.0515, 1.0398, 25.94e-9, 0.4795, 98.874, 15.493e6, 17.915e-3,
           1.0, 1.0, 1.0),
    Corner("slow_cold", 3.0, -40, 0.7391, 0.7262, 31.63e-9, 0.6061, 104.87, 27.115e6, 17.637e-3,
           1.0894, 1.4541, 1.0996),
    Corner("fast_hot", 3.6, 125, 1.4864, 1.4755, 20.93e-9, 0.4316, 77.815, 11.110e6, 18.212e-3,
           0.9184, 0.5963, 0.9004),
)


def positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value} must be positive")


# DIODE

def diode_drop(current, temperature):
    """Forward drop of the board's Schottky at a current and a temperature in C."""
    positive(current=current)
    kelvin = temperature + 273.15
    ratio = kelvin / NOMINAL_KELVIN
    thermal = SCHOTTKY["emission"] * BOLTZMANN_OVER_Q * kelvin
    saturation = SCHOTTKY["saturation"] * ratio ** (SCHOTTKY["xti"] / SCHOTTKY["emission"]) \
        * math.exp((ratio - 1) * SCHOTTKY["gap"] / thermal)
    return thermal * math.log(1 + current / saturation) + SCHOTTKY["series"] * current


def diode_resistance(current, temperature):
    kelvin = temperature + 273.15
    return SCHOTTKY["emission"] * BOLTZMANN_OVER_Q * kelvin / current + SCHOTTKY["series"]


# POWER STAGE

@dataclass(frozen=True)
class Stage:
    vin: float
    clock: float
    switch: float = 0.0
    coil: float = COIL_RESISTANCE
    temperature: float | None = 27.0  # None: an ideal diode with no drop
    inductance: float = INDUCTANCE
    capacitance: float = CAPACITANCE
    esr: float = ESR

    def __post_init__(self):
        positive(vin=self.vin, clock=self.clock, inductance=self.inductance,
                 capacitance=self.capacitance)
        if self.switch < 0 or self.coil < 0 or self.esr < 0:
            raise ValueError("resistances must not be negative")

    def drop(self, current):
        return 0.0 if self.temperature is None else diode_drop(current, self.temperature)

    def diode_resistance(self, current):
        return 0.0 if self.temperature is None else diode_resistance(current, self.temperature)

    def dcm_current(self, duty, vout):
        """Average coil current and the conducting fraction of the period."""
        period = 1 / self.clock
        on = duty * period
        # the resistive drops take the mean current of each ramp
        peak = (self.vin - vout) * on / self.inductance / (1 + (self.switch + self.coil) * on / (2 * self.inductance))
        if peak <= 0:
            return 0.0, duty
        fall = vout + self.drop(peak / 2) + self.coil * peak / 2
        off = peak * self.inductance / fall
        return peak * (on + off) / (2 * period), (on + off) / period

    def ccm_duty(self, load, vout=VOUT):
        drop = self.drop(load)
        return (vout + load * self.coil + drop) / (self.vin - self.switch * load + drop)

    def boundary(self, vout=VOUT):
        """Load at which the coil current just reaches zero each period."""
        load = 0.05
        for _ in range(50):
            duty = self.ccm_duty(load, vout)
            ripple = (self.vin - vout - (self.switch + self.coil) * load) * duty / (self.clock * self.inductance)
            load = ripple / 2
        return load

    def dcm_duty(self, load, vout=VOUT):
        low, high = 0.0, 1.0
        for _ in range(80):
            middle = (low + high) / 2
            current, _ = self.dcm_current(middle, vout)
            low, high = (middle, high) if current < load else (low, middle)
        return (low + high) / 2

    def output_impedance(self, s, load, vout=VOUT):
        """Load resistor VOUT/I in parallel with the capacitor and its ESR."""
        resistor = vout / load
        branch = self.esr + 1 / (s * self.capacitance)
        return resistor * branch / (resistor + branch)


@dataclass(frozen=True)
class Plant:
    mode: str
    duty: float
    boundary: float
    transfer: object  # s -> vout/duty

    def __call__(self, s):
        return self.transfer(s)


def ccm_plant(stage, load, vout=VOUT):
    """Duty to output in continuous conduction, with the switch and diode shares."""
    positive(load=load)
    duty = stage.ccm_duty(load, vout)
    gain = stage.vin - stage.switch * load + stage.drop(load)
    series = stage.coil + duty * stage.switch + (1 - duty) * stage.diode_resistance(load)

    def transfer(s):
        z_out = stage.output_impedance(s, load, vout)
        return gain * z_out / (z_out + series + s * stage.inductance)

    return Plant("CCM", duty, stage.boundary(vout), transfer)


def dcm_plant(stage, load, vout=VOUT):
    """Reduced-order averaged plant of discontinuous conduction: one low pole."""
    positive(load=load)
    duty = stage.dcm_duty(load, vout)
    step = 1e-6
    gain_duty = (stage.dcm_current(duty + step, vout)[0] - stage.dcm_current(duty - step, vout)[0]) / (2 * step)
    gain_vout = (stage.dcm_current(duty, vout + 1e-4)[0] - stage.dcm_current(duty, vout - 1e-4)[0]) / 2e-4

    def transfer(s):
        z_out = stage.output_impedance(s, load, vout)
        return gain_duty * z_out / (1 - gain_vout * z_out)

    return Plant("DCM", duty, stage.boundary(vout), transfer)


def plant(stage, load, vout=VOUT):
    """The plant of the conduction mode that the load sets."""
    positive(load=load)
    _, conducting = stage.dcm_current(stage.dcm_duty(load, vout), vout)
    if load >= stage.boundary(vout) or conducting >= 1:
        return ccm_plant(stage, load, vout)
    return dcm_plant(stage, load, vout)


# NETWORK

@dataclass(frozen=True)
class Element:
    name: str
    kind: str  # rppd, rhigh, cap_cmim or c
    nodes: tuple
    width: float = 0.0
    length: float = 0.0
    value: float = 0.0  # F, plain capacitors only


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    text = text.strip().lower()
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_network(text):
    """Elements of the type3 subcircuit: kit resistors, cap_cmim and wire loads."""
    ports, elements, inside = None, [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports, inside = tuple(words[2:]), True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        options = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        name = plain[0]
        if name[0].lower() == "x" and plain[-1] in ("rppd", "rhigh"):
            element = Element(name, plain[-1], tuple(plain[1:3]), number(options["w"]), number(options["l"]))
            if abs(element.width - RESISTOR_WIDTH) > 1e-9:
                raise ValueError(f"{name}: only {RESISTOR_WIDTH * 1e6} um wide resistors were measured")
        elif name[0].lower() == "x" and plain[-1] == "cap_cmim":
            element = Element(name, "cap_cmim", tuple(plain[1:3]), number(options["w"]), number(options["l"]))
        elif name[0].lower() == "c":
            element = Element(name, "c", tuple(plain[1:3]), value=number(plain[3]))
        else:
            raise ValueError(f"unexpected element in the network: {line}")
        elements.append(element)
    if ports is None or not elements:
        raise ValueError("no subcircuit with elements found")
    return ports, elements


def resistance(element, corner):
    body = RESISTOR_PER_UM[element.kind] * element.length * 1e6
    return (body + RESISTOR_HEADS[element.kind]) * getattr(corner, element.kind)


def capacitance(element, corner):
    if element.kind == "c":
        return element.value
    area = CMIM_AREA * element.width * element.length * 1e12
    perimeter = CMIM_PERIMETER * 2 * (element.width + element.length) * 1e6
    return (area + perimeter) * corner.cmim


class Network:
    """The amplifier inside the type3 cell: fb to vc, with every parasitic."""

    def __init__(self, text, corner, external=None):
        self.ports, self.elements = read_network(text)
        self.corner = corner
        self.external = EXTERNAL_CAPACITANCE if external is None else external
        if tuple(self.ports) != ("fb", "inn", "comp", "vc"):
            raise ValueError(f"type3 ports are {self.ports}")
        nodes = {node for element in self.elements for node in element.nodes} - {"0", "fb"}
        self.nodes = sorted(nodes)
        self.index = {node: i for i, node in enumerate(self.nodes)}

    def admittance(self, s):
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        source = np.zeros(size, dtype=complex)

        def stamp(a, b, y):
            for node, other in ((a, b), (b, a)):
                if node in self.index:
                    matrix[self.index[node], self.index[node]] += y
                    if other in self.index:
                        matrix[self.index[node], self.index[other]] -= y
                    elif other == "fb":
                        source[self.index[node]] += y

        for element in self.elements:
            a, b = element.nodes
            if element.kind in RESISTOR_PER_UM:
                stamp(a, b, 1 / resistance(element, self.corner))
                end = RESISTOR_END_CAPACITANCE * element.length * 1e6
                stamp(a, "0", s * end)
                stamp(b, "0", s * end)
            else:
                stamp(a, b, s * capacitance(element, self.corner))
        for node, value in self.external.items():
            stamp(node, "0", s * value)
        return matrix, source

    def transfer(self, s, gain=None, gbw=None):
        """vc/fb with a one-pole amplifier driving comp from inn."""
        gain = 10 ** (self.corner.gain_db / 20) if gain is None else gain
        gbw = self.corner.gbw if gbw is None else gbw
        amplifier = gain / (1 + s * gain / (2 * math.pi * gbw))
        matrix, source = self.admittance(s)
        comp, inn = self.index["comp"], self.index["inn"]
        matrix[comp, :] = 0
        matrix[comp, comp] = 1
        matrix[comp, inn] = amplifier
        source[comp] = 0
        voltages = np.linalg.solve(matrix, source)
        return voltages[self.index["vc"]]

    def parts(self):
        """Type3 of the designed values at this corner, for the zeros and poles."""
        by_name = {element.name.lower(): element for element in self.elements}

        def value(name, pick):
            total = 0.0
            for key, element in by_name.items():
                if re.fullmatch(rf"x{name}[a-z]?", key):
                    total += pick(element)
            if total <= 0:
                raise ValueError(f"network has no {name}")
            return total

        ohms = lambda element: resistance(element, self.corner)
        farads = lambda element: capacitance(element, self.corner)
        return Type3(r1=value("r1", ohms), r2=value("r2", ohms), r3=value("r3", ohms),
                     c1=value("c1", farads), c2=value("c2", farads), c3=value("c3", farads))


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

def loop_rows(text):
    rows = []
    for corner in CORNERS:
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
