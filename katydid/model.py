"""Averaged converter: the loop's plant and network, and the large-signal model in time."""

import dataclasses
import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

# One thread a process, because the machine's cores are shared with converter runs
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy.integrate import solve_ivp

from katydid.network import Type3

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "cells" / "type3.spice"
# The all-rppd network with the boost's wind port, sized for the VIN/R ramp and not in
# the cells yet (design notes, fast network and boost)
FAST = ROOT / "tests" / "cases" / "type3_fast.spice"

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
VREF = 1.2
REGULATION_BAND = 0.03 * VREF

# OPERATING POINTS
CLOCKS = (1e6, 2e6)
LOADS = (5e-3, 50e-3)
STEP_TIME = 30e-6  # the load-step decks' time before the step
PRESET_TIME = 2.25e-6
CPU_MINUTES_PER_US = (0.12, 0.25)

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
    valley: float  # V, ramp bench
    clamp: float  # V, amplifier's highest output
    floor: float  # V, amplifier's lowest output
    ov_trip: float  # V, ov_trip bench
    softstart_ramp: float  # s, softstart bench
    softstart_clamp: float  # V above FB, softstart bench
    bias: float = 10e-6  # A, the bias block's nominal 10 uA sink, bias_start bench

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
# 2026-12-24: ramp (reset_ns), switch (ron_ohm), ea_loop (gain_db, gbw_mhz) and uv_trip
# (trip_mv_below). ea_loop ran with an earlier network as its load; its gain and GBW
# lie within 0.1 dB and 0.4 MHz of the CI run of 2026-12-23. valley_v is from the same
# ramp runs. The amplifier's floor is from a hand-run deck of the ea cell alone at
# each corner (.op, inn at 1.4 V against inp at 1.2 V, out into 100 kohm, schematic,
# 2026-12-24). ov_trip (trip_v), softstart (ramp_us, clamp_offset_mv): the whole CI
# run of 2026-12-23, schematic.
# bias (ib_ua): bias_start at every corner and crossing, schematic, 2026-12-25.
# The ramp's height is scaled from tt's 1.0515 V at 3.3 V by VIN and by the rppd and
# cmim factors, as a charging current of exactly VIN/R gives, and the amplifier's
# clamp sits CLAMP_ABOVE_PEAK above the ramp's peak.
RAMP_HEIGHT_TT = 1.0515  # V at 3.3 V and 1 MHz
RAMP_FSEL_RATIO = 1.0398 / 1.0515  # Vp at 2 MHz over 1 MHz, ramp bench at tt
CLAMP_ABOVE_PEAK = 0.1


def scaled_corner(name, vin, temperature, reset, switch, gain_db, gbw, uv_trip, rppd, rhigh, cmim, valley,
                  floor, ov_trip, softstart_ramp, softstart_clamp, bias, fsel_ratio=RAMP_FSEL_RATIO):
    height = RAMP_HEIGHT_TT * vin / 3.3 / (rppd * cmim)
    return Corner(name, vin, temperature, height, height * fsel_ratio, reset, switch, gain_db, gbw, uv_trip,
                  rppd, rhigh, cmim, valley, valley + height + CLAMP_ABOVE_PEAK, floor, ov_trip,
                  softstart_ramp, softstart_clamp, bias)


CORNERS = (
    scaled_corner("tt", 3.3, 27, 25.94e-9, 0.4795, 98.874, 15.493e6, 17.915e-3,
                  1.0, 1.0, 1.0, 0.46586, 0.0367, 1.2591, 69.4e-6, 0.393, 10.98e-6),
    scaled_corner("slow_cold", 3.0, -40, 31.63e-9, 0.6061, 104.87, 27.115e6, 17.637e-3,
                  1.0894, 1.4541, 1.0996, 0.39255, 0.0270, 1.2500, 82.3e-6, 0.400, 8.34e-6),
    scaled_corner("fast_hot", 3.6, 125, 20.93e-9, 0.4316, 77.815, 11.110e6, 18.212e-3,
                  0.9184, 0.5963, 0.9004, 0.5484, 0.0553, 1.2743, 58.1e-6, 0.387, 16.18e-6),
)

# CROSSINGS
# Block benches at the crossings (`signoff sim benches/crossings.toml BENCH --corner C`,
# schematic, 2026-12-25): reset, switch, ea_loop, uv_trip, valley, and the ramp's FSEL
# ratio. The passive factors come from one-resistor and one-capacitor decks with the
# kit's corner libraries. The amplifier's floor and the ov trip are taken from the
# locked corner of the same temperature, and the soft-start ramp is the crossing's own
# softstart run where one was made (55.2, 86.6 and 56.3 us), else tt's scaled by R*C.
CROSSINGS = (
    scaled_corner("slow_hot_low", 3.0, 125, 31.2e-9, 0.780, 75.8, 9.2e6, 17.5e-3,
                  1.123, 0.994, 1.100, 0.422, 0.0553, 1.2743, 86.6e-6, 0.39, 12.05e-6, 0.756 / 0.769),
    scaled_corner("fast_hot_low", 3.0, 125, 21.2e-9, 0.501, 63.7, 8.8e6, 17.7e-3,
                  0.919, 0.596, 0.900, 0.440, 0.0553, 1.2743, 57.4e-6, 0.39, 15.91e-6, 1.187 / 1.194),
    scaled_corner("fast_cold_high", 3.6, -40, 21.0e-9, 0.319, 104.9, 22.1e6, 18.0e-3,
                  0.891, 0.873, 0.900, 0.521, 0.0270, 1.2500, 55.2e-6, 0.39, 11.14e-6, 1.456 / 1.465),
    scaled_corner("slow_fast_passives", 3.3, 27, 21.4e-9, 0.647, 102.7, 15.0e6, 17.8e-3,
                  0.900, 0.750, 0.900, 0.456, 0.0367, 1.2591, 56.3e-6, 0.39, 13.33e-6, 1.260 / 1.268),
    scaled_corner("fast_slow_passives", 3.3, 27, 30.9e-9, 0.388, 90.6, 17.3e6, 18.0e-3,
                  1.100, 1.250, 1.100, 0.477, 0.0367, 1.2591, 84.0e-6, 0.39, 9.21e-6, 0.873 / 0.888),
)

