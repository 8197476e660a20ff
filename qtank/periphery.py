"""Sizes of the parts around the sized devices: bias, gate networks, switches, drivers and decoupling."""

import math

from scipy.optimize import brentq

from qtank import size as size_module
from qtank import tables
from qtank.tank import POLY_MIN_LENGTH, xhigh, xhigh_resistance

FINGER = size_module.FINGER
SHORT = size_module.SHORT

# the kit's generator draws cap_mim_m3_1 up to this side; a larger capacitor is an array of such squares
MIM_MAX = 30.0


# an AC ground lets the gate follow the tank by at most this, from the gate's Cgd and Cgs against its capacitor
GATE_FOLLOW = 0.01

# M1's bias node: the capacitor's reactance at the centre is at most this share of the gate feed
FEED_SHARE = 0.01

# M1's current moves from 10% to 90% of the way to the steering cascode in at least this, at the fastest corner (L4)
RAMP = 1e-9
# the driver's on-resistance is at most this share of the ramp resistor
DRIVER_SHARE = 0.1

# the bank's bias resistors together load the tank by at most this share of the least net conductance
BANK_BIAS_SHARE = 0.01

# the vdd to vss capacitor beside the tank, as a multiple of the tank's capacitance: with the supply's own path
# open at the centre, the tank current's return then moves vdd by a tenth of the tank's swing
DECOUPLING_RATIO = 10

# a DAC unit's drain, under its switch, sits at least this high, so that the unit stays in saturation
SWITCH_HEADROOM = 0.5

# the pfet mirror that hands iref to M1's and the cascode's bias
PFET_LENGTH = 0.5

# the cascode's bias diode is chosen among these lengths
CASCODE_LENGTHS = (1.0, 1.5, 2.0, 3.0)


class PeripheryError(size_module.SizeError):
    pass


def mim_array(values, capacitance):
    """A capacitance as one square of cap_mim_m3_1, or as an array of the largest squares: (side um, count)."""
    unit = size_module.mim(values, MIM_MAX)
    if capacitance <= unit:
        side = math.sqrt(capacitance / (values["mim_ca_typ"].value * 1e-15)) - values["mim_dw_typ"].value
        return max(round(side, 2), values["mim_min_width"].value), 1
    return MIM_MAX, math.ceil(capacitance / unit)


def mim_total(values, side, count):
    return size_module.mim(values, side) * count


def _point(ctx, corner, sizes, prediction):
    state = size_module.State(prediction["gcode"], prediction["ccode"], True)
    return size_module.operating_point(ctx, corner, sizes, state)


def gate_capacitor(cgd, cgs, cgb, source_ratio):
    """The capacitor from a gate to a quiet rail that holds its following of the drain at GATE_FOLLOW: the drain
    pulls the gate through Cgd and the source, at source_ratio of the drain's swing, through Cgs."""
    return (cgd + source_ratio * cgs) / GATE_FOLLOW - (cgd + cgs + cgb)


def m1_bias(ctx, sizes, points, m1_drain):
    """M1's replica: one finger of M1's own width under a replica of M2, with the gate fed from above the replica
    cascode. The kit's models bin the width, and near 4 um a finger's current at a given VGS moves by a third between
    3.2 and 4 um at ff, so the replica is exactly one of M1's fingers and carries its share of M1's current, a whole
    multiple of iref (the sizing picks M1's current so). The replica cascode's drain is the replica's gate, well under
    the tank, so it is drawn as more fingers of the same width than M2's share, as many as put its source, the
    replica's drain, nearest where M1's drain sits at the first corner."""
    units = size_module.m1_bias_units(ctx, sizes)
    first = ctx.band.corners[0].name
    point, drain = points[first], m1_drain[first]
    table = ctx.curves[first].table
    per_um = float(table.lookup("ID", L=SHORT, VGS=point.m2.vgs, VDS=point.m1.vgs - drain, VSB=drain))
    cascode = max(1, round(units * ctx.iref / per_um / FINGER)) * FINGER
    feed = size_module.GATE_FEED
    capacitance = 1 / (2 * math.pi * ctx.band.centre * FEED_SHARE * feed)
    side, count = mim_array(ctx.values, capacitance)
    length, drawn = xhigh(ctx.values, feed)
    return dict(mirror_fingers=units, replica_um=FINGER, replica_length_um=SHORT, replica_cascode_um=cascode,
                feed_kohm=round(drawn / 1e3, 3), feed_length_um=length, cap_um=side, cap_count=count)


