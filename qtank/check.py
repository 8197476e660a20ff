"""qtank check: the tool's figures for the stage as its generated schematic draws it, held against the benches.

The benches ac, noise, tail and gzero run on the generated netlist at each corner of the band, at design.toml's
codes, through `signoff sim --schematic`; the tank model (qtank/tank.py) gives the same figures at the same sizes
and codes, with no layout capacitance, wiring or detector. Each figure is held to its bound in FIGURES. The case of
M3 and M4 of unequal width (tests/cases/bpa_1g9_unequal.toml) is held on its gzero bench, where v(s)/v(tank) tells
gm3 from gm4.
"""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from qtank import netlist, size, spiral, tank

CONFIG = Path("signoff/bpa_1g9.toml")
MEASURED = Path("build/check/measured.json")


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    key: str
    bound: float
    relative: bool
    unit: str


# the bounds; a relative bound is in percent of the bench's figure
FIGURES = (
    Figure("gain_db", "ac", "gain_db", 0.5, False, "dB"),
    Figure("f0_mhz", "ac", "f0_mhz", 0.25, True, "MHz"),
    Figure("bw_mhz", "ac", "bw_mhz", 7.0, True, "MHz"),
    Figure("q", "ac", "q", 7.0, True, ""),
    Figure("nf_db", "noise", "nf_db", 0.25, False, "dB"),
    Figure("idd_ma", "ac", "idd_ma", 3.0, True, "mA"),
    Figure("g0_ms", "gzero", "g0_ms", 4.0, True, "mS"),
    Figure("vs_ratio", "gzero", "vs_ratio", 2.0, True, ""),
    Figure("edge_code", "tail", "edge_code", 1.0, False, "code"),
)


@dataclass(frozen=True)
class Case:
    name: str
    design: Path
    benches: dict  # the figure's bench kind, to the bench's name in CONFIG


CASES = (
    Case("stage", Path("design/bpa_1g9/design.toml"), {"ac": "ac", "noise": "noise", "tail": "tail", "gzero": "gzero"}),
    Case("unequal", Path("tests/cases/bpa_1g9_unequal.toml"), {"gzero": "gzero_unequal"}),
)


class CheckError(Exception):
    pass


# the model's side

def sizes_of(design):
    """The sizes that design.toml gives, as the sizing's Sizes; a missing or garbled key names itself."""
    try:
        return size.Sizes(
            m1_fingers=design.count("m1.fingers"), m1_current=design.number("m1.current_ma") * 1e-3,
            m3_fingers=design.count("m3.fingers"), m4_fingers=design.count("m4.fingers"),
            dac_length=design.number("dac.length_um"), dac_base_fingers=design.count("dac.base_fingers", 0),
            dac_lsb_fingers=design.count("dac.lsb_fingers"), dac_bits=design.count("dac.bits"),
            bank_unit=design.number("bank.unit_um"), bank_bits=design.count("bank.bits"),
            bank_switch_fingers=design.count("bank.switch_fingers"), fixed_cap=design.number("bank.fixed_um"),
            backoff=0, dac_reference_fingers=design.count("dac.reference_fingers"),
            m4_gate_c=design.number("m4_gate.gate_c_pf") * 1e-12,
            cascode_gate_c=design.number("bias.cascode.cap_pf") * 1e-12,
            dac_switch_um=design.number("dac_switch.switch_um"))
    except netlist.NetlistError as error:
        raise CheckError(str(error)) from None


def band_file(design):
    if len(design.header) != 1:
        raise CheckError(f"{design.path} names no band file in its first lines")
    return Path(design.header[0].split(":", 1)[1].strip())


def model_figures(path, tables_root=size.DEFAULT_TABLES, kit_values=spiral.DEFAULT_KIT):
    """The tank model's figures at each corner, at the design's sizes and codes, for the stage as drawn: the set
    that `qtank size` writes to design.toml's schematic sections, made afresh."""
    try:
        design = netlist.Design(path)
        inductance = design.number("spiral.inductance_nh") * 1e-9
        sizes = sizes_of(design)
        ctx = size.context(band_file(design), tables_root, kit_values, inductance)
        codes = {corner.name: (design.count(f"predicted.{corner.name}.gcode", 0),
                               design.count(f"predicted.{corner.name}.ccode", 0)) for corner in ctx.band.corners}
        return size.schematic(ctx, sizes, codes)
    except (netlist.NetlistError, size.SizeError) as error:
        raise CheckError(f"{path}: {error}") from None


# the benches' side

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def printed(text, bench, corner):
    """The figures of the one line `signoff sim` prints for a bench at a corner: BENCH CORNER: key=value, ..."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise CheckError(f"{bench} at {corner}: {len(lines)} result lines, not one")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        key, equals, value = item.partition("=")
        if not equals or not key:
            raise CheckError(f"{bench} at {corner}: can't read {item!r}")
        figures[key] = value
    return figures


def number(figures, key, where):
    if key not in figures:
        raise CheckError(f"{where}: the bench printed no {key}")
    value = figures[key]
    if not NUMBER.fullmatch(value):
        raise CheckError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def bench_figures(kind, figures, where):
    """The figures that the comparison reads from one bench's printed line."""
    if kind == "ac":
        f0, bw = number(figures, "f0_mhz", where), number(figures, "bw_mhz", where)
        if bw <= 0:
            raise CheckError(f"{where}: bw_mhz = {bw:g} is not above zero")
        return dict(gain_db=number(figures, "gain_db", where), f0_mhz=f0, bw_mhz=bw, q=f0 / bw,
                    idd_ma=number(figures, "idd_ma", where))
    keys = {"noise": ("nf_db",), "gzero": ("g0_ms", "vs_ratio"), "tail": ("edge_code",)}[kind]
    return {key: number(figures, key, where) for key in keys}


