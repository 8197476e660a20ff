"""Kit values read from the combined models and the Magic tech file, each with its file and line."""

import json
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

CORNERS = {"typ": "nom", "high": "high", "low": "low"}
VARIANTS = {"typ": "", "high": "hrhc", "low": "lrlc"}
METALS = ("met4", "met5")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SPICE_SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
FIELDS = {"value": (int, float), "unit": str, "file": str, "line": int}

UNITS = {
    "corner_factor": "1",
    **{f"{metal}_rsh_{corner}": "ohm/sq" for metal in METALS for corner in CORNERS},
    **{f"{metal}_sw_dw_{corner}": "um" for metal in METALS for corner in CORNERS},
    **{f"{metal}_dw": "um" for metal in METALS},
    **{f"{metal}_tc1": "1/K" for metal in METALS},
    **{f"{metal}_tc2": "1/K^2" for metal in METALS},
    **{f"{metal}_tref": "C" for metal in METALS},
    **{f"mim_ca_{corner}": "fF/um^2" for corner in CORNERS},
    **{f"mim_dw_{corner}": "um" for corner in CORNERS},
    "mim_mismatch": "um",
    **{f"{layer}_{size}": "um" for layer in ("met4", "met5", "via4") for size in ("height", "thickness")},
    **{f"{metal}_rsh_magic_{corner}": "ohm/sq" for metal in METALS for corner in CORNERS},
    **{f"via4_cut_r_{corner}": "ohm" for corner in CORNERS},
    **{f"poly_rsh_magic_{corner}": "ohm/sq" for corner in CORNERS},
    **{f"poly_contact_r_{corner}": "ohm" for corner in CORNERS},
    **{f"via4_cut_r_models_{corner}": "ohm" for corner in CORNERS},
    **{f"xhigh_rsh_{corner}": "ohm/sq" for corner in CORNERS},
    **{f"fox_poly_cap_{corner}": "1" for corner in CORNERS},
    "poly_substrate_cap": "fF/um^2",
    **{f"{metal}_area_cap{suffix}": "aF/um^2" for metal in METALS for suffix in ("", "_high", "_low")},
    **{f"{metal}_fringe_cap{suffix}": "aF/um" for metal in METALS for suffix in ("", "_high", "_low")},
    "met5_met4_overlap_cap": "aF/um^2",
    "met5_sidewall_cap": "aF/um",
    "met5_sidewall_offset": "um",
    **{f"{metal}_{rule}": "um" for metal in ("met5", "met4") for rule in ("min_width", "min_spacing")},
    "via4_min_width": "um",
    "mim_min_width": "um",
    "via4_spacing": "um",
    "via4_met5_surround": "um",
    "via4_cut_border": "um",
    "via4_cut_size": "um",
    "via4_cut_spacing": "um",
    "grid": "um",
}


class KitError(ValueError):
    pass


# the combined model library, under the kit's folder
LIBRARY = "libs.tech/combined/sky130.lib.spice"


def pdk_root():
    """The kit's install folder, from $PDK_ROOT; make and .ci/run give its default."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; make and .ci/run set it to the kit's install folder")
    return Path(root)


def library(kit="sky130A"):
    """The kit's model library as a deck loads it, through $PDK_ROOT, once the file is found there."""
    root = pdk_root()
    if not (root / kit / LIBRARY).is_file():
        raise KitError(f"no {kit}/{LIBRARY} under PDK_ROOT {root}")
    return f"$PDK_ROOT/{kit}/{LIBRARY}"


@dataclass(frozen=True)
class KitValue:
    value: float
    unit: str
    file: str
    line: int


@dataclass(frozen=True)
class Text:
    file: str
    lines: tuple
    where: str = ""

    def part(self, lines, where):
        return Text(self.file, tuple(lines), where)

    def numbers(self, quantity, key, shape, parse=Decimal):
        for number, line in self.lines:
            if not re.match(key, line):
                continue
            found = re.fullmatch(shape, line)
            garbled = KitError(f"{self.file}:{number}: garbled line for {quantity}: {line.strip()}")
            if found is None:
                raise garbled
            try:
                return number, [parse(group) for group in found.groups()]
            except ValueError:
                raise garbled from None
        place = f" ({self.where})" if self.where else ""
        raise KitError(f"{quantity} not found in {self.file}{place}")


def read_text(root, relative, comment, inline_comment=None):
    path = root / relative
    if not path.is_file():
        raise KitError(f"missing kit file {relative} under PDK_ROOT {root}")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if inline_comment:
            line = line.split(inline_comment)[0]
        if line.strip() and not line.lstrip().startswith(comment):
            lines.append((number, line.rstrip()))
    return Text(relative, tuple(lines))


