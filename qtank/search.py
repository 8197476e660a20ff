"""The sizing's choice of inductance: a spiral synthesised for each of a range of inductances, and the stage sized on each."""

import math
import multiprocessing
import shlex
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from qtank import bracket
from qtank import corners as corners_module
from qtank import periphery
from qtank import size as size_module
from qtank import spiral as spiral_module

# The range's top is the lower of a reactance at the centre and the largest inductance whose spiral fits the area
# cap; its bottom is a quarter of the top. Past 100 ohm the tank capacitance falls towards the fixed load, layout and
# device capacitance, and below 25 ohm the cell's G0 grows past what a DAC of our legs reaches.
REACTANCE_TOP = 100.0
BOTTOM_SHARE = 0.25
CANDIDATES = 6

# The spread cases' bandwidth moves by a few MHz from one inductance to the next with the codes' rounding, so when
# no candidate of the grid meets every row, this many more are tried about the closest one, in steps of REFINE_STEP.
REFINE = 8
REFINE_STEP = 0.1e-9

# candidates sized side by side, each in a process of its own
JOBS = 3

# the largest inductance that fits is found to this fraction
FIT_RESOLUTION = 0.02


@dataclass
class Candidate:
    inductance: float
    spiral: spiral_module.Spiral = None
    context: size_module.Context = None
    done: size_module.Sized = None
    error: str = ""

    @property
    def missed(self):
        if self.error:
            return [self.error]
        return self.done.missed

    def worst(self, key, highest=True):
        """The worst of a predicted figure over the corners and both ends of the bracket, None where one is missing."""
        values = []
        for rows in (self.done.judged["predicted"], self.done.judged["filament"]["predicted"]):
            for figures in rows.values():
                if key not in figures:
                    return None
                values.append(figures[key])
        return max(values) if highest else min(values)


def fits(band, stack, inductance):
    try:
        return spiral_module.synthesise(replace(band.spiral.target, inductance=inductance), stack).check(stack)
    except spiral_module.SpiralError:
        return None


def inductance_range(band, stack):
    """The lowest and highest inductance of the search, in H."""
    top = REACTANCE_TOP / (2 * math.pi * band.centre)
    if fits(band, stack, top) is None:
        low, high = top / 16, top
        if fits(band, stack, low) is None:
            raise size_module.SizeError(f"no spiral of {low * 1e9:g} nH or more fits within {band.spiral.target.outer_max:g} um")
        while high / low - 1 > FIT_RESOLUTION:
            middle = math.sqrt(low * high)
            low, high = (middle, high) if fits(band, stack, middle) is not None else (low, middle)
        top = low
    return BOTTOM_SHARE * top, top


def candidate_inductances(band, stack):
    low, high = inductance_range(band, stack)
    ratio = (high / low) ** (1 / (CANDIDATES - 1))
    return [round(low * ratio ** k * 1e9, 2) * 1e-9 for k in range(CANDIDATES)]


def evaluate(base, inductance):
    """The stage sized on the spiral of one inductance, or the reason that it can't be."""
    found = Candidate(inductance)
    stack = base.stack
    try:
        found.spiral = spiral_module.synthesise(replace(base.band.spiral.target, inductance=inductance), stack).check(stack)
    except spiral_module.SpiralError as error:
        found.error = f"no spiral: {error}"
        return found
    found.context = with_spiral(base, found.spiral)
    try:
        found.done = size_module.sized(found.context)
    except size_module.SizeError as error:
        found.error = f"can't be sized: {error}"
    return found


def with_spiral(base, coil):
    return replace(base, coil=coil, ends=bracket.ends(coil, base.stack, base.band.centre), method="crols", cache={},
                   siblings={})


# the context that forked workers inherit, so that the tables are loaded once and never pickled
_BASE = None


def _evaluate_in_worker(inductance):
    found = evaluate(_BASE, inductance)
    return found.inductance, found.spiral, found.done, found.error


