"""The built tables held against direct ngspice runs of a lone device; `make tables` builds them first."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from qtank import corners, handcheck, lone, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "bpa_1g9.limits.toml"
CORNERS = {c.name: c for c in corners.corners(LIMITS)}
LIBRARY = tables.kit_library(os.environ.get("PDK", "sky130A"), LIMITS)
WIDTH = tables.WIDTHS[0]

# device, corner, L, VGS, VDS, VSB; most are off the grid in VGS and VDS
POINTS = [
    ("nfet_01v8", "tt", 0.15, 0.7612, 0.55, 0.0),
    ("nfet_01v8", "ss", 0.15, 0.862, 0.85, 0.95),
    ("nfet_01v8", "ff", 1.0, 0.66, 0.3, 0.0),
    ("nfet_01v8", "tt", 2.0, 0.512, 0.97, 0.0),
    ("nfet_01v8", "ss", 0.35, 0.612, 0.113, 0.2),
    ("nfet_01v8", "ff", 0.18, 1.2, 0.013, 0.0),
    ("pfet_01v8", "tt", 0.5, 1.013, 0.9, 0.0),
    ("pfet_01v8", "ss", 0.25, 0.9, 1.23, 0.37),
    ("pfet_01v8", "tt", 0.15, 1.113, 0.32, 0.63),
    ("pfet_01v8", "ff", 3.0, 1.07, 0.62, 0.0),
]

# listed miss: in weak inversion with VDS under a few kT/q, gds falls by about 3.5x a grid step of VDS at -40 C
# and pchip reads it 4.5% high
MISSES = [("pfet_01v8", "ff", 1.5, 0.78, 0.04, 0.0)]


def table(device, corner):
    return tables.open_table(TABLES, corner, device)


@pytest.fixture(scope="module")
def direct():
    """Operating points of every point, run side by side, one ngspice thread each."""
    def run(point):
        device, corner, length, vgs, vds, vsb = point
        return lone.operating_point(device, CORNERS[corner], LIBRARY, length, WIDTH, vgs, vds, vsb)

    points = POINTS + MISSES
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(zip(points, pool.map(run, points)))


def _hold_point(point, direct):
    device, corner, length, vgs, vds, vsb = point
    deviations = {}
    for quantity in ("ID", "GM", "GDS"):
        value = WIDTH * table(device, corner).lookup(quantity, L=length, VGS=vgs, VDS=vds, VSB=vsb)
        deviations[quantity] = value / direct[point][quantity.lower()] - 1
    print(point, " ".join(f"{q} {100 * d:+.3f}%" for q, d in deviations.items()))
    for quantity, deviation in deviations.items():
        assert abs(deviation) <= 0.01, f"{quantity} off by {100 * deviation:+.2f}%"


@pytest.mark.parametrize("point", POINTS, ids=lambda p: "-".join(map(str, p)))
def test_fixed_points_against_operating_points(point, direct):
    _hold_point(point, direct)


@pytest.mark.xfail(strict=True, reason="listed miss: pfet gds in weak inversion at VDS 40 mV, ff, reads 4.5% high")
@pytest.mark.parametrize("point", MISSES, ids=lambda p: "-".join(map(str, p)))
def test_weak_inversion_gds_at_low_vds(point, direct):
    _hold_point(point, direct)


def test_gate_capacitances_against_ac(direct):
    device, corner, length, vgs, vds, vsb = POINTS[0]
    ac = lone.gate_capacitances(device, CORNERS[corner], LIBRARY, length, WIDTH, vgs, vds, vsb)
    op = direct[POINTS[0]]
    found = table(device, corner)
    cgg = WIDTH * found.lookup("CGG", L=length, VGS=vgs, VDS=vds, VSB=vsb)
    cgd = WIDTH * found.lookup("CGD", L=length, VGS=vgs, VDS=vds, VSB=vsb)
    print(f"CGG {100 * (cgg / ac['cgg'] - 1):+.2f}%, CGD {100 * (cgd / ac['cgd'] - 1):+.2f}%, "
          f"operating-point cgg {100 * (op['cgg'] / ac['cgg'] - 1):+.2f}% against AC")
    assert cgg == pytest.approx(ac["cgg"], rel=0.03)
    assert cgd == pytest.approx(ac["cgd"], rel=0.03)
    # the operating point's cgg alone leaves out overlap and fringe, and fails the same bound
    assert abs(op["cgg"] / ac["cgg"] - 1) > 0.03


@pytest.mark.parametrize("point, frequency, flicker_counted", [
    (("nfet_01v8", "tt", 0.15, 0.7612, 0.55, 0.0), 1.9e9, True),
    (("nfet_01v8", "ff", 0.15, 0.87, 0.85, 0.95), 1.9e9, True),
    (("pfet_01v8", "tt", 0.5, 1.1, 0.6, 0.0), 1.9e9, False),
])
def test_drain_noise_against_noise_analysis(point, frequency, flicker_counted):
    device, corner, length, vgs, vds, vsb = point
    found = table(device, corner)
    sth, sfl, ef = (found.lookup(q, L=length, VGS=vgs, VDS=vds, VSB=vsb) for q in ("STH", "SFL", "EF"))
    flicker = sfl / frequency ** ef
    simulated = lone.drain_noise(device, CORNERS[corner], LIBRARY, length, WIDTH, vgs, vds, vsb, frequency)
    print(point, f"STH + flicker {100 * (WIDTH * (sth + flicker) / simulated - 1):+.2f}%, "
          f"STH alone {100 * (WIDTH * sth / simulated - 1):+.2f}% against .noise at {frequency:g} Hz")
    if flicker_counted:
        # nfet_01v8's flicker falls as 1/f^0.84, so a short finger still shows some of it at the centre frequency
        assert WIDTH * (sth + flicker) == pytest.approx(simulated, rel=0.02)
    else:
        assert flicker < 0.005 * sth
        assert WIDTH * sth == pytest.approx(simulated, rel=0.02)


def _along_vgs(found, quantity):
    index = (slice(None), slice(None), tables.grid_position(found.grid[2], 0.9), tables.grid_position(found.grid[3], 0.0))
    return np.asarray(found[quantity], dtype=float)[index]


@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_current_rises_with_vgs(device, corner):
    current = _along_vgs(table(device, corner), "ID")
    for length, row in zip(tables.LENGTHS, current):
        assert np.all(np.diff(row) > 0), f"L {length}: ID does not rise at every VGS step"


def _gm_id_falls(device, corner):
    found = table(device, corner)
    ratio = _along_vgs(found, "GM") / _along_vgs(found, "ID")
    for length, row in zip(tables.LENGTHS, ratio):
        assert np.all(np.diff(row) < 0), f"L {length}: gm/ID rises at VGS {found.grid[1][1:][np.diff(row) >= 0]}"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_nfet_gm_id_falls_with_vgs(corner):
    _gm_id_falls("nfet_01v8", corner)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's pfet_01v8 model has a hump in gm/ID below threshold")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_pfet_gm_id_falls_with_vgs(corner):
    _gm_id_falls("pfet_01v8", corner)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pfet_gm_id_falls_above_threshold(corner):
    found = table("pfet_01v8", corner)
    ratio = _along_vgs(found, "GM") / _along_vgs(found, "ID")
    threshold = _along_vgs(found, "VT")
    for length, row, vt in zip(tables.LENGTHS, ratio, threshold):
        above = found.grid[1] >= vt
        assert above.sum() > 10
        assert np.all(np.diff(row[above]) < 0), f"L {length}: gm/ID rises above threshold"


def test_first_core_gm_from_the_tables():
    op = handcheck.read_op(handcheck.run_op(ROOT))
    found = table("nfet_01v8", "tt")
    for device, fingers in (("m1", 34), ("m3", 20)):
        width = WIDTH * fingers
        density = op[device]["id_ua"] * 1e-6 / width
        gm = width * found.lookup("GM", ID_W=density, L=0.15, VDS=op[device]["vds_v"], VSB=op[device]["vsb_v"])
        print(f"{device}: tables {1e3 * gm:.3f} mS, op_core.sp {op[device]['gm_ms']:.3f} mS")
        assert 1e3 * gm == pytest.approx(op[device]["gm_ms"], rel=0.03), device


def test_digest_matches_the_rebuilt_tables():
    moved = tables.compare_digest(ROOT / "tests" / "cases" / "tables_digest.toml", TABLES, list(CORNERS))
    assert moved == [], f"{len(moved)} digest values moved, first {moved[:3]}"


def test_pygmid_reads_the_tables():
    from pygmid import Lookup

    path = tables.table_path(TABLES, "tt", "nfet_01v8", WIDTH)
    theirs = Lookup(str(path))
    ours = tables.load(path)
    point = dict(L=0.15, VGS=0.75, VDS=0.55, VSB=0.0)
    assert float(theirs.look_up("ID", **point)) == pytest.approx(ours.lookup("ID", **point), rel=1e-9)
    assert float(theirs.look_up("GM_ID", **point)) == pytest.approx(ours.lookup("GM_ID", **point), rel=1e-9)
    # pygmid interpolates linearly and we use pchip, so off the grid they differ a little
    density = float(theirs.look_up("ID_W", GM_ID=np.array([15.0]), L=0.15, VDS=0.55, VSB=0.0))
    assert density == pytest.approx(ours.lookup("ID_W", GM_ID=15.0, L=0.15, VDS=0.55, VSB=0.0), rel=0.01)


def test_tables_record_their_origin():
    for corner in CORNERS.values():
        for device in tables.DEVICES:
            found = table(device, corner.name)
            assert found["CORNER"] == corner.name
            assert float(found["TEMP"]) == corner.temp
            assert found["KIT"] == "sky130A/libs.tech/combined/sky130.lib.spice"
            assert found["NGSPICE"].startswith("ngspice-")
            assert found["COMMAND"].startswith("qtank tables")