def read_spice(root, relative):
    return read_text(root, relative, "*", ";")


def spice_number(token):
    found = re.fullmatch(NUMBER + r"(meg|[fpnumkgt])?", token, re.IGNORECASE)
    if found is None:
        raise ValueError(token)
    mantissa, suffix = found.groups()
    return Decimal(mantissa).scaleb(SPICE_SCALES[suffix.lower()] if suffix else 0)


def record(values, name, value, text, line, scale=0):
    values[name] = KitValue(float(value.scaleb(scale)), UNITS[name], text.file, line)


def read_kit(kit="sky130A"):
    root = pdk_root()
    if not (root / kit).is_dir():
        raise KitError(f"no kit {kit} under PDK_ROOT {root}")
    values = {}
    read_models(root, kit, values)
    read_tech(root, kit, values)
    return {name: values[name] for name in UNITS}


# combined models

def read_models(root, kit, values):
    combined = f"{kit}/libs.tech/combined"
    library = read_spice(root, f"{kit}/{LIBRARY}")
    tt = library.part(lib_section(library.lines, "tt"), ".lib tt")
    line, (corner_factor,) = tt.numbers("corner_factor", r"\.param\s+corner_factor\s*=",
                                        rf"\.param\s+corner_factor\s*=\s*{NUMBER}\s*")
    record(values, "corner_factor", corner_factor, library, line)

    continuous = f"{combined}/continuous"
    parameters = {(kind, corner): read_spice(root, f"{continuous}/parameters_{kind}_{suffix}.spice")
                  for kind in ("res", "cap") for corner, suffix in CORNERS.items()}
    corner_parameters = [
        ("met4_rsh", "sw_sky130_fd_pr__res_generic_m4_rs", "res", 0),
        ("met5_rsh", "sw_sky130_fd_pr__res_generic_m5_rs", "res", 0),
        ("met4_sw_dw", "sw_m4_dw", "res", 6),
        ("met5_sw_dw", "sw_m5_dw", "res", 6),
        ("mim_ca", "sw_cap_mim_ca", "cap", 15),
        ("mim_dw", "sw_cap_mim_dw", "cap", 6),
        ("via4_cut_r_models", "sw_rcvia4", "res", 0),
        ("xhigh_rsh", "sw_sky130_fd_pr__res_xhigh_po_rs", "res", 0),
        ("fox_poly_cap", "sw_fox_poly_cap", "cap", 0),
    ]
    # The process_mc_factor term some lines carry is zero outside Monte Carlo, so only the braces count.
    for name, parameter, kind, scale in corner_parameters:
        for corner in CORNERS:
            text = parameters[kind, corner]
            line, (base, delta) = text.numbers(
                f"{name}_{corner}", rf"\.param\s+{parameter}\s*=",
                rf"\.param\s+{parameter}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}"
                r"(?:\s*\+\s*process_mc_factor\s*\*.*)?\s*")
            record(values, f"{name}_{corner}", base + corner_factor * delta, text, line, scale)

    resistors = read_spice(root, f"{continuous}/models_resistors.spice")
    for metal in METALS:
        layer = metal.replace("met", "m")
        line, (dw,) = resistors.numbers(f"{metal}_dw", rf"\+\s*{layer}_dw\s*=",
                                        rf"\+\s*{layer}_dw\s*=\s*(\S+)\s*", spice_number)
        record(values, f"{metal}_dw", dw, resistors, line, 6)

        model = f"sky130_fd_pr__res_generic_{layer}"
        for order in ("tc1", "tc2"):
            line, (coefficient,) = resistors.numbers(f"{metal}_{order}", rf"\.param\s+{order}{model}\s*=",
                                                     rf"\.param\s+{order}{model}\s*=\s*(\S+)\s*", spice_number)
            record(values, f"{metal}_{order}", coefficient, resistors, line)
        line, (tref,) = resistors.numbers(f"{metal}_tref", rf"\.model\s+{model}\s+r\s",
                                          rf"\.model\s+{model}\s+r\s.*\stref\s*=\s*(\S+)(?:\s.*)?", spice_number)
        record(values, f"{metal}_tref", tref, resistors, line)

    # the poly resistors' capacitance to the substrate, in the parasitic capacitor that the kit's models hang on
    # each end of the resistor
    capacitors = read_spice(root, f"{continuous}/models_capacitors.spice")
    parasitic = capacitors.part(subckt_lines(capacitors.lines, "sky130_fd_pr__model__parasitic__cap_p2ps"),
                                "subckt sky130_fd_pr__model__parasitic__cap_p2ps")
    line, (area,) = parasitic.numbers("poly_substrate_cap", r"\.param\s+crpf_precision\s*=",
                                      rf"\.param\s+crpf_precision\s*=\s*{NUMBER}\s*")
    record(values, "poly_substrate_cap", area, parasitic, line, 3)

    global_models = read_spice(root, f"{continuous}/models_global.spice")
    line, (mismatch,) = global_models.numbers("mim_mismatch", r"\+\s*sw_mm_cmim\s*=",
                                              r"\+\s*sw_mm_cmim\s*=\s*(\S+)\s*", spice_number)
    record(values, "mim_mismatch", mismatch, global_models, line)


