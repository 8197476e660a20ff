"""The tank node: the operating point of each device on it, every admittance at the node, and the gain, band
and noise that they give. The sizing steps in qtank/size.py and the comparison in qtank/check.py read it alone."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from qtank import corners as corners_module
from qtank import junction as junction_module
from qtank import netlist
from qtank import spiral as spiral_module
from qtank import tables

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15

FINGER = tables.WIDTHS[0]
SHORT = 0.15

# M1's drain, held by the cascode's gate bias
M1_VDS = 0.5

# blocking capacitor of the benches' 50 ohm source
SOURCE_BLOCK = 10e-12

# M1's gate feed from its bias, a res_xhigh_po
GATE_FEED = 47e3

# M4's gate resistor from the tank's DC level; its capacitor is sized with the periphery
M4_GATE_R = 100e3

# diffusion that the layout draws beside a gate: an end strip holds a 0.17 um contact 0.055 um from the poly with
# 0.06 um of diffusion past it, a strip shared by two gates a contact with 0.055 um on each side
DIFFUSION = netlist.Diffusion(0.29, 0.28)

# the least width of the switch over each DAC unit, and the resistor that holds an off bank bit's switch drain at vdd
DAC_SWITCH_UNIT = 0.42
BANK_BIAS_R = 1e6

# res_xhigh_po_0p35, as the kit's model computes it: the body's effective width (w - 0.056 less its
# narrow-width term 0.0672 (0.69 - w)) and the two heads, 188.2 / (effective width + 1.41) each
POLY_WIDTH = 0.35
POLY_EFFECTIVE_WIDTH = POLY_WIDTH - 0.056 - 0.0672 * (0.69 - POLY_WIDTH)
POLY_LENGTH_OFFSET = 0.0592
POLY_HEADS = 2 * 188.2 / (POLY_EFFECTIVE_WIDTH + 1.41)

# the kit's generator draws a res_xhigh_po_0p35 at least this long
POLY_MIN_LENGTH = 0.5

# its capacitance to the substrate, as the kit's model hangs it on each end: half of a width of w - 0.056 by the
# drawn length and 2.08 um
POLY_CAP_WIDTH = POLY_WIDTH - 0.056
POLY_CAP_EXTENSION = 2.08
POLY_CAP_SHARE = 0.5

# The amplitude above the edge goes as AMPLITUDE_SHAPE Vov sqrt(excess). A square-law pair gives sqrt(32/3) = 3.27
# and an exponential one 2.0. 2.52 is what the second review's run of the first cell read (29 mV times the root of
# the excess in percent, benches/review/detector_edge.sp) with Vov from the tt table at that cell's bias.
AMPLITUDE_SHAPE = 2.52


class SizeError(ValueError):
    pass


QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGS", "CGD", "CGB", "CDD", "CSS", "CDG", "CDS", "CSG", "CSD", "STH", "SFL")


@dataclass(frozen=True)
class Device:
    """Small-signal figures of a device of a total width (um), in A, S, F and A^2/Hz."""
    width: float
    length: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cgb: float
    cdd: float
    css: float
    cdg: float
    cds: float
    csg: float
    csd: float
    sth: float
    sfl: float
    ef: float

    @property
    def gm_id(self):
        return self.gm / self.id

    def noise(self, frequency):
        return self.sth + self.sfl / frequency ** self.ef


def _device(per_um, width, length, vgs, vds, vsb, ef):
    scaled = {q.lower(): per_um[q] * width for q in QUANTITIES}
    return Device(width, length, vgs, vds, vsb, **scaled, ef=ef)



def mim(values, side, cap="typ"):
    """cap_mim_m3_1 of a square side in um, as the kit's model computes it, in F."""
    effective = side + values[f"mim_dw_{cap}"].value
    return values[f"mim_ca_{cap}"].value * 1e-15 * effective ** 2


def xhigh(values, resistance, res="typ"):
    """Drawn length in um of a res_xhigh_po_0p35 that gives a resistance in ohm, and the resistance it gives at a res
    corner, both at the model's nominal temperature."""
    sheet = values["xhigh_rsh_typ"].value
    length = round((resistance - POLY_HEADS) * POLY_EFFECTIVE_WIDTH / sheet + POLY_LENGTH_OFFSET, 2)
    length = max(length, POLY_MIN_LENGTH)
    return length, xhigh_resistance(values, length, res)


