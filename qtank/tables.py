"""gm/ID tables of nfet_01v8 and pfet_01v8, built from ngspice sweeps and read back for lookups."""

import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import scipy.io
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from qtank import corners as corners_module
from qtank import junction
from qtank import kit as kit_module
from qtank.rawfile import RawError, read_plots

BOLTZMANN = 1.380649e-23

# devices, with the starter kit's variable name for each
DEVICES = {"nfet_01v8": "nch", "pfet_01v8": "pch"}

# finger widths that the layout draws, in um
WIDTHS = (4.0,)

# grid, in um and V; the pfet's VGS, VDS and VSB are magnitudes
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
VGS_STEP, VSB_STEP = 0.025, 0.1
VDS_SEGMENTS = ((0.0, 0.2, 0.025), (0.25, 1.8, 0.05))
VGS = np.round(np.arange(0, 1.8 + 1e-9, VGS_STEP), 4)
VDS = np.round(np.concatenate([np.arange(a, b + 1e-9, step) for a, b, step in VDS_SEGMENTS]), 4)
VSB = np.round(np.arange(0, 1.6 + 1e-9, VSB_STEP), 4)

# noise sub-grid, one .noise run a point
NOISE_VGS = np.round(np.arange(0, 1.8 + 1e-9, 0.05), 4)
NOISE_VDS = np.array([0.0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8])
NOISE_VSB = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.6])

QUANTITIES = ("ID", "GM", "GDS", "GMB", "VT", "CGG", "CGS", "CGD", "CGB", "CDD", "CSS", "CDG", "CDS", "CSG", "CSD",
              "STH", "SFL", "EF")
SAVED = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "cdg", "cds", "csg", "csd",
         "cgso", "cgdo", "cgbo", "capbd", "capbs")
FLICKER = "1overf"


class TableError(ValueError):
    pass


class OffGridError(TableError):
    pass


# kit and corners

def kit_library(pdk, limits=corners_module.LIMITS):
    """The combined model library of the kit as the decks load it, checked before any run starts."""
    name = corners_module.kit(limits)
    if name != "sky130":
        raise TableError(f"{limits} names kit '{name}'; the tables are built for kit sky130 only")
    try:
        return kit_module.library(pdk)
    except kit_module.KitError as error:
        raise TableError(f"kit {pdk}: {error}") from None


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\d+\S*", result.stdout)
    if not found:
        raise TableError(f"ngspice --version printed no version: {result.stdout!r}")
    return found[0]


# sweep deck

def instance(device, length_index, width_index):
    return f"x{device[0]}{length_index}_{width_index}"


def parameter(device, name, param):
    return f"@m.{name}.msky130_fd_pr__{device}[{param}]"


def _numbers(values):
    return " ".join(f"{value:g}" for value in values)