# MISMATCH AT TT
# ea_offset over 30 fixed-seed samples (`--samples 30`, schematic, 2026-12-24):
# offset_mv -2.294 to 1.431 mV, mean -0.169 mV. uv_trip over 30 samples the same day:
# 16.556 to 19.505 mV. Both sigmas are used at every corner.
AMPLIFIER_OFFSET_SIGMA = 0.908e-3
UV_TRIP_SIGMA = 0.725e-3

# SOFT-START SPREAD
# softstart ramp_us at the crossings (`make crossings`, schematic, 2026-12-22)
SOFTSTART_CROSSINGS = (55.2e-6, 86.6e-6)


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
        if fall <= 0:
            # an output below the diode's drop never lets the coil current fall
            return peak / 2, math.inf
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
        if tuple(self.ports) not in (("fb", "inn", "comp", "vc"), ("fb", "inn", "comp", "vc", "wind")):
            raise ValueError(f"type3 ports are {self.ports}")
        self.wind = "wind" if "wind" in self.ports else None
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


# CELL FIGURES
# ov_comp's sink is a copy of the bias block's current, which the beta multiplier sets
# (8.3 to 16.2 uA over the locked corners against 10 uA), so it scales with the corner's
# bias current. In the design with the fast network uv_comp's push is a quarter of the
# VREF/R current, which spreads with rppd alone. With the push from the beta multiplier,
# as in the cells today, a fixed 2.5 uA in the model left it 13 mV under the trip at
# fast_hot and 2 MHz, where the transistors pushed 3.7 uA and stopped at the trip.
UV_PUSH = 2.5e-6  # uv_comp's bounded push into vc at tt
OV_PULL = 30e-6  # ov_comp's sink, 12 times its 2.5 uA reference, at 10 uA of bias
NOMINAL_BIAS = 10e-6
OV_PULL_KNEE = 0.1  # V on vc below which the sink's switch leaves saturation
# The plan's 200 ns budget for the OV and UV delay; no bench measures it yet.
COMPARATOR_DELAY = 200e-9
# The bias-good wait after EN, about 2 us by the bias block's rppd and cap_cmim delay
ENABLE_DELAY = 2e-6
# ss is held at FB while disabled only above about one nmos threshold
SOFTSTART_HOLD = 0.5
# The clamp's sink can take 4 uA of the 4.5 uA tail excess against a 0.5 uA charge,
# seven times the ramp current. Its transition over the excess is taken as 30 mV.
SOFTSTART_PULL = 7.0
# uv_comp's hysteresis on both trips, V
UV_HYSTERESIS = 3e-3
SOFTSTART_WIDTH = 30e-3

# TIME STEPS
# Comparators, the boost's latch and the conduction mode are decided on this grid,
# and the comparators act two steps after they see their input.
LOGIC_STEP = 0.1e-6
DELAY_STEPS = round(COMPARATOR_DELAY / LOGIC_STEP)
LEAD = 5e-6  # model time before an event, from an exact steady state
RUN_SPARE = 1.2  # transistor run after a step over the model's slowest offset case


@dataclass(frozen=True)
class Offsets:
    amplifier: float = 0.0  # V, FB regulates this far above the reference
    uv: float = 0.0  # V, the uv trip lies this much deeper below its reference

    def label(self):
        if self.amplifier == 0 and self.uv == 0:
            return "nominal"
        return f"ea {self.amplifier * 1e3:+.1f}, uv {self.uv * 1e3:+.1f} mV"


NOMINAL = Offsets()
WIDE = Offsets(3 * AMPLIFIER_OFFSET_SIGMA, 3 * UV_TRIP_SIGMA)  # regulation high, trip deep
NARROW = Offsets(-3 * AMPLIFIER_OFFSET_SIGMA, -3 * UV_TRIP_SIGMA)
OPPOSED = (WIDE, NARROW)


@dataclass(frozen=True)
class Boost:
    current: float  # A, its bound
    release: float = 1e-3  # V of error at FB
    offset: float = 0.0  # V at FB, in its release and, times R2/R1, in its current
    span: float = 20e-3  # V of the sensed error at which the current reaches its bound
    sides: str = "draw"  # draw: from wind below the uv trip only; both: also sources above inn
    upper: float | None = None  # V above inn of the second trip; None mirrors the uv trip
    sense: str = "wind"  # wind: R2's drop; error: inn - FB
    charge: float | None = None  # C per trip, None for no bound
    hold: float | None = None  # s on after both trips clear, on the last trip's side; None releases on the error

    def __post_init__(self):
        positive(current=self.current, release=self.release, span=self.span)
        if self.hold is not None:
            positive(hold=self.hold)
        if not math.isfinite(self.offset):
            raise ValueError(f"boost offset = {self.offset} must be finite")
        if self.sides not in ("draw", "both"):
            raise ValueError(f"boost sides {self.sides} must be draw or both")
        if self.sense not in ("wind", "error"):
            raise ValueError(f"boost sense {self.sense} must be wind or error")
        if self.upper is not None:
            positive(upper=self.upper)
        if self.charge is not None:
            positive(charge=self.charge)

    def drawn(self, side, sensed):
        """Current drawn from wind on one side (+1 below inn, -1 above), sourced when negative."""
        return side * self.current * min(max(side * sensed / self.span, 0.0), 1.0)


    @property
    def gm(self):
        return self.current / self.span


# The design's boost: 1.7 uA over 200 mV of R2's drop, both sides, held 50 us after both
# trips clear. A release on the error itself needs about 1 mV of precision, which the
# untrimmed offsets break (design notes, boost window).
PLAN_BOOST = Boost(1.7e-6, span=0.2, sides="both", hold=50e-6)


# TIME-DOMAIN MODEL