def xhigh_resistance(values, length, res="typ"):
    sheet = values[f"xhigh_rsh_{res}"].value
    return sheet * (length - POLY_LENGTH_OFFSET) / POLY_EFFECTIVE_WIDTH + POLY_HEADS


def xhigh_end_capacitance(values, resistance, cap="typ"):
    """The capacitance to the substrate at either end of the res_xhigh_po_0p35 drawn for a resistance, in F."""
    length, _ = xhigh(values, resistance)
    area = POLY_CAP_SHARE * POLY_CAP_WIDTH * (length + POLY_CAP_EXTENSION)
    return area * values["poly_substrate_cap"].value * 1e-15 * values[f"fox_poly_cap_{cap}"].value


def bank_bias_current(ctx, corner, sizes, ccode):
    """The supply's current through the bias resistors of the bank's bits that are on, each with vdd across it and
    its switch near ground; at the model's nominal temperature, so about a tenth low at -40 C."""
    _, resistance = xhigh(ctx.values, BANK_BIAS_R, corner.res)
    on = sum(1 for bit in range(sizes.bank_bits) if ccode >> bit & 1 and bit not in sizes.open_bits)
    return on * corner.vdd / resistance


def gate_resistance(ctx, corner, sizes):
    """M1's gate: poly contacted at both finger ends by our own straps, one contact an end, plus the gate's wiring.
    The kit's models carry no gate resistance, so the schematic has none."""
    if ctx.schematic:
        return 0.0
    poly = ctx.values[f"poly_rsh_magic_{corner.res}"].value
    contact = ctx.values[f"poly_contact_r_{corner.res}"].value
    finger = poly * FINGER / (12 * SHORT) + contact / 2
    return finger / sizes.m1_fingers + ctx.wiring(corner, "m1_gate")


# operating point of one state

@dataclass(frozen=True)
class State:
    """A code pair; running is det_en low, with M2 carrying M1's current into the tank."""
    gcode: int
    ccode: int
    running: bool


@dataclass
class Switches:
    """The DAC's unit switches: those of the units that are on, carrying the tail down to the legs' drains at
    node, and those that are off, their drains on the cell's source."""
    on: Device
    off: Device
    legs: Device
    node: float


@dataclass
class Point:
    corner: corners_module.Corner
    tank: float
    m1: Device
    m2: Device
    m2_off: Device
    m3: Device
    m4: Device
    dac: Device
    vs: float
    tail: float
    switch_on: Device
    switch_off: Device
    gate: float
    units: Switches
    # junction capacitance that the drawn diffusion adds to the tables' bare devices, in F, by node
    junctions: dict


def tank_level(ctx, corner, sizes, running):
    resistance = ctx.end.series(corner, 0.0)[0]
    return corner.vdd - (sizes.m1_current if running else 0.0) * resistance


def switch_widths(sizes, gcode):
    """The summed widths of the DAC's unit switches that are on and off at a code, as the netlist draws them."""
    on = off = 0.0
    for bit in range(-1, sizes.dac_bits):
        units = sizes.dac_base_fingers if bit < 0 else sizes.dac_lsb_fingers * 2 ** bit
        if units == 0:
            continue
        width, count = netlist.fingers_of(sizes.dac_switch_um * units, FINGER)
        if bit < 0 or gcode >> bit & 1:
            on += width * count
        else:
            off += width * count
    return on, off


def junction_extra(ctx, corner, width, fingers, voltage, side):
    """The junction capacitance of a device's drain or source beyond the bare device's in the tables, in F."""
    key = ("junction", corner.name)
    if key not in ctx.cache:
        try:
            ctx.cache[key] = junction_module.load(ctx.tables_root, corner.name)
        except tables.TableError as error:
            raise SizeError(str(error)) from None
    junction = ctx.cache[key]
    ad, as_, pd, ps = DIFFUSION.geometry(width, fingers)
    area, perimeter = (ad, pd) if side == "drain" else (as_, ps)
    # the bare device's gate-edge part, width times cjswg, is in the tables already
    return fingers * junction.capacitance(area, perimeter, width, voltage, gate_edge=False)