def cascode_bias(ctx, sizes, points):
    """The cascode's gate from one diode at iref: its length is the one whose VGS follows M2's VGS plus M1's drain
    voltage most closely over the corners, its width the one that meets it at the first corner."""
    targets = {name: point.m2.vgs + size_module.M1_VDS for name, point in points.items()}
    first = ctx.band.corners[0]
    best = None
    for length in CASCODE_LENGTHS:
        table = ctx.curves[first.name].table
        target = targets[first.name]
        density = float(table.lookup("ID", L=length, VGS=target, VDS=target, VSB=0.0))
        width = round(ctx.iref / density, 2)
        if width < 0.42:
            continue
        errors = {}
        for corner in ctx.band.corners:
            curves = ctx.curves[corner.name]

            def excess(vgs):
                return float(curves.table.lookup("ID", L=length, VGS=vgs, VDS=vgs, VSB=0.0)) * width - ctx.iref
            errors[corner.name] = brentq(excess, 0.4, 1.8, xtol=1e-5) - targets[corner.name]
        spread = max(abs(e) for e in errors.values())
        if best is None or spread < best[0]:
            best = (spread, length, width, errors)
    if best is None:
        raise PeripheryError("no cascode bias diode of the listed lengths is 0.42 um wide or more")
    _, length, width, errors = best
    return dict(diode_um=width, diode_length_um=length,
                m1_drain_v={name: round(size_module.M1_VDS + error, 4) for name, error in errors.items()})


def _pfet_table(ctx, corner):
    try:
        return tables.open_table(ctx.tables_root, corner.name, "pfet_01v8")
    except tables.TableError as error:
        raise PeripheryError(str(error)) from None


def pfet_mirror(ctx, bias_gate):
    """The pfet mirror: one finger at PFET_LENGTH, checked for headroom above the cascode's gate at every corner."""
    headroom = {}
    for corner in ctx.band.corners:
        table = _pfet_table(ctx, corner)

        def excess(vsg):
            return float(table.lookup("ID", L=PFET_LENGTH, VGS=vsg, VDS=vsg, VSB=0.0)) * FINGER - ctx.iref
        vsg = brentq(excess, 0.3, 1.8, xtol=1e-5)
        threshold = float(table.lookup("VT", L=PFET_LENGTH, VGS=vsg, VDS=vsg, VSB=0.0))
        # the output pfet above the cascode's diode: its source-drain voltage less its overdrive
        headroom[corner.name] = round(corner.vdd - bias_gate[corner.name] - (vsg - threshold), 4)
    if min(headroom.values()) < 0:
        raise PeripheryError(f"the pfet mirror has no headroom above the cascode's gate: {headroom}")
    return dict(finger_um=FINGER, length_um=PFET_LENGTH, headroom_v=headroom)


def steered_share(table, width, total, cascode_gate, tank, vdd, gate):
    """M2s's share of M1's current with its gate at a voltage: M2 and M2s share M1's drain as a differential pair."""
    # the tables stop at 1.8 V, so a drain over that is read there, as the sizing reads the bank's switches
    top = float(table.grid[2][-1])

    def within(value):
        return min(max(value, 0.0), top)

    def excess(node):
        m2 = float(table.lookup("ID", L=SHORT, VGS=within(cascode_gate - node), VDS=within(tank - node), VSB=node))
        m2s = float(table.lookup("ID", L=SHORT, VGS=within(gate - node), VDS=within(vdd - node), VSB=node))
        return (m2 + m2s) * width - total, m2s * width
    node = brentq(lambda n: excess(n)[0], 0.0, min(max(cascode_gate, gate), 1.6), xtol=1e-5)
    return excess(node)[1] / total


