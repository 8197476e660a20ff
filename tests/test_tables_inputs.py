"""Bad input to the tables, the grid's edges and the parts that pick a peak or a tolerance."""

import struct
from pathlib import Path

import numpy as np
import pytest
import scipy.io
from scipy.interpolate import RegularGridInterpolator

from qtank import cli, corners, lone, rawfile, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "bpa_1g9.limits.toml"
CASES = ROOT / "tests" / "cases"


# kit and corners

def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match=f"no sky130A/libs.tech/combined/sky130.lib.spice under PDK_ROOT {tmp_path}"):
        tables.kit_library("sky130A", LIMITS)


def test_kit_nokit_in_the_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(tables.TableError, match="nokit"):
        tables.kit_library("sky130A", limits)


def test_kit_nokit_on_the_command_line_fails(capsys, tmp_path):
    assert cli.main(["tables", "--pdk", "nokit", "--limits", str(LIMITS), "--out", str(tmp_path)]) == 1
    assert "kit nokit" in capsys.readouterr().err


def test_corner_the_limits_lack_fails(capsys, tmp_path):
    assert cli.main(["tables", "--corner", "sf", "--limits", str(LIMITS), "--out", str(tmp_path)]) == 1
    assert "no corner sf" in capsys.readouterr().err


def test_corners_come_from_the_limits():
    found = {c.name: (c.process, c.temp) for c in corners.corners(LIMITS)}
    assert found == {"tt": ("tt", 27.0), "ss": ("ss", 85.0), "ff": ("ff", -40.0)}


@pytest.mark.parametrize("text, match", [
    ('kit = "sky130"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "temp"),
    ('[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 1.8\ntemp = 27\n', "process xx"),
    ('[[corner]\nname = "tt"\n', "limits.toml"),
])
def test_garbled_limits_fail(tmp_path, text, match):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=match):
        corners.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="no limits file"):
        corners.corners(tmp_path / "none.toml")


# tables on disk

def _fields(**changes):
    shape = (4, 5, 4, 4)
    fields = {"L": np.array([0.15, 0.5, 1.0, 2.0]), "VGS": np.linspace(0, 1.8, 5), "VDS": np.linspace(0, 1.8, 4),
              "VSB": np.linspace(0, 1.2, 4), "W": 1.0, "CORNER": "tt", "DEVICE": "nfet_01v8"}
    for quantity in tables.QUANTITIES:
        fields[quantity] = np.ones(shape)
    fields.update(changes)
    return fields


def _write(path, fields):
    scipy.io.savemat(path, {"nch": fields})
    return path


def test_a_well_formed_table_loads(tmp_path):
    assert tables.load(_write(tmp_path / "t.mat", _fields())).corner == "tt"


@pytest.mark.parametrize("change, match", [
    ({"GM": None}, "lacks GM"),
    ({"GDS": np.ones((4, 5, 4))}, "GDS has shape"),
    ({"ID": np.full((4, 5, 4, 4), np.nan)}, "not finite"),
    ({"VDS": np.array([0.0, 0.9, 0.6, 1.8])}, "VDS axis is not rising"),
    ({"VSB": np.array([0.0, 0.6, 1.2]), **{q: np.ones((4, 5, 4, 3)) for q in tables.QUANTITIES}}, "VSB axis has fewer"),
])
def test_garbled_table_fails(tmp_path, change, match):
    fields = _fields(**{k: v for k, v in change.items() if v is not None})
    for key, value in change.items():
        if value is None:
            del fields[key]
    with pytest.raises(tables.TableError, match=match):
        tables.load(_write(tmp_path / "t.mat", fields))


def test_table_of_garbage_bytes_fails(tmp_path):
    path = tmp_path / "t.mat"
    path.write_bytes(b"MATLAB 5.0 MAT-file" + bytes(range(256)) * 4)
    with pytest.raises(tables.TableError, match="can't be read"):
        tables.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="make tables"):
        tables.load(tmp_path / "none.mat")


def test_corner_the_tables_lack_fails():
    with pytest.raises(tables.TableError, match="no corner sf"):
        tables.open_table(TABLES, "sf", "nfet_01v8")


@pytest.mark.parametrize("device, width", [("nokit_nfet", 4.0), ("nfet_01v8", 1.35)])
def test_device_or_width_the_tables_lack_fails(device, width):
    with pytest.raises(tables.TableError):
        tables.open_table(TABLES, "tt", device, width)