class Converter:
    """Large-signal averaged converter at one corner, stepped on the logic grid."""

    def __init__(self, text, corner, offsets=NOMINAL, boost=None, uv_reference="inn",
                 softstart_ramp=None, hysteresis=None):
        self.corner = corner
        self.hysteresis = UV_HYSTERESIS if hysteresis is None else hysteresis
        if not math.isfinite(self.hysteresis) or self.hysteresis < 0:
            raise ValueError(f"hysteresis = {self.hysteresis} must not be negative")
        self.offsets = offsets
        self.boost = boost
        if uv_reference not in ("inn", "vref"):
            raise ValueError(f"uv_comp reference {uv_reference} must be inn or vref")
        self.uv_reference = uv_reference
        self.softstart_ramp = corner.softstart_ramp if softstart_ramp is None else softstart_ramp
        positive(softstart_ramp=self.softstart_ramp)
        self.two_sided = boost is not None and boost.sides == "both"
        self.upper_trip = corner.uv_trip if boost is None or boost.upper is None else boost.upper
        self.network = Network(text, corner)
        if boost is not None and self.network.wind is None:
            raise ValueError("a boost needs the network's wind port")
        self.parts = self.network.parts()
        self.stages = {clock: Stage(vin=corner.vin, clock=clock, switch=corner.switch,
                                    temperature=corner.temperature) for clock in CLOCKS}

        nodes = self.network.nodes
        for needed in ("inn", "comp", "vc") + ((self.network.wind,) if boost else ()):
            if needed not in nodes:
                raise ValueError(f"network has no node {needed}")
        riso = [element for element in self.network.elements if element.name.lower() == "xriso"]
        if len(riso) != 1:
            raise ValueError("network has no single Riso")

        # split the nodal matrices at comp, which the amplifier drives
        low, high = self.network.admittance(0.0), self.network.admittance(1j)
        conductance, capacitance_matrix = low[0].real, (high[0] - low[0]).imag
        source_g, source_c = low[1].real, (high[1] - low[1]).imag
        comp = self.network.index["comp"]
        free = [i for i in range(len(nodes)) if i != comp]
        self.free = [nodes[i] for i in free]
        self.slot = {node: i for i, node in enumerate(self.free)}
        c_free = capacitance_matrix[np.ix_(free, free)]
        if np.any(np.diag(c_free) <= 0):
            missing = [self.free[i] for i in np.nonzero(np.diag(c_free) <= 0)[0]]
            raise ValueError(f"network nodes without capacitance: {missing}")
        self.inverse_c = np.linalg.inv(c_free)
        self.g_free = conductance[np.ix_(free, free)]
        self.g_comp = conductance[free, comp]
        self.c_comp = capacitance_matrix[free, comp]
        self.g_fb = source_g[free]
        self.c_fb = source_c[free]

        self.gain = 10 ** (corner.gain_db / 20)
        self.amplifier_tau = self.gain / (2 * math.pi * corner.gbw)
        self.size = len(self.free) + 4
        self.x, self.ss, self.vcap, self.coil = range(len(self.free), self.size)

    # STATE

    def node(self, state, name):
        return state[self.slot[name]]

    def duty(self, vc, clock):
        """The switch is off through the reset pulse and on while vc lies above the ramp."""
        ramp = (vc - self.corner.valley) / self.corner.ramp_height(clock)
        if ramp <= 0:
            return 0.0
        return (1 - clock * self.corner.reset) * min(ramp, 1.0)

    def steady(self, load, clock, vref=VREF):
        """Exact regulating state at a load, from the duty that the plant needs."""
        stage = self.stages[clock]
        mode = plant(stage, load).mode
        needed = stage.ccm_duty(load) if mode == "CCM" else stage.dcm_duty(load)
        reset = clock * self.corner.reset
        vc = self.corner.valley + needed / (1 - reset) * self.corner.ramp_height(clock)
        if not self.corner.floor < vc < self.corner.clamp:
            raise ValueError(f"{self.corner.name}: vc {vc:.3f} V for {load * 1e3:.0f} mA is outside the amplifier's range")
        fb = vref + self.offsets.amplifier - vc / self.gain
        state = np.zeros(self.size)
        state[:len(self.free)] = np.linalg.solve(self.g_free, self.g_fb * fb - self.g_comp * vc)
        state[self.x] = vc
        state[self.ss] = fb + self.corner.softstart_clamp
        state[self.vcap] = fb
        state[self.coil] = load
        return state, mode

    def collapsed(self, load):
        """State before enable, with the load drawing through the diode."""
        fb = -diode_drop(load, self.corner.temperature) - COIL_RESISTANCE * load
        comp = self.corner.floor
        state = np.zeros(self.size)
        state[:len(self.free)] = np.linalg.solve(self.g_free, self.g_fb * fb - self.g_comp * comp)
        state[self.x] = comp
        state[self.ss] = 0.0
        state[self.vcap] = fb
        state[self.coil] = load
        return state, "CCM"

    def move_comp(self, state, value):
        """Step comp to a value, with the charge of every capacitor on it kept."""
        change = value - min(max(state[self.x], self.corner.floor), self.corner.clamp)
        state[:len(self.free)] -= self.inverse_c @ (self.c_comp * change)
        state[self.x] = value

    def coil_current(self, state, mode, stage, duty):
        if mode == "CCM":
            return max(state[self.coil], 0.0)
        return stage.dcm_current(duty, state[self.vcap])[0] if duty > 0 else 0.0

    def boost_current(self, state, fb, side):
        """The boost's current drawn from wind at a state, on one side."""
        boost = self.boost
        if state[self.x] >= self.corner.clamp - 1e-3:
            return 0.0
        if boost.sense == "wind":
            sensed = self.node(state, self.network.wind) - self.node(state, "inn") \
                + boost.offset * self.parts.r2 / self.parts.r1
        else:
            sensed = self.node(state, "inn") - fb + boost.offset
        return boost.drawn(side, sensed)

    def output(self, state, mode, stage, load):
        duty = self.duty(self.node(state, "vc"), stage.clock)
        current = self.coil_current(state, mode, stage, duty)
        return state[self.vcap] + ESR * (current - load)

    # DERIVATIVES

    def derivative(self, flags, stage, load):
        corner, boost = self.corner, self.boost
        running, uv, ov, boosting, mode = flags
        n = len(self.free)
        inn, vc = self.slot["inn"], self.slot["vc"]
        wind = self.slot[self.network.wind] if boost else None
        inverse = self.inverse_c
        network = -inverse @ self.g_free
        from_fb, from_fb_slope = inverse @ self.g_fb, inverse @ self.c_fb
        from_comp, from_comp_slope = inverse @ self.g_comp, inverse @ self.c_comp
        into_vc = inverse[:, vc]
        into_wind = inverse[:, wind] if boost else None
        rate = VREF / self.softstart_ramp
        floor, clamp = corner.floor, corner.clamp
        x_slot, ss_slot, vcap_slot, coil_slot = self.x, self.ss, self.vcap, self.coil
        gain, tau, ccm = self.gain, self.amplifier_tau, mode == "CCM"
        ratio = self.parts.r2 / self.parts.r1

        def rhs(t, y):
            i_load = load(t)
            duty = self.duty(y[vc], stage.clock) if running else 0.0
            if ccm:
                current = max(y[coil_slot], 0.0)
                drop = stage.drop(max(current, 1e-6))
            else:
                current = stage.dcm_current(duty, y[vcap_slot])[0] if duty > 0 else 0.0
            fb = y[vcap_slot] + ESR * (current - i_load)

            # amplifier
            x = y[x_slot]
            dx = 0.0
            if running:
                reference = min(VREF, y[ss_slot]) + self.offsets.amplifier
                dx = (gain * (reference - y[inn]) - x) / tau
                if (x >= clamp and dx > 0) or (x <= floor and dx < 0):
                    dx = 0.0
            comp = min(max(x, floor), clamp)
            moving = dx if floor < x < clamp else 0.0

            # plant
            dvcap = (current - i_load) / CAPACITANCE
            dcoil = 0.0
            if ccm:
                dcoil = (duty * (corner.vin - corner.switch * current + drop) - drop
                         - COIL_RESISTANCE * current - fb) / INDUCTANCE
                if current <= 0 and dcoil < 0:
                    dcoil = 0.0

            # The ESR's share of dFB/dt is left out of the coupling through C3, a few nA.
            dnodes = network @ y[:n] + from_fb * fb + from_fb_slope * dvcap - from_comp * comp \
                - from_comp_slope * moving
            pushed = (UV_PUSH / corner.rppd if uv else 0.0) \
                - (OV_PULL * corner.bias / NOMINAL_BIAS * min(max(y[vc] / OV_PULL_KNEE, 0.0), 1.0) if ov else 0.0)
            if pushed:
                dnodes = dnodes + into_vc * pushed
            if boosting and x < clamp - 1e-3:
                if boost.sense == "wind":
                    sensed = y[wind] - y[inn] + boost.offset * ratio
                else:
                    sensed = y[inn] - fb + boost.offset
                dnodes = dnodes - into_wind * boost.drawn(boosting, sensed)

            # soft-start
            if running:
                excess = y[ss_slot] - fb - corner.softstart_clamp
                dss = rate * (1 - SOFTSTART_PULL * min(max(excess / SOFTSTART_WIDTH, 0.0), 1.0))
            else:
                dss = dvcap if y[ss_slot] > 0 else 0.0
            return np.concatenate((dnodes, (dx, dss, dvcap, dcoil)))

        def output(t, y):
            duty = self.duty(y[vc], stage.clock) if running else 0.0
            if ccm:
                current = max(y[coil_slot], 0.0)
            else:
                current = stage.dcm_current(duty, y[vcap_slot])[0] if duty > 0 else 0.0
            return y[vcap_slot] + ESR * (current - load(t))

        # FB crossing either trip ends a quiet stretch early
        def under(t, y):
            reference = y[inn] if self.uv_reference == "inn" else VREF
            return output(t, y) - (reference - corner.uv_trip - self.offsets.uv)

        def over(t, y):
            return output(t, y) - corner.ov_trip

        under.terminal = over.terminal = True
        if not self.two_sided:
            return rhs, (under, over)

        def above(t, y):
            return output(t, y) - (y[inn] + self.upper_trip + self.offsets.uv)

        above.terminal = True
        return rhs, (under, over, above)

    # RUN

    def run(self, state, mode, duration, load, clock, enable=None, clock_change=None, running=True):
        """Step the model from a state; returns the grid and FB, uv and boost on it.

        load(t) is the load current, enable(t) the EN pin, clock_change a (time, clock),
        and running False starts with the bias-good wait."""
        steps = int(round(duration / LOGIC_STEP))
        if steps < 1:
            raise ValueError(f"duration = {duration} is shorter than one logic step")
        enable = enable or (lambda t: True)
        times = np.arange(steps + 1) * LOGIC_STEP
        trace = {"fb": np.zeros(steps + 1), "uv": np.zeros(steps + 1, dtype=bool),
                 "up": np.zeros(steps + 1, dtype=bool),
                 "boost": np.zeros(steps + 1, dtype=bool), "ccm": np.zeros(steps + 1, dtype=bool)}
        memory = Memory(running=running and enable(0.0), mode=mode, stage=self.stages[clock],
                        seen=DELAY_STEPS + 1)
        if memory.running:
            memory.enabled_at = -math.inf
        scale = np.full(self.size, 1e-7)
        scale[self.coil] = 1e-8
        # stretches end at every scheduled change, so that the fine grid sees it
        schedule = sorted({int(round(at / LOGIC_STEP)) for at in self.changes(load, enable, clock_change, duration)})

        state = np.array(state, dtype=float)
        flags = self.decide(0, times[0], state, memory, load, enable, clock_change, trace)
        k, quiet = 0, False
        while k < steps:
            limit = min([index for index in schedule if index > k] + [steps])
            end = min(k + (QUIET_STEPS if quiet else 1), limit)
            rhs, crossing = self.derivative(flags, memory.stage, load)
            grid = times[k + 1:end + 1]
            states = integrate(rhs, state, times[k], times[end], scale, grid,
                               events=crossing if end > k + 1 else None)
            if states.shape[1] == 0:
                quiet = False
                continue
            previous, quiet = flags, True
            for j, column in enumerate(states.T, start=k + 1):
                state = column.copy()
                flags = self.decide(j, times[j], state, memory, load, enable, clock_change, trace)
                k = j
                if flags != previous:
                    quiet = False
                    break
            if len(states.T) < len(grid) or not memory.settled():
                quiet = False
        return times, trace, state, memory.mode

    def changes(self, load, enable, clock_change, duration):
        """Times of the scheduled events: the load's edges, EN's edges and the clock change."""
        found = list(getattr(load, "edges", ()))
        found += list(getattr(enable, "edges", ()))
        found += [edge + ENABLE_DELAY for edge in getattr(enable, "edges", ())]
        if clock_change is not None:
            found.append(clock_change[0])
        return [at for at in found if 0 < at < duration]

    def decide(self, k, t, state, memory, load, enable, clock_change, trace):
        """Logic at one grid point: enable, comparators, the boost's latch and the mode."""
        corner = self.corner
        if clock_change is not None and t >= clock_change[0] - 1e-12:
            memory.stage = self.stages[clock_change[1]]
        stage = memory.stage
        duty = self.duty(self.node(state, "vc"), stage.clock) if memory.running else 0.0
        fb = self.output(state, memory.mode, stage, load(t))

        # enable and its bias-good wait
        pin = enable(t)
        if not pin and (memory.running or memory.enabled_at is not None):
            memory.running, memory.enabled_at = False, None
            self.move_comp(state, corner.floor)
            memory.clear()
        if pin and memory.enabled_at is None:
            memory.enabled_at = t
        if pin and not memory.running and t >= memory.enabled_at + ENABLE_DELAY - 1e-12:
            memory.running = True
        if not memory.running:
            state[self.ss] = fb if fb > SOFTSTART_HOLD else 0.0
            duty = 0.0

        # comparators and the boost's latch
        state[self.x] = min(max(state[self.x], corner.floor), corner.clamp)
        reference = self.node(state, "inn") if self.uv_reference == "inn" else VREF
        low_release = self.hysteresis if memory.uv[-1] else 0.0
        high_release = self.hysteresis if memory.up[-1] else 0.0
        memory.push(memory.running and fb < reference - corner.uv_trip - self.offsets.uv + low_release,
                    memory.running and fb > corner.ov_trip,
                    memory.running and self.two_sided
                    and fb > self.node(state, "inn") + self.upper_trip + self.offsets.uv - high_release)
        uv, ov = memory.uv[0], memory.ov[0]
        if self.boost is not None:
            # R2's drop carries C3's current whenever FB moves, so the release compares
            # FB with inn directly, and the drop only shapes the current.
            boost = self.boost
            error = self.node(state, "inn") - fb + boost.offset
            above = memory.up[0]
            if uv or above:
                memory.tripped_at = t
            if not memory.running:
                side = 0
            elif uv:
                side = 1
            elif above:
                side = -1
            elif boost.hold is not None:
                side = memory.boosting if t < memory.tripped_at + boost.hold - 1e-12 else 0
            elif memory.boosting and memory.boosting * error >= boost.release:
                side = memory.boosting
            else:
                side = 0
            if boost.charge is not None:
                # The charge bound holds until the error is back under the release, so
                # that uv_comp's toggling at its trip does not rearm the boost. It bounds
                # the draw only, since the start needs about 30 pC sourced from wind.
                if memory.spent and abs(error) < boost.release:
                    memory.spent, memory.charge = False, 0.0
                if memory.spent and side == 1:
                    side = 0
                elif side == 1:
                    memory.charge += abs(self.boost_current(state, fb, side)) * LOGIC_STEP
                    memory.spent = memory.charge >= boost.charge
                elif not memory.spent:
                    memory.charge = 0.0
            memory.boosting = side if boost.sides == "both" or boost.charge is not None else bool(side)

        # conduction mode of this cycle-average
        if memory.mode == "DCM" and duty > 0:
            average, conducting = stage.dcm_current(duty, state[self.vcap])
            if conducting >= 1:
                memory.mode, state[self.coil] = "CCM", average
        elif memory.mode == "CCM":
            current = state[self.coil]
            ripple = (stage.vin - (stage.switch + stage.coil) * max(current, 0) - fb) * duty \
                / (stage.clock * stage.inductance)
            fall = fb + stage.drop(max(current, 1e-6)) + stage.coil * current
            if current <= 0 or (current - ripple / 2 <= 0 and fall > 0):
                memory.mode = "DCM"

        trace["fb"][k] = fb
        trace["uv"][k] = uv
        trace["up"][k] = memory.up[0]
        trace["boost"][k] = bool(memory.boosting)
        trace["ccm"][k] = memory.mode == "CCM"
        return (memory.running, uv, ov, memory.boosting, memory.mode)