# the unit switches' drain node is solved to this, in V, in at most this many Newton steps
SWITCH_TOLERANCE = 1e-5
SWITCH_STEPS = 30


def switch_node(ctx, corner, sizes, gcode, vs, tail, drive, start=None):
    """The on switches' common drain node, below vs by the drop that carries the tail, in V."""
    table = ctx.curves[corner.name].table
    on, _ = switch_widths(sizes, gcode)

    def excess(node):
        """The on switches' current past the tail at a drain node, and its slope with the node."""
        try:
            q = table.lookup_many(("ID", "GM", "GDS", "GMB"), L=SHORT, VGS=drive - node, VDS=vs - node, VSB=node)
        except tables.TableError as error:
            raise SizeError(f"{corner.name}: {error}") from None
        return q["ID"] * on - tail, -(q["GM"] + q["GDS"] + q["GMB"]) * on

    # Newton, from the last solution or else from just under s, where the switches are deep in triode; the
    # current falls steadily and ever more steeply as the node rises, so from above the root the steps close on it
    # without passing it, and from below the first step lands above it
    top = vs - 1e-4
    node = top if start is None else min(max(start, 0.0), top)
    for _ in range(SWITCH_STEPS):
        value, slope = excess(node)
        step = -value / slope
        node = min(max(node + step, 0.0), top)
        if abs(step) < SWITCH_TOLERANCE or node == 0.0:
            return node
    raise SizeError(f"{corner.name}: the DAC's switches find no drain voltage for {tail * 1e3:.3g} mA "
                    f"in {SWITCH_STEPS} steps")


def operating_point(ctx, corner, sizes, state, g0_scale=1.0):
    """The stage's devices and nodes at a code, running or not; the bank's code moves none of them, so the sweeps
    of every ccode share one point a gcode."""
    key = ("operating_point", corner, sizes, state.gcode, state.running, g0_scale)
    if key not in ctx.cache:
        if g0_scale == 1.0:
            # on a 10 mV grid, so that the cell's and M2's curves are read a few times a corner; the point then
            # depends on the spiral only through that level, so both methods' sizings share it
            tank = round(round(tank_level(ctx, corner, sizes, state.running) / 0.01) * 0.01, 3)
            shared = ("operating_point", ctx.schematic, corner, sizes, state.gcode, tank)
            if shared not in ctx.shared:
                ctx.shared[shared] = _operating_point(ctx, corner, sizes, state.gcode, tank)
            ctx.cache[key] = ctx.shared[shared]
        else:
            # the mismatch allowance scales M3's and M4's gm on the nominal point, which nothing else reads
            point = operating_point(ctx, corner, sizes, state)
            ctx.cache[key] = replace(point, m3=replace(point.m3, gm=point.m3.gm * g0_scale),
                                     m4=replace(point.m4, gm=point.m4.gm * g0_scale))
    return ctx.cache[key]