def sweep_deck(corner, library):
    lines = [
        f"* qtank gm/ID sweep of nfet_01v8 and pfet_01v8, corner {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        "",
        "* bias; the pfet sees the same magnitudes through the inverting sources",
        "vgs g 0 dc 0 ac 1",
        "vds d 0 dc 0",
        "vsb sb 0 dc 0",
        "ebn bn 0 sb 0 -1",
        "egp gp 0 g 0 -1",
        "edp dpx 0 d 0 -1",
        "vdp dpx dp 0",
        "",
        "* noise output, the sum of both drain currents",
        "hn out mid vds 1",
        "hp mid 0 vdp 1",
        "",
    ]
    saves = ["v(g)", "v(d)", "v(sb)"]
    for device in DEVICES:
        for li, length in enumerate(LENGTHS):
            for wi, width in enumerate(WIDTHS):
                name = instance(device, li, wi)
                if device.startswith("n"):
                    lines.append(f"{name} d g 0 bn sky130_fd_pr__{device} w={width:g} l={length:g} nf=1")
                else:
                    lines.append(f"{name} dp gp 0 sb sky130_fd_pr__{device} w={width:g} l={length:g} nf=1")
                saves += [parameter(device, name, p) for p in SAVED]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "",
        "* drain noise at 1 Hz and 10 Hz on the sub-grid, one plot a point; no save is active yet, so every generator is kept",
        "set appendwrite",
        f"foreach vsb_value {_numbers(NOISE_VSB)}",
        "  alter vsb dc = $vsb_value",
        f"  foreach vds_value {_numbers(NOISE_VDS)}",
        "    alter vds dc = $vds_value",
        f"    foreach vgs_value {_numbers(NOISE_VGS)}",
        "      alter vgs dc = $vgs_value",
        "      noise v(out) vgs dec 1 1 10 1",
        "      setplot noise1",
        "      write noise.raw",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "unset appendwrite",
        "",
        "* operating-point parameters over VGS and VDS, one sweep a VSB",
    ]
    for start in range(0, len(saves), 6):
        lines.append("save " + " ".join(saves[start:start + 6]))
    for k, vsb in enumerate(VSB):
        lines.append(f"alter vsb dc = {vsb:g}")
        for j, (first, last, step) in enumerate(VDS_SEGMENTS):
            lines += [
                f"dc vgs 0 {VGS[-1]:g} {VGS_STEP:g} vds {first:g} {last:g} {step:g}",
                f"write dc_{k}_{j}.raw",
                "destroy all",
            ]
    lines += [
        "echo qtank sweep done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, library, folder):
    """Runs one corner's deck in its own folder; returns the wall time in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / "sweep.sp").write_text(sweep_deck(corner, library))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.out", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    seconds = time.monotonic() - start
    check_log((folder / "ngspice.out").read_text(), result.returncode, folder)
    return seconds


def check_log(text, returncode, where):
    problems = [line for line in text.splitlines()
                if re.search(r"(?i)\berror\b|timestep too small|singular matrix|aborted|no convergence", line)]
    if returncode != 0 or problems or "qtank sweep done" not in text:
        shown = "\n".join(problems[:10]) or text[-2000:]
        raise TableError(f"ngspice failed in {where} (exit {returncode}):\n{shown}")


# assembly

def _grid_index(values, grid, what):
    index = np.clip(np.searchsorted(grid, values - 1e-6), 0, len(grid) - 1)
    if not np.allclose(grid[index], values, atol=1e-6):
        raise TableError(f"the sweep's {what} values do not fall on the table's grid")
    return index


def _dc_arrays(folder):
    """Raw operating-point parameters, each an array of length x width x VGS x VDS x VSB."""
    shape = (len(LENGTHS), len(WIDTHS), len(VGS), len(VDS), len(VSB))
    arrays = {device: {p: np.full(shape, np.nan) for p in SAVED} for device in DEVICES}
    for k, vsb in enumerate(VSB):
        for j, (first, last, step) in enumerate(VDS_SEGMENTS):
            path = Path(folder) / f"dc_{k}_{j}.raw"
            if not path.is_file():
                raise TableError(f"the sweep wrote no {path}")
            plot = read_plots(path)[0]
            expected = len(VGS) * int(round((last - first) / step + 1))
            if len(plot) != expected:
                raise TableError(f"{path} holds {len(plot)} points, its part of the grid {expected}")
            if not np.allclose(plot["v(sb)"], vsb, atol=1e-9):
                raise TableError(f"{path} was not run at VSB {vsb}")
            gate = _grid_index(plot["v(g)"], VGS, "VGS")
            drain = _grid_index(plot["v(d)"], VDS, "VDS")
            for device in DEVICES:
                for li in range(len(LENGTHS)):
                    for wi in range(len(WIDTHS)):
                        name = instance(device, li, wi)
                        for p in SAVED:
                            arrays[device][p][li, wi, gate, drain, k] = plot[parameter(device, name, p)]
    for device in DEVICES:
        for p in SAVED:
            if np.isnan(arrays[device][p]).any():
                raise TableError(f"the sweep left points of {device} {p} unset")
    return arrays


def _noise_arrays(folder):
    """Drain thermal and 1 Hz flicker densities (A^2/Hz) on the noise sub-grid, and each instance's flicker slope."""
    path = Path(folder) / "noise.raw"
    if not path.is_file():
        raise TableError(f"the sweep wrote no {path}")
    plots = read_plots(path)
    points = [(vsb, vds, vgs) for vsb in NOISE_VSB for vds in NOISE_VDS for vgs in NOISE_VGS]
    if len(plots) != len(points):
        raise TableError(f"{path} holds {len(plots)} noise runs, the sub-grid {len(points)}")
    first = plots[0]
    for plot in plots:
        if plot.variables != first.variables:
            raise TableError(f"{path}: the noise plots do not all hold the same vectors")
        if "frequency" not in plot or len(plot) != 2 or not np.allclose(plot["frequency"], (1.0, 10.0)):
            raise TableError(f"{path}: a plot is not a noise run at 1 Hz and 10 Hz")
    columns = {name: i for i, name in enumerate(first.variables)}
    low = np.vstack([plot.data[0] for plot in plots])
    high = np.vstack([plot.data[1] for plot in plots])
    shape = (len(LENGTHS), len(WIDTHS), len(NOISE_VGS), len(NOISE_VDS), len(NOISE_VSB))
    sub = (len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS))
    noise = {device: {"STH": np.zeros(shape), "SFL": np.zeros(shape), "EF": np.zeros(shape[:2])} for device in DEVICES}
    for device in DEVICES:
        for li in range(len(LENGTHS)):
            for wi in range(len(WIDTHS)):
                stem = f"onoise.m.{instance(device, li, wi)}.msky130_fd_pr__{device}"
                found = [v for v in first.variables if v.startswith(stem + ".")]
                flicker = stem + "." + FLICKER
                if flicker not in found or stem + ".id" not in found:
                    raise TableError(f"{path}: no channel or flicker noise of {stem}")
                # every generator but the flicker one is white
                thermal = [columns[v] for v in found if v != flicker]
                sth = (low[:, thermal] ** 2).sum(axis=1)
                sfl = low[:, columns[flicker]] ** 2
                decade = high[:, columns[flicker]] ** 2
                noise[device]["STH"][li, wi] = sth.reshape(sub).transpose(2, 1, 0)
                noise[device]["SFL"][li, wi] = sfl.reshape(sub).transpose(2, 1, 0)
                noise[device]["EF"][li, wi] = flicker_slope(sfl, decade, f"{path}: {stem}")
    return noise