QUIET_STEPS = 50  # logic steps in one stretch while no decision changes


class Memory:
    """Decisions carried from one grid point to the next."""

    def __init__(self, running, mode, stage, seen):
        self.running, self.mode, self.stage = running, mode, stage
        self.enabled_at = None
        self.length = seen
        self.clear()

    def clear(self):
        self.uv = [False] * self.length
        self.ov = [False] * self.length
        self.up = [False] * self.length
        self.boosting = False
        self.tripped_at = -math.inf
        self.charge, self.spent = 0.0, False

    def push(self, uv, ov, up=False):
        self.uv = self.uv[1:] + [uv]
        self.ov = self.ov[1:] + [ov]
        self.up = self.up[1:] + [up]

    def settled(self):
        return len(set(self.uv)) == 1 and len(set(self.ov)) == 1 and len(set(self.up)) == 1


class Stuck(Exception):
    pass


def integrate(rhs, state, start, end, scale, grid=None, events=None, limit=1500):
    """Continuous states from start to end, at the grid's times; a failed step is an error.

    A terminal event ends the stretch early, and only the grid points before it are
    returned. LSODA is fastest here but can stall in its non-stiff method right after
    a mode change, so a stretch that takes over a limit of evaluations is redone by Radau."""
    grid = np.array([end]) if grid is None else grid
    calls = [0]

    def counted(t, y):
        calls[0] += 1
        if calls[0] > limit:
            raise Stuck
        return rhs(t, y)

    try:
        result = solve_ivp(counted, (start, end), state, method="LSODA", rtol=1e-6, atol=scale,
                           t_eval=grid, events=events)
    except Stuck:
        result = solve_ivp(rhs, (start, end), state, method="Radau", rtol=1e-6, atol=scale,
                           t_eval=grid, events=events)
    values = np.asarray(result.y, dtype=float).reshape(len(state), -1)
    if result.status < 0 or not np.all(np.isfinite(values)):
        raise RuntimeError(f"integration failed at {start * 1e6:.2f} us: {result.message}")
    if result.status == 0 and values.shape[1] != len(grid):
        raise RuntimeError(f"integration from {start * 1e6:.2f} us returned {values.shape[1]} of {len(grid)} points")
    return values