# the grid's edges, on the built tt table

EDGES = {"L": (0.15, 3.0), "VGS": (0.0, 1.8), "VDS": (0.0, 1.8), "VSB": (0.0, float(tables.VSB[-1]))}
INSIDE = {"L": 0.5, "VGS": 0.9, "VDS": 0.9, "VSB": 0.3}


@pytest.fixture(scope="module")
def nfet():
    return tables.open_table(TABLES, "tt", "nfet_01v8")


@pytest.mark.parametrize("axis", list(EDGES))
@pytest.mark.parametrize("given", [float("nan"), np.array([0.5, np.nan])], ids=["number", "array"])
def test_point_not_a_number_is_refused(nfet, axis, given):
    point = dict(INSIDE)
    point[axis] = given if np.ndim(given) == 0 else np.where(np.isnan(given), np.nan, INSIDE[axis])
    with pytest.raises(tables.OffGridError, match=axis):
        nfet.lookup_many(("GM",), **point)


@pytest.mark.parametrize("axis", list(EDGES))
@pytest.mark.parametrize("edge", [0, 1])
def test_point_just_past_each_edge_is_refused(nfet, axis, edge):
    point = dict(INSIDE)
    point[axis] = EDGES[axis][edge] + (1e-4 if edge else -1e-4)
    with pytest.raises(tables.OffGridError, match=axis):
        nfet.lookup("GM", **point)


@pytest.mark.parametrize("axis", list(EDGES))
@pytest.mark.parametrize("edge", [0, 1])
def test_point_just_inside_each_edge_is_looked_up(nfet, axis, edge):
    point = dict(INSIDE)
    point[axis] = EDGES[axis][edge] + (-1e-4 if edge else 1e-4)
    assert np.isfinite(nfet.lookup("GDS", **point))


@pytest.mark.parametrize("point", [(0.15, 0.7612, 0.55, 0.0), (0.2, 1.79, 0.013, 1.15), (2.7, 0.012, 1.2, 0.45)])
def test_narrowed_lookup_matches_the_whole_grid(nfet, point):
    from scipy.interpolate import RegularGridInterpolator

    whole = RegularGridInterpolator(nfet.grid, np.asarray(nfet["GDS"], dtype=float), method="pchip")
    assert nfet.lookup("GDS", **dict(zip(("L", "VGS", "VDS", "VSB"), point))) == pytest.approx(float(np.ravel(whole(point))[0]), rel=1e-9)


def test_grid_matches_the_plan(nfet):
    assert len(nfet.grid[0]) >= 8 and nfet.grid[0][0] == 0.15 and nfet.grid[0][-1] >= 2.0
    assert nfet.grid[1][0] == 0 and nfet.grid[1][-1] == 1.8 and np.diff(nfet.grid[1]).max() <= 0.025 + 1e-9
    assert nfet.grid[2][0] == 0 and nfet.grid[2][-1] == 1.8
    assert nfet.grid[3][0] == 0 and nfet.grid[3][-1] >= 1.0


@pytest.mark.parametrize("target, fails", [(24.0, False), (26.0, True), (1.5, False), (0.5, True)])
def test_gm_id_past_its_range_is_refused(nfet, target, fails):
    # at L 0.15 um, VDS 0.9 V and VSB 0 the grid's gm/ID runs from about 1.1 to 24.6
    if fails:
        with pytest.raises(tables.OffGridError, match="gm/ID"):
            nfet.vgs(GM_ID=target, L=0.15, VDS=0.9, VSB=0.0)
    else:
        assert 0 < nfet.vgs(GM_ID=target, L=0.15, VDS=0.9, VSB=0.0) < 1.8


def test_density_past_its_range_is_refused(nfet):
    highest = float(np.asarray(nfet["ID"])[0, -1, tables.grid_position(nfet.grid[2], 0.9), 0])
    with pytest.raises(tables.OffGridError, match="ID/W"):
        nfet.lookup("GM", ID_W=1.01 * highest, L=0.15, VDS=0.9, VSB=0.0)
    assert nfet.lookup("GM", ID_W=0.99 * highest, L=0.15, VDS=0.9, VSB=0.0) > 0


