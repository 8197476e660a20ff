"""Runs one bench deck of the generated stage at the codes that design.toml predicts for signoff's corner."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = ("ac", "noise", "kick", "tail", "gzero")

# the kit's poly resistors are noiseless in .noise, so the noise bench injects their 4kT/R by hand
POLY = "sky130_fd_pr__res_xhigh_po_0p35"
MARKER = "* benches/stage.py writes its runs here"
BEGIN = "* each code begins"
END = "* each code ends"
PREFIX = "*> "

# the spiral bench model's capacitance follows the corner's cap through its cap_side parameter
CAP_SIDES = ("low", "typ", "high")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None


def find(data, key, path):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise BenchError(f"{path}: {key} is missing")
        node = node[part]
    return node


def band_file(design_path):
    for line in Path(design_path).read_text().splitlines()[:3]:
        found = re.fullmatch(r"# band file: (\S+)", line)
        if found:
            return found[1]
    raise BenchError(f"{design_path} names no band file")


def code_sources(prefix, node, bits):
    """One DC source a bit, set from a code parameter; the tail bench alters each source's level instead."""
    return [f"v{node}{b} {node}{b} 0 {{vsupply * (floor({prefix} / {2 ** b}) - 2 * floor({prefix} / {2 ** (b + 1)}))}}"
            for b in range(bits)]


def stage_include(design_path, corner, vdd):
    design = read_toml(design_path)
    band_path = band_file(design_path)
    band = read_toml(band_path)
    name = find(design, "band.name", design_path)
    gbits = find(design, "dac.bits", design_path)
    cbits = find(design, "bank.bits", design_path)
    gcode = find(design, f"predicted.{corner}.gcode", design_path)
    ccode = find(design, f"predicted.{corner}.ccode", design_path)
    model = find(band, "spiral.model", band_path)
    named = [entry for entry in band.get("corner", []) if isinstance(entry, dict) and entry.get("name") == corner]
    if len(named) != 1:
        raise BenchError(f"{band_path}: {len(named)} corners named {corner}, not one")
    cap = named[0].get("cap", "typ")
    if cap not in CAP_SIDES:
        raise BenchError(f"{band_path}: corner {corner} has cap {cap!r}, not one of {', '.join(CAP_SIDES)}")
    iref = find(band, "load.iref_ua", band_path)
    load = find(band, "load.output_ff", band_path)
    gpins = " ".join(f"g{b}" for b in range(gbits))
    cpins = " ".join(f"c{b}" for b in range(cbits))
    lines = [
        f"* {name} at corner {corner}: codes from {design_path}, load and iref from {band_path}",
        f".param vsupply = {vdd} gcode = {gcode} ccode = {ccode} steer = 0",
        f".param iref_a = {iref}u",
        f".csparam centre_hz = {find(design, 'band.centre_mhz', design_path) * 1e6:.6g}",
        "vdd vdd 0 {vsupply}",
        "iref vdd iref dc {iref_a}",
        f"xspiral tank vdd 0 {model} cap_side={CAP_SIDES.index(cap) - 1}",
        f"xdut vdd 0 rfin tank iref {gpins} {cpins} det_en {name}",
        *code_sources("gcode", "g", gbits),
        *code_sources("ccode", "c", cbits),
        "vdet_en det_en 0 {vsupply * steer}",
        f"cload tank 0 {load}f",
    ]
    # the cell alone, with a supply of its own, its tank pin held at a voltage with an AC drive
    alone = [
        f"* {name}_cell alone at corner {corner}",
        f".param tank_dc = {vdd}",
        "vcell_vdd cell_vdd 0 {vsupply}",
        "vcell_tank cell_tank 0 dc {tank_dc} ac 1",
        "icell_ref cell_vdd cell_iref dc {iref_a}",
        f"xcell_alone cell_vdd 0 cell_tank cell_iref {gpins} {name}_cell",
    ]
    return "\n".join(lines) + "\n", "\n".join(alone) + "\n", name


def noisy_netlist(netlist, top, out):
    """The netlist with a current source across each poly resistor, at no AC magnitude until the deck alters it;
    returns each source's instance path, the resistor's name and its drawn length. top is the stage's subcircuit,
    instantiated as xdut."""
    lines, found, inside = [], [], None
    text = Path(netlist).read_text().splitlines()
    names = {line.split()[1].lower() for line in text if line.lower().startswith(".subckt")}
    parents = {}
    for line in text:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0].lower().startswith("x") and words[-1].lower() in names:
            parents[words[-1].lower()] = (inside, words[0].lower())

    def path(subckt):
        if subckt == top.lower():
            return "xdut"
        if subckt not in parents:
            raise BenchError(f"{netlist}: {subckt} is not inside {top}")
        parent, instance = parents[subckt]
        return f"{path(parent)}.{instance}"
    for line in text:
        lines.append(line)
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words and words[0].lower() == ".ends":
            inside = None
        if len(words) >= 5 and words[0].lower().startswith("x") and words[4].lower() == POLY:
            lengths = [w[2:] for w in words if w.lower().startswith("l=")]
            if len(lengths) != 1 or inside is None:
                raise BenchError(f"{netlist}: can't read {line!r}")
            number = len(found) + 1
            lines.append(f"inoise{number} {words[1]} {words[2]} dc 0 ac 0")
            found.append((f"i.{path(inside)}.inoise{number}", words[0], lengths[0]))
    if not found:
        raise BenchError(f"{netlist}: no {POLY} to add noise for")
    Path(out).write_text("\n".join(lines) + "\n")
    return found