# CASES

STEP_EDGE = 100e-9
GLITCH = 1e-6
AFTER_STEP = 300e-6
AFTER_START = 250e-6
AFTER_GLITCH = 150e-6


class Load:
    """A load current with one edge."""

    def __init__(self, before, after=None, at=math.inf, edge=STEP_EDGE):
        self.before, self.after, self.at, self.edge = before, before if after is None else after, at, edge
        self.edges = () if math.isinf(at) else (at,)

    def __call__(self, t):
        if t <= self.at:
            return self.before
        return self.before + (self.after - self.before) * min((t - self.at) / self.edge, 1.0)


class Enable:
    """EN low over one interval."""

    def __init__(self, low_from, low_to):
        self.low_from, self.low_to = low_from, low_to
        self.edges = (low_from, low_to)

    def __call__(self, t):
        return not self.low_from - 1e-12 <= t < self.low_to - 1e-12


@dataclass(frozen=True)
class Case:
    kind: str  # step, start, glitch or fsel
    corner: Corner
    clock: float = 1e6
    offsets: Offsets = NOMINAL
    boost: Boost | None = None
    uv_reference: str = "inn"
    softstart_ramp: float | None = None
    load: float = LOADS[0]
    clock_after: float | None = None

    def label(self):
        text = {"step": f"load step, {self.clock / 1e6:.0f} MHz",
                "start": "start into 50 mA",
                "glitch": "1 us EN glitch, 50 mA",
                "fsel": f"FSEL {self.clock / 1e6:.0f} to {(self.clock_after or 0) / 1e6:.0f} MHz, {self.load * 1e3:.0f} mA"}
        return text[self.kind]


