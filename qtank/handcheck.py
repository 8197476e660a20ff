"""Holds the hand-sizing table of docs/design.md against an ngspice operating point of the schematic."""

import re
import subprocess
import sys
from pathlib import Path

TOLERANCE = 0.25
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class TableError(ValueError):
    pass


def _rows(text, first_header):
    """Cells of each body row of the markdown table whose header starts with first_header."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.lstrip().startswith("|") and cells[0] == first_header:
            header = cells
            rows = []
            for body in lines[i + 2:]:
                if not body.lstrip().startswith("|"):
                    break
                rows.append([c.strip() for c in body.strip().strip("|").split("|")])
            return header, rows
    raise TableError(f"no table headed '{first_header}'")


def _number(cell, where):
    if not re.fullmatch(NUMBER, cell):
        raise TableError(f"{where}: '{cell}' is not a number")
    return float(cell)


def read_hand_table(text):
    """Device currents and gm, and the cell's G0, from the design notes."""
    header, rows = _rows(text, "Device")
    try:
        current = header.index("Current (uA)")
        gm = header.index("gm (mS)")
    except ValueError as missing:
        raise TableError(f"device table lacks a column: {missing}") from None
    hand = {}
    for row in rows:
        if len(row) != len(header):
            raise TableError(f"row '{row[0]}' has {len(row)} cells, the header {len(header)}")
        name = row[0].lower()
        hand[name] = {
            "id_ua": _number(row[current], f"{row[0]} current"),
            "gm_ms": _number(row[gm], f"{row[0]} gm"),
        }
    if not hand:
        raise TableError("device table has no rows")

    _, figures = _rows(text, "Figure")
    g0 = [r for r in figures if r and r[0] == "-G0 (mS)"]
    if len(g0) != 1 or len(g0[0]) < 2:
        raise TableError("figure table lacks one '-G0 (mS)' row")
    hand["g0"] = {"g0_ms": _number(g0[0][1], "-G0")}
    return hand


def read_op(text):
    """Values printed by benches/op_core.sp as 'op NAME key value key value'."""
    op = {}
    for line in text.splitlines():
        if not line.startswith("op "):
            continue
        fields = line.split()
        if len(fields) < 4 or len(fields) % 2:
            raise TableError(f"unparsed op line: {line!r}")
        values = {}
        for key, value in zip(fields[2::2], fields[3::2]):
            values[key] = _number(value, f"op {fields[1]} {key}")
        op[fields[1]] = values
    if not op:
        raise TableError("the operating point printed no values")
    return op


def g0_ms(gm3, gm4):
    return gm3 * gm4 / (gm3 + gm4)


def deviations(hand, op):
    """(label, hand value, simulated value, relative deviation) for every hand figure."""
    rows = []
    for device, figures in hand.items():
        for key, value in figures.items():
            if device == "g0":
                try:
                    simulated = g0_ms(op["m3"]["gm_ms"], op["m4"]["gm_ms"])
                except KeyError:
                    raise TableError("the operating point lacks gm of m3 or m4") from None
            else:
                if device not in op or key not in op[device]:
                    raise TableError(f"the operating point lacks {device} {key}")
                simulated = op[device][key]
            if value == 0:
                raise TableError(f"hand value of {device} {key} is zero")
            rows.append((f"{device} {key}", value, simulated, (simulated - value) / value))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row[3]))


def failures(rows, tolerance=TOLERANCE):
    return [row for row in rows if abs(row[3]) > tolerance]


def run_op(root):
    result = subprocess.run(["ngspice", "-b", "benches/op_core.sp"], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on benches/op_core.sp:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def main(root):
    root = Path(root)
    hand = read_hand_table((root / "docs/design.md").read_text())
    rows = deviations(hand, read_op(run_op(root)))
    for label, value, simulated, relative in rows:
        print(f"{label:12s} hand {value:10.4g} ngspice {simulated:10.4g} {100 * relative:+6.1f}%")
    label, _, _, relative = worst(rows)
    print(f"worst: {label} {100 * relative:+.1f}% (tolerance {100 * TOLERANCE:.0f}%)")
    bad = failures(rows)
    for label, value, simulated, relative in bad:
        print(f"FAIL {label}: hand {value:.4g}, ngspice {simulated:.4g}", file=sys.stderr)
    return 1 if bad else 0