def steering_window(ctx, sizes, corner, point, cascode_gate):
    """The gate voltages of M2s at which it carries 10% and 90% of M1's current."""
    table = ctx.curves[corner.name].table
    width = sizes.m1_fingers * FINGER

    def at(share):
        return brentq(lambda v: steered_share(table, width, sizes.m1_current, cascode_gate, point.tank, corner.vdd, v)
                      - share, 0.0, corner.vdd, xtol=1e-4)
    return at(0.1), at(0.9)


def steering(ctx, sizes, points, cascode_gate):
    """The steering cascode's gate: a driver from det_en, then a ramp resistor into the gate's own capacitance. The
    gate rises as 1 - exp(-t / RC) and moves the current between the two gate voltages of steering_window, so RC is
    the one that puts RAMP between them at the corner where it is shortest."""
    gate = {name: p.m2.cgs + p.m2.cgd + p.m2.cgb for name, p in points.items()}
    windows, resistance = {}, 0.0
    for corner in ctx.band.corners:
        low, high = steering_window(ctx, sizes, corner, points[corner.name], cascode_gate[corner.name])
        windows[corner.name] = (low, high)
        constant = RAMP / math.log((corner.vdd - low) / (corner.vdd - high))
        scale = xhigh_resistance(ctx.values, 10.0, corner.res) / xhigh_resistance(ctx.values, 10.0)
        resistance = max(resistance, constant / (gate[corner.name] * scale))
    length, resistance = xhigh(ctx.values, math.ceil(resistance / 100) * 100)
    ramps = {}
    for corner in ctx.band.corners:
        constant = xhigh_resistance(ctx.values, length, corner.res) * gate[corner.name]
        low, high = windows[corner.name]
        ramps[corner.name] = round(constant * math.log((corner.vdd - low) / (corner.vdd - high)) * 1e9, 3)

    # the driver's nfet and pfet, from their on-conductance at full gate drive
    widths = {}
    for device in ("nfet", "pfet"):
        needed = 0.0
        for corner in ctx.band.corners:
            table = ctx.curves[corner.name].table if device == "nfet" else _pfet_table(ctx, corner)
            drive = min(corner.vdd, float(table.grid[1][-1]))
            on = float(table.lookup("GDS", L=SHORT, VGS=drive, VDS=0.0, VSB=0.0))
            needed = max(needed, 1 / (on * DRIVER_SHARE * resistance))
        widths[device] = round(max(needed, 0.42), 2)
    return dict(ramp_kohm=round(resistance / 1e3, 3), ramp_length_um=length, current_ramp_ns=ramps,
                window_v={name: [round(v, 4) for v in pair] for name, pair in windows.items()},
                driver_nfet_um=widths["nfet"], driver_pfet_um=widths["pfet"], driver_length_um=SHORT)


def dac_switch(ctx, sizes, points):
    """The switch over each DAC unit, between the unit's drain and the cell's source, so that an off unit's
    capacitance stays off that node. With its gate at vdd it runs as the unit's cascode; its width a unit is the
    least that leaves the unit SWITCH_HEADROOM of drain voltage at every corner."""
    unit = ctx.iref * sizes.dac_lsb_fingers / sizes.dac_reference_fingers
    width = size_module.DAC_SWITCH_UNIT
    while True:
        lowest = {}
        for corner in ctx.band.corners:
            table = ctx.curves[corner.name].table
            vs = points[corner.name].vs
            drive = min(corner.vdd, float(table.grid[1][-1]))

            def excess(drain):
                # the unit's drain node sits at drain; the switch carries the unit's current from vs to it
                return float(table.lookup("ID", L=SHORT, VGS=drive - drain, VDS=vs - drain, VSB=drain)) * width - unit
            if excess(0.0) < 0:
                lowest[corner.name] = 0.0
                continue
            top = min(vs, drive) - 1e-3
            lowest[corner.name] = brentq(excess, 0.0, top, xtol=1e-5) if excess(top) < 0 else top
        if min(lowest.values()) >= SWITCH_HEADROOM or width >= FINGER:
            break
        width = round(width + 0.02, 2)
    return dict(switch_um=width, switch_length_um=SHORT, unit_drain_v={k: round(v, 4) for k, v in lowest.items()})