def simulate(text, case):
    """Run one case and return its figures."""
    converter = Converter(text, case.corner, case.offsets, case.boost, case.uv_reference, case.softstart_ramp)
    if case.kind == "step":
        state, mode = converter.steady(LOADS[0], case.clock)
        load = Load(LOADS[0], LOADS[1], LEAD)
        times, trace, _, _ = converter.run(state, mode, LEAD + AFTER_STEP, load, case.clock)
        figures = disturbance(times, trace["fb"], LEAD)
        active = np.nonzero(trace["uv"] & (times >= LEAD))[0]
        figures["hold"] = times[active[-1]] - LEAD if len(active) else 0.0
    elif case.kind == "start":
        state, mode = converter.collapsed(LOADS[1])
        times, trace, _, _ = converter.run(state, mode, AFTER_START, Load(LOADS[1]), case.clock, running=False)
        figures = start_up(times, trace["fb"], 0.0)
    elif case.kind == "glitch":
        state, mode = converter.steady(LOADS[1], case.clock)
        times, trace, _, _ = converter.run(state, mode, LEAD + AFTER_GLITCH, Load(LOADS[1]), case.clock,
                                           enable=Enable(LEAD, LEAD + GLITCH))
        figures = disturbance(times, trace["fb"], LEAD)
        figures.update(start_up(times, trace["fb"], LEAD))
    elif case.kind == "fsel":
        if case.clock_after not in CLOCKS:
            raise ValueError(f"FSEL case needs a clock after the change, not {case.clock_after}")
        state, mode = converter.steady(case.load, case.clock)
        times, trace, _, _ = converter.run(state, mode, LEAD + AFTER_STEP, Load(case.load), case.clock,
                                           clock_change=(LEAD, case.clock_after))
        figures = disturbance(times, trace["fb"], LEAD)
    else:
        raise ValueError(f"unknown case {case.kind}")
    return figures


def simulate_all(text, cases, workers=2):
    """Figures of every case in order, on at most two processes."""
    jobs = [(text, case) for case in cases]
    if workers <= 1 or len(jobs) < 2:
        return [simulate(*job) for job in jobs]
    import multiprocessing
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        return pool.starmap(simulate, jobs, chunksize=1)


# FIGURES

def disturbance(times, fb, event, band=SETTLE_BAND):
    """Undershoot, recovery ratio, peak time and last band entry after an event.

    The recovery is the largest rise above the level before the event after the minimum,
    or 0. A peak on the last point or a trace that ends outside the band is undecided
    and gives None."""
    times, fb = np.asarray(times, dtype=float), np.asarray(fb, dtype=float)
    if times.shape != fb.shape or len(times) < 3 or not np.all(np.isfinite(fb)):
        raise ValueError("trace is empty, ragged or not finite")
    window = (times >= event - 2e-6) & (times < event)
    after = times >= event
    if window.sum() < 2 or after.sum() < 3:
        raise ValueError("trace does not cover 2 us before the event and the time after it")
    level = fb[window].mean()
    t_after, f_after = times[after], fb[after]
    lowest = int(np.argmin(f_after))
    undershoot = level - f_after[lowest]
    tail = f_after[lowest:]
    rise = max(tail.max() - level, 0.0)
    ratio = rise / undershoot if undershoot > 0 else None
    peak_time = None
    if rise > 0:
        top = int(np.argmax(tail))
        if top < len(tail) - 1:
            peak_time = t_after[lowest + top] - event
    entry = last_entry(t_after, np.abs(f_after - level) > band, event)
    return {"level": level, "undershoot": undershoot, "overshoot": f_after.max() - level,
            "rise": rise, "ratio": ratio, "peak_time": peak_time, "band_entry": entry}