def subckt_lines(lines, name):
    """The numbered lines of one .subckt, from its header to its .ends."""
    inside, found = False, []
    for number, line in lines:
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            found.append((number, line))
            if words and words[0].lower() == ".ends":
                return found
    raise KitError(f".subckt {name} not found, or not closed")


def lib_section(lines, name):
    inside = False
    found = []
    for number, line in lines:
        words = line.lower().split()
        if words == [".lib", name]:
            inside = True
        elif words[0] == ".endl":
            inside = False
        elif inside:
            found.append((number, line))
    return found


# Magic tech file

def read_tech(root, kit, values):
    tech = read_text(root, f"{kit}/libs.tech/magic/{kit}.tech", "#")
    sections = tech_sections(tech.lines)

    extract = first_style(sections.get("extract", []))
    scopes = {corner: tech.part(variant_lines(tech, extract, variant), f"extract, variant ({variant})")
              for corner, variant in VARIANTS.items()}
    typical = scopes["typ"]

    # stack heights
    for layer, tech_layer in (("met4", "allm4"), ("met5", "allm5"), ("via4", "v4")):
        line, (height, thickness) = statement(typical, f"{layer}_height", ["height", tech_layer], 2)
        record(values, f"{layer}_height", height, tech, line)
        record(values, f"{layer}_thickness", thickness, tech, line)

    # milliohm per square and per cut
    for corner, scope in scopes.items():
        for metal in METALS:
            name = f"{metal}_rsh_magic_{corner}"
            line, (resistance,) = statement(scope, name, ["resist", f"({tech_name(metal)})/metal{metal[-1]}"], 1)
            record(values, name, resistance, tech, line, -3)
        line, (resistance,) = statement(scope, f"via4_cut_r_{corner}", ["contact", "via4"], 1)
        record(values, f"via4_cut_r_{corner}", resistance, tech, line, -3)
        line, (resistance,) = statement(scope, f"poly_rsh_magic_{corner}", ["resist", "(allpolynonres)/active"], 1)
        record(values, f"poly_rsh_magic_{corner}", resistance, tech, line, -3)
        line, (resistance,) = statement(scope, f"poly_contact_r_{corner}", ["contact", "pc,xpc"], 1)
        record(values, f"poly_contact_r_{corner}", resistance, tech, line, -3)

    # parasitic capacitance
    for corner, scope in scopes.items():
        suffix = "" if corner == "typ" else f"_{corner}"
        for metal in METALS:
            layers = [tech_name(metal), f"metal{metal[-1]}"]
            line, (area,) = statement(scope, f"{metal}_area_cap{suffix}", ["defaultareacap", *layers], 1)
            record(values, f"{metal}_area_cap{suffix}", area, tech, line)
            line, (fringe,) = statement(scope, f"{metal}_fringe_cap{suffix}", ["defaultperimeter", *layers], 1)
            record(values, f"{metal}_fringe_cap{suffix}", fringe, tech, line)
    line, (overlap,) = statement(typical, "met5_met4_overlap_cap",
                                 ["defaultoverlap", "allm5", "metal5", "allm4", "metal4"], 1)
    record(values, "met5_met4_overlap_cap", overlap, tech, line)
    line, (sidewall, offset) = statement(typical, "met5_sidewall_cap", ["defaultsidewall", "allm5", "metal5"], 2)
    record(values, "met5_sidewall_cap", sidewall, tech, line)
    record(values, "met5_sidewall_offset", offset, tech, line)

    # drc rules in nanometres, full deck
    drc = tech.part(variant_lines(tech, first_style(sections.get("drc", [])), "full"), "drc, variant (full)")
    rules = [
        ("met5_min_width", ["width", "allm5,m5fill"]),
        ("met5_min_spacing", ["spacing", "allm5", "allm5,obsm5,m5fill"]),
        ("met4_min_width", ["width", "allm4,m4fill"]),
        ("met4_min_spacing", ["spacing", "allm4", "allm4,obsm4,m4fill"]),
        ("via4_min_width", ["width", "v4/m4"]),
        ("via4_spacing", ["spacing", "v4", "v4"]),
        ("via4_met5_surround", ["surround", "v4/m5", "*m5,rm5"]),
        ("mim_min_width", ["width", "*mimcap"]),
    ]
    for name, words in rules:
        line, (distance,) = statement(drc, name, words, 1, tail=True)
        record(values, name, distance, tech, line, -3)

    # gds output style in nanometres
    gds = first_style(sections.get("cifoutput", []))
    line, (grid,) = statement(tech.part(gds, "cifoutput, first style"), "grid", ["gridlimit"], 1)
    record(values, "grid", grid, tech, line, -3)
    via = tech.part(layer_block(gds, "VIA4"), "cifoutput, first style, layer VIA4")
    line, numbers = statement(via, "via4 cut squares", ["squares-grid"], 3)
    for name, number in zip(("via4_cut_border", "via4_cut_size", "via4_cut_spacing"), numbers):
        record(values, name, number, tech, line, -3)


