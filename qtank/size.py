"""Sizing of the stage from the band file, the gm/ID tables and the spiral model, with its calibration modelled at each corner."""

import math
import shlex
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from qtank import bracket
from qtank import corners as corners_module
from qtank import kit as kit_module
from qtank import spiral as spiral_module
from qtank import tables
from qtank.tank import (AMPLITUDE_SHAPE, BANK_BIAS_R, bank_bias_current, DAC_SWITCH_UNIT, DIFFUSION, BOLTZMANN, FINGER, GATE_FEED, KELVIN, M1_VDS, M4_GATE_R,
                        QUANTITIES, SHORT, SOURCE_BLOCK, T0, Device, Network, Point, Response, SizeError, State,
                        _device, amplitude, effective_gm, gain, gate_resistance, input_transfer, mim, network,
                        noise, operating_point, resonance, at_codes, response, spiral_admittance, tank_capacitance,
                        tank_level)

DEFAULT_TABLES = Path("build/tables")

# The cell's G0 per code and corner is held within this of its mean over the 40 mismatch samples. This is an
# allowance until those samples run (plan:samples40), not a measured spread.
G0_MISMATCH = 0.05

# The steady oscillation sits above the small-signal centre at its own code by this fraction per mV^2 of its
# amplitude: benches/review/large_signal_pull.sp, the sized cell at tt with an ideal tail, read 2.9e-7 at 25 to 80 mV
# (0.05% at 43 mV, 0.18% at 80 mV). The network holds the rest, the cell's capacitance at each code.
PULL_PER_MV2 = 2.9e-7

# G0 of the cell at a fixed tail falls with temperature by this of itself a kelvin, from the second review's case 1
# (3.82 mS at 85 C, 4.87 mS at -40 C, against their mean); the tables hold one temperature a corner
G0_TEMPERATURE = (4.87 - 3.82) / 125 / ((4.87 + 3.82) / 2)

# wiring limits that design.toml gives the layout, in ohm at tt, scaled by met4's sheet resistance at each corner
WIRING = {
    "m1_source": 1.0,
    "m1_gate": 2.0,
    "tank_track": 0.3,
    "vdd_return": 0.3,
    "cell_source": 0.5,
}

# the kick of the steering move, from the plan's L4 (55 mV at 0.1 ns), and the level it must settle to
STEER_KICK = 0.055
SETTLED = 0.002



# band file

@dataclass(frozen=True)
class Band:
    name: str
    centre: float
    kit: str
    limits: Path
    spec: dict
    load: dict
    corners: tuple
    design: dict
    spiral: spiral_module.Band


SPEC_KEYS = ("gain_db_min", "f0_mhz_min", "f0_mhz_max", "bw_mhz_min", "bw_mhz_max", "ring_decay_db_min",
             "nf_db_max", "idd_ma_max")
LOAD_KEYS = ("output_ff", "source_ohm", "iref_ua")
DESIGN_KEYS = ("nf_db_target", "idd_ma_target", "dac_spare", "window_codes_min", "bank_lsb_max", "layout_tank_ff",
               "detector_ua", "count_window_us")