def test_lookup_needs_one_of_vgs_gm_id_and_density(nfet):
    with pytest.raises(tables.TableError, match="exactly one"):
        nfet.lookup("GM", L=0.15, VDS=0.9, VSB=0.0)
    with pytest.raises(tables.TableError, match="exactly one"):
        nfet.lookup("GM", L=0.15, VDS=0.9, VSB=0.0, VGS=0.8, GM_ID=10)
    with pytest.raises(tables.TableError, match="no quantity"):
        nfet.lookup("GMX", L=0.15, VGS=0.8, VDS=0.9, VSB=0.0)


# a gm/ID curve with a hump, its highest point early or late, is read on the branch that falls to the top of VGS

def _synthetic(ratio):
    vgs = np.linspace(0, 1.8, len(ratio))
    current = np.exp(vgs)
    shape = (4, len(ratio), 4, 4)
    fields = _fields(VGS=vgs, **{q: np.ones(shape) for q in tables.QUANTITIES})
    fields["ID"] = np.broadcast_to(current[None, :, None, None], shape).copy()
    fields["GM"] = np.broadcast_to((np.asarray(ratio) * current)[None, :, None, None], shape).copy()
    return vgs, tables.Table(fields, Path("synthetic"))


@pytest.mark.parametrize("ratio", [[10.0, 12.0, 14.0, 16.0, 8.0, 4.0], [8.0, 20.0, 15.0, 10.0, 6.0, 3.0]])
def test_gm_id_is_read_above_its_peak(ratio):
    vgs, table = _synthetic(ratio)
    found = table.vgs(GM_ID=11.0, L=0.5, VDS=0.6, VSB=0.4)
    ratio = np.asarray(ratio)
    falling = np.flatnonzero((ratio[:-1] >= 11.0) & (ratio[1:] <= 11.0))[0]
    assert vgs[falling] < found < vgs[falling + 1]


@pytest.mark.parametrize("ratio, refused", [([20.0, 14.0, 16.0, 10.0, 6.0, 3.0], True),
                                            ([14.0, 20.0, 16.0, 10.0, 6.0, 3.0], False)])
def test_gm_id_above_a_hump_is_refused(ratio, refused):
    vgs, table = _synthetic(ratio)
    if refused:
        with pytest.raises(tables.OffGridError, match="gm/ID"):
            table.vgs(GM_ID=18.0, L=0.5, VDS=0.6, VSB=0.4)
    else:
        assert vgs[1] < table.vgs(GM_ID=18.0, L=0.5, VDS=0.6, VSB=0.4) < vgs[2]
    assert vgs[2] < table.vgs(GM_ID=11.0, L=0.5, VDS=0.6, VSB=0.4) < vgs[3]


# flicker slope

@pytest.mark.parametrize("spread, fails", [(0.019, False), (0.021, True)])
def test_flicker_slope_must_be_one_number(spread, fails):
    at_1hz = np.array([1e-17, 2e-17, 4e-17])
    slopes = np.array([0.84, 0.84 + spread, 0.84 + spread / 2])
    at_10hz = at_1hz / 10 ** slopes
    if fails:
        with pytest.raises(tables.TableError, match="not one number"):
            tables.flicker_slope(at_1hz, at_10hz, "case")
    else:
        assert tables.flicker_slope(at_1hz, at_10hz, "case") == pytest.approx(0.84 + spread / 2)


def test_flicker_slope_without_flicker_fails():
    with pytest.raises(tables.TableError, match="no flicker"):
        tables.flicker_slope([0.0, 0.0], [0.0, 0.0], "case")


# digest

def test_digest_tolerance_is_relative(monkeypatch, tmp_path):
    key = ("tt", "nfet_01v8", (0.15, 0.75, 0.55, 0.0), "GM")
    path = tmp_path / "digest.toml"
    path.write_text('"tt.nfet_01v8.0p15_0p75_0p55_0.GM" = 1.0e-04\n')
    for factor, moves in ((1 + 2e-6, True), (1 + 0.5e-6, False), (1 - 2e-6, True), (1 - 0.5e-6, False)):
        monkeypatch.setattr(tables, "digest_values", lambda root, names, v=factor: {key: 1e-4 * v})
        assert bool(tables.compare_digest(path, TABLES, ["tt"])) == moves