def _operating_point(ctx, corner, sizes, gcode, tank):
    curves = ctx.curves[corner.name]
    width1 = sizes.m1_fingers * FINGER
    m1 = curves.at_density(SHORT, width1, sizes.m1_current, M1_VDS, 0.0)
    m2 = curves.at_density(SHORT, width1, sizes.m1_current, tank - M1_VDS, M1_VDS)
    m2_off = curves.point(SHORT, width1, 0.0, tank - M1_VDS, M1_VDS)
    # the tables stop at 1.8 V, so a gate at ff's 1.89 V is read at 1.8 V, slightly pessimistic
    drive = min(corner.vdd, float(curves.table.grid[1][-1]))
    m3, m4, dac_device, vs, tail, switches, below = cell_point(ctx, corner, sizes, gcode, tank, drive)
    switch_width = sizes.bank_switch_fingers * FINGER
    switch_on = curves.point(SHORT, switch_width, drive, 0.0, 0.0)
    # an off bit's switch drain is held at vdd through its bias resistor
    switch_off = curves.point(SHORT, switch_width, 0.0, drive, 0.0)

    def extra(fingers, voltage, side):
        return junction_extra(ctx, corner, FINGER, fingers, voltage, side)
    junctions = dict(below)
    junctions.update({
        "tank": extra(sizes.m4_fingers, tank, "drain"),
        "tank_m2": extra(sizes.m1_fingers, tank, "drain"),
        "m1_drain": extra(sizes.m1_fingers, M1_VDS, "drain") + 2 * extra(sizes.m1_fingers, M1_VDS, "source"),
        "bank_on": [extra(sizes.bank_switch_fingers * 2 ** bit, 0.0, "drain") for bit in range(sizes.bank_bits)],
        "bank_off": [extra(sizes.bank_switch_fingers * 2 ** bit, drive, "drain") for bit in range(sizes.bank_bits)],
    })
    return Point(corner, tank, m1, m2, m2_off, m3, m4, dac_device, vs, tail, switch_on, switch_off,
                 gate_resistance(ctx, corner, sizes), switches, junctions)


def cell_point(ctx, corner, sizes, gcode, tank, drive):
    """The cell and the DAC under it at a code and a tank level: M3, M4, the legs, the cell's source and the tail,
    the unit switches, and the junctions at s and under the switches. The sizing's searches come back to the same
    cell and code at many currents in M1, so each is solved once for every sibling of the context."""
    key = ("cell_point", corner, tank, drive, sizes.m3_fingers, sizes.m4_fingers, sizes.dac_length,
           sizes.dac_reference_fingers, sizes.dac_base_fingers, sizes.dac_lsb_fingers, sizes.dac_bits,
           sizes.dac_switch_um, gcode)
    if key in ctx.shared:
        return ctx.shared[key]
    curves = ctx.curves[corner.name]
    # tail from the DAC: the legs follow the reference's VGS, and their current depends on their drains, which
    # sit under s by the on switches' drop
    reference = curves.reference_vgs(sizes.dac_length, sizes.dac_reference_fingers * FINGER, ctx.iref)
    dac_nodes, dac = curves.dac(sizes.dac_length, reference)
    leg_width = sizes.tail_fingers(gcode) * FINGER
    dense, cell = curves.cell(tank, corner.vdd)
    width3, width4 = sizes.m3_fingers * FINGER, sizes.m4_fingers * FINGER
    carried = width3 * cell["m3"]["ID"] + width4 * cell["m4"]["ID"]
    drop, node = 0.0, None
    for _ in range(3):
        supplied = leg_width * np.interp(dense - drop, dac_nodes, dac["ID"])
        balance = carried - supplied
        if not balance[0] > 0 > balance[-1]:
            raise SizeError(f"{corner.name}: the cell and the DAC at code {gcode} find no common source voltage")
        vs = float(np.interp(0.0, balance[::-1], dense[::-1]))
        tail = float(np.interp(vs, dense, supplied))
        node = switch_node(ctx, corner, sizes, gcode, vs, tail, drive, node)
        drop = vs - node

    def at(name, width, vgs, vds):
        per_um = {q: float(np.interp(vs, dense, cell[name][q])) for q in QUANTITIES}
        return _device(per_um, width, SHORT, vgs, vds, vs, curves.flicker_slope(SHORT))

    m3 = at("m3", width3, tank - vs, corner.vdd - vs)
    m4 = at("m4", width4, tank - vs, tank - vs)
    dac_device = _device({q: float(np.interp(node, dac_nodes, dac[q])) for q in QUANTITIES}, leg_width,
                         sizes.dac_length, reference, node, 0.0, curves.flicker_slope(sizes.dac_length))
    on, off = switch_widths(sizes, gcode)
    switches = Switches(curves.point(SHORT, on, drive - node, vs - node, node), curves.point(SHORT, off, 0.0, vs, 0.0),
                        dac_device, node)

    def extra(width, fingers, voltage, side):
        return junction_extra(ctx, corner, width, fingers, voltage, side)
    dac_s = dac_node = 0.0
    for bit in range(-1, sizes.dac_bits):
        units = sizes.dac_base_fingers if bit < 0 else sizes.dac_lsb_fingers * 2 ** bit
        if units == 0:
            continue
        width, count = netlist.fingers_of(sizes.dac_switch_um * units, FINGER)
        dac_s += extra(width, count, vs, "drain")
        if bit < 0 or gcode >> bit & 1:
            dac_node += extra(width, count, node, "source") + extra(FINGER, units, node, "drain")
    below = {"s": extra(FINGER, sizes.m3_fingers, vs, "source") + extra(FINGER, sizes.m4_fingers, vs, "source"),
             "dac_s": dac_s, "dac_node": dac_node}
    ctx.shared[key] = (m3, m4, dac_device, vs, tail, switches, below)
    return ctx.shared[key]