def last_entry(times, outside, since):
    """Time after `since` of the last entry into a band; 0 if never outside, None if it ends outside."""
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    return times[np.nonzero(outside)[0][-1] + 1] - since


def start_up(times, fb, start, band=REGULATION_BAND):
    """Last entry into 1.2 V within 3% after a start, and the peak; None if it ends outside."""
    times, fb = np.asarray(times, dtype=float), np.asarray(fb, dtype=float)
    after = times >= start
    if after.sum() < 3 or not np.all(np.isfinite(fb)):
        raise ValueError("trace does not cover the start")
    t_after, f_after = times[after], fb[after]
    settle = last_entry(t_after, np.abs(f_after - VREF) > band, start)
    return {"settle": settle, "peak": f_after.max()}


def run_length(figures):
    """Transistor run after a load step: the later of peak and band entry, plus 20%."""
    if figures["band_entry"] is None:
        return None
    return max(figures["band_entry"], figures["peak_time"] or 0.0) * RUN_SPARE


def cpu_minutes(run):
    simulated = (PRESET_TIME + STEP_TIME + run) * 1e6
    return tuple(rate * simulated for rate in CPU_MINUTES_PER_US)


def worst(values, pick=max):
    """The worst of several figures; an undecided one (None) is the worst of all."""
    values = list(values)
    if not values:
        raise ValueError("no figures to pick from")
    if any(value is None for value in values):
        return None
    return pick(values)


# BOOST WINDOW

# The window: the step back within 1 mV inside WINDOW_RECOVERY with a recovery ratio of
# at most WINDOW_RATIO, and the start into 50 mA settled inside WINDOW_START under
# WINDOW_PEAK, at every corner and crossing, both clocks, every offset case.
WINDOW_RECOVERY = 100e-6
WINDOW_RATIO = 0.2
WINDOW_START = 120e-6
WINDOW_PEAK = 1.28
BOOST_BOUNDS = (1.4e-6, 1.7e-6, 2.0e-6)  # A, each over BOOST_SPANS
BOOST_SPANS = (0.2, 0.25)  # V of R2's drop
BOOST_HOLDS = (15e-6, 30e-6, 50e-6, 80e-6)
# The sensed drop's own offset, 3 sigma, taken as uv_comp's 2.2 mV until the cell's
# mismatch run replaces it
SENSE_OFFSET = 3 * UV_TRIP_SIGMA


def sensed_offsets(boost, ratio):
    """The boost with its sensed-drop offset at plus and minus 3 sigma, as V at FB."""
    return [dataclasses.replace(boost, offset=sign * SENSE_OFFSET / ratio) for sign in (1, -1)]


def load_cases(boost, uv_reference="inn", offsets=(NOMINAL,) + OPPOSED, corners=CORNERS):
    return [Case("step", corner, clock, offset, boost, uv_reference)
            for corner in corners for clock in CLOCKS for offset in offsets]


def start_cases(boost, uv_reference="inn", offsets=(NOMINAL,) + OPPOSED, corners=CORNERS, spread=True):
    cases = [Case("start", corner, 1e6, offset, boost, uv_reference) for corner in corners for offset in offsets]
    if spread:
        cases += [Case("start", corner, 1e6, offset, boost, uv_reference, ramp)
                  for corner in corners for offset in OPPOSED for ramp in SOFTSTART_CROSSINGS]
    return cases


def starts_clean(figures):
    return figures["settle"] is not None and figures["settle"] <= WINDOW_START and figures["peak"] < WINDOW_PEAK


def recovers(figures):
    return figures["band_entry"] is not None and figures["band_entry"] <= WINDOW_RECOVERY \
        and figures["ratio"] is not None and figures["ratio"] <= WINDOW_RATIO


def offset_cases(boost, ratio, corners):
    steps, starts = [], []
    for sensed in sensed_offsets(boost, ratio):
        steps += load_cases(sensed, offsets=OPPOSED, corners=corners)
        starts += start_cases(sensed, offsets=OPPOSED, corners=corners, spread=False)
    return steps, starts


def window_point(text, boost, corners=CORNERS + CROSSINGS, workers=2):
    """Worst figures of one boost over every corner, clock and offset case."""
    ratio = Network(text, CORNERS[0]).parts()
    ratio = ratio.r2 / ratio.r1
    steps, starts = offset_cases(boost, ratio, corners)
    figures = simulate_all(text, steps + starts, workers)
    stepped, started = figures[:len(steps)], figures[len(steps):]
    return {"boost": boost,
            "inside": all(recovers(f) for f in stepped) and all(starts_clean(f) for f in started),
            "band_entry": worst(f["band_entry"] for f in stepped),
            "ratio": worst(f["ratio"] for f in stepped),
            "undershoot": max(f["undershoot"] for f in stepped),
            "settle": worst(f["settle"] for f in started),
            "peak": max(f["peak"] for f in started)}


def window(text, bounds=BOOST_BOUNDS, spans=BOOST_SPANS, holds=BOOST_HOLDS, workers=2):
    """Every grid point of bound, span and hold, each with its worst figures."""
    return [window_point(text, Boost(bound, span=span, sides="both", hold=hold), workers=workers)
            for bound in bounds for span in spans for hold in holds]


def run_lengths(rows):
    """Transistor run after the step for each corner and clock: the slowest case plus 20%."""
    lengths = {}
    for case, figures in rows:
        if case.kind != "step":
            continue
        key = (case.corner.name, case.clock)
        if figures["band_entry"] is None:
            lengths[key] = None
        elif key not in lengths or lengths[key] is not None:
            lengths[key] = max(lengths.get(key) or 0.0, run_length(figures))
    return lengths


# TABLES

def microseconds(value):
    return "undecided" if value is None else f"{value * 1e6:.1f} us"