def flicker_slope(at_1hz, at_10hz, what, spread=0.02):
    """EF from the flicker densities a decade apart; BSIM4 makes it one number for each instance."""
    at_1hz, at_10hz = np.asarray(at_1hz, dtype=float), np.asarray(at_10hz, dtype=float)
    usable = (at_1hz > 0) & (at_10hz > 0)
    if not usable.any():
        raise TableError(f"{what}: no flicker noise to take a slope from")
    slopes = np.log10(at_1hz[usable] / at_10hz[usable])
    if np.ptp(slopes) > spread:
        raise TableError(f"{what}: the flicker slope runs from {slopes.min():.3f} to {slopes.max():.3f}, not one number")
    return float(np.median(slopes))


def _fill_noise(sub, scale):
    """Noise from the sub-grid onto the whole grid, interpolated as a ratio to a smooth DC quantity."""
    floor = 1e-30
    full_points = np.stack(np.meshgrid(VGS, VDS, VSB, indexing="ij"), axis=-1)
    gate, drain, body = _subset(VGS, NOISE_VGS), _subset(VDS, NOISE_VDS), _subset(VSB, NOISE_VSB)
    sub_scale = scale[:, :, gate][:, :, :, drain][:, :, :, :, body]
    out = np.empty(scale.shape)
    for li in range(scale.shape[0]):
        for wi in range(scale.shape[1]):
            ratio = np.log(np.maximum(sub[li, wi], floor) / np.maximum(sub_scale[li, wi], floor))
            interpolate = RegularGridInterpolator((NOISE_VGS, NOISE_VDS, NOISE_VSB), ratio, method="linear")
            out[li, wi] = np.exp(interpolate(full_points)) * np.maximum(scale[li, wi], floor)
    return out


def _subset(grid, sub):
    index = np.searchsorted(grid, sub)
    if not np.allclose(grid[np.minimum(index, len(grid) - 1)], sub, atol=1e-9):
        raise TableError("the noise sub-grid does not sit on the table's grid")
    return index