def test_digest_with_other_points_fails(monkeypatch, tmp_path):
    path = tmp_path / "digest.toml"
    path.write_text('"tt.nfet_01v8.0p15_0p75_0p55_0.GM" = 1.0e-04\n')
    monkeypatch.setattr(tables, "digest_values", lambda root, names: {})
    with pytest.raises(tables.TableError, match="different points"):
        tables.compare_digest(path, TABLES, ["tt"])


def test_garbled_digest_fails(tmp_path):
    path = tmp_path / "digest.toml"
    path.write_text('"tt.nfet_01v8.GM" = = 1\n')
    with pytest.raises(tables.TableError, match="can't be read"):
        tables.compare_digest(path, TABLES, ["tt"])


# ngspice's own output

@pytest.mark.parametrize("text, returncode, fails", [
    ("qtank sweep done\n", 0, False),
    ("Error: unknown parameter (wx)\nqtank sweep done\n", 0, True),
    ("doAnalyses: TRAN:  Timestep too small\nqtank sweep done\n", 0, True),
    ("no convergence in dc sweep\n", 0, True),
    ("qtank sweep done\n", 1, True),
])
def test_ngspice_log_is_judged(text, returncode, fails):
    if fails:
        with pytest.raises(tables.TableError):
            tables.check_log(text, returncode, "here")
    else:
        tables.check_log(text, returncode, "here")


@pytest.mark.parametrize("text, expected", [
    ("Total elapsed time (seconds) = 7.5 \nNetlist loading time = 5.5\n", 2.0),
    ("Total elapsed time (seconds) = 5.5 \nNetlist loading time = 5.5\n", None),
    ("Netlist loading time = 5.5\n", None),
])
def test_slice_timing_is_read_from_ngspice(text, expected):
    if expected is None:
        with pytest.raises(tables.TableError):
            tables.slice_seconds(text)
    else:
        assert tables.slice_seconds(text) == pytest.approx(expected / (len(tables.VGS) * len(tables.VDS)))


@pytest.mark.parametrize("text", ["lone gm 1.2e-3\nlone id 1e\n", "lone gm\n", "lone gm 1.2e-3\n"])
def test_lone_device_output_that_is_garbled_or_short_fails(text):
    with pytest.raises(tables.TableError):
        lone.values(text, ("gm", "id"))


def test_sweep_deck_holds_every_instance_once():
    corner = corners.corners(LIMITS)[1]
    deck = tables.sweep_deck(corner, Path("/kit/sky130.lib.spice"))
    assert ".lib /kit/sky130.lib.spice ss" in deck and ".temp 85" in deck
    for device in tables.DEVICES:
        for li, length in enumerate(tables.LENGTHS):
            name = tables.instance(device, li, 0)
            lines = [line for line in deck.splitlines() if line.startswith(name + " ")]
            assert len(lines) == 1 and f"l={length:g}" in lines[0] and "w=4" in lines[0]
    assert deck.count("\ndc vgs") == len(tables.VSB) * len(tables.VDS_SEGMENTS)


# raw files