def run_bench(name, corners, config=CONFIG):
    """One bench at each corner in turn, since signoff gives a bench one run folder."""
    found = {}
    for corner in corners:
        command = ["signoff", "sim", str(config), name, "--schematic", "--corner", corner]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise CheckError(f"{' '.join(command)}: {error}") from None
        if result.returncode != 0:
            raise CheckError(f"{name} at {corner}: signoff sim exited {result.returncode}:\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
        found[corner] = printed(result.stdout, name, corner)
    return found


def measure(corners, jobs, config=CONFIG):
    """Every case's benches at every corner, benches side by side, as {case: {corner: {figure: value}}}."""
    runs = [(case, kind, name) for case in CASES for kind, name in case.benches.items()]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        printed_by = list(pool.map(lambda run: run_bench(run[2], corners, config), runs))
    found = {case.name: {corner: {} for corner in corners} for case in CASES}
    for (case, kind, name), by_corner in zip(runs, printed_by):
        for corner in corners:
            found[case.name][corner].update(bench_figures(kind, by_corner[corner], f"{name} at {corner}"))
    return found


# the comparison

@dataclass(frozen=True)
class Row:
    case: str
    corner: str
    figure: Figure
    tool: float
    bench: float

    @property
    def difference(self):
        """tool minus bench, in percent of the bench's figure for a relative bound."""
        if self.figure.relative:
            return 100 * (self.tool - self.bench) / self.bench
        return self.tool - self.bench

    @property
    def within(self):
        return abs(self.difference) <= self.figure.bound


def compare(tool, bench):
    """A row for each figure that a case's benches print, at each corner the benches ran."""
    rows = []
    for case in CASES:
        kinds = set(case.benches)
        ran = bench.get(case.name, {})
        unknown = [corner for corner in ran if corner not in tool.get(case.name, {})]
        if unknown:
            raise CheckError(f"{case.name}: the tool has no figures at {', '.join(unknown)}")
        # in the band's order of corners, whatever order the bench figures came in
        for corner in [corner for corner in tool.get(case.name, {}) if corner in ran]:
            for figure in FIGURES:
                if figure.bench not in kinds:
                    continue
                where = f"{case.name} at {corner}"
                if figure.name not in bench[case.name][corner]:
                    raise CheckError(f"{where}: no bench figure {figure.name}")
                if figure.name not in tool[case.name][corner]:
                    raise CheckError(f"{where}: no tool figure {figure.name}")
                rows.append(Row(case.name, corner, figure, tool[case.name][corner][figure.name],
                                bench[case.name][corner][figure.name]))
    if not rows:
        raise CheckError("no figure to compare")
    return rows


def table(rows):
    lines = ["| Case | Corner | Figure | Tool | ngspice | Difference | Bound | |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = "%" if row.figure.relative else f" {row.figure.unit}"
        lines.append(f"| {row.case} | {row.corner} | {row.figure.name} | {row.tool:.4g} | {row.bench:.4g} | "
                     f"{row.difference:+.3g}{unit} | {row.figure.bound:g}{unit} | {'' if row.within else 'PAST'} |")
    return "\n".join(lines)


def past(rows):
    lines = []
    for row in rows:
        if row.within:
            continue
        unit = "%" if row.figure.relative else " " + row.figure.unit
        where = f"{row.figure.name} at {row.corner} ({row.case})"
        if math.isnan(row.tool):
            lines.append(f"{where}: the model gives no figure, its tank oscillating at these codes; ngspice {row.bench:.4g}")
        else:
            lines.append(f"{where}: tool {row.tool:.4g}, ngspice {row.bench:.4g}, {row.difference:+.3g}{unit} against "
                         f"{row.figure.bound:g}{unit}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="qtank check", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable; default: every corner)")
    parser.add_argument("--jobs", type=int, default=5, help="benches run side by side, one ngspice thread each (default: 5)")
    parser.add_argument("--measured", type=Path,
                        help="hold the model against the bench figures that an earlier run wrote here, without running ngspice")
    parser.add_argument("--out", type=Path, default=MEASURED, help=f"where the bench figures are written (default: {MEASURED})")
    parser.add_argument("--tables", type=Path, default=size.DEFAULT_TABLES, help=f"folder of the gm/ID tables (default: {size.DEFAULT_TABLES})")
    args = parser.parse_args(argv)
    try:
        tool = {case.name: model_figures(case.design, args.tables) for case in CASES}
        corners = args.corner or list(tool["stage"])
        unknown = [corner for corner in corners if corner not in tool["stage"]]
        if unknown:
            raise CheckError(f"no corner {', '.join(unknown)} in the band")
        if args.measured:
            try:
                bench = json.loads(args.measured.read_text())
            except (OSError, ValueError) as error:
                raise CheckError(f"{args.measured}: {error}") from None
            if not isinstance(bench, dict):
                raise CheckError(f"{args.measured}: not a table of figures")
            bench = {case: {corner: figures for corner, figures in by_corner.items() if corner in corners}
                     for case, by_corner in bench.items()}
        else:
            bench = measure(corners, args.jobs)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(json.dumps(bench, indent=1, sort_keys=True) + "\n")
        missing = [f"{case.name} at {corner}" for case in CASES for corner in corners
                   if corner not in bench.get(case.name, {})]
        if missing:
            raise CheckError(f"no bench figures for {', '.join(missing)}")
        rows = compare(tool, bench)
    except CheckError as error:
        print(f"qtank check: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    failed = past(rows)
    if failed:
        print(f"qtank check: {len(failed)} of {len(rows)} figures past their bounds:", file=sys.stderr)
        for line in failed:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"qtank check: all {len(rows)} figures within their bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