def assemble(folder, corner, info):
    """The tables of one corner as starter-kit structures, per um of width, one a device and width."""
    raw = _dc_arrays(folder)
    noise = _noise_arrays(folder)
    kT4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    tables = {}
    for device in DEVICES:
        a = raw[device]
        # ngspice gives the pfet's id and vth as magnitudes already, as the starter kit stores them
        full = {
            "ID": a["id"],
            "GM": a["gm"],
            "GDS": a["gds"],
            "GMB": a["gmbs"],
            "VT": a["vth"],
            "CGG": a["cgg"] + a["cgso"] + a["cgdo"] + a["cgbo"],
            "CGS": -a["cgs"] + a["cgso"],
            "CGD": -a["cgd"] + a["cgdo"],
            "CGB": -a["cgb"] + a["cgbo"],
            "CDD": a["cdd"] + a["cgdo"] + a["capbd"],
            "CSS": a["css"] + a["cgso"] + a["capbs"],
            # ngspice gives dQx/dVy; a transcapacitance here is its negative, so the drain's current is
            # jw (CDD vd - CDG vg - CDS vs) with the body at ground
            "CDG": -a["cdg"] + a["cgdo"],
            "CDS": -a["cds"],
            "CSG": -a["csg"] + a["cgso"],
            "CSD": -a["csd"],
        }
        # thermal noise against 4kT(gm + gds), flicker against ID squared
        full["STH"] = _fill_noise(noise[device]["STH"], kT4 * (full["GM"] + full["GDS"]))
        full["SFL"] = _fill_noise(noise[device]["SFL"], full["ID"] ** 2)
        full["EF"] = np.broadcast_to(noise[device]["EF"][:, :, None, None, None], full["ID"].shape)
        for wi, width in enumerate(WIDTHS):
            table = {
                "INFO": f"sky130 {device}, {width:g} um fingers, per um of width; {info['command']}",
                "DEVICE": device,
                "CORNER": corner.name,
                "PROCESS": corner.process,
                "TEMP": corner.temp,
                "KIT": info["kit"],
                "NGSPICE": info["ngspice"],
                "COMMAND": info["command"],
                "NOISE": "STH (every white generator) and SFL (flicker at 1 Hz, falling as 1/f^EF) from .noise on "
                         f"VGS step 0.05 V, VDS {_numbers(NOISE_VDS)} V and VSB {_numbers(NOISE_VSB)} V, "
                         "interpolated onto the grid",
                "WFINGER": width,
                "W": 1.0,
                "NFING": 1,
                "L": np.array(LENGTHS),
                "VGS": VGS,
                "VDS": VDS,
                "VSB": VSB,
            }
            for quantity in QUANTITIES:
                values = full[quantity][:, wi]
                table[quantity] = values if quantity in ("VT", "EF") else values / width
            tables[(device, width)] = table
    return tables


def table_path(root, corner, device, width):
    return Path(root) / corner / f"{device}_w{width:g}.mat"


def build(root, corner_list, library, jobs, command):
    """Builds every corner's tables under root, the corners side by side; returns seconds per corner and in all."""
    root = Path(root)
    info = {"kit": library.removeprefix("$PDK_ROOT/"), "ngspice": ngspice_version(), "command": command}
    start = time.monotonic()

    def one(corner):
        seconds = run_corner(corner, library, root / "run" / corner.name)
        tables = assemble(root / "run" / corner.name, corner, info)
        for (device, width), table in tables.items():
            path = table_path(root, corner.name, device, width)
            path.parent.mkdir(parents=True, exist_ok=True)
            scipy.io.savemat(path, {DEVICES[device]: table}, do_compression=True)
        junction.build(root, corner, library)
        for raw in (root / "run" / corner.name).glob("*.raw"):
            raw.unlink()
        return seconds

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        seconds = dict(zip((c.name for c in corner_list), pool.map(one, corner_list)))
    return seconds, time.monotonic() - start


# reading back

