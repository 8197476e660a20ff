"""Square met5 spiral with a met4 underpass: Crols's model, two second methods, synthesis and the bench model."""

import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from qtank import corners as corners_module
from qtank import kit as kit_module

MU0 = 4e-7 * math.pi

# The Design of a 1.9 GHz CMOS RF Bandpass Amplifier, section II.4, equation (2)
K_L = 1.3e-7

# reading of equation (2); see docs/spiral.md
AREA_EXPONENT = 5 / 3
WIDTH_EXPONENT = 2

# current crowding, after Kuhn and Ibrahim: R = Rdc (1 + (w/wcrit)^2 / 10), wcrit = 3.1 (W+S) Rsh / (mu0 W^2)
CROWDING_SHAPE = 3.1
CROWDING_DIVISOR = 10

# Synthesis takes only geometries where Crols's inductance lies this close to both second methods. Our reading of
# equation (2) runs high on densely filled spirals, and an optimiser would otherwise seek that error out as Q.
AGREEMENT = 0.05

# Mohan's current-sheet coefficients for a square spiral
MOHAN_SQUARE = (1.27, 2.07, 0.18, 0.13)

# ngspice 45 applies the kit resistors' tc1 and tc2 from its own 27 C, not from the model's tref of 30 C
# (tests/test_spiral_bench.py holds a res_generic_m5 at each corner against this).
SIMULATOR_TNOM = 27.0

# The eddy branch of the bench model has this resistance over its reactance at the centre at tt, or less where its
# inductance would take more than EDDY_SHARE of the spiral's. Its inductance falls by about 1/ratio^2 as the
# resistance falls, so a low ratio moves the bench's inductance with the res corner.
EDDY_RATIO = 20.0
EDDY_SHARE = 0.8
EDDY_WIDTH_SCALE = 100

# the bench model in ngspice agrees with the tool's inductance, Q and loss within this at every corner
BENCH_AGREEMENT = 0.02

DEFAULT_KIT = Path("design/kit/sky130A.toml")
DEFAULT_BAND = Path("bands/bpa_1g9.toml")
MODEL_PATH = Path("benches/models/spiral_1g9_model.spice")


# the bench model's capacitance at each cap corner, chosen by its cap_side parameter
CAP_SIDES = ("low", "typ", "high")


def cap_side(cap):
    return CAP_SIDES.index(cap) - 1


class SpiralError(ValueError):
    pass


# metal stack

@dataclass(frozen=True)
class Layer:
    rsh: dict
    sw_dw: dict
    dw: float
    tc1: float
    tc2: float
    thickness: float
    height: float
    area_cap: dict
    fringe_cap: dict
    min_width: float
    min_spacing: float

    def sheet(self, res, temp):
        """Sheet resistance in ohm/sq at a res corner and temperature, as ngspice applies the kit's model."""
        delta = temp - SIMULATOR_TNOM
        return self.rsh[res] * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    def effective_width(self, width, res):
        # the kit's model narrows by dw = -sw_dw/2 - dw/2 on each side
        return width + self.sw_dw[res] + self.dw


@dataclass(frozen=True)
class Stack:
    top: Layer
    under: Layer
    overlap_cap: float
    via_cut_r: dict
    via_border: float
    via_size: float
    via_spacing: float
    via_surround: float
    via_min_width: float
    grid: float

    @classmethod
    def from_kit(cls, values):
        def value(name):
            if name not in values:
                raise SpiralError(f"the kit values hold no {name}")
            return values[name].value

        def corners_of(name, suffixes=("typ", "high", "low")):
            return {suffix: value(f"{name}_{suffix}") for suffix in suffixes}

        def layer(metal):
            return Layer(
                rsh=corners_of(f"{metal}_rsh"), sw_dw=corners_of(f"{metal}_sw_dw"), dw=value(f"{metal}_dw"),
                tc1=value(f"{metal}_tc1"), tc2=value(f"{metal}_tc2"),
                thickness=value(f"{metal}_thickness"), height=value(f"{metal}_height"),
                area_cap={"typ": value(f"{metal}_area_cap"), "high": value(f"{metal}_area_cap_high"),
                          "low": value(f"{metal}_area_cap_low")},
                fringe_cap={"typ": value(f"{metal}_fringe_cap"), "high": value(f"{metal}_fringe_cap_high"),
                            "low": value(f"{metal}_fringe_cap_low")},
                min_width=value(f"{metal}_min_width"), min_spacing=value(f"{metal}_min_spacing"))

        return cls(top=layer("met5"), under=layer("met4"), overlap_cap=value("met5_met4_overlap_cap"),
                   via_cut_r=corners_of("via4_cut_r"), via_border=value("via4_cut_border"),
                   via_size=value("via4_cut_size"), via_spacing=value("via4_cut_spacing"),
                   via_surround=value("via4_met5_surround"), via_min_width=value("via4_min_width"),
                   grid=value("grid"))