def read_band(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no band file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None

    def numbers(table, keys):
        if not isinstance(data.get(table), dict):
            raise SizeError(f"{path}: no [{table}] table")
        found = {}
        for key in keys:
            value = data[table].get(key)
            if value is None:
                raise SizeError(f"{path}: [{table}] has no {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizeError(f"{path}: [{table}] {key} is garbled: {value!r}")
            found[key] = float(value)
        return found

    spec = numbers("spec", SPEC_KEYS)
    load = numbers("load", LOAD_KEYS)
    design = numbers("design", DESIGN_KEYS)
    trip = data.get("design", {}).get("trip_mv")
    if not (isinstance(trip, list) and len(trip) == 2 and all(isinstance(v, (int, float)) for v in trip)
            and 0 < trip[0] <= trip[1]):
        raise SizeError(f"{path}: [design] trip_mv must be [lowest, highest] in mV, got {trip!r}")
    design["trip_mv"] = (float(trip[0]), float(trip[1]))
    for key, value in (*spec.items(), *load.items(), *design.items()):
        if key != "trip_mv" and value <= 0:
            raise SizeError(f"{path}: {key} must be positive")
    if spec["f0_mhz_min"] >= spec["f0_mhz_max"] or spec["bw_mhz_min"] >= spec["bw_mhz_max"]:
        raise SizeError(f"{path}: a window's lower limit is not below its upper one")

    try:
        corner_list = tuple(corners_module.parse(data.get("corner"), path))
        coil = spiral_module.read_band(path)
    except (corners_module.CornerError, spiral_module.SpiralError) as error:
        raise SizeError(str(error)) from None
    return Band(coil.name, coil.centre, coil.kit, coil.limits, spec, load, corner_list, design, coil)


def band_against_limits(band):
    """The differences between the band file and the locked limits file; empty when they agree."""
    limits = corners_module.read_limits(band.limits)
    rows = {row["name"]: row for row in limits.get("spec", [])}
    expected = {
        "gain_db_min": ("gain", "min"), "f0_mhz_min": ("centre", "min"), "f0_mhz_max": ("centre", "max"),
        "bw_mhz_min": ("bandwidth", "min"), "bw_mhz_max": ("bandwidth", "max"), "ring_decay_db_min": ("ringing", "min"),
        "nf_db_max": ("noise_figure", "max"), "idd_ma_max": ("supply_current", "max"),
    }
    found = []
    for key, (row, bound) in expected.items():
        if row not in rows or bound not in rows[row]:
            found.append(f"the limits file has no {bound} of {row}")
        elif float(rows[row][bound]) != band.spec[key]:
            found.append(f"{key} is {band.spec[key]:g}, the limits file's {row} {bound} is {rows[row][bound]}")
    def by_name(corner_list):
        return sorted(corner_list, key=lambda corner: corner.name)
    if by_name(band.corners) != by_name(corners_module.corners(band.limits)):
        found.append("the corners differ from the limits file's")
    if band.kit != "sky130A" or limits.get("kit") != "sky130":
        found.append(f"kit {band.kit} is not the limits file's {limits.get('kit')}")
    return found


def pick(by_corner, highest=True):
    """The corner of the highest or the lowest figure, and the first of equals, from a figure for each corner."""
    if not by_corner:
        raise SizeError("no corner to pick from")
    choose = max if highest else min
    return choose(by_corner.items(), key=lambda item: item[1])[0]


def nearest_middle(by_corner):
    """The corner whose figure lies nearest the middle of the range of all of them, and the first of equals."""
    middle = (max(by_corner.values()) + min(by_corner.values())) / 2
    return pick({name: -abs(value - middle) for name, value in by_corner.items()})


def labelled(key):
    """A (method, corner) key as design.toml names the pick: the corner, then the spiral's method."""
    method, corner = key
    return f"{corner} {method}"


def by_method(flat, scale=1.0):
    """{(method, corner): value} as {method: {corner: value}}."""
    found = {}
    for (method, corner), value in flat.items():
        found.setdefault(method, {})[corner] = value * scale if isinstance(value, float) else value
    return found


# devices from the tables

class Curves:
    """One corner's nfet table, read along the few curves that sizing needs and kept for reuse."""

    def __init__(self, table, corner):
        self.table = table
        self.corner = corner
        self.cache = {}

    def _lookup(self, length, vgs, vds, vsb):
        try:
            return self.table.lookup_many(QUANTITIES, L=length, VGS=vgs, VDS=vds, VSB=vsb)
        except tables.TableError as error:
            raise SizeError(f"{self.corner.name}: {error}") from None

    def flicker_slope(self, length):
        key = ("ef", length)
        if key not in self.cache:
            self.cache[key] = float(self.table.lookup("EF", L=length, VGS=0.9, VDS=0.5, VSB=0.0))
        return self.cache[key]

    def point(self, length, width, vgs, vds, vsb):
        key = ("point", length, round(vgs, 4), round(vds, 4), round(vsb, 4))
        if key not in self.cache:
            self.cache[key] = {q: float(v) for q, v in self._lookup(length, key[2], key[3], key[4]).items()}
        return _device(self.cache[key], width, length, vgs, vds, vsb, self.flicker_slope(length))

    def at_density(self, length, width, current, vds, vsb):
        """A device carrying a current, with its VGS read from the ID curve at its VDS and VSB."""
        key = ("vgs", length, round(vds, 3), round(vsb, 3))
        if key not in self.cache:
            grid = np.round(np.arange(0.3, 1.5001, 0.01), 4)
            values = self._lookup(length, grid, key[2], key[3])
            self.cache[key] = (grid, {q: np.asarray(v) for q, v in values.items()})
        density = current / width
        if key + (density,) not in self.cache:
            grid, values = self.cache[key]
            if not values["ID"][0] < density < values["ID"][-1]:
                raise SizeError(f"{self.corner.name}: {density * 1e6:.3g} uA/um is off the table at L {length}")
            vgs = float(np.interp(density, values["ID"], grid))
            self.cache[key + (density,)] = vgs, {q: float(np.interp(vgs, grid, v)) for q, v in values.items()}
        vgs, per_um = self.cache[key + (density,)]
        return _device(per_um, width, length, vgs, vds, vsb, self.flicker_slope(length))

    def cell(self, tank, vdd):
        """M3 and M4 per um over the source node's voltage, both gates at the tank's DC level, M3's drain on vdd."""
        key = ("cell", round(tank, 3), round(vdd, 3))
        if key not in self.cache:
            nodes = np.round(np.arange(0.35, min(1.575, tank - 0.15) + 1e-9, 0.025), 4)
            m3 = [self._lookup(SHORT, round(tank - v, 4), round(vdd - v, 4), v) for v in nodes]
            m4 = [self._lookup(SHORT, round(tank - v, 4), round(tank - v, 4), v) for v in nodes]
            dense = np.linspace(nodes[0], nodes[-1], 600)
            curves = {}
            for name, points in (("m3", m3), ("m4", m4)):
                curves[name] = {q: np.interp(dense, nodes, [float(p[q]) for p in points]) for q in QUANTITIES}
            self.cache[key] = (dense, curves)
        return self.cache[key]

    def dac(self, length, vgs):
        """DAC legs per um at the reference's VGS, over their drain voltage."""
        key = ("dac", length, round(vgs, 4))
        if key not in self.cache:
            nodes = np.round(np.arange(0.3, 1.3001, 0.05), 4)
            points = [self._lookup(length, round(vgs, 4), v, 0.0) for v in nodes]
            self.cache[key] = (nodes, {q: np.array([float(p[q]) for p in points]) for q in QUANTITIES})
        return self.cache[key]

    def reference_vgs(self, length, width, current):
        key = ("reference", length, width, current)
        if key not in self.cache:
            def error(vgs):
                return float(self.table.lookup("ID", L=length, VGS=vgs, VDS=vgs, VSB=0.0)) * width - current
            self.cache[key] = round(brentq(error, 0.3, 1.5, xtol=1e-6), 5)
        return self.cache[key]


# the design

@dataclass(frozen=True)
class Sizes:
    m1_fingers: int
    m1_current: float
    m3_fingers: int
    m4_fingers: int
    dac_length: float
    dac_base_fingers: int
    dac_lsb_fingers: int
    dac_bits: int
    bank_unit: float
    bank_bits: int
    bank_switch_fingers: int
    fixed_cap: float
    backoff: int
    open_bits: tuple = ()

    # the DAC's reference diode: one finger of its length carries iref
    dac_reference_fingers: int = 1

    # M4's and M2's gate capacitors, None for a gate held at ground, and each DAC unit's switch width in um
    m4_gate_c: float | None = None
    cascode_gate_c: float | None = None
    dac_switch_um: float = DAC_SWITCH_UNIT

    def tail_fingers(self, gcode):
        return self.dac_base_fingers + gcode * self.dac_lsb_fingers

    @property
    def gcode_max(self):
        return 2 ** self.dac_bits - 1

    @property
    def ccode_max(self):
        return 2 ** self.bank_bits - 1


@dataclass
class Context:
    band: Band
    curves: dict
    stack: spiral_module.Stack
    coil: spiral_module.Spiral
    values: dict
    ends: dict
    method: str = "crols"
    tables_root: Path = DEFAULT_TABLES
    # the stage as its generated schematic draws it: no layout capacitance on the tank, no wiring, no gate
    # resistance (the kit's models carry none) and no detector
    schematic: bool = False
    cache: dict = field(default_factory=dict, repr=False)
    siblings: dict = field(default_factory=dict, repr=False)
    # solutions that reach the spiral only through the tank's DC level, shared by every sibling; a key that
    # depends on the schematic flag holds it
    shared: dict = field(default_factory=dict, repr=False)

    @property
    def end(self):
        return self.ends[self.method]

    def at(self, method):
        """The same context with the spiral by another method; the tables, lookups and solutions are shared."""
        if method == self.method:
            return self
        if method not in self.siblings:
            self.siblings.setdefault(self.method, self)
            self.siblings[method] = replace(self, method=method, cache={})
        return self.siblings[method]

    def as_drawn(self):
        """The same context for the stage as its generated schematic draws it; the tables and lookups are shared."""
        key = ("as_drawn", self.method)
        if key not in self.siblings:
            self.siblings[key] = replace(self, schematic=True, cache={}, siblings={})
        return self.siblings[key]

    @property
    def layout_tank(self):
        """The layout's capacitance on the tank, in F."""
        return 0.0 if self.schematic else self.band.design["layout_tank_ff"] * 1e-15

    def wiring(self, corner, name):
        if self.schematic:
            return 0.0
        key = ("wiring", name, corner.res, corner.temp)
        if key not in self.cache:
            under = self.stack.under
            self.cache[key] = WIRING[name] * under.sheet(corner.res, corner.temp) / under.sheet("typ", spiral_module.SIMULATOR_TNOM)
        return self.cache[key]

    @property
    def iref(self):
        return self.band.load["iref_ua"] * 1e-6


@dataclass
class Edge:
    codes: list
    nets: list
    amplitudes: list
    frequencies: list


def sweep(ctx, corner, sizes, ccode, g0_scale=1.0, running=False):
    """Every gcode at one ccode: net conductance, amplitude and the frequency of zero susceptance."""
    key = ("sweep", corner, sizes, ccode, g0_scale, running)
    if key not in ctx.cache:
        ctx.cache[key] = _sweep(ctx, corner, sizes, ccode, g0_scale, running)
    return ctx.cache[key]


def _sweep(ctx, corner, sizes, ccode, g0_scale, running):
    found = Edge([], [], [], [])
    for gcode in range(sizes.gcode_max + 1):
        state = State(gcode, ccode, running)
        point = operating_point(ctx, corner, sizes, state, g0_scale)
        frequency = resonance(ctx, sizes, state, point)
        net = network(ctx, sizes, state, point, frequency)
        found.codes.append(gcode)
        found.nets.append(net.total.real)
        found.amplitudes.append(amplitude(point, net))
        found.frequencies.append(frequency)
    return found


def pull(amplitude):
    """The large-signal pull at an amplitude in V, as a fraction of the small-signal centre."""
    return PULL_PER_MV2 * (amplitude * 1e3) ** 2


def oscillation(edge, code):
    """The frequency that the counter sees at a code: the zero of the susceptance, pulled up by the amplitude."""
    return edge.frequencies[code] * (1 + pull(edge.amplitudes[code]))


def falls_at(edge, trip):
    """The code at which det falls on the walk down: the highest code whose amplitude stays under the trip."""
    under = [c for c, a in zip(edge.codes, edge.amplitudes) if a < trip]
    return max(under) if under else None


def stable_edge(edge):
    """The highest code with positive net loss below the first oscillating code."""
    oscillating = [c for c, g in zip(edge.codes, edge.nets) if g < 0]
    return (min(oscillating) - 1) if oscillating else None


@dataclass
class Calibration:
    corner: str
    trip: float
    passes: list
    gcode: int
    ccode: int
    clamped: bool
    failed: str


def count_of(ctx, frequency):
    return math.floor(frequency * ctx.band.design["count_window_us"] * 1e-6)


def calibrate(ctx, corner, sizes, table, trip, g0_scale=1.0, backoff=None):
    """The controller's two passes at one corner and trip amplitude, in the model."""
    backoff = sizes.backoff if backoff is None else backoff
    ccode = (sizes.ccode_max + 1) // 2
    passes = []
    gcode = 0
    clamped = False
    for number in (1, 2):
        edge = sweep(ctx, corner, sizes, ccode, g0_scale)
        if edge.amplitudes[-1] < trip:
            return Calibration(corner.name, trip, passes, sizes.gcode_max, ccode, False, "no_trip")
        fall = falls_at(edge, trip)
        if fall is None:
            return Calibration(corner.name, trip, passes, 0, ccode, False, "oscillates_at_zero")
        count = count_of(ctx, oscillation(edge, fall + 1))
        gcode = fall - backoff
        clamped = gcode < 0
        gcode = max(gcode, 0)
        step = table_step(table, count)
        passes.append(dict(number=number, ccode=ccode, fall=fall, edge=stable_edge(edge), count=count, step=step,
                           gcode=gcode, amplitude=edge.amplitudes[fall + 1]))
        if number == 2 and abs(step) <= 1:
            break
        ccode = int(min(max(ccode + step, 0), sizes.ccode_max))
    return Calibration(corner.name, trip, passes, gcode, ccode, clamped, "")


# count-to-code table

def count_table(ctx, nominal_capacitance, lsb_capacitance, gap):
    """Steps of ccode for each count, by the 1/sqrt(C) law, so that the gain peak lands on the centre."""
    window = ctx.band.design["count_window_us"] * 1e-6
    target = ctx.band.centre * (1 - gap) * window
    rows = {}
    for count in range(int(target * 0.9), int(target * 1.1) + 1):
        ratio = (count / target) ** 2
        rows[count] = int(round(nominal_capacitance * (ratio - 1) / lsb_capacitance))
    return rows


def table_step(table, count):
    keys = sorted(table)
    count = min(max(count, keys[0]), keys[-1])
    return table[count]


# context

def context(band_path, tables_root=DEFAULT_TABLES, kit_values=spiral_module.DEFAULT_KIT, inductance=None):
    """The band, kit values and tables, with the spiral of an inductance in H; without one, the search sets it."""
    band = read_band(band_path)
    if band.kit != "sky130A":
        raise SizeError(f"kit {band.kit}: the tables and kit values are built for sky130A only")
    try:
        values = kit_module.load(kit_values)
        stack = spiral_module.Stack.from_kit(values)
        coil = None
        if inductance is not None:
            coil = spiral_module.synthesise(replace(band.spiral.target, inductance=inductance), stack).check(stack)
    except (kit_module.KitError, spiral_module.SpiralError) as error:
        raise SizeError(str(error)) from None
    curves = {}
    for corner in band.corners:
        try:
            table = tables.open_table(tables_root, corner.name, "nfet_01v8")
        except tables.TableError as error:
            raise SizeError(str(error)) from None
        built = (str(table["PROCESS"]), float(np.squeeze(table["TEMP"])))
        if built != (corner.process, corner.temp):
            raise SizeError(f"corner {corner.name} is {corner.process} at {corner.temp:g} C, but its table was built "
                            f"for {built[0]} at {built[1]:g} C")
        curves[corner.name] = Curves(table, corner)
    return Context(band, curves, stack, coil, values, bracket.ends(coil, stack, band.centre) if coil else {},
                   tables_root=Path(tables_root))


# sizing


def bandwidth_estimate(ctx, sizes, state, point):
    frequency = resonance(ctx, sizes, state, point)
    net = network(ctx, sizes, state, point, frequency).total.real
    return net / (2 * math.pi * tank_capacitance(ctx, sizes, state, point, frequency)), frequency


def dac_length(ctx):
    """The DAC's length from the tables: the one whose legs follow the reference most closely over the corners."""
    best = None
    for length in (0.5, 1.0, 2.0):
        ratios = []
        for corner in ctx.band.corners:
            curves = ctx.curves[corner.name]
            vgs = curves.reference_vgs(length, FINGER, ctx.iref)
            nodes, legs = curves.dac(length, vgs)
            for vs in (0.75, 0.95):
                ratios.append(float(np.interp(vs, nodes, legs["ID"])) * FINGER / ctx.iref)
        spread = max(ratios) / min(ratios) - 1
        if best is None or spread < best[1]:
            best = (length, spread)
    return best


def conductances(ctx, corner, sizes, ccode, fingers, running=False):
    """Net conductance and the cell's G0 at the resonance for a tail of so many DAC fingers."""
    trial = replace(sizes, dac_base_fingers=fingers, dac_lsb_fingers=1)
    state = State(0, ccode, running)
    point = operating_point(ctx, corner, trial, state)
    frequency = resonance(ctx, trial, state, point)
    net = network(ctx, trial, state, point, frequency)
    return net.total.real, -net.cell.real, frequency, tank_capacitance(ctx, trial, state, point, frequency)


def size_bank(ctx, sizes):
    """Fixed MIM, bank unit and width: the centre at every corner and with both methods' inductance inside the bank's
    range, the LSB within the band's bound.

    Each corner's need is the MIM capacitance at the centre on top of the devices, the spiral and the load, in
    typical MIM terms, so that the MIM's own corner is counted.
    """
    values = ctx.values
    empty = replace(sizes, fixed_cap=0.0, bank_bits=0)
    needs, totals = {}, {}
    for method in bracket.METHODS:
        here = ctx.at(method)
        for corner in ctx.band.corners:
            state = State(0, 0, True)
            point = operating_point(here, corner, empty, state)
            susceptance = network(here, empty, state, point, ctx.band.centre).total.imag
            extra = -susceptance / (2 * math.pi * ctx.band.centre)
            needs[method, corner.name] = extra * values["mim_ca_typ"].value / values[f"mim_ca_{corner.cap}"].value
            totals[method, corner.name] = tank_capacitance(here, empty, state, point, ctx.band.centre) + extra
    low, high = min(needs.values()), max(needs.values())
    lsb_bound = 2 * ctx.band.design["bank_lsb_max"] * min(totals.values())

    # An off switch in series shortens a unit's step, so the least off capacitance gives the largest step and sets
    # the unit; the mean over the corners centres the bank.
    offs_by_corner = {corner.name: ctx.curves[corner.name].point(SHORT, sizes.bank_switch_fingers * FINGER, 0.0, 0.9, 0.0).cdd
                      for corner in ctx.band.corners}
    least_off = offs_by_corner[pick(offs_by_corner, highest=False)]
    switch_off = float(np.mean(list(offs_by_corner.values())))

    def step(side, cap="typ", off=switch_off):
        unit = mim(values, side, cap)
        return unit - unit * off / (unit + off)
    side = values["mim_min_width"].value
    if step(side, "high", least_off) > lsb_bound:
        raise SizeError(f"the smallest MIM unit steps more than {lsb_bound * 1e15:.2f} fF")
    while step(round(side + 0.01, 2), "high", least_off) <= lsb_bound:
        side = round(side + 0.01, 2)
    lsb = step(side)
    span = 1.2 * (high - low) + 4 * lsb
    bits = max(1, math.ceil(math.log2(span / lsb + 1)))
    unit = mim(values, side)
    offs = (2 ** bits - 1) * unit * switch_off / (unit + switch_off)
    fixed = (low + high) / 2 - offs - 2 ** (bits - 1) * lsb
    if fixed <= 0:
        raise SizeError("the devices and the spiral already hold more capacitance than the centre allows")
    fixed_side = round(math.sqrt(fixed / (values["mim_ca_typ"].value * 1e-15)) - values["mim_dw_typ"].value, 2)
    return replace(sizes, bank_unit=side, bank_bits=bits, fixed_cap=fixed_side), dict(
        needs_ff=by_method({k: round(v * 1e15, 2) for k, v in needs.items()}), lsb_bound_ff=lsb_bound * 1e15, lsb_ff=lsb * 1e15,
        switch_off_ff={k: v * 1e15 for k, v in offs_by_corner.items()}, tank_pf=by_method(totals, 1e12),
        picks=dict(bank_low=labelled(pick(needs, highest=False)), bank_high=labelled(pick(needs)),
                   bank_lsb=pick(offs_by_corner, highest=False)))


def size_dac(ctx, sizes):
    """LSB, base and width of the DAC, and the back-off, from sweeps of the tail at each corner with both methods' spiral."""
    design = ctx.band.design
    window = (ctx.band.spec["bw_mhz_min"] * 1e6, ctx.band.spec["bw_mhz_max"] * 1e6)
    ccode = (sizes.ccode_max + 1) // 2
    curves = {}
    for method, corner in ((method, corner) for method in bracket.METHODS for corner in ctx.band.corners):
        rows = []
        for fingers in range(10, 800, 10):
            try:
                net, g0, frequency, capacitance = conductances(ctx.at(method), corner, sizes, ccode, fingers)
            except SizeError:
                # below, the cell's source rises off the tables; above, the DAC runs out of drain voltage
                if rows:
                    break
                continue
            rows.append((fingers, net, g0, capacitance))
            if net < -0.5 * (net + g0):
                break
        curves[method, corner.name] = rows

    # LSB: the bandwidth window spans enough codes at every corner, with the mismatch allowance
    slopes = []
    for name, rows in curves.items():
        fingers = np.array([r[0] for r in rows], dtype=float)
        g0 = np.array([r[2] for r in rows])
        slopes.append(float(np.max(np.gradient(g0, fingers))))
    capacitance = min(r[3] for rows in curves.values() for r in rows)
    window_conductance = 2 * math.pi * capacitance * (window[1] - window[0])
    lsb = max(1, round(window_conductance / (2 * design["window_codes_min"]) / max(slopes)))

    # full scale: trips ss with its highest loss, the mismatch and the spare
    needed = {}
    for name, rows in curves.items():
        rest = [r[1] + r[2] for r in rows]
        target = (1 + design["dac_spare"]) * max(rest) / (1 - G0_MISMATCH)
        reach = [r[0] for r in rows if r[2] >= target]
        needed[name] = reach[0] if reach else None
    if any(v is None for v in needed.values()):
        raise SizeError(f"the cell can't reach {1 + design['dac_spare']:.1f} times the loss at every corner")
    return curves, lsb, needed


def backoff_codes(ctx, sizes, trips, largest):
    """The back-off, up to the largest given, that puts the calibrated bandwidth nearest the middle of the window, in
    log terms, at every corner with both methods' spiral."""
    window = (ctx.band.spec["bw_mhz_min"] * 1e6, ctx.band.spec["bw_mhz_max"] * 1e6)
    ccode = (sizes.ccode_max + 1) // 2
    sweeps = {}
    for method in bracket.METHODS:
        for corner in ctx.band.corners:
            for scale in (1 - G0_MISMATCH, 1 + G0_MISMATCH):
                sweeps[method, corner, scale] = sweep(ctx.at(method), corner, sizes, ccode, scale)
    best = None
    for k in range(1, min(sizes.gcode_max // 2, largest + 1)):
        margins = []
        for (method, corner, scale), edge in sweeps.items():
            here = ctx.at(method)
            for trip in trips:
                fall = falls_at(edge, trip)
                if fall is None or fall - k < 0:
                    margins.append(-10.0)
                    continue
                state = State(fall - k, ccode, True)
                point = operating_point(here, corner, sizes, state, scale)
                bandwidth, _ = bandwidth_estimate(here, sizes, state, point)
                if bandwidth <= 0:
                    margins.append(-10.0)
                    continue
                margins.append(min(math.log(bandwidth / window[0]), math.log(window[1] / bandwidth)))
        if best is None or min(margins) > best[1]:
            best = (k, min(margins))
    return best


# The noise target's point is kept while its supply at ss stays within this share of the specification's limit,
# since extraction took about 1 dB of noise figure on the first core and little supply.
SUPPLY_SHARE = 0.93

OVERHEAD_BRANCHES = 3  # iref's own diode, the mirror leg and the cascode bias, each at iref


def m1_bias_units(ctx, sizes):
    """Multiples of iref in M1's replica, one of M1's fingers: M1's current a finger, which choose_front makes a whole
    number of them."""
    return max(1, round(sizes.m1_current / sizes.m1_fingers / ctx.iref))


def overhead(ctx, sizes):
    detector = 0.0 if ctx.schematic else ctx.band.design["detector_ua"] * 1e-6
    return (OVERHEAD_BRANCHES + m1_bias_units(ctx, sizes)) * ctx.iref + detector


def supply(ctx, corner, sizes, point, state):
    """The supply's current at a code pair, in A: M1, the tail, the bias branches and the bank's bias resistors."""
    return sizes.m1_current + point.tail + overhead(ctx, sizes) + bank_bias_current(ctx, corner, sizes, state.ccode)


def tail_for_bandwidth(ctx, corner, sizes, bandwidth, ccode=None):
    """Tail fingers, operating point, state and sizes at which the running tank has about this bandwidth."""
    ccode = (sizes.ccode_max + 1) // 2 if ccode is None else ccode

    def attempt(fingers):
        trial = replace(sizes, dac_base_fingers=fingers, dac_lsb_fingers=1)
        state = State(0, ccode, True)
        point = operating_point(ctx, corner, trial, state)
        return bandwidth_estimate(ctx, trial, state, point)[0], (fingers, point, state, trial)

    low, high = 2, 1024
    if attempt(high)[0] > bandwidth:
        raise SizeError(f"{corner.name}: no tail brings the bandwidth down to {bandwidth / 1e6:.0f} MHz")
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if attempt(middle)[0] > bandwidth else (low, middle)
    return attempt(low)[1]


def noise_point(ctx, corner, sizes):
    """Noise figure and supply at the middle of the bandwidth window, the calibrated case in outline."""
    middle = math.sqrt(ctx.band.spec["bw_mhz_min"] * ctx.band.spec["bw_mhz_max"]) * 1e6
    fingers, point, state, trial = tail_for_bandwidth(ctx, corner, sizes, middle)
    frequency = resonance(ctx, trial, state, point)
    factor, shares = noise(ctx, trial, state, point, frequency)
    supply = sizes.m1_current + point.tail + overhead(ctx, sizes) + bank_bias_current(ctx, corner, sizes, state.ccode)
    return 10 * math.log10(factor), supply, shares, point


def noise_corner(ctx, sizes):
    """The corner of the highest noise figure at the starting shape, and every corner's figure."""
    figures = {corner.name: noise_point(ctx, corner, sizes)[0] for corner in ctx.band.corners}
    return corner_named(ctx, pick(figures)), figures


def corner_named(ctx, name):
    return next(corner for corner in ctx.band.corners if corner.name == name)


# M1's current a finger, in multiples of iref, its fingers and its most current
M1_UNITS = (1, 2, 3)
M1_FINGERS = (40, 160)
M1_CURRENT_MAX = 3e-3


def choose_front(ctx, sizes, corner):
    """M1's fingers and current and the cell's fingers, from the noise figure and the supply at the noise corner.

    M1's current is its fingers times a whole multiple of iref, the current of its replica finger (qtank/periphery.py,
    m1_bias). For each cell and multiple the fingers that meet the noise target are found, and the one with the
    least supply is kept. When that supply is over the band's supply target, the point at the supply target is found
    too, and the noise point is kept while its supply stays within the specification's limit.
    """
    target = ctx.band.design["nf_db_target"]
    supply_target = ctx.band.design["idd_ma_target"] * 1e-3
    rows = []

    def evaluate(cell, fingers, units):
        current = fingers * units * ctx.iref
        trial = replace(sizes, m1_fingers=fingers, m1_current=current, m3_fingers=cell, m4_fingers=cell)
        nf, supply, shares, point = noise_point(ctx, corner, trial)
        rows.append(dict(cell=cell, fingers=fingers, current=current, nf_db=nf, supply=supply))
        return nf, supply, trial

    shapes = [(cell, units) for cell in (32, 40, 48, 56) for units in M1_UNITS]
    at_noise, at_supply = [], []
    for cell, units in shapes:
        most = min(M1_FINGERS[1], int(M1_CURRENT_MAX / (units * ctx.iref) + 1e-9))
        low, high = M1_FINGERS[0], most
        # the widest M1 may load the tank past resonance in the band; such a shape is left out
        try:
            if evaluate(cell, high, units)[0] > target:
                continue
        except SizeError:
            continue
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if evaluate(cell, middle, units)[0] > target else (low, middle)
        at_noise.append(evaluate(cell, high, units))
        low, high = M1_FINGERS[0], most
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if evaluate(cell, middle, units)[1] < supply_target else (low, middle)
        at_supply.append(evaluate(cell, low, units))
    if not at_noise and not at_supply:
        raise SizeError(f"no front end meets the noise target at {corner.name} within {M1_CURRENT_MAX * 1e3:g} mA in M1")
    noise_best = min(at_noise, key=lambda r: r[1]) if at_noise else None
    supply_best = min(at_supply, key=lambda r: r[0]) if at_supply else None
    limit = ctx.band.spec["idd_ma_max"] * 1e-3
    if noise_best and (noise_best[1] <= supply_target or noise_best[1] <= SUPPLY_SHARE * limit):
        chosen, binding = noise_best, "noise" if noise_best[1] > supply_target else "none"
    else:
        chosen, binding = supply_best, "supply"
    summary = dict(binding=binding,
                   noise_point=dict(nf_db=noise_best[0], idd_ma=noise_best[1] * 1e3) if noise_best else {},
                   supply_point=dict(nf_db=supply_best[0], idd_ma=supply_best[1] * 1e3) if supply_best else {})
    return chosen[2], summary, rows


def edge_fingers(rows, scale):
    """Tail fingers at which the net conductance crosses zero, with the cell's G0 scaled for mismatch."""
    fingers = np.array([r[0] for r in rows], dtype=float)
    net = np.array([r[1] + r[2] - scale * r[2] for r in rows])
    if not net[0] > 0 > net[-1]:
        raise SizeError("the tail sweep does not cross the oscillation edge")
    return float(np.interp(0.0, net[::-1], fingers[::-1]))


def size_tail(ctx, sizes, trips):
    """The DAC's LSB, base and width and the back-off.

    The full scale comes from the corner and method that need the most tail, and the base from the corner and
    method whose edge, with the mismatch allowance raising G0, needs the least. Code 0 must sit the back-off and
    two codes under that edge, which can leave too short a back-off for the corners of a flatter G0, so the LSB is
    halved, a bit added, while the calibrated bandwidth misses the window.
    """
    curves, lsb, needed = size_dac(ctx, sizes)
    full_corner = pick(needed)
    full = needed[full_corner]
    edges = {key: edge_fingers(rows, 1 + G0_MISMATCH) for key, rows in curves.items()}
    base_corner = pick(edges, highest=False)
    edge = edges[base_corner]
    tried = {}
    while True:
        found = backoff_for(ctx, sizes, trips, lsb, full, edge, base_corner)
        tried[lsb] = found
        if found[1] >= 0 or lsb == 1:
            break
        lsb = max(1, lsb // 2)
    lsb = max(tried, key=lambda value: (tried[value][1], value))
    sizes, margin = tried[lsb]
    return sizes, dict(lsb_fingers=lsb, full_scale_fingers=full, edge_fingers=edge, window_margin=margin,
                       window_margin_by_lsb={str(k): v[1] for k, v in tried.items()},
                       full_scale_by_corner=by_method(needed), edge_by_corner=by_method(edges),
                       picks=dict(dac_full_scale=labelled(full_corner), dac_base=labelled(base_corner)))


def backoff_for(ctx, sizes, trips, lsb, full, edge, base_corner):
    """Base, bits and back-off at one LSB, repeated until the back-off settles, and the window's margin."""
    # code 0 must sit the back-off and two codes under the lowest edge, with a base of one finger at least
    largest = int((edge - 1) // lsb) - 2
    if largest < 1:
        raise SizeError(f"the DAC's base can't leave the {labelled(base_corner)} edge 3 codes above code 0")
    backoff = min(6, largest)
    for _ in range(4):
        base = int(edge - (backoff + 2) * lsb)
        bits = max(1, math.ceil(math.log2((full - base) / lsb + 1)))
        sizes = replace(sizes, dac_base_fingers=base, dac_lsb_fingers=lsb, dac_bits=bits, backoff=backoff)
        found, margin = backoff_codes(ctx, sizes, trips, largest)
        if found == backoff:
            break
        backoff = found
    return replace(sizes, backoff=backoff), margin


# predictions

@dataclass
class Prediction:
    corner: str
    calibration: Calibration
    figures: dict


def predict(ctx, sizes, corner, table, trip, g0_scale=1.0, backoff=None):
    calibration = calibrate(ctx, corner, sizes, table, trip, g0_scale, backoff)
    if calibration.failed:
        return Prediction(corner.name, calibration, {})
    state = State(calibration.gcode, calibration.ccode, True)
    point = operating_point(ctx, corner, sizes, state, g0_scale)
    frequency = resonance(ctx, sizes, state, point)
    net = network(ctx, sizes, state, point, frequency)
    g0 = -net.cell.real
    if net.total.real <= 0:
        figures = dict(oscillates=1, g0_ms=g0 * 1e3, gcode=calibration.gcode, ccode=calibration.ccode,
                       f0_mhz=frequency / 1e6, idd_ma=supply(ctx, corner, sizes, point, state) * 1e3)
        return Prediction(corner.name, calibration, figures)
    result = response(ctx, sizes, state, point)
    factor, shares = noise(ctx, sizes, state, point, result.peak)
    capacitance = tank_capacitance(ctx, sizes, state, point, frequency)
    decay = 20 * math.log10(math.e) * 200e-9 * result.net / (2 * capacitance)
    figures = dict(
        gain_db=result.gain_db, f0_mhz=result.peak / 1e6, bw_mhz=result.bandwidth / 1e6, ring_decay_db=decay,
        nf_db=10 * math.log10(factor), idd_ma=supply(ctx, corner, sizes, point, state) * 1e3,
        g0_ms=g0 * 1e3, q=result.q, gcode=calibration.gcode, ccode=calibration.ccode,
        net_ms=result.net * 1e3, tail_ma=point.tail * 1e3, vs_v=point.vs, tank_pf=capacitance * 1e12)
    return Prediction(corner.name, calibration, dict(figures, shares=shares))


def failing_rows(ctx, figures):
    spec = ctx.band.spec
    if not figures:
        return ["calibration"]
    if figures.get("oscillates"):
        return ["gain", "bandwidth", "ringing", "noise_figure"]
    rows = []
    if figures["gain_db"] < spec["gain_db_min"]:
        rows.append("gain")
    if not spec["f0_mhz_min"] <= figures["f0_mhz"] <= spec["f0_mhz_max"]:
        rows.append("centre")
    if not spec["bw_mhz_min"] <= figures["bw_mhz"] <= spec["bw_mhz_max"]:
        rows.append("bandwidth")
    if figures["ring_decay_db"] < spec["ring_decay_db_min"]:
        rows.append("ringing")
    if figures["nf_db"] > spec["nf_db_max"]:
        rows.append("noise_figure")
    if figures["idd_ma"] > spec["idd_ma_max"]:
        rows.append("supply_current")
    return rows


def worst(values, key, highest=True):
    """The corner whose figure is worst: the highest or the lowest, and the first of equals."""
    return pick({name: figures[key] for name, figures in values.items()}, highest)


# the whole sizing

def nominal_trip(ctx):
    low, high = ctx.band.design["trip_mv"]
    return math.sqrt(low * high) * 1e-3


def trips(ctx):
    return tuple(v * 1e-3 for v in ctx.band.design["trip_mv"])


def build_table(ctx, sizes, gap, corner):
    state = State(0, (sizes.ccode_max + 1) // 2, False)
    point = operating_point(ctx, corner, sizes, state)
    capacitance = tank_capacitance(ctx, sizes, state, point, ctx.band.centre)
    unit = mim(ctx.values, sizes.bank_unit)
    off = point.switch_off.cdd
    lsb = unit - unit * off / (unit + off)
    return count_table(ctx, capacitance, lsb, gap), capacitance, lsb


def design(ctx):
    band = ctx.band
    length, spread = dac_length(ctx)
    sizes = Sizes(m1_fingers=80, m1_current=1.4e-3, m3_fingers=32, m4_fingers=32, dac_length=length,
                  dac_base_fingers=40, dac_lsb_fingers=2, dac_bits=6, bank_unit=2.0, bank_bits=6,
                  bank_switch_fingers=1, fixed_cap=14.0, backoff=6)
    sizes, _ = size_bank(ctx, sizes)
    noisiest, starts = noise_corner(ctx, sizes)
    sizes, front, _ = choose_front(ctx, sizes, noisiest)
    front["nf_db_at_start"] = starts
    sizes, bank = size_bank(ctx, sizes)
    sizes, tail = size_tail(ctx, sizes, trips(ctx))

    # the count-to-code table is built at the corner whose centre needs the middle of the bank
    table_corner = corner_named(ctx, nearest_middle(bank["needs_ff"]["crols"]))
    picks = dict(noise_point=noisiest.name, **bank["picks"], **tail["picks"], count_table=table_corner.name)

    # the table's offset: the count sits off the calibrated gain peak by the back-off's capacitance, the steering and the pull
    gap = 0.0
    for _ in range(2):
        table, capacitance, lsb = build_table(ctx, sizes, gap, table_corner)
        offsets = []
        for corner in band.corners:
            prediction = predict(ctx, sizes, corner, table, nominal_trip(ctx))
            if not prediction.figures or prediction.figures.get("oscillates"):
                raise SizeError(f"{corner.name}: the calibration fails ({prediction.calibration.failed or 'oscillates'})")
            # the frequency that a count at the final ccode would see
            final = sweep(ctx, corner, sizes, prediction.calibration.ccode)
            fall = falls_at(final, nominal_trip(ctx))
            counted = oscillation(final, fall + 1)
            offsets.append(1 - counted / (prediction.figures["f0_mhz"] * 1e6))
        gap = float(np.mean(offsets))
    table, capacitance, lsb = build_table(ctx, sizes, gap, table_corner)
    return sizes, dict(front=front, bank=bank, tail=tail, dac_spread=spread, gap=gap, offsets=offsets,
                       table=table, table_capacitance=capacitance, table_lsb=lsb, picks=picks)


def spread_cases(ctx):
    """Both ends of the trip range with both signs of the G0 allowance, each under its own name."""
    cases = {}
    for trip in trips(ctx):
        for sign, scale in (("low", 1 - G0_MISMATCH), ("high", 1 + G0_MISMATCH)):
            cases[f"trip_{round(trip * 1e3):d}_mv_g0_{sign}"] = (trip, scale)
    return cases


def case_text(ctx, case):
    """A spread case as a reader would say it, for the refusal."""
    trip, scale = spread_cases(ctx)[case]
    return f"trip {trip * 1e3:.0f} mV, G0 {100 * (scale - 1):+.0f}%"


def predictions(ctx, sizes, table):
    found = {}
    for corner in ctx.band.corners:
        found[corner.name] = predict(ctx, sizes, corner, table, nominal_trip(ctx))
    spread = {}
    for corner in ctx.band.corners:
        spread[corner.name] = {name: predict(ctx, sizes, corner, table, trip, scale)
                               for name, (trip, scale) in spread_cases(ctx).items()}
    return found, spread


def fault_predictions(ctx, sizes, table):
    """What each planted fault of the specification should do at each corner."""
    faults = {
        "m3_half_width": (replace(sizes, m3_fingers=sizes.m3_fingers // 2), None),
        "msb_open": (replace(sizes, open_bits=(sizes.bank_bits - 1,)), None),
        "backoff_skipped": (sizes, 0),
    }
    found = {}
    for name, (trial, backoff) in faults.items():
        found[name] = {}
        for corner in ctx.band.corners:
            prediction = predict(ctx, trial, corner, table, nominal_trip(ctx), backoff=backoff)
            found[name][corner.name] = dict(fails=failing_rows(ctx, prediction.figures),
                                            **{k: v for k, v in prediction.figures.items() if k != "shares"})
    return found


def allocation(ctx, sizes, found, spread, details):
    """The centre's 1%, item by item, in percent of the centre, and the model's own worst centre error beside it."""
    centre = ctx.band.centre
    lsb_steps = []
    for corner in ctx.band.corners:
        figures = found[corner.name].figures
        state = State(figures["gcode"], figures["ccode"], True)
        here = resonance(ctx, sizes, state, operating_point(ctx, corner, sizes, state))
        nearby = State(figures["gcode"], min(figures["ccode"] + 1, sizes.ccode_max), True)
        there = resonance(ctx, sizes, nearby, operating_point(ctx, corner, sizes, nearby))
        lsb_steps.append(abs(here - there) / centre)
    counts = ctx.band.design["count_window_us"] * 1e-6 * centre
    offsets = details["offsets"]

    # the table corrects the pull at the nominal case's last count; a spread case counts at another amplitude
    def last_pull(prediction):
        return pull(prediction.calibration.passes[-1]["amplitude"])
    pull_moves = [abs(last_pull(case) - last_pull(found[name])) for name, cases in spread.items()
                  for case in cases.values() if case.calibration.passes]
    items = {
        "bank_rounding": 100 * max(lsb_steps) / 2,
        "count_resolution": 100 / counts,
        "table_backoff_and_steering": 100 * (max(offsets) - min(offsets)) / 2,
        "large_signal_pull": 100 * max(pull_moves),
    }
    items["total"] = sum(items.values())
    centres = [p.figures["f0_mhz"] * 1e6 for cases in spread.values() for p in cases.values() if "f0_mhz" in p.figures]
    centres += [p.figures["f0_mhz"] * 1e6 for p in found.values()]
    items["modelled_worst"] = 100 * max(abs(f / centre - 1) for f in centres)
    return items


def steering(ctx, sizes, found):
    """Centre and G0 with det_en high (M2 off, steering on) against low, at the calibrated codes."""
    rows = {}
    for corner in ctx.band.corners:
        figures = found[corner.name].figures
        values = {}
        for running in (False, True):
            state = State(figures["gcode"], figures["ccode"], running)
            point = operating_point(ctx, corner, sizes, state)
            frequency = resonance(ctx, sizes, state, point)
            net = network(ctx, sizes, state, point, frequency)
            values[running] = (frequency, -net.cell.real, point.tank)
        rows[corner.name] = dict(
            centre_shift_percent=100 * (values[True][0] / values[False][0] - 1),
            g0_shift_ms=1e3 * (values[True][1] - values[False][1]),
            tank_dc_shift_mv=1e3 * (values[True][2] - values[False][2]))
    return rows


def window_codes(ctx, sizes, ccodes):
    """Codes whose running bandwidth lies inside the window, at each corner's calibrated ccode."""
    low, high = ctx.band.spec["bw_mhz_min"] * 1e6, ctx.band.spec["bw_mhz_max"] * 1e6
    found = {}
    for corner in ctx.band.corners:
        inside = 0
        for gcode in range(sizes.gcode_max + 1):
            state = State(gcode, ccodes[corner.name], True)
            bandwidth, _ = bandwidth_estimate(ctx, sizes, state, operating_point(ctx, corner, sizes, state))
            inside += low <= bandwidth <= high
        found[corner.name] = inside
    return found


def trip_shifts(ctx, sizes, ccodes):
    """Codes by which det falls above the highest stable code, at each corner and each end of the trip range."""
    found = {}
    for corner in ctx.band.corners:
        edge = sweep(ctx, corner, sizes, ccodes[corner.name])
        found[corner.name] = {f"at_{round(trip * 1e3):d}_mv": falls_at(edge, trip) - stable_edge(edge)
                              for trip in trips(ctx)}
    return found


def supply_drift(ctx, sizes, found, change=0.05):
    """Running bandwidth at the calibrated codes with vdd moved by the fraction given, both ways."""
    rows = {}
    for corner in ctx.band.corners:
        figures = found[corner.name].figures
        row = {}
        for sign, name in ((-1, "lower"), (1, "higher")):
            moved = replace(corner, vdd=round(corner.vdd * (1 + sign * change), 3))
            state = State(figures["gcode"], figures["ccode"], True)
            bandwidth, _ = bandwidth_estimate(ctx, sizes, state, operating_point(ctx, moved, sizes, state))
            row[f"bw_mhz_vdd_{name}"] = bandwidth / 1e6
        rows[corner.name] = row
    return rows


def drift(ctx, sizes, found):
    """Temperature change after calibration that keeps the bandwidth in its window and the tank stable, both ways.

    The spiral's loss follows the kit's sheet resistance. The cell's G0 at a fixed tail is taken to fall by
    G0_TEMPERATURE of itself a kelvin, from the second review's run of the first cell; the tables hold no other
    temperature. A tail reference that rises with absolute temperature raises G0 by the slope of ln G0
    against ln tail that the tables give at the calibrated code.
    """
    window = (ctx.band.spec["bw_mhz_min"], ctx.band.spec["bw_mhz_max"])
    found_windows = {}
    slopes = {}
    for ptat in (False, True):
        rows = {}
        for corner in ctx.band.corners:
            figures = found[corner.name].figures
            state = State(figures["gcode"], figures["ccode"], True)
            point = operating_point(ctx, corner, sizes, state)
            frequency = resonance(ctx, sizes, state, point)
            net = network(ctx, sizes, state, point, frequency)
            capacitance = tank_capacitance(ctx, sizes, state, point, frequency)
            g0 = -net.cell.real
            rest = net.total.real + g0
            spiral_now = net.spiral.real

            # G0's slope against the tail at the calibrated code, from the tables
            other = State(figures["gcode"] + (1 if figures["gcode"] < sizes.gcode_max else -1), figures["ccode"], True)
            other_point = operating_point(ctx, corner, sizes, other)
            other_g0 = -network(ctx, sizes, other, other_point, frequency).cell.real
            exponent = math.log(other_g0 / g0) / math.log(other_point.tail / point.tail)
            slopes[corner.name] = exponent

            def bandwidth(delta):
                moved = replace(corner, temp=corner.temp + delta)
                spiral_then = spiral_admittance(ctx, moved, frequency).real
                scale = 1 - G0_TEMPERATURE * delta
                if ptat:
                    scale *= (1 + delta / (corner.temp + KELVIN)) ** exponent
                return (rest - spiral_now + spiral_then - g0 * scale) / (2 * math.pi * capacitance) / 1e6

            def limit(direction):
                for step in range(1, 401):
                    value = bandwidth(direction * step * 0.5)
                    if not window[0] <= value <= window[1]:
                        return direction * (step - 1) * 0.5
                return direction * 200.0
            rows[corner.name] = dict(cooler_k=limit(-1), warmer_k=limit(1))
        found_windows["ptat_tail" if ptat else "fixed_tail"] = rows
    found_windows["g0_tail_slope"] = slopes
    return found_windows


def settling(ctx, sizes):
    """Time for the steering move's ring to fall below SETTLED, with the steering ramped over 1 ns."""
    ramp = 1e-9
    found = {}
    for corner in ctx.band.corners:
        state = State(0, (sizes.ccode_max + 1) // 2, False)
        point = operating_point(ctx, corner, sizes, state)
        frequency = resonance(ctx, sizes, state, point)
        net = network(ctx, sizes, state, point, frequency).total.real
        capacitance = tank_capacitance(ctx, sizes, state, point, frequency)
        fast = 0.1e-9
        phase = math.pi * frequency
        kick = STEER_KICK * abs(math.sin(phase * ramp) / (phase * ramp)) / abs(math.sin(phase * fast) / (phase * fast))
        tau = 2 * capacitance / net
        found[corner.name] = dict(kick_mv=kick * 1e3, tau_ns=tau * 1e9,
                                  settle_ns=max(0.0, tau * math.log(kick / SETTLED)) * 1e9)
    return found


def dwell(ctx, sizes, found, trip):
    """The hold of each code: time for the oscillation one code past the edge to grow from 1 mV to the trip."""
    longest = 0.0
    for corner in ctx.band.corners:
        figures = found[corner.name].figures
        state = State(min(figures["gcode"] + sizes.backoff + 1, sizes.gcode_max), figures["ccode"], False)
        point = operating_point(ctx, corner, sizes, state)
        frequency = resonance(ctx, sizes, state, point)
        net = network(ctx, sizes, state, point, frequency).total.real
        capacitance = tank_capacitance(ctx, sizes, state, point, frequency)
        hold = math.log(trip / 1e-3) * 2 * capacitance / -net if net < 0 else 0.0
        if not hold > 0:
            raise SizeError(f"{corner.name}: the dwell is not positive, because the tank does not grow one code past "
                            f"its calibrated edge (net {net * 1e3:.3g} mS at gcode {state.gcode})")
        longest = max(longest, hold)
    return longest


# design.toml

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    return str(value)


def _listed_tables(value):
    return isinstance(value, list) and value and all(isinstance(v, dict) for v in value)


def _tables(prefix, data, lines, header="[{}]"):
    plain = {k: v for k, v in data.items() if not isinstance(v, dict) and not _listed_tables(v)}
    if plain or header != "[{}]":
        lines += ["", header.format(prefix)] + [f"{k} = {_value(v)}" for k, v in plain.items()]
    for key, value in data.items():
        if isinstance(value, dict):
            _tables(f"{prefix}.{key}", value, lines)
        elif _listed_tables(value):
            for item in value:
                _tables(f"{prefix}.{key}", item, lines, "[[{}]]")


def render(command, band_file, sections):
    lines = [f"# generated by: {command}; do not edit", f"# band file: {band_file}"]
    for name, data in sections.items():
        _tables(name, data, lines)
    return "\n".join(lines) + "\n"


@dataclass
class Sized:
    """A design and its predictions at both ends of the bracket, with the rows that either end misses."""
    sizes: Sizes
    details: dict
    found: dict
    spread: dict
    judged: dict
    missed: list


def sized(ctx):
    sizes, details = design(ctx)
    found, spread = predictions(ctx, sizes, details["table"])
    predicted, spread_rows = judged(ctx, found, spread)
    # the same design and count table with the filament solution's spiral, the other end of the bracket
    other = ctx.at("filament")
    rows = dict(predicted=predicted, spread=spread_rows,
                filament=dict(zip(("predicted", "spread"), judged(other, *predictions(other, sizes, details["table"])))))
    return Sized(sizes, details, found, spread, rows, unmet(ctx, rows))


def results(ctx, done=None):
    """Everything that design.toml holds, as nested dicts, from a sized design or a new one."""
    done = done or sized(ctx)
    sizes, details, found, spread = done.sizes, done.details, done.found, done.spread
    table = details["table"]
    faults = fault_predictions(ctx, sizes, table)
    centre = allocation(ctx, sizes, found, spread, details)
    windows = drift(ctx, sizes, found)
    settle = settling(ctx, sizes)
    hold = dwell(ctx, sizes, found, max(trips(ctx)))
    ccodes = {name: p.figures["ccode"] for name, p in found.items()}
    iref = ctx.iref
    unit = mim(ctx.values, sizes.bank_unit)
    coil = ctx.coil
    sections = {
        "band": dict(name=ctx.band.name, centre_mhz=ctx.band.centre / 1e6, kit=ctx.band.kit),
        "spiral": dict(turns=float(coil.turns), width_um=coil.width, spacing_um=coil.spacing, outer_um=coil.outer,
                       inductance_nh=spiral_module.crols_inductance(coil) * 1e9),
        "m1": dict(fingers=sizes.m1_fingers, finger_um=FINGER, length_um=SHORT, current_ma=sizes.m1_current * 1e3,
                   gate="poly strapped at both ends of every finger", drain_v=M1_VDS),
        "m2": dict(fingers=sizes.m1_fingers, finger_um=FINGER, length_um=SHORT, role="cascode"),
        "m2s": dict(fingers=sizes.m1_fingers, finger_um=FINGER, length_um=SHORT, role="steering cascode, on while det_en is high"),
        "m3": dict(fingers=sizes.m3_fingers, finger_um=FINGER, length_um=SHORT),
        "m4": dict(fingers=sizes.m4_fingers, finger_um=FINGER, length_um=SHORT),
        "dac": dict(length_um=sizes.dac_length, finger_um=FINGER, reference_fingers=sizes.dac_reference_fingers,
                    base_fingers=sizes.dac_base_fingers, lsb_fingers=sizes.dac_lsb_fingers, bits=sizes.dac_bits,
                    base_ua=iref * sizes.dac_base_fingers / sizes.dac_reference_fingers * 1e6,
                    lsb_ua=iref * sizes.dac_lsb_fingers / sizes.dac_reference_fingers * 1e6,
                    full_scale_needed_fingers=details["tail"]["full_scale_fingers"],
                    edge_fingers=details["tail"]["edge_fingers"], corner_spread=details["dac_spread"],
                    full_scale_needed_by_corner=details["tail"]["full_scale_by_corner"],
                    edge_fingers_by_corner=details["tail"]["edge_by_corner"]),
        "bank": dict(unit_um=sizes.bank_unit, unit_ff=unit * 1e15, bits=sizes.bank_bits,
                     switch_fingers=sizes.bank_switch_fingers, lsb_ff=details["bank"]["lsb_ff"],
                     lsb_bound_ff=details["bank"]["lsb_bound_ff"], fixed_um=sizes.fixed_cap,
                     fixed_pf=mim(ctx.values, sizes.fixed_cap) * 1e12, needs_ff=details["bank"]["needs_ff"],
                     switch_off_ff=details["bank"]["switch_off_ff"]),
        "calibration": dict(backoff=sizes.backoff, trip_mv=list(ctx.band.design["trip_mv"]),
                            count_window_us=ctx.band.design["count_window_us"], dwell_ns=hold * 1e9,
                            count_offset=details["gap"],
                            table=dict(first_count=min(table), steps=[table[k] for k in sorted(table)])),
        "front_choice": details["front"],
        "wiring_ohm": dict(WIRING),
        "allocation_percent": centre,
        "drift_k": windows,
        "drift_supply": supply_drift(ctx, sizes, found),
        "steering": steering(ctx, sizes, found),
        "window_codes": window_codes(ctx, sizes, ccodes),
        "trip_shift_codes": trip_shifts(ctx, sizes, ccodes),
        "settling": settle,
        "faults": faults,
    }
    sections.update(done.judged)
    sections["noise_shares"] = {name: prediction.figures.get("shares", {}) for name, prediction in found.items()}
    predicted = {name: p.figures for name, p in found.items()}
    # the corner that each quantity is sized at, and below them the worst corner of each predicted row
    sections["worst"] = dict(details["picks"])
    complete = {name: figures for name, figures in predicted.items() if "gain_db" in figures}
    if len(complete) == len(predicted):
        sections["worst"].update(
            gain=worst(predicted, "gain_db", highest=False), bandwidth_low=worst(predicted, "bw_mhz", highest=False),
            bandwidth_high=worst(predicted, "bw_mhz"), noise_figure=worst(predicted, "nf_db"),
            supply_current=worst(predicted, "idd_ma"))
    return sizes, sections


def drawn_sizes(sizes, periphery):
    """The sizes with the parts that the periphery draws around them: M4's and M2's gate capacitors and the DAC's
    switches, from design.toml's sections."""
    return replace(sizes, m4_gate_c=periphery["m4_gate"]["gate_c_pf"] * 1e-12,
                   cascode_gate_c=periphery["bias"]["cascode"]["cap_pf"] * 1e-12,
                   dac_switch_um=periphery["dac_switch"]["switch_um"])


def schematic(ctx, sizes, codes):
    """The figures of the stage as its generated schematic draws it, at each corner's (gcode, ccode): no layout
    capacitance, wiring or detector; the sizes are the drawn ones."""
    drawn = ctx.as_drawn()
    found = {}
    for corner in drawn.band.corners:
        gcode, ccode = codes[corner.name]
        if gcode > sizes.gcode_max or ccode > sizes.ccode_max:
            raise SizeError(f"codes {gcode}, {ccode} at {corner.name} are past full scale")
        figures = at_codes(drawn, sizes, corner, gcode, ccode, overhead(drawn, sizes))
        found[corner.name] = dict(gcode=gcode, ccode=ccode, **figures)
    return found


def judged(ctx, found, spread):
    """Each prediction's figures with its failed rows, at each corner and in each spread case."""
    def row(prediction):
        figures = {k: v for k, v in prediction.figures.items() if k != "shares"}
        return dict(figures, failed=prediction.calibration.failed, fails=failing_rows(ctx, prediction.figures))
    return ({name: row(prediction) for name, prediction in found.items()},
            {name: {case: row(prediction) for case, prediction in cases.items()} for name, cases in spread.items()})


# each row's figure, its unit and the band's limits on it
ROWS = {
    "gain": ("gain_db", "dB", "gain_db_min", None),
    "centre": ("f0_mhz", "MHz", "f0_mhz_min", "f0_mhz_max"),
    "bandwidth": ("bw_mhz", "MHz", "bw_mhz_min", "bw_mhz_max"),
    "ringing": ("ring_decay_db", "dB", "ring_decay_db_min", None),
    "noise_figure": ("nf_db", "dB", None, "nf_db_max"),
    "supply_current": ("idd_ma", "mA", None, "idd_ma_max"),
}


def limit_text(ctx, row):
    _, unit, low, high = ROWS[row]
    spec = ctx.band.spec
    if low and high:
        return f"{spec[low]:g} to {spec[high]:g} {unit}"
    return f"at least {spec[low]:g} {unit}" if low else f"at most {spec[high]:g} {unit}"


def miss_text(ctx, row, where, figures, failed):
    """One unmet row at one corner or spread case: the figure reached and the limit."""
    if row == "calibration":
        return f"calibration at {where}: fails ({failed or 'no figures'})"
    if figures.get("oscillates"):
        return f"{row} at {where}: the tank oscillates at gcode {figures['gcode']}, limit {limit_text(ctx, row)}"
    key, unit, _, _ = ROWS[row]
    return f"{row} at {where}: {figures[key]:.4g} {unit}, limit {limit_text(ctx, row)}"


def misses(ctx, sections):
    """Every row that a prediction or a spread case misses at either end of the bracket, as (row, where, figures,
    failed), where naming the corner, the end and the case."""
    found = []
    for method, judged_here in (("", sections), (" filament", sections["filament"])):
        for corner, figures in judged_here["predicted"].items():
            found += [(row, f"{corner}{method}", figures, figures.get("failed", "")) for row in figures["fails"]]
        for corner, cases in judged_here["spread"].items():
            for case, figures in cases.items():
                found += [(row, f"{corner}{method} ({case_text(ctx, case)})", figures, figures["failed"])
                          for row in figures["fails"]]
    return found


def unmet(ctx, sections):
    """Each miss with its corner or case, its figure and the limit."""
    return [miss_text(ctx, *miss) for miss in misses(ctx, sections)]


def shortfall(ctx, row, figures):
    """How far a figure lies past its limit, in the row's unit; infinite where there is no figure."""
    if row == "calibration" or figures.get("oscillates"):
        return math.inf
    key, _, low, high = ROWS[row]
    spec, value = ctx.band.spec, figures[key]
    return max(spec[low] - value if low else -math.inf, value - spec[high] if high else -math.inf)


def worst_misses(ctx, sections):
    """Each missed row once, at the corner or case where it misses by the most: {row: (shortfall, text)}."""
    found = {}
    for miss in misses(ctx, sections):
        row, _, figures, _ = miss
        short = shortfall(ctx, row, figures)
        if row not in found or short > found[row][0]:
            found[row] = (short, miss_text(ctx, *miss))
    return found
