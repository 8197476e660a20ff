"""Drain and source junction capacitance of nfet_01v8 per unit area, sidewall and gate edge, at each corner."""

import bisect
import json
import os
import subprocess
from pathlib import Path

import numpy as np

from qtank import tables
from qtank.rawfile import RawError, read_plots

DEVICE = "nfet_01v8"

# one finger, in um
WIDTH, LENGTH = 4.0, 0.15

# diffusion of each instance, area in um^2 and perimeter in um
DIFFUSIONS = {"xj1": (1.0, 8.0), "xj2": (2.0, 8.0), "xj3": (1.0, 10.0)}

# reverse voltage of the junction, V
REVERSE_STOP, REVERSE_STEP = 2.0, 0.05
REVERSE = np.round(np.arange(0, REVERSE_STOP + 1e-9, REVERSE_STEP), 4)
MARGIN = 1e-9

CURVES = {"cj": "F/um^2", "cjsw": "F/um", "cjswg": "F/um"}


def file_path(root, corner_name):
    return Path(root) / corner_name / f"junction_{DEVICE}.json"


# deck

def deck(corner, library):
    lines = [
        f"* qtank junction capacitance of {DEVICE}, corner {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        "",
        "vd d 0 dc 0",
    ]
    for name, (area, perimeter) in DIFFUSIONS.items():
        lines.append(f"{name} d 0 0 0 sky130_fd_pr__{DEVICE} w={WIDTH:g} l={LENGTH:g} nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    saves = ["v(d)"] + [tables.parameter(DEVICE, name, "capbd") for name in DIFFUSIONS]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"dc vd 0 {REVERSE_STOP:g} {REVERSE_STEP:g}",
        "write junction.raw",
        "echo qtank sweep done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def readings(path):
    """capbd of each instance along the sweep, checked against the voltage grid."""
    try:
        plot = read_plots(path)[0]
        drain = plot["v(d)"]
        found = {name: plot[tables.parameter(DEVICE, name, "capbd")] for name in DIFFUSIONS}
    except (OSError, RawError) as error:
        raise tables.TableError(f"junction sweep {path} can't be read: {error}") from None
    if len(drain) != len(REVERSE) or not np.allclose(drain, REVERSE, atol=1e-9):
        raise tables.TableError(f"{path} does not hold the sweep from 0 to {REVERSE_STOP:g} V in {REVERSE_STEP:g} V steps")
    for name, values in found.items():
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise tables.TableError(f"{path}: capbd of {name} is not a positive capacitance at every point")
    return found


def split(found):
    """cj, cjsw and cjswg from the three diffusions; with permod 1 the sidewall is the perimeter less the width."""
    (a1, p1), (a2, _), (_, p3) = DIFFUSIONS.values()
    c1, c2, c3 = (found[name] for name in DIFFUSIONS)
    cj = (c2 - c1) / (a2 - a1)
    cjsw = (c3 - c1) / (p3 - p1)
    cjswg = (c1 - a1 * cj - (p1 - WIDTH) * cjsw) / WIDTH
    curves = {"cj": cj, "cjsw": cjsw, "cjswg": cjswg}
    for name, values in curves.items():
        if np.any(values <= 0):
            raise tables.TableError(f"the junction sweep gives a {name} that is not positive")
    return curves


# build

def build(root, corner, library):
    """Runs one corner's junction deck under root/run and writes its curves; returns the file written."""
    root = Path(root)
    folder = root / "run" / corner.name / "junction"
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "junction.raw"
    raw.unlink(missing_ok=True)
    (folder / "junction.sp").write_text(deck(corner, library))

    with open(folder / "ngspice.out", "w") as log:
        result = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    tables.check_log((folder / "ngspice.out").read_text(), result.returncode, folder)
    if not raw.is_file():
        raise tables.TableError(f"the junction sweep wrote no {raw}")
    curves = split(readings(raw))

    record = {
        "device": DEVICE,
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "kit": library.removeprefix("$PDK_ROOT/"),
        "finger": {"w_um": WIDTH, "l_um": LENGTH, "nf": 1},
        "diffusions": {name: {"area_um2": a, "perimeter_um": p} for name, (a, p) in DIFFUSIONS.items()},
        "units": CURVES,
        "reverse_v": REVERSE.tolist(),
    }
    record.update({name: values.tolist() for name, values in curves.items()})
    path = file_path(root, corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


# reading back

class Junction:
    """One corner's curves; a capacitance is of one drain or source of one finger."""

    def __init__(self, path, corner, reverse, curves):
        self.path = path
        self.corner = corner
        self.reverse = reverse
        self.curves = curves
        self._grid = reverse.tolist()
        self._lists = {name: values.tolist() for name, values in curves.items()}

    def parts(self, reverse_v):
        """cj, cjsw and cjswg at a reverse voltage, interpolated linearly."""
        low, high = self.reverse[0], self.reverse[-1]
        if isinstance(reverse_v, (float, int)):
            # one voltage, as the sizing asks a few hundred thousand times, without numpy's per-call cost
            voltage = float(reverse_v)
            if not low - MARGIN <= voltage <= high + MARGIN:
                raise tables.TableError(f"{self.path}: reverse voltage {reverse_v} V is off the grid ({low:g} to {high:g} V)")
            voltage = min(max(voltage, low), high)
            grid = self._grid
            k = min(bisect.bisect_right(grid, voltage) - 1, len(grid) - 2)
            fraction = (voltage - grid[k]) / (grid[k + 1] - grid[k])
            return {name: values[k] + fraction * (values[k + 1] - values[k]) for name, values in self._lists.items()}
        voltage = np.asarray(reverse_v, dtype=float)
        if np.any(~np.isfinite(voltage)) or np.any(voltage < low - MARGIN) or np.any(voltage > high + MARGIN):
            raise tables.TableError(f"{self.path}: reverse voltage {reverse_v} V is off the grid ({low:g} to {high:g} V)")
        voltage = np.clip(voltage, low, high)
        return {name: np.interp(voltage, self.reverse, values) for name, values in self.curves.items()}

    def capacitance(self, area_um2, perimeter_um, width_um, reverse_v, gate_edge=True):
        """Junction capacitance in F of a diffusion whose perimeter includes its gate edge of width_um; without
        gate_edge, the part along the gate edge is left out."""
        if area_um2 < 0 or width_um < 0 or perimeter_um < width_um:
            raise tables.TableError(f"{self.path}: no diffusion of area {area_um2} um^2, perimeter {perimeter_um} um "
                                    f"and gate edge {width_um} um")
        parts = self.parts(reverse_v)
        result = area_um2 * parts["cj"] + (perimeter_um - width_um) * parts["cjsw"]
        if gate_edge:
            result = result + width_um * parts["cjswg"]
        return float(result) if np.ndim(result) == 0 else result


def load(root, corner_name):
    path = file_path(root, corner_name)
    if not path.is_file():
        raise tables.TableError(f"no junction file {path}; run `make tables`")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise tables.TableError(f"{path} can't be read: {error}") from None
    if not isinstance(record, dict):
        raise tables.TableError(f"{path} does not hold a junction record")
    for key in ("corner", "reverse_v") + tuple(CURVES):
        if key not in record:
            raise tables.TableError(f"{path} lacks {key}")
    if record["corner"] != corner_name:
        raise tables.TableError(f"{path} holds corner {record['corner']}, not {corner_name}")

    try:
        reverse = np.asarray(record["reverse_v"], dtype=float)
        curves = {name: np.asarray(record[name], dtype=float) for name in CURVES}
    except (TypeError, ValueError):
        raise tables.TableError(f"{path}: its grid or curves are not lists of numbers") from None
    if reverse.ndim != 1 or reverse.size < 2 or not np.all(np.isfinite(reverse)) or np.any(np.diff(reverse) <= 0):
        raise tables.TableError(f"{path}: its reverse voltage grid is not a rising list of two or more numbers")
    for name, values in curves.items():
        if values.shape != reverse.shape:
            raise tables.TableError(f"{path}: {name} has {values.size} points, the grid {reverse.size}")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise tables.TableError(f"{path}: {name} holds values that are not positive and finite")
    return Junction(path, corner_name, reverse, curves)