# the tank node

@dataclass
class Network:
    total: complex
    spiral: complex
    cell: complex
    cascode: complex
    caps: complex
    bank: complex
    # v(s) over v(tank), and the tank's short-circuit current for a unit current into s
    ratio: complex
    to_tank: complex
    transfer: complex
    m2_noise: complex
    node: complex


def spiral_admittance(ctx, corner, frequency):
    """The spiral from the tank with its other end on vdd, and the tank track and vdd return in series."""
    loss, inductance = ctx.end.series(corner, frequency)
    loss += ctx.wiring(corner, "tank_track") + ctx.wiring(corner, "vdd_return")
    return 1 / spiral_module.one_port(inductance, loss, ctx.end.capacitance(corner.cap), frequency)


def unit_admittance(point, omega):
    """The DAC seen from the cell's source: each on unit's leg under its switch, which acts as its cascode, and
    the off units' switch drains."""
    units, legs = point.units, point.units.legs
    on, off = units.on, units.off
    # the on switches' source node, held by the legs below
    node = (legs.gds + 1j * omega * (legs.cdd + point.junctions["dac_node"]) + on.gm + on.gmb + on.gds
            + 1j * omega * on.css)
    from_s = (on.gds + 1j * omega * on.csd) / node
    y_on = on.gds * (1 - from_s) - (on.gm + on.gmb) * from_s + 1j * omega * (on.cdd - on.cds * from_s)
    return y_on + 1j * omega * (off.cdd + point.junctions["dac_s"])


def cell_network(ctx, sizes, point, omega):
    """The cell's admittance from the tank, v(s)/v(tank) and the tank's short-circuit current for a unit current
    into s, with s and M4's gate solved as nodes. Each transistor carries its full capacitance matrix with its
    body at ground, so M4's source-to-drain transcapacitance is in."""
    corner = point.corner
    m3, m4 = point.m3, point.m4
    g_gate = 1 / M4_GATE_R
    gate_end = xhigh_end_capacitance(ctx.values, M4_GATE_R, corner.cap)
    y_dac = unit_admittance(point, omega)
    y_dac = 1 / (1 / y_dac + ctx.wiring(corner, "cell_source"))
    jw = 1j * omega

    # rows s and g4, columns s and g4, and each row's term in v(tank)
    ss = (m3.gm + m3.gmb + m3.gds + jw * m3.css + m4.gm + m4.gmb + m4.gds + jw * m4.css + y_dac
          + jw * point.junctions["s"])
    sg = -m4.gm - jw * m4.csg
    st = -m3.gm - jw * m3.csg - m4.gds - jw * m4.csd
    if sizes.m4_gate_c is None:
        # the gate held at ground
        vs = -st / ss
        vg = 0j
    else:
        gs = -jw * m4.cgs
        gg = g_gate + jw * (m4.cgs + m4.cgd + m4.cgb + sizes.m4_gate_c + gate_end)
        gt = -g_gate - jw * m4.cgd
        determinant = ss * gg - sg * gs
        vs = (-st * gg + sg * gt) / determinant
        vg = (-gt * ss + gs * st) / determinant
        to_gate = -gs / gg

    # current into the cell from the tank: M3's gate, M4's drain, the gate resistor and M4's drain junction
    y_cell = (jw * (m3.cgs + m3.cgd + m3.cgb) - jw * m3.cgs * vs
              + m4.gm * (vg - vs) + m4.gds * (1 - vs) - m4.gmb * vs + jw * (m4.cdd - m4.cdg * vg - m4.cds * vs)
              + g_gate * (1 - vg) + jw * (point.junctions["tank"] + gate_end))

    # a unit current into s, with the tank held
    if sizes.m4_gate_c is None:
        us, ug = 1 / ss, 0j
    else:
        us = 1 / (ss + sg * to_gate)
        ug = to_gate * us
    to_tank = -jw * m3.cgs * us + m4.gm * (ug - us) - m4.gds * us - m4.gmb * us - jw * (m4.cdg * ug + m4.cds * us) - g_gate * ug
    return y_cell, vs, to_tank