def noise_include(found, temperature):
    """A copy of each resistor at 0.1 V that gives its resistance, and a control block that runs each injection
    alone at the deck's f0 and adds up the poly resistors' share of the output noise."""
    lines = [f".csparam temp_k = {temperature + 273.15:.6g}"]
    control = ["alter @vsrc[acmag] = 0"]
    for number, (source, name, length) in enumerate(found, start=1):
        lines += [f"* {name}", f"xcopy{number} copy{number} 0 0 {POLY} l={length}", f"vcopy{number} copy{number} 0 dc 0.1"]
        control += [f"* {name}", f"alter @{source}[acmag] = 1", "ac lin 1 $f0_hz $f0_hz",
                    f"let share = 4 * boltz * temp_k / (0.1 / -op1.vcopy{number}#branch) * mag(v(tank)) ^ 2",
                    f"set poly{number} = $&share", f"alter @{source}[acmag] = 0"]
    total = " + ".join(f"$poly{number}" for number in range(1, len(found) + 1))
    control += [f"let poly = {total}", "let nf_db = 10 * log10(1 + ($circuit + poly) / $source)",
                "let poly_share = poly / ($circuit + poly)", "print nf_db poly_share"]
    return "\n".join(lines) + "\n", control


def tail_runs(design_path, deck, vdd):
    """The deck's block for one code, repeated from code 0 to full scale after that code's bits."""
    lines = deck.read_text().splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise BenchError(f"{deck} holds no block between {BEGIN!r} and {END!r}")
    block = lines[lines.index(BEGIN) + 1:lines.index(END)]
    if not all(line.startswith(PREFIX) for line in block):
        raise BenchError(f"{deck}: each line between {BEGIN!r} and {END!r} must begin with {PREFIX!r}")
    block = [line[len(PREFIX):] for line in block]
    bits = find(read_toml(design_path), "dac.bits", design_path)
    runs = []
    for code in range(2 ** bits):
        runs.append(f"* gcode {code}")
        for bit in range(bits):
            runs.append(f"alter @vg{bit}[dc] = {vdd if code >> bit & 1 else 0}")
        runs += [f"set code = {code}", *block]
    return runs


def tail_figures(text):
    """The edge code, the net conductance at code 0 and the highest Q under the edge, from the tail rows."""
    rows = []
    for line in text.splitlines():
        if line.startswith("tail_row"):
            words = line.split()
            try:
                code, g0, net, q, f0, gain = int(words[1]), *map(float, words[2:7])
            except (ValueError, IndexError):
                raise BenchError(f"unreadable tail row: {line!r}") from None
            if len(words) != 7:
                raise BenchError(f"unreadable tail row: {line!r}")
            rows.append((code, g0, net, q, f0, gain))
    codes = [row[0] for row in rows]
    if not rows or codes != list(range(len(rows))):
        raise BenchError(f"the tail rows run over codes {codes[:3]}..., not from 0 in steps of 1")
    edge = next((row[0] for row in rows if row[2] <= 0), None)
    below = [row[3] for row in rows if edge is None or row[0] < edge]
    figures = {"edge_code": len(rows) if edge is None else edge, "net_ms_code0": rows[0][2],
               "q_before_edge": max(below) if below else 0.0}
    return figures, edge is None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--design", default="design/bpa_1g9/design.toml", help="design file whose codes the bench sets")
    args = parser.parse_args(argv)
    try:
        corner = environment("SIGNOFF_CORNER")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        text, alone, name = stage_include(args.design, corner, vdd)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = environment("SIGNOFF_NETLIST")
        control = []
        if args.bench == "noise":
            found = noisy_netlist(netlist, name, folder / "netlist_noise.spice")
            parameters, control = noise_include(found, float(environment("SIGNOFF_TEMP")))
            text += parameters
        if args.bench == "tail":
            control = tail_runs(args.design, Path(__file__).resolve().parent / "tail.sp", vdd)
        deck = Path(__file__).resolve().parent / f"{args.bench}.sp"
        if control:
            lines = deck.read_text().splitlines()
            if lines.count(MARKER) != 1:
                raise BenchError(f"{deck} holds no line {MARKER!r}")
            at = lines.index(MARKER)
            deck = folder / deck.name
            deck.write_text("\n".join(lines[:at + 1] + control + lines[at + 1:]) + "\n")
        (folder / "stage.spice").write_text(text)
        (folder / "cell.spice").write_text(alone)
    except BenchError as error:
        print(f"stage.py: {error}", file=sys.stderr)
        return 2
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{args.bench}.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    # gmin stepping's warnings name a failed step that ngspice recovers from; an error line, a fatal stop or an
    # aborted analysis voids the run
    failed = result.returncode != 0 or re.search(r"^\s*error\b|fatal|aborted", result.stdout + result.stderr,
                                                 re.IGNORECASE | re.MULTILINE)
    if failed:
        sys.stderr.write(result.stderr)
        print(f"stage.py: ngspice failed on {deck.name} at {corner}", file=sys.stderr)
        return 1
    if args.bench == "tail":
        try:
            figures, stable = tail_figures(result.stdout)
        except BenchError as error:
            print(f"stage.py: {error}", file=sys.stderr)
            return 1
        if stable:
            print("note: the tank stays stable at full scale, so edge_code is the number of codes")
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