def load_stack(path=DEFAULT_KIT):
    try:
        return Stack.from_kit(kit_module.load(path))
    except kit_module.KitError as error:
        raise SpiralError(str(error)) from None


# geometry

@dataclass(frozen=True)
class Spiral:
    turns: float
    width: float
    spacing: float
    outer: float
    under_width: float = 0.0

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def underpass_width(self):
        return self.under_width or self.width

    @property
    def inner(self):
        return self.outer - 2 * (self.turns * self.width + (self.turns - 1) * self.spacing)

    @property
    def segment_count(self):
        return int(round(4 * self.turns))

    def segment_lengths(self):
        return list(self._lengths)

    # the sizing reads the length a few hundred thousand times a band
    @cached_property
    def _lengths(self):
        side = self.outer - self.width
        return tuple(side if k == 0 else side - ((k - 1) // 2) * self.pitch for k in range(self.segment_count))

    def segments(self):
        """Centre lines as (x0, y0, x1, y1) in um, clockwise from the outer top-left corner."""
        steps = ((1, 0), (0, -1), (-1, 0), (0, 1))
        x, y = self.width / 2, -self.width / 2
        found = []
        for k, length in enumerate(self.segment_lengths()):
            dx, dy = steps[k % 4]
            found.append((x, y, x + dx * length, y + dy * length))
            x, y = x + dx * length, y + dy * length
        return found

    @cached_property
    def length(self):
        return sum(self._lengths)

    @property
    def crossings(self):
        return math.ceil(self.turns) - 1

    @property
    def under_length(self):
        # from the inner landing, under every turn, to a landing one pitch outside the outer turn
        return math.ceil(self.turns) * self.pitch

    def check(self, stack=None):
        if self.segment_count != 4 * self.turns or self.turns < 1:
            raise SpiralError(f"{self}: turns must be a whole number of quarter turns, at least 1")
        if min(self.width, self.spacing, self.outer) <= 0:
            raise SpiralError(f"{self}: width, spacing and outer size must be positive")
        if self.inner <= 0 or self.segment_lengths()[-1] <= self.width:
            raise SpiralError(f"{self}: the turns do not fit inside the outer size")
        if stack is not None:
            if self.width < stack.top.min_width or self.spacing < stack.top.min_spacing:
                raise SpiralError(f"{self}: under met5's minimum width {stack.top.min_width} or spacing {stack.top.min_spacing} um")
            if self.underpass_width < stack.under.min_width:
                raise SpiralError(f"{self}: underpass under met4's minimum width {stack.under.min_width} um")
            if self.via_cuts(stack) < 1:
                raise SpiralError(f"{self}: no via4 cut fits in the underpass landing")
        return self

    def via_cuts(self, stack):
        """Cuts in one landing, as Magic's squares-grid rule places them in the via area."""
        def along(side):
            area = side - 2 * stack.via_surround
            if area < stack.via_min_width:
                return 0
            return int((area - 2 * stack.via_border + stack.via_spacing) // (stack.via_size + stack.via_spacing))
        return along(self.width) * along(self.underpass_width)


# inductance: Crols's reading, Mohan and Greenhouse

def crols_inductance(spiral):
    """Equation (2) in our reading: Ar the outer area, eta_Ar the winding's share of it, eta_W = W/(W+S)."""
    area = (spiral.outer * 1e-6) ** 2
    area_fill = 1 - (spiral.inner / spiral.outer) ** 2
    width_fill = spiral.width / spiral.pitch
    return K_L * area ** 1.5 / (spiral.width * 1e-6) ** 2 * area_fill ** AREA_EXPONENT * width_fill ** WIDTH_EXPONENT


def mohan_inductance(spiral):
    c1, c2, c3, c4 = MOHAN_SQUARE
    average = (spiral.outer + spiral.inner) / 2 * 1e-6
    fill = (spiral.outer - spiral.inner) / (spiral.outer + spiral.inner)
    return MU0 * spiral.turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def _geometric_mean_distance(distance, width):
    ratio = (width / distance) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * math.exp(-series)


def _filament_mutual(a0, a1, b0, b1, distance):
    """Mutual inductance in H of two parallel filaments spanning [a0, a1] and [b0, b1] (um) at a distance (um)."""
    def primitive(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)
    total = primitive(a1 - b0) - primitive(a0 - b0) - primitive(a1 - b1) + primitive(a0 - b1)
    return MU0 / (4 * math.pi) * total * 1e-6


def greenhouse_inductance(spiral, thickness):
    """Greenhouse's sum of the segments' self inductances and their mutual inductances, in H."""
    segments = spiral.segments()
    total = 0.0
    for x0, y0, x1, y1 in segments:
        length = abs(x1 - x0) + abs(y1 - y0)
        bulk = spiral.width + thickness
        total += MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / bulk) + 0.50049 + bulk / (3 * length))
    for i, (ax0, ay0, ax1, ay1) in enumerate(segments):
        for bx0, by0, bx1, by1 in segments[i + 1:]:
            a_horizontal, b_horizontal = ay0 == ay1, by0 == by1
            if a_horizontal != b_horizontal:
                continue
            if a_horizontal:
                distance = abs(ay0 - by0)
                span_a, span_b = (ax0, ax1), (bx0, bx1)
            else:
                distance = abs(ax0 - bx0)
                span_a, span_b = (ay0, ay1), (by0, by1)
            if distance == 0:
                continue
            sense = 1 if (span_a[1] - span_a[0]) * (span_b[1] - span_b[0]) > 0 else -1
            a0, a1 = sorted(span_a)
            b0, b1 = sorted(span_b)
            gmd = _geometric_mean_distance(distance, spiral.width)
            total += 2 * sense * _filament_mutual(a0, a1, b0, b1, gmd)
    return total


# loss, capacitance and Q

def skin_depth(resistivity, frequency):
    return math.sqrt(2 * resistivity / (2 * math.pi * frequency * MU0))


def skin_factor(thickness_um, sheet, frequency):
    """AC over DC resistance of a strip carrying current on both faces (the exact one-dimensional result)."""
    if frequency <= 0:
        return 1.0
    u = thickness_um * 1e-6 / skin_depth(sheet * thickness_um * 1e-6, frequency)
    if u < 1e-3:
        return 1.0
    return u / 2 * (math.sinh(u) + math.sin(u)) / (math.cosh(u) - math.cos(u))


def crowding(spiral, sheet, frequency):
    """Equation (3)'s bracket in our reading, W/delta, the loss that the neighbouring turns' field adds."""
    width = spiral.width * 1e-6
    critical = CROWDING_SHAPE * spiral.pitch * 1e-6 * sheet / (MU0 * width ** 2)
    return (2 * math.pi * frequency / critical) ** 2 / CROWDING_DIVISOR


@dataclass(frozen=True)
class Loss:
    turns_dc: float
    turns_skin: float
    crowding: float
    under: float
    vias: float

    @property
    def total(self):
        return self.turns_dc * self.turns_skin + self.crowding + self.under + self.vias


def series_loss(spiral, stack, res, temp, frequency):
    """Series resistance in ohm. The crowding term takes the drawn width: it scales as 1/Rsh, and the kit's
    corner narrowing is a one-percent change of a correction."""
    top_sheet = stack.top.sheet(res, temp)
    under_sheet = stack.under.sheet(res, temp)
    skin = skin_factor(stack.top.thickness, top_sheet, frequency)
    turns_dc = top_sheet * spiral.length / stack.top.effective_width(spiral.width, res)
    crowded = top_sheet * spiral.length / spiral.width * skin * crowding(spiral, top_sheet, frequency)
    under = (under_sheet * spiral.under_length / stack.under.effective_width(spiral.underpass_width, res)
             * skin_factor(stack.under.thickness, under_sheet, frequency))
    vias = 2 * stack.via_cut_r[res] / spiral.via_cuts(stack)
    return Loss(turns_dc, skin, crowded, under, vias)


@dataclass(frozen=True)
class Capacitance:
    substrate: float
    under_substrate: float
    feedthrough: float

    @property
    def port1(self):
        return self.substrate / 2

    @property
    def port2(self):
        return self.substrate / 2 + self.under_substrate


def capacitances(spiral, stack, cap="typ"):
    """Equation (5) over the winding's area, the edge fringe, the underpass, and the underpass overlap, in F."""
    winding = spiral.outer ** 2 - spiral.inner ** 2
    edges = 4 * (spiral.outer + spiral.inner)
    substrate = (stack.top.area_cap[cap] * winding + stack.top.fringe_cap[cap] * edges) * 1e-18
    under_area = spiral.under_length * spiral.underpass_width
    under_edges = 2 * spiral.under_length
    under_substrate = (stack.under.area_cap[cap] * under_area + stack.under.fringe_cap[cap] * under_edges) * 1e-18
    feedthrough = stack.overlap_cap * spiral.crossings * spiral.width * spiral.underpass_width * 1e-18
    return Capacitance(substrate, under_substrate, feedthrough)


@dataclass(frozen=True)
class Figures:
    frequency: float
    impedance: complex

    @property
    def admittance(self):
        return 1 / self.impedance

    @property
    def q(self):
        return self.impedance.imag / self.impedance.real

    @property
    def effective_inductance(self):
        return self.impedance.imag / (2 * math.pi * self.frequency)

    @property
    def loss(self):
        """Parallel loss conductance at the port, in S, the tank loss that the cell must make up."""
        return self.admittance.real


def one_port(inductance, resistance, capacitance, frequency):
    """Port 1 driven, port 2 and the substrate grounded."""
    omega = 2 * math.pi * frequency
    series = complex(resistance, omega * inductance)
    admittance = 1 / series + 1j * omega * (capacitance.port1 + capacitance.feedthrough)
    return 1 / admittance


def figures(spiral, stack, res, cap, temp, frequency, inductance=None):
    inductance = crols_inductance(spiral) if inductance is None else inductance
    resistance = series_loss(spiral, stack, res, temp, frequency).total
    return Figures(frequency, one_port(inductance, resistance, capacitances(spiral, stack, cap), frequency))


def self_resonance(spiral, stack, res="typ", cap="typ", temp=SIMULATOR_TNOM, inductance=None):
    """The frequency at which the one-port's reactance crosses zero, in Hz."""
    def reactance(frequency):
        return figures(spiral, stack, res, cap, temp, frequency, inductance).impedance.imag
    low, high = 1e7, 1e7
    while reactance(high) > 0:
        low, high = high, high * 1.5
        if high > 1e12:
            raise SpiralError(f"{spiral}: no self-resonance below 1 THz")
    return brentq(reactance, low, high, xtol=1e3)


def q_curve(spiral, stack, frequencies, inductance=None, res="typ", cap="typ", temp=SIMULATOR_TNOM):
    return np.array([figures(spiral, stack, res, cap, temp, f, inductance).q for f in frequencies])


# synthesis

@dataclass(frozen=True)
class Target:
    inductance: float
    frequency: float
    outer_max: float
    resonance_ratio: float


def agrees(spiral, stack, tolerance=AGREEMENT):
    crols = crols_inductance(spiral)
    seconds = (greenhouse_inductance(spiral, stack.top.thickness), mohan_inductance(spiral))
    return all(abs(crols / second - 1) <= tolerance for second in seconds)


def _snap(value, step):
    return round(round(value / step) * step, 6)


def synthesise(target, stack, widths=None, spacings=None, turns=None):
    """The geometry of the target inductance with the best Q at the centre at tt, on the grid and within met5's rules."""
    if target.inductance is None or not target.inductance > 0:
        raise SpiralError(f"no inductance to synthesise: {target.inductance!r}; the sizing chooses it")
    step = max(stack.grid * 2, 0.01)
    widths = widths if widths is not None else np.arange(max(2.0, stack.top.min_width), 30.01, 0.5)
    spacings = spacings if spacings is not None else np.arange(stack.top.min_spacing, 4.01, 0.4)
    turns = turns if turns is not None else np.arange(1.5, 10.01, 0.25)
    best = None
    for n in turns:
        for width in widths:
            for spacing in spacings:
                width, spacing = _snap(width, step), _snap(spacing, step)

                def error(outer):
                    return crols_inductance(Spiral(n, width, spacing, outer)) - target.inductance

                smallest = 2 * (n * width + (n - 1) * spacing) + 2 * (width + spacing)
                if smallest >= target.outer_max or error(target.outer_max) < 0:
                    continue
                low = smallest if error(smallest) < 0 else None
                if low is None:
                    continue
                outer = _snap(brentq(error, low, target.outer_max, xtol=1e-4), step)
                spiral = Spiral(float(n), width, spacing, outer)
                try:
                    spiral.check(stack)
                except SpiralError:
                    continue
                if outer > target.outer_max:
                    continue
                result = figures(spiral, stack, "typ", "typ", SIMULATOR_TNOM, target.frequency)
                if best is not None and result.q <= best[1]:
                    continue
                if self_resonance(spiral, stack) < target.resonance_ratio * target.frequency:
                    continue
                if not agrees(spiral, stack):
                    continue
                best = (spiral, result.q)
    if best is None:
        raise SpiralError(f"no spiral of {target.inductance * 1e9:.3g} nH fits within {target.outer_max} um")
    return best[0]


# band file

@dataclass(frozen=True)
class Band:
    name: str
    centre: float
    target: Target
    limits: Path
    kit: str
    model: str


def read_band(path=DEFAULT_BAND):
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"no band file {path}")
    try:
        data = tomllib.loads(path.read_text())
        spiral = data["spiral"]
        centre = float(data["centre_mhz"]) * 1e6
        if "inductance_nh" in spiral:
            raise SpiralError(f"{path}: [spiral] gives inductance_nh, but the sizing chooses the inductance; remove it")
        target = Target(None, centre, float(spiral["outer_max_um"]), float(spiral["resonance_ratio"]))
        band = Band(str(data["name"]), centre, target, Path(data["limits"]), str(data["kit"]), str(spiral["model"]))
    except tomllib.TOMLDecodeError as error:
        raise SpiralError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise SpiralError(f"{path}: missing or garbled {error}") from None
    if min(centre, target.outer_max, target.resonance_ratio) <= 0:
        raise SpiralError(f"{path}: centre, outer size and resonance ratio must be positive")
    return band