def cascode_network(sizes, m2, node, omega):
    """M2 from the tank, with M1's drain (node, the admittance there besides M2's) and M2's gate solved as nodes.
    Returns the admittance, the tank's current for a unit current drawn from M1's drain, and the same for M2's
    own noise. M2's gate follows the tank through its Cgd, and with M2's gm that is a real conductance on the tank."""
    jw = 1j * omega
    nn = node + m2.gm + m2.gmb + m2.gds
    ng = -m2.gm - jw * m2.csg
    nt = -m2.gds - jw * m2.csd
    if sizes.cascode_gate_c is None:
        # the gate held at ground
        vn, vg = -nt / nn, 0j
        un, ug = 1 / nn, 0j
    else:
        gn = -jw * m2.cgs
        gg = jw * (m2.cgs + m2.cgd + m2.cgb + sizes.cascode_gate_c)
        gt = -jw * m2.cgd
        determinant = nn * gg - ng * gn
        vn = (-nt * gg + ng * gt) / determinant
        vg = (-gt * nn + gn * nt) / determinant
        un = gg / determinant
        ug = -gn / determinant

    def drain(vt, vn, vg):
        return m2.gm * (vg - vn) + m2.gds * (vt - vn) - m2.gmb * vn + jw * (m2.cdd * vt - m2.cdg * vg - m2.cds * vn)
    to_tank = drain(0, un, ug)
    return drain(1, vn, vg), -to_tank, 1 + to_tank


def network(ctx, sizes, state, point, frequency):
    """Every admittance on the tank node at one frequency, with the cell's nodes solved out."""
    corner = point.corner
    omega = 2 * math.pi * frequency

    y_spiral = spiral_admittance(ctx, corner, frequency)
    y_cell, ratio, to_tank = cell_network(ctx, sizes, point, omega)

    # M1's drain node carries M1, M2 and the off steering cascode, and their junctions
    node = point.m1.gds + 1j * omega * (point.m1.cdd + point.m2.css + point.m2_off.css + point.junctions["m1_drain"])
    if state.running:
        y_cascode, transfer, m2_noise = cascode_network(sizes, point.m2, node, omega)
    else:
        y_cascode = 1j * omega * point.m2_off.cdd
        transfer = m2_noise = 0j
    y_cascode += 1j * omega * point.junctions["tank_m2"]

    # an off bit's switch drain hangs on its bias resistor to vdd, and carries the resistor's end capacitance
    unit = mim(ctx.values, sizes.bank_unit, corner.cap)
    bias_end = xhigh_end_capacitance(ctx.values, BANK_BIAS_R, corner.cap)
    y_bank = 0j
    for bit in range(sizes.bank_bits):
        count = 2 ** bit
        y_unit = 1j * omega * unit * count
        if state.ccode >> bit & 1 and bit not in sizes.open_bits:
            drain = point.switch_on.gds * count + 1j * omega * (point.junctions["bank_on"][bit] + bias_end)
        else:
            drain = (1j * omega * (point.switch_off.cdd * count + point.junctions["bank_off"][bit] + bias_end)
                     + 1 / BANK_BIAS_R)
        y_bank += 1 / (1 / y_unit + 1 / drain)
    fixed = mim(ctx.values, sizes.fixed_cap, corner.cap)
    others = ctx.layout_tank + ctx.band.load["output_ff"] * 1e-15
    y_caps = 1j * omega * (fixed + others) + y_bank
    total = y_spiral + y_cell + y_cascode + y_caps
    return Network(total, y_spiral, y_cell, y_cascode, y_caps, y_bank, ratio, to_tank, transfer, m2_noise, node)