def tech_name(metal):
    return metal.replace("met", "allm")


def statement(text, quantity, words, count, tail=False):
    key = r"\s*" + r"\s+".join(re.escape(word) for word in words)
    shape = key + rf"\s+{NUMBER}" * count + (r"(?:\s.*)?" if tail else r"\s*")
    return text.numbers(quantity, key + r"(?=\s|$)", shape)


def tech_sections(lines):
    sections = {}
    name = None
    for number, line in lines:
        words = line.split()
        if name is None:
            name = words[0]
            sections.setdefault(name, [])
        elif words == ["end"]:
            name = None
        else:
            sections[name].append((number, line))
    return sections


def first_style(lines):
    starts = [i for i, (_, line) in enumerate(lines) if line.split()[0] == "style"]
    if not starts:
        return []
    return lines[starts[0]:starts[1] if len(starts) > 1 else len(lines)]


def variant_lines(tech, lines, variant):
    applies = True
    found = []
    for number, line in lines:
        words = line.split(None, 1)
        if words[0] != "variants":
            if applies:
                found.append((number, line))
            continue
        listed = "".join(words[1:]).replace(" ", "").replace("\t", "")
        if listed == "*":
            applies = True
            continue
        if re.fullmatch(r"\(\w*\)(?:,\(\w*\))*", listed) is None:
            raise KitError(f"{tech.file}:{number}: garbled variants line: {line.strip()}")
        applies = f"({variant})" in listed.split(",")
    return found


def layer_block(lines, layer):
    block = []
    for number, line in lines:
        words = line.split()
        if block and words[0] in ("layer", "templayer", "render"):
            break
        if block or words[:2] == ["layer", layer]:
            block.append((number, line))
    return block


# generated file

def write_values(path, values, command):
    kits = {Path(value.file).parts[0] for value in values.values()}
    if len(kits) != 1:
        raise KitError(f"values come from {len(kits)} kits, not one")
    lines = [f"# generated by: {command}; do not edit", f"kit = {json.dumps(kits.pop())}", f"command = {json.dumps(command)}"]
    for name, value in values.items():
        if not math.isfinite(value.value):
            raise KitError(f"{name} is {value.value}")
        lines += ["", f"[{name}]", f"value = {value.value!r}", f"unit = {json.dumps(value.unit)}",
                  f"file = {json.dumps(value.file)}", f"line = {value.line}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no kit values file {path}; run qtank kit")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    for field in ("kit", "command"):
        if not isinstance(table.get(field), str):
            raise KitError(f"{path}: no {field} string")

    values = {}
    for name, unit in UNITS.items():
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise KitError(f"{path}: no [{name}] table")
        for field, kind in FIELDS.items():
            if field not in entry:
                raise KitError(f"{path}: [{name}] has no {field}")
            if not isinstance(entry[field], kind) or isinstance(entry[field], bool):
                raise KitError(f"{path}: [{name}] {field} is garbled: {entry[field]!r}")
        if entry["unit"] != unit:
            raise KitError(f"{path}: [{name}] unit is {entry['unit']}, not {unit}")
        values[name] = KitValue(float(entry["value"]), unit, entry["file"], entry["line"])
    return values


def main(args):
    command = shlex.join(["qtank", *args.argv])
    out = args.out or Path("design/kit") / f"{args.kit}.toml"
    try:
        values = read_kit(args.kit)
        write_values(out, values, command)
    except KitError as error:
        print(f"qtank kit: {error}", file=sys.stderr)
        return 2
    print(f"qtank kit: {len(values)} values of {args.kit} written to {out}")
    return 0