# each band's own outputs

def report_path(band):
    return Path("design") / band.name / "spiral.toml"


def model_path(band, method="crols"):
    return Path("benches/models") / f"{model_name(band, method)}.spice"


def model_name(band, method="crols"):
    return band.model if method == "crols" else f"{band.model}_{method}"


def design_path(band):
    return Path("design") / band.name / "design.toml"


def chosen(design_file, band_path):
    """The inductance in H and the geometry that the sizing chose for the band, from its design.toml."""
    design_file = Path(design_file)
    if not design_file.is_file():
        raise SpiralError(f"no {design_file}; `qtank size` chooses the inductance and writes it first")
    claim(design_file, band_path)
    try:
        data = tomllib.loads(design_file.read_text())
        geometry = data["spiral"]
        shape = Spiral(float(geometry["turns"]), float(geometry["width_um"]), float(geometry["spacing_um"]),
                       float(geometry["outer_um"]))
        inductance = float(data["search"]["chosen_nh"]) * 1e-9
    except tomllib.TOMLDecodeError as error:
        raise SpiralError(f"{design_file}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise SpiralError(f"{design_file}: missing or garbled {error}") from None
    return inductance, shape


def band_record(band_path):
    """The band file as its outputs record it: relative to the working folder where it lies inside it."""
    path = Path(band_path).resolve()
    return str(path.relative_to(Path.cwd())) if path.is_relative_to(Path.cwd()) else str(path)


def claim(path, band_path):
    """Refuses to write over an output that another band file wrote."""
    path = Path(path)
    if not path.exists():
        return
    lines = path.read_text(errors="replace").splitlines()[:4]
    found = [line.split(":", 1)[1].strip() for line in lines if re.match(r"^[#*] band file: ", line)]
    if not found:
        raise SpiralError(f"{path} records no band file, so it may be another band's; remove it to write it afresh")
    if Path(found[0]).resolve() != Path(band_path).resolve():
        raise SpiralError(f"{path} belongs to the band file {found[0]}; give {band_path} a name and model of its own")


# bench model

@dataclass(frozen=True)
class BenchModel:
    name: str
    spiral: Spiral
    inductance: float
    main_inductance: float
    eddy_inductance: float
    eddy_ratio: float
    turns_length: float
    eddy_width: float
    eddy_length: float
    via_resistance: float
    capacitance: dict  # Capacitance at each cap corner
    frequency: float
    method: str = "crols"


def bench_model(spiral, stack, frequency, name, method="crols"):
    """Element values of the bench model, matched at the centre at tt to Crols's model or to the filament solution.

    The filament solution holds no skin effect through the thickness, so its turns' length is the drawn one, and
    its whole rise over DC, the underpass's included, goes to the eddy branch.
    """
    if method == "crols":
        loss = series_loss(spiral, stack, "typ", SIMULATOR_TNOM, frequency)
        inductance, excess, skin, vias = crols_inductance(spiral), loss.crowding, loss.turns_skin, loss.vias
    else:
        from qtank import peec
        solution = peec.solve(spiral, stack, "typ", SIMULATOR_TNOM, frequency)
        inductance, excess, skin = solution.inductance, solution.resistance - solution.dc_resistance, 1.0
        vias = peec.vias(spiral, stack, "typ")
    omega = 2 * math.pi * frequency
    ratio = min(EDDY_RATIO, EDDY_SHARE * omega * inductance / excess)
    reactance = excess * (ratio ** 2 + 1) / ratio
    eddy_resistance = ratio * reactance
    eddy_inductance = reactance / omega
    main = inductance - eddy_inductance * ratio ** 2 / (ratio ** 2 + 1)
    sheet = stack.top.sheet("typ", SIMULATOR_TNOM)
    # The turns' length carries the skin factor at the centre, and the kit's model scales it with corner and
    # temperature. The eddy resistor is drawn wide, so the kit's corner narrowing does not reach it.
    turns_length = spiral.length * skin
    eddy_width = EDDY_WIDTH_SCALE * spiral.width
    eddy_length = eddy_resistance / sheet * stack.top.effective_width(eddy_width, "typ")
    return BenchModel(name, spiral, inductance, main, eddy_inductance, ratio, turns_length, eddy_width, eddy_length, vias,
                      {cap: capacitances(spiral, stack, cap) for cap in CAP_SIDES}, frequency, method)


def model_text(model, command, band_file):
    s = model.spiral

    def by_side(part):
        low, typ, high = (getattr(model.capacitance[cap], part) for cap in CAP_SIDES)
        return f"{{cap_side < 0 ? {low:.6g} : (cap_side > 0 ? {high:.6g} : {typ:.6g})}}"
    return "\n".join([
        f"* generated by: {command}; do not edit",
        f"* band file: {band_file}",
        f"* {s.turns:g} turns of met5, {s.width:g} um wide, {s.spacing:g} um apart, {s.outer:g} um outer, met4 underpass;"
        f" {model.inductance * 1e9:.4g} nH",
        f".subckt {model.name} p1 p2 sub cap_side=0",
        "* turns and underpass through the kit's resistors",
        f"rturns p1 n1 sky130_fd_pr__res_generic_m5 w={s.width:g} l={model.turns_length:.6g}",
        f"runder n1 n2 sky130_fd_pr__res_generic_m4 w={s.underpass_width:g} l={s.under_length:.6g}",
        f"rvias n2 n3 {model.via_resistance:.6g}",
        f"* {'Crols' if model.method == 'crols' else 'the filament solution'}'s inductance, less what the eddy branch carries",
        f"lmain n3 n4 {model.main_inductance:.6g}",
        "* eddy branch: loss rising as f^2 and falling with met5's sheet resistance",
        f"leddy n4 p2 {model.eddy_inductance:.6g}",
        f"reddy n4 p2 sky130_fd_pr__res_generic_m5 w={model.eddy_width:g} l={model.eddy_length:.6g}",
        "* oxide and underpass capacitance at the cap corner: cap_side -1 low, 0 typical, 1 high",
        f"cfeed p1 p2 {by_side('feedthrough')}",
        f"cox1 p1 sub {by_side('port1')}",
        f"cox2 p2 sub {by_side('port2')}",
        f".ends {model.name}",
    ]) + "\n"


# ngspice check of the bench model

def model_section(corner):
    """The section of the kit's library whose passives match the corner; the model holds no transistor."""
    if corner.res == "typ" and corner.cap == "typ":
        return corner.process
    sections = {("high", "high"): "hh", ("low", "low"): "ll", ("high", "low"): "hl", ("low", "high"): "lh"}
    return sections[(corner.res, corner.cap)]


def ngspice_figures(model_path, name, corner, library, frequency):
    deck = "\n".join([
        f"* {name} alone at {corner.name}",
        f".lib {library} {model_section(corner)}",
        f".temp {corner.temp:g}",
        f".include {Path(model_path).resolve()}",
        "vin p1 0 dc 0 ac 1",
        f"xs p1 0 0 {name} cap_side={cap_side(corner.cap)}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:.8g} {frequency:.8g}",
        "let z = -1 / i(vin)",
        "let zr = real(z)",
        "let zi = imag(z)",
        'echo "spiral zr $&zr"',
        'echo "spiral zi $&zi"',
        ".endc",
        ".end",
    ]) + "\n"
    with tempfile.TemporaryDirectory(prefix="qtank-spiral-") as folder:
        path = Path(folder) / "spiral.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?i)\berror\b", output):
        raise SpiralError(f"ngspice failed on {name}:\n{output[-2000:]}")
    found = dict(re.findall(r"^spiral (zr|zi) (\S+)$", output, re.M))
    if set(found) != {"zr", "zi"}:
        raise SpiralError(f"ngspice printed no impedance of {name}:\n{output[-2000:]}")
    try:
        impedance = complex(float(found["zr"]), float(found["zi"]))
    except ValueError:
        raise SpiralError(f"unparsed impedance {found}") from None
    return Figures(frequency, impedance)