def _pchip_slope(x, y, k):
    """The slope at node k of a monotone cubic along the first axis of y, by the same formulas as scipy's
    PchipInterpolator: a weighted harmonic mean inside, a one-sided three-point estimate at either end."""
    n = len(x)
    if n == 2:
        return (y[1] - y[0]) / (x[1] - x[0])
    if k == 0 or k == n - 1:
        inner = 1 if k == 0 else n - 2
        outer = 2 if k == 0 else n - 3
        h0, h1 = abs(x[inner] - x[k]), abs(x[outer] - x[inner])
        m0 = (y[inner] - y[k]) / (x[inner] - x[k])
        m1 = (y[outer] - y[inner]) / (x[outer] - x[inner])
        slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        slope = np.where(np.sign(slope) != np.sign(m0), 0.0, slope)
        return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(slope) > 3 * np.abs(m0)), 3 * m0, slope)
    h0, h1 = x[k] - x[k - 1], x[k + 1] - x[k]
    m0, m1 = (y[k] - y[k - 1]) / h0, (y[k + 1] - y[k]) / h1
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    flat = (np.sign(m0) != np.sign(m1)) | (m0 == 0) | (m1 == 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(flat, 0.0, (w1 + w2) / (w1 / m0 + w2 / m1))


def _pchip_at(x, y, point):
    """The monotone cubic along the first axis of y at one point, as scipy's PchipInterpolator gives it."""
    k = min(max(int(np.searchsorted(x, point, side="right")) - 1, 0), len(x) - 2)
    dx = x[k + 1] - x[k]
    left, right = _pchip_slope(x, y, k), _pchip_slope(x, y, k + 1)
    slope = (y[k + 1] - y[k]) / dx
    t = (left + right - 2 * slope) / dx
    s = point - x[k]
    return ((t / dx * s + (slope - left) / dx - t) * s + left) * s + y[k]


class Table:
    """One device, corner and finger width; values per um of width."""

    def __init__(self, fields, path):
        self.path = path
        self.fields = fields
        self.grid = tuple(np.asarray(fields[k], dtype=float) for k in ("L", "VGS", "VDS", "VSB"))

    def __getitem__(self, key):
        return self.fields[key.upper()]

    @property
    def corner(self):
        return str(self.fields["CORNER"])

    def _parts(self, name):
        parts = name.upper().split("_")
        if len(parts) > 2 or not all(p in QUANTITIES + ("W",) for p in parts):
            raise TableError(f"{self.path}: no quantity {name}")
        return parts

    def _interpolate(self, quantity, axes):
        return self._interpolate_many((quantity,), axes)[..., 0]

    def _interpolate_many(self, quantities, axes):
        """scipy's pchip on the grid, narrowed to the four nodes around each scalar coordinate.

        Pchip's slope at a node depends on the two intervals beside it only, so the narrowed grid gives the
        same values as the whole one and saves most of the time of a lookup. The quantities share one
        interpolator, stacked on a last axis.
        """
        window = []
        for axis, grid in zip(axes, self.grid):
            if axis.ndim == 0 or np.all(axis == axis.flat[0]):
                start = int(np.clip(np.searchsorted(grid, axis.flat[0]) - 2, 0, len(grid) - 4))
                window.append(slice(start, start + 4))
            else:
                window.append(slice(None))
        stacked = []
        for quantity in quantities:
            values = np.asarray(self.fields[quantity], dtype=float)
            stacked.append(np.full(tuple(len(g[w]) for g, w in zip(self.grid, window)), float(values))
                           if values.ndim == 0 else values[tuple(window)])
        grid = tuple(g[w] for g, w in zip(self.grid, window))
        if all(axis.size == 1 for axis in axes):
            # one point: the same sequence of 1-d interpolations as scipy's, last axis first, without its set-up
            values = np.stack(stacked, axis=-1)
            for index in range(len(grid) - 1, -1, -1):
                values = _pchip_at(grid[index], np.moveaxis(values, index, 0), float(axes[index].flat[0]))
            return values.reshape(axes[0].shape + (len(quantities),))
        interpolate = RegularGridInterpolator(grid, np.stack(stacked, axis=-1), method="pchip")
        points = np.stack([a.ravel() for a in axes], axis=-1)
        return interpolate(points).reshape(axes[0].shape + (len(quantities),))

    def check_point(self, **point):
        for axis, values in zip(("L", "VGS", "VDS", "VSB"), self.grid):
            low, high = values[0], values[-1]
            tolerance = 1e-9 * max(1.0, abs(high))
            given = point[axis]
            if isinstance(given, (float, int)):
                # one number, without numpy's per-call cost; a NaN fails the comparison as well
                if not low - tolerance <= given <= high + tolerance:
                    raise OffGridError(f"{self.path}: {axis} = {given} is off the grid ({low:g} to {high:g})")
                continue
            value = np.asarray(given, dtype=float)
            if np.any(~(value >= low - tolerance)) or np.any(~(value <= high + tolerance)):
                raise OffGridError(f"{self.path}: {axis} = {value} is off the grid ({low:g} to {high:g})")

    def lookup(self, name, L, VDS, VSB, VGS=None, GM_ID=None, ID_W=None):
        """A quantity or ratio (GM_ID, GM_CGG, ...) at a VGS, or at the VGS that gives a gm/ID or a density."""
        given = [v is not None for v in (VGS, GM_ID, ID_W)]
        if sum(given) != 1:
            raise TableError("give exactly one of VGS, GM_ID and ID_W")
        if VGS is None:
            VGS = self.vgs(L=L, VDS=VDS, VSB=VSB, GM_ID=GM_ID, ID_W=ID_W)
        self.check_point(L=L, VGS=VGS, VDS=VDS, VSB=VSB)
        parts = self._parts(name)
        axes = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (L, VGS, VDS, VSB)))
        result = self._interpolate(parts[0], axes)
        if len(parts) == 2:
            # a ratio is the ratio of two lookups, because the stored ratio is 0/0 where VDS is 0
            with np.errstate(divide="ignore", invalid="ignore"):
                result = result / self._interpolate(parts[1], axes)
        return float(result) if result.ndim == 0 else result

    def lookup_many(self, names, L, VGS, VDS, VSB):
        """Several plain quantities at one VGS, or along VGS, from one interpolator; a dict of name to value."""
        self.check_point(L=L, VGS=VGS, VDS=VDS, VSB=VSB)
        for name in names:
            if name.upper() not in QUANTITIES:
                raise TableError(f"{self.path}: no quantity {name}")
        axes = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (L, VGS, VDS, VSB)))
        result = self._interpolate_many(tuple(n.upper() for n in names), axes)
        return {name: (float(result[..., i]) if result.ndim == 1 else result[..., i]) for i, name in enumerate(names)}

    def vgs(self, L, VDS, VSB, GM_ID=None, ID_W=None):
        """VGS at a gm/ID or at a current density, for a scalar L, VDS and VSB.

        gm/ID is read on the branch where it falls to the top of VGS. Below threshold the pfet's gm/ID has a
        hump, so a gm/ID above the start of that branch is refused rather than read from the hump.
        """
        vgs = self.grid[1]
        self.check_point(L=L, VGS=vgs[0], VDS=VDS, VSB=VSB)
        ones = np.ones_like(vgs)
        if GM_ID is not None:
            curve = self.lookup("GM_ID", L=L * ones, VGS=vgs, VDS=VDS * ones, VSB=VSB * ones)
            rising = np.flatnonzero(~(np.diff(curve) < 0))
            start = int(rising[-1]) + 1 if rising.size else 0
            x, y, target, what = curve[start:][::-1], vgs[start:][::-1], GM_ID, "gm/ID"
        else:
            curve = self.lookup("ID", L=L * ones, VGS=vgs, VDS=VDS * ones, VSB=VSB * ones)
            x, y, target, what = curve, vgs, ID_W, "ID/W"
        if np.any(np.diff(x) <= 0):
            raise TableError(f"{self.path}: {what} is not monotonic in VGS at L {L}, VDS {VDS}, VSB {VSB}")
        target = np.asarray(target, dtype=float)
        if np.any(target < x[0]) or np.any(target > x[-1]):
            raise OffGridError(f"{self.path}: {what} = {target} is off the grid ({x[0]:.4g} to {x[-1]:.4g}) "
                               f"at L {L}, VDS {VDS}, VSB {VSB}")
        result = PchipInterpolator(x, y)(target)
        return float(result) if np.ndim(result) == 0 else result


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}; run `make tables`")
    try:
        mat = scipy.io.loadmat(path, matlab_compatible=True)
    except Exception as error:
        raise TableError(f"{path} can't be read: {error}") from None
    names = [k for k in mat if not k.startswith("__")]
    if len(names) != 1:
        raise TableError(f"{path} holds {len(names)} variables, not one table")
    struct = mat[names[0]]
    if struct.dtype.names is None:
        raise TableError(f"{path}: {names[0]} is not a table structure")
    fields = {k.upper(): np.squeeze(struct[k][0][0]) for k in struct.dtype.names}
    for key in ("L", "VGS", "VDS", "VSB", "CORNER", "DEVICE") + QUANTITIES:
        if key not in fields:
            raise TableError(f"{path} lacks {key}")
    for key, value in fields.items():
        if np.asarray(value).dtype.kind == "U":
            fields[key] = "".join(np.atleast_1d(value).ravel())
    shape = tuple(np.size(fields[k]) for k in ("L", "VGS", "VDS", "VSB"))
    for key in QUANTITIES:
        if np.shape(fields[key]) != shape:
            raise TableError(f"{path}: {key} has shape {np.shape(fields[key])}, the grid {shape}")
        if not np.all(np.isfinite(fields[key])):
            raise TableError(f"{path}: {key} holds values that are not finite")
    for key in ("L", "VGS", "VDS", "VSB"):
        # pchip needs four nodes on each axis
        if np.size(fields[key]) < 4:
            raise TableError(f"{path}: its {key} axis has fewer than four nodes")
        if np.any(np.diff(fields[key]) <= 0):
            raise TableError(f"{path}: its {key} axis is not rising")
    return Table(fields, path)