def write_cases(out, rows):
    out.write("| corner | case | offsets | soft-start | undershoot | ratio | recovery peak | band entry "
              "| settle | peak | transistor run | CPU minutes |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n")
    for case, figures in rows:
        ramp = case.softstart_ramp or case.corner.softstart_ramp
        sensed = "" if case.boost is None or case.boost.offset == 0 else \
            f", sense {case.boost.offset * 1e3:+.2f} mV"
        cells = [case.corner.name, case.label(), case.offsets.label() + sensed,
                 f"{ramp * 1e6:.1f} us" if case.kind == "start" else ""]
        if case.kind == "start":
            cells += ["", "", "", ""]
        else:
            ratio = figures["ratio"]
            cells += [f"{figures['undershoot'] * 1e3:.1f} mV", "" if ratio is None else f"{ratio:.3f}",
                      "none" if figures["rise"] == 0 else microseconds(figures["peak_time"]),
                      microseconds(figures["band_entry"])]
        if "settle" in figures:
            cells += [microseconds(figures["settle"]), f"{figures['peak']:.4f} V"]
        else:
            cells += ["", f"{figures['level'] + figures['overshoot']:.4f} V"]
        if case.kind == "step":
            run = run_length(figures)
            if run is None:
                cells += ["undecided", ""]
            else:
                low, high = cpu_minutes(run)
                cells += [f"{run * 1e6:.0f} us", f"{low:.0f} to {high:.0f}"]
        else:
            cells += ["", ""]
        out.write("| " + " | ".join(cells) + " |\n")


def write_inputs(out):
    out.write("| corner | VIN | Vp 1 / 2 MHz | valley | EA clamp | EA floor | uv trip | ov trip "
              "| soft-start ramp | soft-start clamp |\n|---|---|---|---|---|---|---|---|---|---|\n")
    for c in CORNERS + CROSSINGS:
        out.write(f"| {c.name} | {c.vin:.1f} V | {c.vp_1mhz:.3f} / {c.vp_2mhz:.3f} V | {c.valley:.3f} V "
                  f"| {c.clamp:.3f} V | {c.floor * 1e3:.0f} mV | {c.uv_trip * 1e3:.1f} mV "
                  f"| {c.ov_trip:.4f} V | {c.softstart_ramp * 1e6:.1f} us | {c.softstart_clamp * 1e3:.0f} mV |\n")
    out.write(f"\nEA offset sigma {AMPLIFIER_OFFSET_SIGMA * 1e3:.3f} mV, uv trip sigma {UV_TRIP_SIGMA * 1e3:.3f} mV, "
              f"sensed drop offset {SENSE_OFFSET * 1e3:.1f} mV, uv hysteresis {UV_HYSTERESIS * 1e3:.1f} mV, "
              f"uv push {UV_PUSH * 1e6:.1f} uA, ov pull {OV_PULL * 1e6:.0f} uA, comparator delay "
              f"{COMPARATOR_DELAY * 1e9:.0f} ns\n")


def write_window(out, rows):
    out.write("| bound | span | gm | hold | inside | worst band entry | worst ratio | worst undershoot "
              "| worst start | worst start peak |\n|---|---|---|---|---|---|---|---|---|---|\n")
    for row in rows:
        boost = row["boost"]
        ratio = "undecided" if row["ratio"] is None else f"{row['ratio']:.3f}"
        out.write(f"| {boost.current * 1e6:.1f} uA | {boost.span * 1e3:.0f} mV | {boost.gm * 1e6:.1f} uA/V "
                  f"| {boost.hold * 1e6:.0f} us | {'yes' if row['inside'] else 'no'} | {microseconds(row['band_entry'])} "
                  f"| {ratio} | {row['undershoot'] * 1e3:.1f} mV | {microseconds(row['settle'])} "
                  f"| {row['peak']:.4f} V |\n")


def write_runs(out, rows):
    out.write("| corner | clock | slowest case after the step, plus 20% |\n|---|---|---|\n")
    for (name, clock), length in run_lengths(rows).items():
        out.write(f"| {name} | {clock / 1e6:.0f} MHz | {microseconds(length)} |\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        raise SystemExit("usage: python3 -m katydid.model [NETWORK]")
    try:
        text = (Path(argv[0]) if argv else FAST).read_text()
        for corner in CORNERS + CROSSINGS:
            Converter(text, corner, boost=PLAN_BOOST)
    except (OSError, ValueError, KeyError) as error:
        sys.stderr.write(f"model: {error}\n")
        return 2
    out = sys.stdout
    write_inputs(out)

    out.write("\n## Boost window, every corner and crossing, offsets opposed\n\n")
    rows = window(text)
    write_window(out, rows)
    chosen = next(row for row in rows if row["boost"] == PLAN_BOOST) if PLAN_BOOST in [r["boost"] for r in rows] \
        else window_point(text, PLAN_BOOST)

    ratio = Network(text, CORNERS[0]).parts()
    ratio = ratio.r2 / ratio.r1
    cases = []
    for sensed in sensed_offsets(PLAN_BOOST, ratio):
        cases += load_cases(sensed, corners=CORNERS + CROSSINGS) + start_cases(sensed, corners=CORNERS + CROSSINGS)
    cases += [Case("glitch", corner, 1e6, NOMINAL, PLAN_BOOST, load=LOADS[1]) for corner in CORNERS] \
        + [Case("fsel", corner, 1e6, NOMINAL, PLAN_BOOST, load=LOADS[0], clock_after=2e6) for corner in CORNERS] \
        + [Case("fsel", corner, 2e6, NOMINAL, PLAN_BOOST, load=LOADS[1], clock_after=1e6) for corner in CORNERS]
    case_figures = list(zip(cases, simulate_all(text, cases)))
    out.write(f"\n## Design boost: {PLAN_BOOST.current * 1e6:.1f} uA over {PLAN_BOOST.span * 1e3:.0f} mV, "
              f"held {PLAN_BOOST.hold * 1e6:.0f} us\n\n")
    write_cases(out, case_figures)
    out.write("\n")
    write_runs(out, case_figures)
    return 0 if chosen["inside"] else 1


if __name__ == "__main__":
    sys.exit(main())