def evaluate_all(base, inductances, jobs):
    """Each inductance's candidate, in the order given."""
    global _BASE
    if jobs <= 1 or len(inductances) == 1:
        return [evaluate(base, inductance) for inductance in inductances]
    _BASE = base
    try:
        with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            results = list(pool.map(_evaluate_in_worker, inductances))
    finally:
        _BASE = None
    found = []
    for inductance, coil, done, error in results:
        candidate = Candidate(inductance, coil, with_spiral(base, coil) if coil else None, done, error)
        found.append(candidate)
    return found


def closeness(candidate):
    """How far the candidate's worst miss lies past its limit, relative to the limit; infinite if it can't be sized."""
    if candidate.done is None:
        return math.inf
    worst = 0.0
    for row, (short, _) in size_module.worst_misses(candidate.context, candidate.done.judged).items():
        _, _, low, high = size_module.ROWS.get(row, (None, None, None, None))
        limit = candidate.context.band.spec[low or high] if (low or high) else 1.0
        worst = max(worst, short / abs(limit) if math.isfinite(short) else math.inf)
    return worst


def refinements(candidates):
    """REFINE inductances about the candidate that comes closest, alternately above and below it, none repeated."""
    best = min(candidates, key=lambda c: (closeness(c), c.inductance))
    taken = {round(c.inductance * 1e11) for c in candidates}
    found, step = [], 1
    while len(found) < REFINE and step < 10 * REFINE:
        for sign in (1, -1):
            inductance = round((best.inductance + sign * step * REFINE_STEP) * 1e9, 2) * 1e-9
            if inductance > 0 and round(inductance * 1e11) not in taken and len(found) < REFINE:
                found.append(inductance)
                taken.add(round(inductance * 1e11))
        step += 1
    return found


def choose(candidates, supply_target):
    """The candidate that meets every row with the lowest worst noise figure within the supply target, or, if none is
    within it, the one of the lowest worst supply; None if no candidate meets every row."""
    meeting = [c for c in candidates if not c.missed]
    if not meeting:
        return None
    within = [c for c in meeting if c.worst("idd_ma") <= supply_target]
    if within:
        return min(within, key=lambda c: (c.worst("nf_db"), c.inductance))
    return min(meeting, key=lambda c: (c.worst("idd_ma"), c.inductance))


def search(base, jobs=JOBS):
    """Every candidate, and the chosen one; the tables are loaded once for all of them."""
    candidates = evaluate_all(base, candidate_inductances(base.band, base.stack), jobs)
    if not any(not c.missed for c in candidates):
        candidates += evaluate_all(base, refinements(candidates), jobs)
    return candidates, choose(candidates, base.band.design["idd_ma_target"])


# the candidate table

def q_by_corner(candidate, method):
    end = candidate.context.ends[method]
    return {corner.name: bracket.one_port(end, corner, candidate.context.band.centre).q
            for corner in candidate.context.band.corners}


def rows(candidates, chosen):
    """The candidates as design.toml records them, one table each."""
    found = []
    for candidate in candidates:
        row = dict(inductance_nh=candidate.inductance * 1e9, chosen=candidate is chosen)
        if candidate.spiral is not None:
            coil = candidate.spiral
            row.update(turns=float(coil.turns), width_um=coil.width, spacing_um=coil.spacing, outer_um=coil.outer)
            row["q_crols"] = q_by_corner(candidate, "crols")
            row["q_filament"] = q_by_corner(candidate, "filament")
        if candidate.done is not None:
            for key, name, highest in (("nf_db", "nf_db_worst", True), ("idd_ma", "idd_ma_worst", True),
                                       ("gain_db", "gain_db_worst", False)):
                value = candidate.worst(key, highest)
                if value is not None:
                    row[name] = value
        row["misses"] = len(candidate.missed)
        row["missed"] = candidate.missed
        found.append(row)
    return found