def _raw(names, rows, flags="real"):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw_file_reads(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(_raw(["v(v-sweep)", "i(@m.x1.m1[id])"], [(0.0, 1.0), (0.5, 2.0)]) * 2)
    plots = rawfile.read_plots(path)
    assert len(plots) == 2
    assert list(plots[1]["@m.x1.m1[id]"]) == [1.0, 2.0]


@pytest.mark.parametrize("blob, match", [
    (_raw(["a", "b"], [(0.0, 1.0), (0.5, 2.0)])[:-4], "cut short"),
    (_raw(["a", "b"], [(0.0, 1.0)], flags="complex"), "not real"),
    (_raw(["a", "b"], [(0.0, 1.0)]).replace(b"Binary:", b"Binarx:"), "no 'Binary:'"),
    (_raw(["a", "b"], [(0.0, 1.0)]).replace(b"No. Points: 1", b"No. Points: x"), "garbles"),
    (b"", "no plot"),
])
def test_garbled_raw_file_fails(tmp_path, blob, match):
    path = tmp_path / "a.raw"
    path.write_bytes(blob)
    with pytest.raises(rawfile.RawError, match=match):
        rawfile.read_plots(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(_raw(["a"], [(0.0,)]))
    with pytest.raises(rawfile.RawError, match="no vector b"):
        rawfile.read_plots(path)[0]["b"]


# several quantities from one interpolator

def test_lookup_many_equals_single_lookups(nfet):
    point = dict(L=0.15, VGS=0.77, VDS=0.55, VSB=0.3)
    many = nfet.lookup_many(("ID", "GM", "CSS"), **point)
    for name, value in many.items():
        assert value == pytest.approx(nfet.lookup(name, **point), rel=1e-12)
    along = np.array([0.5, 0.8, 1.1])
    many = nfet.lookup_many(("GDS",), L=0.5, VGS=along, VDS=0.9, VSB=0.0)
    assert np.allclose(many["GDS"], nfet.lookup("GDS", L=0.5, VGS=along, VDS=0.9, VSB=0.0), rtol=1e-12)


def test_lookup_many_refuses_a_ratio_or_an_off_grid_point(nfet):
    with pytest.raises(tables.TableError):
        nfet.lookup_many(("GM_ID",), L=0.15, VGS=0.8, VDS=0.5, VSB=0.0)
    with pytest.raises(tables.OffGridError):
        nfet.lookup_many(("ID",), L=0.15, VGS=0.8, VDS=0.5, VSB=float(tables.VSB[-1]) + 0.01)


# one-point lookups

def _uneven_table():
    """A table of unequal steps whose values rise, fall, turn and stay flat along each axis."""
    grid = {"L": np.array([0.15, 0.18, 0.5, 1.0, 2.0, 3.0]), "VGS": np.array([0.0, 0.1, 0.3, 0.35, 0.8, 1.8]),
            "VDS": np.array([0.0, 0.05, 0.4, 1.0, 1.8]), "VSB": np.array([0.0, 0.2, 0.3, 1.2])}
    axes = np.meshgrid(*grid.values(), indexing="ij")
    rng = np.random.default_rng(7)
    fields = dict(grid, W=1.0, CORNER="tt", DEVICE="nfet_01v8")
    for quantity in tables.QUANTITIES:
        values = np.sin(3 * axes[1] + axes[2]) * np.exp(-axes[0]) + axes[3] ** 2 + 0.1 * rng.standard_normal(axes[0].shape)
        values[:, 2:4, 1, :] = 0.5  # a flat stretch
        fields[quantity] = values
    return tables.Table(fields, Path("uneven.mat")), grid


@pytest.mark.parametrize("point", [
    (0.16, 0.05, 0.02, 0.1),     # the first interval of every axis
    (2.5, 1.7, 1.5, 1.0),        # the last
    (0.6, 0.32, 0.2, 0.25),      # inside, across the flat stretch
    (0.18, 0.3, 0.4, 0.2),       # on nodes
    (3.0, 1.8, 1.8, 1.2),        # the far corner
    (0.15, 0.0, 0.0, 0.0),       # the near corner
])
def test_one_point_lookup_matches_scipy_on_the_whole_grid(point):
    """The one-point path folds its own 1-d cubics; scipy's interpolator on the whole grid is the second
    computation."""
    table, grid = _uneven_table()
    names = ("ID", "GM", "CGS")
    ours = table.lookup_many(names, L=point[0], VGS=point[1], VDS=point[2], VSB=point[3])
    whole = RegularGridInterpolator(tuple(grid.values()), np.stack([table.fields[n] for n in names], axis=-1),
                                    method="pchip")(np.array([point]))[0]
    for name, value in zip(names, whole):
        assert ours[name] == pytest.approx(value, rel=1e-12, abs=1e-15)


def test_one_point_lookup_matches_the_vector_path():
    table, _ = _uneven_table()
    along = table.lookup_many(("GM",), L=0.7, VGS=np.array([0.2, 0.9, 1.3]), VDS=0.7, VSB=0.4)["GM"]
    for vgs, value in zip((0.2, 0.9, 1.3), along):
        assert table.lookup_many(("GM",), L=0.7, VGS=vgs, VDS=0.7, VSB=0.4)["GM"] == pytest.approx(value, rel=1e-12)


def test_one_point_lookup_off_the_grid_fails():
    table, _ = _uneven_table()
    with pytest.raises(tables.OffGridError):
        table.lookup_many(("GM",), L=0.7, VGS=1.81, VDS=0.7, VSB=0.4)