# reports

def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def _toml(command, band_file, top, tables):
    lines = [f"# generated by: {command}; do not edit", f"# band file: {band_file}"]
    lines += [f"{key} = {_toml_value(value)}" for key, value in top.items()]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {_toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def corner_figures(spiral, stack, corner, frequency):
    loss = series_loss(spiral, stack, corner.res, corner.temp, frequency)
    result = figures(spiral, stack, corner.res, corner.cap, corner.temp, frequency)
    return {
        "temp": float(corner.temp), "res": corner.res, "cap": corner.cap,
        "turns_dc_ohm": loss.turns_dc, "skin": loss.turns_skin, "crowding_ohm": loss.crowding,
        "underpass_ohm": loss.under, "vias_ohm": loss.vias, "series_ohm": loss.total,
        "q": result.q, "effective_nh": result.effective_inductance * 1e9, "loss_ms": result.loss * 1e3,
        "resonance_ghz": self_resonance(spiral, stack, corner.res, corner.cap, corner.temp) / 1e9,
    }


def report(band, spiral, stack, corner_list, models, command, band_file):
    capacitance = capacitances(spiral, stack, "typ")
    top = {"band": band.name, "kit": band.kit, "centre_mhz": band.centre / 1e6}
    tables = {
        "geometry": {"turns": float(spiral.turns), "width_um": spiral.width, "spacing_um": spiral.spacing,
                     "outer_um": spiral.outer, "inner_um": spiral.inner, "length_um": spiral.length,
                     "underpass_width_um": spiral.underpass_width, "underpass_length_um": spiral.under_length,
                     "crossings": spiral.crossings, "via_cuts_per_landing": spiral.via_cuts(stack)},
        "inductance": {"crols_nh": crols_inductance(spiral) * 1e9, "greenhouse_nh": greenhouse_inductance(spiral, stack.top.thickness) * 1e9,
                       "mohan_nh": mohan_inductance(spiral) * 1e9},
        "capacitance": {"substrate_ff": capacitance.substrate * 1e15, "underpass_ff": capacitance.under_substrate * 1e15,
                        "feedthrough_ff": capacitance.feedthrough * 1e15},
    }
    for model in models:
        tables[f"model.{model.method}"] = {"name": model.name, "inductance_nh": model.inductance * 1e9,
                                           "main_nh": model.main_inductance * 1e9,
                                           "eddy_nh": model.eddy_inductance * 1e9, "eddy_ratio": model.eddy_ratio}
    for corner in corner_list:
        tables[f"corner.{corner.name}"] = corner_figures(spiral, stack, corner, band.centre)
    from qtank import bracket, peec
    for name, row in bracket.table(spiral, stack, corner_list, band.centre).items():
        tables[f"bracket.{name}"] = row
    solution = peec.solve(spiral, stack, "typ", SIMULATOR_TNOM, band.centre)
    tables["filament"] = {"filaments": peec.FILAMENTS, "series_ohm": solution.resistance,
                          "dc_ohm": solution.dc_resistance, "inductance_nh": solution.inductance * 1e9}
    tables["filament.excess_share"] = {name.replace(" ", "_"): share for name, share in solution.shares}
    return _toml(command, band_file, top, tables)


# the paper's example and the comparison

EXAMPLE = Spiral(4, 10, 2, 100)

COMPARISON = [Spiral(n, w, 2, d) for d in (100, 200, 300) for w in (6, 12) for n in (2, 3, 5)
              if Spiral(n, w, 2, d).inner > 2 * (w + 2)]


def comparison_table(stack):
    lines = ["| Turns | W (um) | S (um) | Outer (um) | Inner (um) | Crols (nH) | Greenhouse (nH) | Mohan (nH) | Crols / Greenhouse | Crols / Mohan |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for spiral in COMPARISON:
        crols = crols_inductance(spiral)
        greenhouse = greenhouse_inductance(spiral, stack.top.thickness)
        mohan = mohan_inductance(spiral)
        lines.append(f"| {spiral.turns:g} | {spiral.width:g} | {spiral.spacing:g} | {spiral.outer:g} | {spiral.inner:g} | "
                     f"{crols * 1e9:.3f} | {greenhouse * 1e9:.3f} | {mohan * 1e9:.3f} | {crols / greenhouse:.3f} | {crols / mohan:.3f} |")
    return "\n".join(lines)


def plot_curves(stack, spiral, folder, name="bpa_1g9"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from qtank import peec

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, shape, title in (("example_q.png", EXAMPLE, "The paper's example on met5"), (f"{name}_q.png", spiral, f"{name} spiral")):
        top = min(20e9, 0.98 * self_resonance(shape, stack, inductance=greenhouse_inductance(shape, stack.top.thickness)),
                  0.98 * self_resonance(shape, stack))
        frequencies = np.linspace(0.05e9, top, 150)
        figure, axes = plt.subplots(figsize=(6, 4))
        axes.plot(frequencies / 1e9, q_curve(shape, stack, frequencies), label=f"Crols, {crols_inductance(shape) * 1e9:.2f} nH")
        green = greenhouse_inductance(shape, stack.top.thickness)
        axes.plot(frequencies / 1e9, q_curve(shape, stack, frequencies, inductance=green), "--",
                  label=f"Crols's loss, Greenhouse's {green * 1e9:.2f} nH")
        # the example's innermost side is shorter than its width, which the filament solution's mesh refuses
        try:
            filament = [peec.figures(shape, stack, "typ", "typ", SIMULATOR_TNOM, f) for f in frequencies]
            axes.plot(frequencies / 1e9, [f.q for f in filament], ":",
                      label=f"filament solution, {peec.solve(shape, stack).inductance * 1e9:.2f} nH at DC")
        except peec.PeecError:
            pass
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("Q, one port grounded, no substrate loss")
        axes.set_title(f"{title}: {shape.turns:g} turns, {shape.width:g}/{shape.spacing:g} um, {shape.outer:g} um outer, tt 27 C")
        axes.title.set_fontsize(9)
        axes.grid(True, alpha=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / file_name, dpi=100)
        plt.close(figure)


# command

def bench_misses(spiral, stack, band, corner_list, model, method="crols"):
    """A bench model in ngspice against its method's figures at each corner: a printed line each, and the held
    figures past their bound."""
    from qtank import bracket
    library = kit_module.library(band.kit)
    end = bracket.ends(spiral, stack, band.centre)[method]
    lines, misses = [], []
    for corner in corner_list:
        tool = bracket.one_port(end, corner, band.centre)
        bench = ngspice_figures(model, model_name(band, method), corner, library, band.centre)
        pairs = {"L": (bench.effective_inductance * 1e9, tool.effective_inductance * 1e9, "nH"),
                 "Q": (bench.q, tool.q, ""), "loss": (bench.loss * 1e3, tool.loss * 1e3, "mS")}
        lines.append(f"{corner.name} {method}: " + ", ".join(f"{name} {value:.4f}{' ' + unit if unit else ''} (tool {expected:.4f})"
                                                            for name, (value, expected, unit) in pairs.items()))
        for name, (value, expected, unit) in pairs.items():
            if not abs(value / expected - 1) <= BENCH_AGREEMENT:
                misses.append(f"{name} at {corner.name} ({method}): bench {value:.4f}, tool {expected:.4f}, "
                              f"{100 * (value / expected - 1):+.2f}% against {100 * BENCH_AGREEMENT:g}%")
    return lines, misses


def main(args):
    try:
        band = read_band(args.band)
        stack = load_stack(args.kit_values)
        corner_list = corners_module.corners(band.limits)
        if args.compare:
            print(comparison_table(stack))
            return 0
        inductance, recorded = chosen(args.design or design_path(band), args.band)
        spiral = synthesise(replace(band.target, inductance=inductance), stack).check(stack)
        if (spiral.turns, spiral.width, spiral.spacing, spiral.outer) != (recorded.turns, recorded.width, recorded.spacing, recorded.outer):
            raise SpiralError(f"the spiral of {inductance * 1e9:g} nH is {spiral}, but the design records {recorded}; "
                              "size the band again")
        if args.plots:
            plot_curves(stack, spiral, args.plots, band.name)
            print(f"qtank spiral: plots in {args.plots}")
            return 0
        model_files = {"crols": args.model or model_path(band), "filament": args.filament_model or model_path(band, "filament")}
        if args.ngspice:
            found = []
            for method, path in model_files.items():
                lines, misses = bench_misses(spiral, stack, band, corner_list, path, method)
                print("\n".join(lines))
                found += misses
            for miss in found:
                print(f"qtank spiral: bench model misses {miss}", file=sys.stderr)
            return 1 if found else 0
        report_file = args.out or report_path(band)
        for path in (report_file, *model_files.values()):
            claim(path, args.band)
        models = [bench_model(spiral, stack, band.centre, model_name(band, method), method) for method in model_files]
        command = shlex.join(["qtank", *args.argv])
        band_file = band_record(args.band)
        report_file.parent.mkdir(parents=True, exist_ok=True)
        report_file.write_text(report(band, spiral, stack, corner_list, models, command, band_file))
        for model, path in zip(models, model_files.values()):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(model_text(model, command, band_file))
        print(f"qtank spiral: {spiral.turns:g} turns, {spiral.width:g}/{spiral.spacing:g} um, {spiral.outer:g} um outer, "
              f"{crols_inductance(spiral) * 1e9:.3f} nH; {report_file}, " + ", ".join(str(p) for p in model_files.values()))
        from qtank import bracket
        for name, row in bracket.table(spiral, stack, corner_list, band.centre).items():
            print(f"  {name}: Q {row['crols_q']:.2f} Crols, {row['filament_q']:.2f} filament; loss {row['crols_loss_ms']:.3f} "
                  f"and {row['filament_loss_ms']:.3f} mS; R_ac/R_dc {row['filament_ac_over_dc']:.3f} filament")
    except (SpiralError, corners_module.CornerError, kit_module.KitError) as error:
        print(f"qtank spiral: {error}", file=sys.stderr)
        return 2
    return 0