def resonance(ctx, sizes, state, point, low=None, high=None):
    """The frequency at which the tank's susceptance crosses zero."""
    centre = ctx.band.centre
    low, high = low or 0.7 * centre, high or 1.4 * centre

    def susceptance(frequency):
        return network(ctx, sizes, state, point, frequency).total.imag
    if susceptance(low) * susceptance(high) > 0:
        raise SizeError(f"{point.corner.name}: the tank does not resonate between {low / 1e9:.3g} and {high / 1e9:.3g} GHz")
    return brentq(susceptance, low, high, xtol=1e3)


# gain, bandwidth and noise

def input_transfer(ctx, point, frequency):
    """Gate voltage over the source's EMF and over the pin's voltage, with M1's input capacitance."""
    omega = 2 * math.pi * frequency
    m1 = point.m1
    # the cascode holds M1's drain, so Cgd sees about twice the gate swing
    z_gate = 1 / (1j * omega * (m1.cgs + m1.cgb + 2 * m1.cgd))
    source = ctx.band.load["source_ohm"] + 1 / (1j * omega * SOURCE_BLOCK)
    series = point.gate + ctx.wiring(point.corner, "m1_source")
    from_pin = z_gate / (series + z_gate)
    from_source = z_gate / (source + series + z_gate)
    return from_source, from_pin, source, series, z_gate


def effective_gm(ctx, point):
    degeneration = ctx.wiring(point.corner, "m1_source")
    return point.m1.gm / (1 + (point.m1.gm + point.m1.gmb) * degeneration)


def gain(ctx, sizes, state, point, frequency):
    net = network(ctx, sizes, state, point, frequency)
    _, from_pin, *_ = input_transfer(ctx, point, frequency)
    return abs(effective_gm(ctx, point) * net.transfer * from_pin / net.total)


@dataclass
class Response:
    peak: float
    gain_db: float
    bandwidth: float
    net: float
    q: float


def response(ctx, sizes, state, point):
    """Gain peak, its frequency and the -3 dB bandwidth, for a stable tank."""
    centre = resonance(ctx, sizes, state, point)
    net = network(ctx, sizes, state, point, centre).total.real
    if net <= 0:
        raise SizeError(f"{point.corner.name}: the tank oscillates at gcode {state.gcode}")
    offsets = np.linspace(-0.01, 0.01, 81)
    values = [gain(ctx, sizes, state, point, centre * (1 + x)) for x in offsets]
    best = int(np.argmax(values))
    lo, hi = centre * (1 + offsets[max(best - 1, 0)]), centre * (1 + offsets[min(best + 1, len(offsets) - 1)])
    grid = np.linspace(lo, hi, 41)
    values = [gain(ctx, sizes, state, point, f) for f in grid]
    peak = float(grid[int(np.argmax(values))])
    top = max(values)

    def below(frequency):
        return gain(ctx, sizes, state, point, frequency) - top / math.sqrt(2)
    span = 0.5 * ctx.band.centre
    lower = brentq(below, peak - span, peak, xtol=1e3)
    upper = brentq(below, peak, peak + span, xtol=1e3)
    bandwidth = upper - lower
    return Response(peak, 20 * math.log10(top), bandwidth, net, peak / bandwidth)