def open_table(root, corner, device, width=WIDTHS[0]):
    if device not in DEVICES:
        raise TableError(f"no device {device}; the tables hold {', '.join(DEVICES)}")
    if width not in WIDTHS:
        raise TableError(f"no {width:g} um fingers; the tables hold {', '.join(f'{w:g}' for w in WIDTHS)} um")
    path = table_path(root, corner, device, width)
    if not path.parent.is_dir():
        raise TableError(f"the tables hold no corner {corner} (no folder {path.parent})")
    table = load(path)
    if table.corner != corner:
        raise TableError(f"{path} holds corner {table.corner}, not {corner}")
    return table


# digest of fixed grid points, so that a test sees when a rebuild moves

DIGEST_POINTS = ((0.15, 0.75, 0.55, 0.0), (0.15, 0.85, 0.85, 1.0), (1.0, 0.9, 0.3, 0.0), (3.0, 1.2, 1.8, 0.5))
DIGEST_QUANTITIES = ("ID", "GM", "GDS", "GMB", "VT", "CGG", "CGD", "CDD", "STH", "SFL", "EF")


def grid_position(grid, value):
    found = np.flatnonzero(np.isclose(grid, value, atol=1e-9))
    if found.size != 1:
        raise TableError(f"{value} is not a node of the grid")
    return int(found[0])