def bank_bias(ctx, sizes, found):
    """Resistors from each bit's switch drain to vdd, so an off switch's drain sits at vdd."""
    least = min(p["net_ms"] for p in found.values()) * 1e-3
    resistance = sizes.bank_bits / (BANK_BIAS_SHARE * least)
    length, drawn = xhigh(ctx.values, math.ceil(resistance / 1e5) * 1e5)
    return dict(bias_kohm=round(drawn / 1e3, 3), bias_length_um=length)


def m4_gate(ctx, sizes, points):
    capacitance = max(gate_capacitor(p.m4.cgd, p.m4.cgs, p.m4.cgb, _source_ratio(ctx, sizes, p)) for p in points.values())
    side, count = mim_array(ctx.values, capacitance)
    length, drawn = xhigh(ctx.values, size_module.M4_GATE_R)
    follow = {name: round((p.m4.cgd + _source_ratio(ctx, sizes, p) * p.m4.cgs)
                          / (mim_total(ctx.values, side, count) + p.m4.cgd + p.m4.cgs + p.m4.cgb), 5)
              for name, p in points.items()}
    return dict(gate_r_kohm=round(drawn / 1e3, 3), gate_r_length_um=length,
                gate_c_pf=round(mim_total(ctx.values, side, count) * 1e12, 4), gate_c_um=side, gate_c_count=count,
                gate_follow=follow)


def _source_ratio(ctx, sizes, point):
    state = size_module.State(0, 0, True)
    net = size_module.network(ctx, sizes, state, point, ctx.band.centre)
    return abs(net.ratio)


def cascode_gate(ctx, points):
    """The capacitor on the cascode's gate, which is also the bias node's own."""
    # M1's drain follows the tank by about M2's gds over its gm
    capacitance = max(gate_capacitor(p.m2.cgd, p.m2.cgs, p.m2.cgb, p.m2.gds / p.m2.gm) for p in points.values())
    side, count = mim_array(ctx.values, capacitance)
    total = mim_total(ctx.values, side, count)
    follow = {name: round((p.m2.cgd + p.m2.gds / p.m2.gm * p.m2.cgs) / (total + p.m2.cgd + p.m2.cgs + p.m2.cgb), 5)
              for name, p in points.items()}
    return dict(cap_um=side, cap_count=count, cap_pf=round(total * 1e12, 4), gate_follow=follow)


def decoupling(ctx, found):
    capacitance = DECOUPLING_RATIO * max(p["tank_pf"] for p in found.values()) * 1e-12
    side, count = mim_array(ctx.values, capacitance)
    return dict(cap_um=side, cap_count=count, cap_pf=round(mim_total(ctx.values, side, count) * 1e12, 4))


def size(ctx, sizes, found):
    """Every size the netlist needs beyond the sizing's own, as design.toml's sections."""
    if any("gcode" not in p for p in found.values()):
        raise PeripheryError("a corner's prediction has no codes, so the gate networks can't be sized at them")
    points = {c.name: _point(ctx, c, sizes, found[c.name]) for c in ctx.band.corners}
    cascode = cascode_bias(ctx, sizes, points)
    bias_gate = {name: points[name].m2.vgs + v for name, v in cascode["m1_drain_v"].items()}
    return {
        "bias": dict(m1=m1_bias(ctx, sizes, points, cascode["m1_drain_v"]),
                     cascode=dict(cascode, **cascode_gate(ctx, points)),
                     pfet=pfet_mirror(ctx, bias_gate)),
        "steering_gate": steering(ctx, sizes, points, bias_gate),
        "m4_gate": m4_gate(ctx, sizes, points),
        "dac_switch": dac_switch(ctx, sizes, points),
        "bank_bias": bank_bias(ctx, sizes, found),
        "decoupling": decoupling(ctx, found),
        "diffusion": dict(end_um=size_module.DIFFUSION.end, shared_um=size_module.DIFFUSION.shared),
    }
