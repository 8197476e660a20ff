"""The spiral's turns and underpass solved as a network of filaments (PEEC)."""

import argparse
import functools
import math
import numbers
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qtank import corners as corners_module
from qtank import spiral as spiral_module

MU0 = spiral_module.MU0

# filaments across each segment's width. The centre at tt settles within 0.5% of twice as many at 8; 16 holds
# that at every corner from 0.5 to 5 GHz.
FILAMENTS = 16

# Hoer and Love's sum cancels terms of order length^5 down to a result of order length * area^2, which loses
# precision on thin bars far apart. Pairs whose centres lie this many cross-section sides apart are integrated
# instead over both cross-sections, three Gauss points a side, with the exact filament formula along them.
FAR = 4.0
NODES, WEIGHTS = np.polynomial.legendre.leggauss(3)


class PeecError(ValueError):
    pass


# conductors

@dataclass(frozen=True)
class Conductor:
    x0: float
    y0: float
    x1: float
    y1: float
    width: float
    layer: str

    @property
    def horizontal(self):
        return self.y0 == self.y1

    @property
    def length(self):
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)

    @property
    def direction(self):
        return 1 if self.x1 + self.y1 > self.x0 + self.y0 else -1


def underpass(spiral):
    """The met4 underpass: from the inner end of the last segment, perpendicular to it and away from the centre."""
    x0, y0, x1, y1 = spiral.segments()[-1]
    centre, length = spiral.outer / 2, spiral.under_length
    if x0 == x1:
        return Conductor(x1, y1, x1 + math.copysign(length, x1 - centre), y1, spiral.underpass_width, "under")
    return Conductor(x1, y1, x1, y1 + math.copysign(length, y1 + centre), spiral.underpass_width, "under")


def conductors(spiral, with_underpass=True):
    found = [Conductor(*segment, spiral.width, "top") for segment in spiral.segments()]
    return found + [underpass(spiral)] if with_underpass else found


# partial inductance of rectangular bars

def _hoer_love(x, y, z):
    """Hoer and Love's f(x, y, z), equation (14). It is even in each argument, and the absolute values keep
    x + rho from cancelling."""
    x, y, z = np.abs(x), np.abs(y), np.abs(z)
    x2, y2, z2 = x * x, y * y, z * z
    rho = np.sqrt(x2 + y2 + z2)
    total = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + x2 * z2)) * rho / 60
    with np.errstate(divide="ignore", invalid="ignore"):
        for a, b2, c2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
            factor = (b2 * c2 / 4 - b2 * b2 / 24 - c2 * c2 / 24) * a
            total += np.where(factor == 0, 0.0, factor * np.arcsinh(a / np.sqrt(b2 + c2)))
        product = x * y * z
        for c, c2, ab in ((z, z2, x * y), (y, y2, x * z), (x, x2, y * z)):
            factor = product * c2 / 6
            total -= np.where(factor == 0, 0.0, factor * np.arctan(ab / (c * rho)))
    return total


def _box(first, second):
    """The four distances from first's ends to second's along each axis, signed as the box integral takes them."""
    a0, a1, b0, b1 = first[..., 0], first[..., 1], second[..., 0], second[..., 1]
    return np.stack([b1 - a0, b0 - a0, b1 - a1, b0 - a1], axis=-1), np.array([1.0, -1.0, -1.0, 1.0])


def _exact(first, second):
    distances, signs = _box(first, second)
    x = distances[..., 0, :, None, None]
    y = distances[..., 1, None, :, None]
    z = distances[..., 2, None, None, :]
    sign = signs[:, None, None] * signs[None, :, None] * signs[None, None, :]
    total = (sign * _hoer_love(x, y, z)).sum(axis=(-3, -2, -1))
    areas = [np.prod(bar[..., 1:, 1] - bar[..., 1:, 0], axis=-1) for bar in (first, second)]
    return MU0 / (4 * math.pi) * 1e-6 * total / (areas[0] * areas[1])


def _quadrature(first, second):
    weights = WEIGHTS / 2

    def points(bar, axis):
        low, high = bar[..., axis, 0, None], bar[..., axis, 1, None]
        return (low + high) / 2 + (high - low) / 2 * NODES

    across = points(second, 1)[..., None, :] - points(first, 1)[..., :, None]
    vertical = points(second, 2)[..., None, :] - points(first, 2)[..., :, None]
    distance = np.hypot(across[..., :, :, None, None], vertical[..., None, None, :, :])
    weight = np.multiply.outer(np.outer(weights, weights), np.outer(weights, weights))

    along, signs = _box(first[..., 0, :], second[..., 0, :])
    total = 0.0
    for k in range(4):
        u = along[..., k, None, None, None, None]
        total = total + signs[k] * (u * np.arcsinh(u / distance) - np.hypot(u, distance))
    return MU0 / (4 * math.pi) * 1e-6 * (weight * total).sum(axis=(-4, -3, -2, -1))


