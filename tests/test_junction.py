"""Junction capacitance of nfet_01v8, built for tt into a scratch folder and held to the kit's model card."""

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from qtank import corners, junction, tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bpa_1g9.limits.toml"
CORNERS = {c.name: c for c in corners.corners(LIMITS)}
LIBRARY = tables.kit_library(os.environ.get("PDK", "sky130A"), LIMITS)
CARD = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice"
CARD_NAMES = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("junction")
    junction.build(root, CORNERS["tt"], LIBRARY)
    return root


def card_values():
    """The junction parameters of the tt card, one value over every bin."""
    found = {name: set() for name in CARD_NAMES}
    for line in CARD.read_text().splitlines():
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1].lower() in found:
            found[match[1].lower()].add(float(match[2]))
    for name, values in found.items():
        assert len(values) == 1, f"{CARD.name}: {name} takes {sorted(values)} over the bins"
    return {name: values.pop() for name, values in found.items()}


def test_against_the_model_card(built):
    card = card_values()
    reverse = 1.0
    # one finger's share of a drain strip shared by two gates, in um^2 and um
    area, perimeter, width = 0.56, 4.28, 4.0

    def part(cj0, mj, pb):
        return cj0 * (1 + reverse / pb) ** -mj

    hand = (area * 1e-12 * part(card["cjs"], card["mjs"], card["pbs"])
            + (perimeter - width) * 1e-6 * part(card["cjsws"], card["mjsws"], card["pbsws"])
            + width * 1e-6 * part(card["cjswgs"], card["mjswgs"], card["pbswgs"]))
    found = junction.load(built, "tt").capacitance(area, perimeter, width, reverse)
    print(f"{found:.4e} F against {hand:.4e} F by hand, {100 * (found / hand - 1):+.2f}%")

    # The combined library sets cjs to 0.00135 F/m^2 at tt, 0.8% above this card, and the run is at 27 C
    # against the card's tnom of 30 C, which moves cj and pb by a few tenths of a percent.
    assert found == pytest.approx(hand, rel=0.03)


def test_build_records_its_corner(built):
    record = json.loads(junction.file_path(built, "tt").read_text())
    corner = CORNERS["tt"]
    assert (record["corner"], record["process"], record["temp"]) == (corner.name, corner.process, corner.temp)
    assert record["reverse_v"] == pytest.approx(list(junction.REVERSE))
    assert record["reverse_v"][0] == 0 and record["reverse_v"][-1] == pytest.approx(2.0)

    # capbd of the ad 1, pd 8 finger as read by hand from ngspice
    found = junction.load(built, "tt")
    assert found.capacitance(1.0, 8.0, 4.0, 0.0) == pytest.approx(2.447e-15, rel=1e-3)
    assert found.capacitance(1.0, 8.0, 4.0, 1.8) == pytest.approx(1.335e-15, rel=1e-3)


@pytest.mark.parametrize("reverse", [-1e-6, 2.0 + 1e-6], ids=["below", "above"])
def test_reverse_voltage_off_the_grid(built, reverse):
    found = junction.load(built, "tt")
    with pytest.raises(tables.TableError, match="off the grid"):
        found.capacitance(1.0, 8.0, 4.0, reverse)


@pytest.mark.parametrize("reverse", [float("nan"), float("inf"), [0.5, float("nan")]], ids=["nan", "inf", "nan_in_list"])
def test_reverse_voltage_not_a_number(built, reverse):
    found = junction.load(built, "tt")
    with pytest.raises(tables.TableError, match="off the grid"):
        found.capacitance(1.0, 8.0, 4.0, reverse)


def test_one_voltage_reads_as_a_list_does(built):
    found = junction.load(built, "tt")
    # grid nodes, both ends, points between nodes, and the margin just outside either end
    voltages = [0.0, 0.05, 0.0731, 0.999, 1.0, 1.37, 1.95, 2.0, -0.5 * junction.MARGIN, 2.0 + 0.5 * junction.MARGIN]
    along = found.capacitance(1.0, 8.0, 4.0, np.array(voltages))
    for voltage, expected in zip(voltages, along):
        assert found.capacitance(1.0, 8.0, 4.0, voltage) == pytest.approx(expected, rel=1e-14), voltage


def test_without_the_gate_edge_by_hand(built):
    found = junction.load(built, "tt")
    parts = found.parts(0.7)
    assert found.capacitance(1.0, 8.0, 4.0, 0.7, gate_edge=False) == pytest.approx(1.0 * parts["cj"] + 4.0 * parts["cjsw"],
                                                                                  rel=1e-14)
    assert (found.capacitance(1.0, 8.0, 4.0, 0.7) - found.capacitance(1.0, 8.0, 4.0, 0.7, gate_edge=False)
            == pytest.approx(4.0 * parts["cjswg"], rel=1e-12))


def _missing(path):
    path.unlink()


def _garbled(path):
    path.write_text(path.read_text()[:200])


def _curve_missing(path):
    record = json.loads(path.read_text())
    del record["cjsw"]
    path.write_text(json.dumps(record))


def _other_corner(path):
    record = json.loads(path.read_text())
    record["corner"] = "ss"
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("spoil", [_missing, _garbled, _curve_missing, _other_corner],
                         ids=["missing", "garbled", "curve-missing", "other-corner"])
def test_bad_file(built, tmp_path, spoil):
    path = junction.file_path(tmp_path, "tt")
    path.parent.mkdir()
    path.write_text(junction.file_path(built, "tt").read_text())
    spoil(path)
    with pytest.raises(tables.TableError, match=re.escape(str(path))):
        junction.load(tmp_path, "tt")


def test_ngspice_error_fails_the_build(tmp_path):
    with pytest.raises(tables.TableError, match="ngspice failed"):
        junction.build(tmp_path, CORNERS["tt"], str(tmp_path / "no.lib.spice"))
