"""The stage's SPICE netlist, written from design.toml alone."""

import math
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_xhigh_po_0p35"

DEFAULT_DESIGN = Path("design/bpa_1g9/design.toml")

# the first steering inverter is this fraction of the second
FANOUT = 4


class NetlistError(ValueError):
    pass


class Design:
    """design.toml, read key by key, so that a missing or garbled size names its key."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise NetlistError(f"{path}: not UTF-8 text") from None
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise NetlistError(f"{path}: {error}") from None
        self.header = [line for line in text.splitlines()[:3] if line.startswith("# band file:")]

    def _find(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise NetlistError(f"{self.path}: {key} is missing")
            node = node[part]
        return node

    def number(self, key, minimum=0.0):
        value = self._find(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= minimum:
            raise NetlistError(f"{self.path}: {key} = {value!r} is not a number above {minimum:g}")
        return float(value)

    def count(self, key, minimum=1):
        value = self._find(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
            raise NetlistError(f"{self.path}: {key} = {value!r} is not a whole number of at least {minimum}")
        return value

    def text(self, key):
        value = self._find(key)
        if not isinstance(value, str) or not value:
            raise NetlistError(f"{self.path}: {key} = {value!r} is not a name")
        return value


def um(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Diffusion:
    end: float
    shared: float

    def geometry(self, width, fingers):
        """ad, as, pd and ps of one finger, the mean over a row of fingers whose drains lie inside the row.

        A row of n fingers has n + 1 strips, drain and source in turn. With n even every drain strip is shared
        by two gates and the sources hold both ends; with n odd each side holds one end. Each strip counts its
        full perimeter, 2 (w + its length), as the kit's symbols do.
        """
        strips = fingers + 1
        drains = strips // 2
        sources = strips - drains
        drain_ends = 0 if fingers % 2 == 0 else 1
        source_ends = 2 - drain_ends

        def side(count, ends):
            area = width * (ends * self.end + (count - ends) * self.shared)
            perimeter = 2 * ends * (width + self.end) + 2 * (count - ends) * (width + self.shared)
            return area / fingers, perimeter / fingers
        ad, pd = side(drains, drain_ends)
        as_, ps = side(sources, source_ends)
        return ad, as_, pd, ps


class Writer:
    def __init__(self, diffusion):
        self.diffusion = diffusion
        self.lines = []

    def comment(self, text):
        if self.lines and self.lines[-1] != "":
            self.lines.append("")
        self.lines.append(f"* {text}")

    def fet(self, name, model, drain, gate, source, body, width, length, fingers):
        ad, as_, pd, ps = self.diffusion.geometry(width, fingers)
        self.lines.append(f"x{name} {drain} {gate} {source} {body} {model} w={um(width)} l={um(length)} "
                          f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g} m={fingers} mult={fingers}")

    def mim(self, name, top, bottom, side, count=1):
        self.lines.append(f"x{name} {top} {bottom} {MIM} w={um(side)} l={um(side)} m={count} mult={count}")

    def poly(self, name, end, other, length):
        self.lines.append(f"x{name} {end} {other} vss {POLY} l={um(length)}")


def fingers_of(width, finger):
    """A width as whole fingers no wider than one finger of the sizing."""
    count = max(1, math.ceil(width / finger - 1e-9))
    return round(width / count, 3), count


def cell(design, name, writer):
    finger = design.number("m3.finger_um")
    short = design.number("m3.length_um")
    bits = design.count("dac.bits")
    gcode = [f"gcode{b}" for b in range(bits)]
    writer.lines.append(f".subckt {name}_cell vdd vss tank iref {' '.join(gcode)}")

    writer.comment("negative-conductance pair")
    writer.fet("m3", NFET, "vdd", "tank", "s", "vss", finger, short, design.count("m3.fingers"))
    writer.fet("m4", NFET, "tank", "g4", "s", "vss", design.number("m4.finger_um"), design.number("m4.length_um"),
               design.count("m4.fingers"))

    writer.comment("M4's gate at the tank's DC level, held to vss at the centre")
    writer.poly("r4", "tank", "g4", design.number("m4_gate.gate_r_length_um"))
    writer.mim("c4", "g4", "vss", design.number("m4_gate.gate_c_um"), design.count("m4_gate.gate_c_count"))

    writer.comment("DAC: reference diode on iref, then base and binary units, each a leg under its switch")
    leg_width, leg_length = design.number("dac.finger_um"), design.number("dac.length_um")
    switch_unit, switch_length = design.number("dac_switch.switch_um"), design.number("dac_switch.switch_length_um")
    writer.fet("dref", NFET, "iref", "iref", "vss", "vss", leg_width, leg_length, design.count("dac.reference_fingers"))
    base = design.count("dac.base_fingers")
    writer.fet("dbase", NFET, "dbase", "iref", "vss", "vss", leg_width, leg_length, base)
    width, count = fingers_of(switch_unit * base, finger)
    writer.fet("dbase_sw", NFET, "s", "vdd", "dbase", "vss", width, switch_length, count)
    lsb = design.count("dac.lsb_fingers")
    for bit in range(bits):
        units = lsb * 2 ** bit
        width, count = fingers_of(switch_unit * units, finger)
        writer.fet(f"dleg{bit}", NFET, f"dn{bit}", "iref", "vss", "vss", leg_width, leg_length, units)
        writer.fet(f"dsw{bit}", NFET, "s", gcode[bit], f"dn{bit}", "vss", width, switch_length, count)
    writer.lines.append(f".ends {name}_cell")


def stage(design, name, writer):
    finger = design.number("m1.finger_um")
    short = design.number("m1.length_um")
    gbits, cbits = design.count("dac.bits"), design.count("bank.bits")
    gcode = [f"gcode{b}" for b in range(gbits)]
    ccode = [f"ccode{b}" for b in range(cbits)]
    writer.lines.append(f".subckt {name} vdd vss rfin tank iref {' '.join(gcode)} {' '.join(ccode)} det_en")

    writer.comment("iref to the pfet mirror, through a DAC leg")
    writer.fet("mirror", NFET, "pbias", "iref", "vss", "vss", design.number("dac.finger_um"),
               design.number("dac.length_um"), design.count("dac.reference_fingers"))
    pfet_width, pfet_length = design.number("bias.pfet.finger_um"), design.number("bias.pfet.length_um")
    writer.fet("pdiode", PFET, "pbias", "pbias", "vdd", "vdd", pfet_width, pfet_length, 1)
    writer.fet("pm1", PFET, "m1bias", "pbias", "vdd", "vdd", pfet_width, pfet_length, design.count("bias.m1.mirror_fingers"))
    writer.fet("pcas", PFET, "vb2", "pbias", "vdd", "vdd", pfet_width, pfet_length, 1)

    writer.comment("M1's bias: a replica of M1 under a replica of M2, and the gate feed")
    replica_length = design.number("bias.m1.replica_length_um")
    width, count = fingers_of(design.number("bias.m1.replica_um"), finger)
    writer.fet("m1r", NFET, "m1r_drain", "m1bias", "vss", "vss", width, replica_length, count)
    width, count = fingers_of(design.number("bias.m1.replica_cascode_um"), finger)
    writer.fet("m2r", NFET, "m1bias", "vb2", "m1r_drain", "vss", width, replica_length, count)
    writer.mim("cm1", "m1bias", "vss", design.number("bias.m1.cap_um"), design.count("bias.m1.cap_count"))
    writer.poly("rfeed", "m1bias", "rfin", design.number("bias.m1.feed_length_um"))

    writer.comment("cascode gate")
    writer.fet("casd", NFET, "vb2", "vb2", "vss", "vss", design.number("bias.cascode.diode_um"),
               design.number("bias.cascode.diode_length_um"), 1)
    writer.mim("cvb2", "vb2", "vss", design.number("bias.cascode.cap_um"), design.count("bias.cascode.cap_count"))

    writer.comment("input pair and steering cascode")
    m1_fingers = design.count("m1.fingers")
    writer.fet("m1", NFET, "n1", "rfin", "vss", "vss", finger, short, m1_fingers)
    writer.fet("m2", NFET, "tank", "vb2", "n1", "vss", design.number("m2.finger_um"), design.number("m2.length_um"),
               design.count("m2.fingers"))
    writer.fet("m2s", NFET, "vdd", "g2s", "n1", "vss", design.number("m2s.finger_um"), design.number("m2s.length_um"),
               design.count("m2s.fingers"))

    writer.comment("steering gate: det_en through two inverters and the ramp resistor")
    driver_length = design.number("steering_gate.driver_length_um")
    nfet_width, nfet_fingers = fingers_of(design.number("steering_gate.driver_nfet_um"), finger)
    pfet_width, pfet_fingers = fingers_of(design.number("steering_gate.driver_pfet_um"), finger)
    first_n = fingers_of(max(0.42, nfet_width * nfet_fingers / FANOUT), finger)
    first_p = fingers_of(max(0.42, pfet_width * pfet_fingers / FANOUT), finger)
    writer.fet("inv1n", NFET, "det_en_b", "det_en", "vss", "vss", first_n[0], driver_length, first_n[1])
    writer.fet("inv1p", PFET, "det_en_b", "det_en", "vdd", "vdd", first_p[0], driver_length, first_p[1])
    writer.fet("inv2n", NFET, "drive", "det_en_b", "vss", "vss", nfet_width, driver_length, nfet_fingers)
    writer.fet("inv2p", PFET, "drive", "det_en_b", "vdd", "vdd", pfet_width, driver_length, pfet_fingers)
    writer.poly("rramp", "drive", "g2s", design.number("steering_gate.ramp_length_um"))

    writer.comment("negative-conductance cell and its DAC")
    writer.lines.append(f"xcell vdd vss tank iref {' '.join(gcode)} {name}_cell")

    writer.comment("fixed capacitor and bank, each bit's switch drain held at vdd while off")
    writer.mim("cfixed", "tank", "vss", design.number("bank.fixed_um"))
    unit = design.number("bank.unit_um")
    switch = design.count("bank.switch_fingers")
    bias = design.number("bank_bias.bias_length_um")
    for bit in range(cbits):
        writer.mim(f"cbank{bit}", "tank", f"bn{bit}", unit, 2 ** bit)
        writer.fet(f"bsw{bit}", NFET, f"bn{bit}", ccode[bit], "vss", "vss", finger, short, switch * 2 ** bit)
        writer.poly(f"rbank{bit}", "vdd", f"bn{bit}", bias)

    writer.comment("decoupling beside the tank")
    writer.mim("cdecouple", "vdd", "vss", design.number("decoupling.cap_um"), design.count("decoupling.cap_count"))
    writer.lines.append(f".ends {name}")


def render(design, command):
    name = design.text("band.name")
    diffusion = Diffusion(design.number("diffusion.end_um"), design.number("diffusion.shared_um"))
    writer = Writer(diffusion)
    cell(design, name, writer)
    writer.lines.append("")
    stage(design, name, writer)
    head = [f"* generated by: {command}; do not edit", *(f"*{line[1:]}" for line in design.header),
            f"* design file: {design.path.as_posix()}"]
    return "\n".join(head + [""] + writer.lines) + "\n"


def main(args):
    try:
        design = Design(args.design)
        name = design.text("band.name")
        out = args.out or design.path.parent / f"{name}.spice"
        text = render(design, shlex.join(["qtank", *args.argv]))
    except NetlistError as error:
        print(f"qtank netlist: {error}", file=sys.stderr)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"qtank netlist: {out}")
    return 0