def bar_mutual(first, second):
    """Partial mutual inductance in H of parallel rectangular bars carrying uniform current along their first axis,
    each given as spans (low, high) in um: along the current, across it in the plane, and vertical. Broadcasts over
    leading axes. A bar with itself gives its partial self inductance."""
    first, second = np.broadcast_arrays(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    shape = first.shape[:-2]
    first, second = first.reshape(-1, 3, 2), second.reshape(-1, 3, 2)
    sides = np.concatenate([first[:, 1:, 1] - first[:, 1:, 0], second[:, 1:, 1] - second[:, 1:, 0]], axis=1)
    if not np.all(sides > 0):
        raise PeecError("a bar's width and thickness must be positive")
    centres = (second[:, 1:].sum(axis=-1) - first[:, 1:].sum(axis=-1)) / 2
    far = np.hypot(centres[:, 0], centres[:, 1]) >= FAR * sides.max(axis=1)
    result = np.empty(len(first))
    result[far] = _quadrature(first[far], second[far])
    result[~far] = _exact(first[~far], second[~far])
    return result.reshape(shape)


# filaments and their mutual matrix

def _filaments(conductor, layer, count):
    """The conductor's bars, one a filament, across its width in order."""
    height, thickness = layer
    if conductor.horizontal:
        along, middle = sorted((conductor.x0, conductor.x1)), conductor.y0
    else:
        along, middle = sorted((conductor.y0, conductor.y1)), conductor.x0
    edges = middle - conductor.width / 2 + conductor.width * np.arange(count + 1) / count
    return np.array([[along, [edges[k], edges[k + 1]], [height, height + thickness]] for k in range(count)])


@functools.lru_cache(maxsize=64)
def _mutual(spiral, top, under, count, with_underpass):
    parts = conductors(spiral, with_underpass)
    bars = [_filaments(part, top if part.layer == "top" else under, count) for part in parts]
    matrix = np.zeros((len(parts) * count, len(parts) * count))
    offset = np.arange(count)[None, :] - np.arange(count)[:, None] + count - 1
    blocks, firsts, seconds = [], [], []
    for a, first in enumerate(parts):
        for b in range(a, len(parts)):
            if first.horizontal != parts[b].horizontal:
                continue
            if first.width == parts[b].width:
                # equal filaments: the block depends on the index difference alone
                shifted = np.repeat(bars[b][:1], 2 * count - 1, axis=0)
                shifted[:, 1] += first.width / count * np.arange(1 - count, count)[:, None]
                firsts.append(np.repeat(bars[a][:1], 2 * count - 1, axis=0))
                seconds.append(shifted)
            else:
                firsts.append(np.repeat(bars[a], count, axis=0))
                seconds.append(np.tile(bars[b], (count, 1, 1)))
            blocks.append((a, b, first.width == parts[b].width))

    # one call for every pair, then each block into its place
    values = np.split(bar_mutual(np.concatenate(firsts), np.concatenate(seconds)), np.cumsum([len(f) for f in firsts])[:-1])
    for (a, b, toeplitz), value in zip(blocks, values):
        block = (value[offset] if toeplitz else value.reshape(count, count)) * parts[a].direction * parts[b].direction
        matrix[a * count:(a + 1) * count, b * count:(b + 1) * count] = block
        matrix[b * count:(b + 1) * count, a * count:(a + 1) * count] = block.T
    matrix.setflags(write=False)
    return matrix


def _check(spiral, stack, filaments):
    if isinstance(filaments, bool) or not isinstance(filaments, numbers.Integral) or filaments < 1:
        raise PeecError(f"filaments must be a whole number, at least 1, not {filaments!r}")
    if not spiral.width > 0 or not spiral.underpass_width > 0:
        raise PeecError(f"{spiral}: the width must be positive")
    try:
        spiral.check(stack)
    except spiral_module.SpiralError as error:
        raise PeecError(f"no filament solution: {error}") from None


def mutual_matrix(spiral, stack, filaments=FILAMENTS, with_underpass=True):
    """Partial inductances in H between every pair of filaments, signed by their currents' directions; cached."""
    _check(spiral, stack, filaments)
    return _mutual(spiral, (stack.top.height, stack.top.thickness), (stack.under.height, stack.under.thickness),
                   filaments, with_underpass)


# network solution

@dataclass(frozen=True)
class Solution:
    frequency: float
    resistance: float
    inductance: float
    dc_resistance: float
    excess: tuple

    @property
    def ratio(self):
        return self.resistance / self.dc_resistance

    @property
    def shares(self):
        """Each turn's share of the excess loss, outer turn first, then the underpass's."""
        total = sum(excess for _, excess in self.excess)
        return tuple((name, excess / total if total else 0.0) for name, excess in self.excess)


def _network(resistance, matrix, counts, frequency):
    """Impedance and filament currents of segments in series carrying 1 A, each of counts[k] filaments joined at
    both ends; the inductance at frequency 0 is the limit of Im(Z)/omega."""
    incidence = np.repeat(np.eye(len(counts)), counts, axis=0)
    conductance = incidence.T @ (1 / resistance)
    dc_currents = (1 / resistance) / (incidence @ conductance)
    if frequency == 0:
        return complex(np.sum(1 / conductance)), float(dc_currents @ matrix @ dc_currents), dc_currents, dc_currents
    omega = 2 * math.pi * frequency
    admittance = np.linalg.solve(np.diag(resistance) + 1j * omega * matrix, incidence)
    drops = np.linalg.solve(incidence.T @ admittance, np.ones(len(counts)))
    impedance = complex(drops.sum())
    return impedance, impedance.imag / omega, admittance @ drops, dc_currents


def vias(spiral, stack, res):
    return 2 * stack.via_cut_r[res] / spiral.via_cuts(stack)


def solve(spiral, stack, res="typ", temp=spiral_module.SIMULATOR_TNOM, frequency=0.0, filaments=FILAMENTS,
          with_underpass=True):
    """R and L in ohm and H of the turns (and underpass) in series at a frequency, the vias left out."""
    if not frequency >= 0:
        raise PeecError(f"the frequency must be zero or positive, not {frequency!r}")
    if res not in stack.top.rsh or res not in stack.under.rsh:
        raise PeecError(f"no res corner {res!r} in the kit values")
    matrix = mutual_matrix(spiral, stack, filaments, with_underpass)
    parts = conductors(spiral, with_underpass)
    layers = {"top": stack.top, "under": stack.under}
    resistance = np.repeat([layers[part.layer].sheet(res, temp) * part.length
                            / (layers[part.layer].effective_width(part.width, res) / filaments) for part in parts], filaments)
    counts = [filaments] * len(parts)
    impedance, inductance, currents, dc_currents = _network(resistance, matrix, counts, frequency)

    # excess loss by turn of 4 segments, outer turn first
    losses = (resistance * (np.abs(currents) ** 2 - dc_currents ** 2)).reshape(len(parts), filaments).sum(axis=1)
    names = [f"turn {k // 4 + 1}" for k in range(spiral.segment_count)] + ["underpass"] * with_underpass
    grouped = {}
    for name, loss in zip(names, losses):
        grouped[name] = grouped.get(name, 0.0) + float(loss)
    return Solution(frequency, impedance.real, inductance, float(np.sum(resistance * dc_currents ** 2)), tuple(grouped.items()))


def figures(spiral, stack, res, cap, temp, frequency, filaments=FILAMENTS):
    """The one-port figures as spiral.figures gives Crols's, with the filament solution's R and L and the vias."""
    solution = solve(spiral, stack, res, temp, frequency, filaments)
    resistance = solution.resistance + vias(spiral, stack, res)
    impedance = spiral_module.one_port(solution.inductance, resistance, spiral_module.capacitances(spiral, stack, cap), frequency)
    return spiral_module.Figures(frequency, impedance)


# convergence and the report

def convergence(spiral, stack, frequency, counts, res="typ", temp=spiral_module.SIMULATOR_TNOM):
    """Rows (n, R, L, R over the previous row's, L over the previous row's); the first row's ratios are None."""
    rows, previous = [], None
    for count in counts:
        solution = solve(spiral, stack, res, temp, frequency, count)
        ratios = (None, None) if previous is None else (solution.resistance / previous.resistance,
                                                         solution.inductance / previous.inductance)
        rows.append((count, solution.resistance, solution.inductance, *ratios))
        previous = solution
    return rows


def converged(rows, tolerance=0.005):
    """The first count whose R and L lie within tolerance of the next row's, which must double it."""
    for row, following in zip(rows, rows[1:]):
        if following[0] != 2 * row[0]:
            raise PeecError(f"the counts must double from row to row, not {row[0]} then {following[0]}")
        if abs(following[3] - 1) <= tolerance and abs(following[4] - 1) <= tolerance:
            return row[0]
    raise PeecError(f"R and L do not settle within {100 * tolerance:g}% up to {rows[-1][0]} filaments")


def _markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def convergence_table(rows):
    return _markdown(["n", "R (ohm)", "L (nH)", "R / R(n/2)", "L / L(n/2)"],
                     [[str(count), f"{r:.4f}", f"{l * 1e9:.4f}", *(("", "") if r_ratio is None else (f"{r_ratio:.5f}", f"{l_ratio:.5f}"))]
                      for count, r, l, r_ratio, l_ratio in rows])


def report(spiral, stack, corner_list, frequency, counts):
    """The convergence at tt, the corners against Crols's model, and the turns' shares of the excess loss at tt."""
    tt = next((corner for corner in corner_list if corner.name == "tt"), None)
    if tt is None:
        raise PeecError("the corners hold no tt")
    rows = convergence(spiral, stack, frequency, counts, tt.res, tt.temp)
    corner_rows = []
    for corner in corner_list:
        solution = solve(spiral, stack, corner.res, corner.temp, frequency)
        ours = figures(spiral, stack, corner.res, corner.cap, corner.temp, frequency)
        crols = spiral_module.figures(spiral, stack, corner.res, corner.cap, corner.temp, frequency)
        crols_series = spiral_module.series_loss(spiral, stack, corner.res, corner.temp, frequency).total
        corner_rows.append([corner.name, f"{solution.dc_resistance:.3f}", f"{solution.resistance:.3f}", f"{solution.ratio:.4f}",
                            f"{solution.inductance * 1e9:.3f}", f"{solution.resistance + vias(spiral, stack, corner.res):.3f} / {crols_series:.3f}",
                            f"{ours.q:.3f} / {crols.q:.3f}", f"{ours.effective_inductance * 1e9:.3f} / {crols.effective_inductance * 1e9:.3f}"])
    shares = solve(spiral, stack, tt.res, tt.temp, frequency)
    return "\n\n".join([
        f"{spiral}, {frequency / 1e9:g} GHz, res {tt.res}, {tt.temp:g} C",
        convergence_table(rows),
        f"settled within 0.5% at n = {converged(rows)}; FILAMENTS = {FILAMENTS}",
        _markdown(["Corner", "R_dc (ohm)", "R_ac (ohm)", "R_ac / R_dc", "L (nH)", "Series R with vias, filaments / Crols (ohm)",
                   "Q, filaments / Crols", "Effective L, filaments / Crols (nH)"], corner_rows),
        _markdown(["Part", "Excess loss at tt (ohm)", "Share"],
                  [[name, f"{excess:.4f}", f"{100 * share:.1f}%"] for (name, excess), (_, share) in zip(shares.excess, shares.shares)])])


def design_spiral(path):
    """The spiral that the sizing records in a band's design.toml."""
    path = Path(path)
    if not path.is_file():
        raise PeecError(f"no design file {path}; `qtank size` writes it")
    try:
        table = tomllib.loads(path.read_text())["spiral"]
        return spiral_module.Spiral(float(table["turns"]), float(table["width_um"]), float(table["spacing_um"]),
                                    float(table["outer_um"]))
    except tomllib.TOMLDecodeError as error:
        raise PeecError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise PeecError(f"{path}: missing or garbled [spiral] {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qtank.peec", description="the spiral's filament solution")
    parser.add_argument("--band", type=Path, default=spiral_module.DEFAULT_BAND)
    parser.add_argument("--design", type=Path, help="the sizing's design.toml; design/NAME/design.toml by default")
    parser.add_argument("--kit-values", type=Path, default=spiral_module.DEFAULT_KIT)
    parser.add_argument("--counts", type=int, nargs="+", default=[1, 2, 4, 8, 16, 32, 64])
    args = parser.parse_args(argv)
    try:
        band = spiral_module.read_band(args.band)
        stack = spiral_module.load_stack(args.kit_values)
        shape = design_spiral(args.design or Path("design") / band.name / "design.toml")
        print(report(shape, stack, corners_module.corners(band.limits), band.centre, args.counts))
    except (PeecError, spiral_module.SpiralError, corners_module.CornerError) as error:
        print(f"qtank peec: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