def _digest_key(corner, device, point, quantity):
    return f"{corner}.{device}.{'_'.join(f'{x:g}' for x in point).replace('.', 'p')}.{quantity}"


def digest_values(root, corner_names):
    values = {}
    for corner in corner_names:
        for device in DEVICES:
            table = open_table(root, corner, device)
            for point in DIGEST_POINTS:
                index = tuple(grid_position(g, v) for g, v in zip(table.grid, point))
                for quantity in DIGEST_QUANTITIES:
                    array = np.asarray(table[quantity], dtype=float)
                    values[(corner, device, point, quantity)] = float(array[index])
    return values


def write_digest(path, root, corner_names, command):
    lines = [f"# Generated by `{command}` from the tables in {root}; do not edit.",
             "# Grid points of each table (L, VGS, VDS, VSB in um and V), values per um of width.", ""]
    for key, value in digest_values(root, corner_names).items():
        lines.append(f'"{_digest_key(*key)}" = {value:.9e}')
    Path(path).write_text("\n".join(lines) + "\n")


def read_digest(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"digest {path} can't be read: {error}") from None


def compare_digest(path, root, corner_names, tolerance=1e-6):
    """Rows (key, digest value, rebuilt value) that moved by more than the relative tolerance."""
    stored = read_digest(path)
    moved = []
    built = digest_values(root, corner_names)
    keys = {_digest_key(*key): value for key, value in built.items()}
    if set(keys) != set(stored):
        raise TableError(f"digest {path} and the tables hold different points "
                         f"({len(set(stored) - set(keys))} only in the digest, {len(set(keys) - set(stored))} only in the tables)")
    for key, value in keys.items():
        if not np.isclose(value, stored[key], rtol=tolerance, atol=0):
            moved.append((key, stored[key], value))
    return moved