def noise(ctx, sizes, state, point, frequency):
    """Noise factor from a 50 ohm source at 290 K, and each source's share of the added noise."""
    corner = point.corner
    hot = corner.temp + KELVIN
    net = network(ctx, sizes, state, point, frequency)
    from_source, _, source, series, z_gate = input_transfer(ctx, point, frequency)
    gm = effective_gm(ctx, point) * net.transfer
    reference = abs(gm * from_source) ** 2 * 4 * BOLTZMANN * T0 * ctx.band.load["source_ohm"]

    around = source + series + z_gate
    pin_node = z_gate / (series + z_gate) * (source * (series + z_gate) / around)
    shares = {
        "m1": point.m1.noise(frequency) * abs(net.transfer) ** 2,
        "gate_and_source_wiring": 4 * BOLTZMANN * hot * series * abs(gm * z_gate / around) ** 2,
        "m1_gate_feed": 4 * BOLTZMANN * hot / GATE_FEED * abs(gm * pin_node) ** 2,
        "m2": point.m2.noise(frequency) * abs(net.m2_noise) ** 2,
        "m3": point.m3.noise(frequency) * abs(net.to_tank) ** 2,
        "m4": point.m4.noise(frequency) * abs(1 + net.to_tank) ** 2,
        "dac": point.dac.noise(frequency) * abs(net.to_tank) ** 2,
        "spiral": 4 * BOLTZMANN * hot * net.spiral.real,
        "bank": 4 * BOLTZMANN * hot * net.bank.real,
    }
    factor = 1 + sum(shares.values()) / reference
    return factor, {name: value / reference for name, value in shares.items()}


# large signal and the calibration

def amplitude(point, net):
    """Steady oscillation amplitude at the tank (V peak), 0 if the tank is stable.

    The cell acts as a source-coupled pair driven by the tank, so its negative conductance falls with the
    amplitude A as G0 (1 - (A / (AMPLITUDE_SHAPE Vov))^2), with Vov = 2 / (gm/ID) of M3 and M4, and the
    oscillation settles where it meets the rest of the loss.
    """
    g0 = -net.cell.real
    rest = net.total.real + g0
    if net.total.real >= 0 or g0 <= 0:
        return 0.0
    overdrive = 2 / (0.5 * (point.m3.gm_id + point.m4.gm_id))
    return AMPLITUDE_SHAPE * overdrive * math.sqrt(1 - rest / g0)




def tank_capacitance(ctx, sizes, state, point, frequency):
    """Half the slope of the susceptance, the capacitance that sets the bandwidth."""
    step = frequency * 1e-4
    upper = network(ctx, sizes, state, point, frequency + step).total.imag
    lower = network(ctx, sizes, state, point, frequency - step).total.imag
    return (upper - lower) / (2 * 2 * math.pi * step) / 2


# the figures that the benches of the generated stage print, at fixed codes

def at_codes(ctx, sizes, corner, gcode, ccode, overhead):
    """The stage's figures at one corner and code pair, as the ac, noise, gzero and tail benches measure them.

    overhead is the supply's part outside M1 and the tail, in A. G0 and v(s)/v(tank) are the cell's own at the
    band's centre and the tank's DC level, as the gzero bench drives it; the edge is the first gcode at this ccode
    whose net conductance at the resonance is at or under zero, as the tail bench finds it, or the number of codes
    when none is.
    """
    state = State(gcode, ccode, True)
    point = operating_point(ctx, corner, sizes, state)
    if network(ctx, sizes, state, point, resonance(ctx, sizes, state, point)).total.real > 0:
        result = response(ctx, sizes, state, point)
        factor, _ = noise(ctx, sizes, state, point, result.peak)
        small_signal = dict(gain_db=result.gain_db, f0_mhz=result.peak / 1e6, bw_mhz=result.bandwidth / 1e6,
                            q=result.q, nf_db=10 * math.log10(factor))
    else:
        # a model whose tank oscillates at these codes has no gain peak, bandwidth or noise figure; each reads as
        # not a number, which no comparison passes
        small_signal = dict.fromkeys(("gain_db", "f0_mhz", "bw_mhz", "q", "nf_db"), math.nan)
    cell = network(ctx, sizes, state, point, ctx.band.centre)
    edge = sizes.gcode_max + 1
    for code in range(sizes.gcode_max + 1):
        trial = State(code, ccode, True)
        at = operating_point(ctx, corner, sizes, trial)
        if network(ctx, sizes, trial, at, resonance(ctx, sizes, trial, at)).total.real <= 0:
            edge = code
            break
    supply = sizes.m1_current + point.tail + overhead + bank_bias_current(ctx, corner, sizes, ccode)
    return dict(small_signal, idd_ma=supply * 1e3, g0_ms=-cell.cell.real * 1e3, vs_ratio=abs(cell.ratio), edge_code=edge)