def table_text(candidates, chosen):
    lines = ["  L (nH)  turns  W/S (um)    outer (um)  Q tt/ss/ff (Crols)  NF (dB)  idd (mA)  gain (dB)  misses"]
    for row, candidate in zip(rows(candidates, chosen), candidates):
        mark = "*" if candidate is chosen else " "
        geometry = (f"{row['turns']:5g}  {row['width_um']:g}/{row['spacing_um']:g}".ljust(20) + f"{row['outer_um']:7.2f}"
                    if "turns" in row else "-".ljust(27))
        q = "/".join(f"{v:.2f}" for v in row["q_crols"].values()) if "q_crols" in row else "-"
        figures = "  ".join(f"{row[key]:7.2f}" if key in row else "      -"
                            for key in ("nf_db_worst", "idd_ma_worst", "gain_db_worst"))
        lines.append(f"{mark} {row['inductance_nh']:6.2f}  {geometry}    {q:18}  {figures}   {row['misses']}")
    return "\n".join(lines)


def refusal(candidates):
    """For each candidate, each row that it misses once, at its worst, or why it can't be sized; then, for each row
    that a sized candidate misses, the best figure that any candidate reached."""
    lines, best = [], {}
    for candidate in candidates:
        lines.append(f"{candidate.inductance * 1e9:.2f} nH:")
        if candidate.error:
            lines.append(f"    {candidate.error}")
            continue
        for row, (short, text) in size_module.worst_misses(candidate.context, candidate.done.judged).items():
            lines.append(f"    {text}")
            if row not in best or short < best[row][0]:
                best[row] = (short, text, candidate.inductance)
    sized = [c for c in candidates if c.done is not None]
    for row, (short, text, inductance) in best.items():
        meeting = [c for c in sized if row not in size_module.worst_misses(c.context, c.done.judged)]
        if meeting:
            lines.append(f"best for {row}: met with {meeting[0].inductance * 1e9:.2f} nH")
        else:
            lines.append(f"best for {row}: {text}, with {inductance * 1e9:.2f} nH")
    return "\n  ".join(lines)


# command

def main(args):
    try:
        base = size_module.context(args.band, args.tables, args.kit_values)
        problems = size_module.band_against_limits(base.band)
        if problems:
            raise size_module.SizeError(f"{args.band} disagrees with {base.band.limits}: " + "; ".join(problems))
        out = args.out or Path("design") / base.band.name / "design.toml"
        spiral_module.claim(out, args.band)
        candidates, chosen = search(base)
        print(f"qtank size: {len(candidates)} inductances for {base.band.name}, * the chosen one")
        print(table_text(candidates, chosen))
        if chosen is None:
            raise size_module.SizeError("no inductance meets the band:\n  " + refusal(candidates))
        sizes, sections = size_module.results(chosen.context, chosen.done)
        sections.update(periphery.size(chosen.context, sizes, sections["predicted"]))
        codes = {name: (p["gcode"], p["ccode"]) for name, p in sections["predicted"].items()}
        sections["schematic"] = size_module.schematic(chosen.context, size_module.drawn_sizes(sizes, sections), codes)
        sections["search"] = dict(chosen_nh=chosen.inductance * 1e9, candidates=rows(candidates, chosen))
    except (size_module.SizeError, corners_module.CornerError, spiral_module.SpiralError) as error:
        print(f"qtank size: {error}", file=sys.stderr)
        return 2
    command = shlex.join(["qtank", *args.argv])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(size_module.render(command, spiral_module.band_record(args.band), sections))
    print(f"qtank size: {chosen.inductance * 1e9:.2f} nH; {out}")
    for method, predicted in (("", sections["predicted"]), (" filament", sections["filament"]["predicted"])):
        for name, figures in predicted.items():
            print(f"  {name}{method}: gain {figures['gain_db']:.1f} dB, f0 {figures['f0_mhz']:.1f} MHz, bw {figures['bw_mhz']:.1f} MHz, "
                  f"nf {figures['nf_db']:.2f} dB, idd {figures['idd_ma']:.2f} mA, gcode {figures['gcode']}, ccode {figures['ccode']}")
    return 0