# one operating point at a time, as the starter kit's ngspice decks do, for comparison of build time

def slice_deck(corner, library):
    """One nfet finger stepped over the VGS and VDS axes at VSB 0 with alter and op, each point's parameters printed."""
    prints = " ".join(parameter("nfet_01v8", "xm", p) for p in SAVED)
    lines = [
        f"* one operating point at a time, corner {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        "vgs g 0 dc 0",
        "vds d 0 dc 0",
        "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1",
        ".control",
        "set num_threads=1",
    ]
    for vds in VDS:
        lines.append(f"alter vds dc = {vds:g}")
        for vgs in VGS:
            lines += [f"alter vgs dc = {vgs:g}", "op", f"print {prints}", "destroy all"]
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_seconds(output):
    """Seconds a point of the slice, from ngspice's own elapsed and netlist loading times."""
    elapsed = re.search(r"Total elapsed time \(seconds\) = +(\S+)", output)
    loading = re.search(r"Netlist loading time = +(\S+)", output)
    if not elapsed or not loading:
        raise TableError("the operating-point slice printed no elapsed or loading time")
    seconds = float(elapsed[1]) - float(loading[1])
    if seconds <= 0:
        raise TableError(f"the operating-point slice reports {seconds} s for its points")
    return seconds / (len(VGS) * len(VDS))


def time_op_slice(corner, library, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slice.sp").write_text(slice_deck(corner, library))
    result = subprocess.run(["ngspice", "-b", "slice.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (folder / "slice.out").write_text(output)
    if result.returncode != 0 or re.search(r"(?i)\berror\b", output):
        raise TableError(f"the operating-point slice failed in {folder}")
    return slice_seconds(output)


def grid_points():
    """Operating points of one corner's whole grid, every instance counted."""
    return len(DEVICES) * len(LENGTHS) * len(WIDTHS) * len(VGS) * len(VDS) * len(VSB)


# command

def main(args):
    command = " ".join(["qtank"] + args.argv)
    try:
        corner_list = corners_module.corners(args.limits)
        if args.corner:
            unknown = set(args.corner) - {c.name for c in corner_list}
            if unknown:
                raise TableError(f"{args.limits} has no corner {', '.join(sorted(unknown))}")
            corner_list = [c for c in corner_list if c.name in args.corner]
        library = kit_library(args.pdk, args.limits)
        jobs = args.jobs or min(len(corner_list), len(os.sched_getaffinity(0)))
        report = []
        if not args.no_build:
            seconds, total = build(args.out, corner_list, library, jobs, command)
            report += [f"corner {name}: ngspice {value:.1f} s" for name, value in seconds.items()]
            report.append(f"tables of {len(corner_list)} corners in {args.out}: {total:.1f} s, "
                          f"{jobs} ngspice runs side by side on {len(os.sched_getaffinity(0))} cores")
        if args.op_slice:
            per_point = time_op_slice(corner_list[0], library, Path(args.out) / "run" / "slice")
            whole = per_point * grid_points()
            report.append(f"one operating point at a time ({corner_list[0].name}, one nfet finger): "
                          f"{1e3 * per_point:.2f} ms a point; {grid_points()} points a corner would take "
                          f"{whole / 60:.1f} min, {len(corner_list) * whole / 60:.0f} min for {len(corner_list)} corners on one core, "
                          "without noise")
        if args.digest:
            write_digest(args.digest, args.out, [c.name for c in corner_list], command)
            report.append(f"digest written to {args.digest}")
    except (TableError, corners_module.CornerError, RawError, OSError) as error:
        print(f"qtank tables: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    if not args.no_build:
        # make takes this file as the mark of a finished build
        (Path(args.out) / "report.txt").write_text(f"{command}\n" + "\n".join(report) + "\n")
    return 0
