import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "stage.py"
CASES = ROOT / "tests" / "cases" / "benches"
DESIGN = CASES / "design.toml"
HEADER = CASES / "header.spice"
NETLIST = CASES / "standin.spice"

specification = importlib.util.spec_from_file_location("stage", RUNNER)
stage = importlib.util.module_from_spec(specification)
specification.loader.exec_module(stage)

# the stand-in's parts, as tests/cases/benches draws them
VDD = 1.8
TEMP_C = 27
L_TANK = 5e-9
C_TANK = 1.25e-12 + 100e-15 + 50e-15  # stage, cell and the band's output load
GM = 10e-3
R_TANK = 625
R_INPUT = 200 * 0.5  # poly at 200 ohm a micron
R_CELL = 200 * 100
G_STEP = 20e-6
C_CELL = 100e-15
S_FRACTION = 0.4
R_SUPPLY = 2.25e3
IREF = 20e-6
NFET = 200e-6 / 2 * (VDD - 0.8) ** 2
GCODE = {"tt": 40, "ss": 80}

# the decks' own parts
R_SOURCE = 50
C_BLOCK = 10e-12
T0 = 290
BOLTZMANN = 1.380649e-23


# hand numbers

def tank_conductance(code):
    return 1 / R_TANK + 1 / R_CELL - G_STEP * code


F0 = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))


def band_edges(code):
    """The -3 dB frequencies of the parallel tank, half its bandwidth either side of the geometric centre."""
    half = tank_conductance(code) / (4 * math.pi * C_TANK)
    middle = math.sqrt(half ** 2 + F0 ** 2)
    return middle - half, middle + half


def noise_figure(code):
    """NF from the source's 4kT0R, the tank resistor's own noise and the two poly resistors' 4kT/R, and the poly
    resistors' share of the added noise. Every term reaches the tank through its impedance, so that drops out."""
    temperature = TEMP_C + 273.15
    source = R_SOURCE + 1 / (2j * math.pi * F0 * C_BLOCK)
    node = R_INPUT * source / (R_INPUT + source)
    terms = {"source": 4 * BOLTZMANN * T0 * R_SOURCE * abs(node / source) ** 2 * GM ** 2,
             "tank": 4 * BOLTZMANN * temperature / R_TANK,
             "poly_input": 4 * BOLTZMANN * temperature / R_INPUT * abs(node) ** 2 * GM ** 2,
             "poly_cell": 4 * BOLTZMANN * temperature / R_CELL}
    poly = terms["poly_input"] + terms["poly_cell"]
    added = terms["tank"] + poly
    return 10 * math.log10(1 + added / terms["source"]), poly / added


def ring_decay_db(code):
    """The kick deck's figure from the stand-in's exact response to the 10 mV, 1 ns pulse with 20 ps edges."""
    tau = (R_INPUT + R_SOURCE) * C_BLOCK
    # v(tank) / v(src) = -gm R_INPUT C_BLOCK s / (1 + s tau) * L s / (L C s^2 + L G s + 1); a ramp's 1 / s^2 takes
    # out the s^2, so the ramp's response is the sum of the residues at the three poles
    gain = -GM * R_INPUT * C_BLOCK * L_TANK
    denominator = np.polymul([tau, 1], [L_TANK * C_TANK, L_TANK * tank_conductance(code), 1])
    poles, slope = np.roots(denominator), np.polyder(denominator)

    def ramp(time):
        since = np.clip(time, 0, None)
        response = sum(gain * np.exp(pole * since) / np.polyval(slope, pole) for pole in poles)
        return np.where(time > 0, response.real, 0.0)

    def tank(time):
        edge = 20e-12
        return 10e-3 / edge * (ramp(time - 5e-9) - ramp(time - 5e-9 - edge)
                               - ramp(time - 6.02e-9) + ramp(time - 6.02e-9 - edge))

    peak = np.abs(tank(np.arange(5e-9, 30e-9, 0.5e-12))).max()
    late = np.abs(tank(np.arange(201e-9, 206e-9, 0.5e-12))).max()
    return 20 * math.log10(peak / late)


def edge_code():
    return next(code for code in range(2 ** 7) if tank_conductance(code) <= 0)


NF_DB, POLY_SHARE = noise_figure(GCODE["tt"])
LOWER, UPPER = band_edges(GCODE["tt"])
RING_DECAY_DB = ring_decay_db(GCODE["ss"])

# bench, figure, hand number, tolerance
HAND = [
    ("ac", "gain_db", 20 * math.log10(GM / tank_conductance(GCODE["tt"])), dict(abs=0.01)),
    # the measured f0 is a point of the sweep's 1 MHz grid
    ("ac", "f0_mhz", F0 / 1e6, dict(abs=0.15)),
    ("ac", "lower", LOWER, dict(rel=1e-4)),
    ("ac", "upper", UPPER, dict(rel=1e-4)),
    ("ac", "bw_mhz", tank_conductance(GCODE["tt"]) / (2 * math.pi * C_TANK) / 1e6, dict(rel=1e-3)),
    ("ac", "idd_ma", 1e3 * (VDD / R_SUPPLY + IREF + 2 * NFET), dict(rel=1e-4)),
    ("ac", "s11_db", 20 * math.log10(abs(R_INPUT - R_SOURCE) / (R_INPUT + R_SOURCE)), dict(abs=0.01)),
    ("noise", "f0_mhz", F0 / 1e6, dict(abs=0.15)),
    ("noise", "nf_db", NF_DB, dict(abs=0.005)),
    ("noise", "poly_share", POLY_SHARE, dict(rel=1e-3)),
    ("gzero", "g0_ms", 1e3 * (G_STEP * GCODE["tt"] - 1 / R_CELL), dict(rel=1e-4)),
    ("gzero", "c_ff", 1e15 * C_CELL, dict(rel=1e-4)),
    ("gzero", "vs_ratio", S_FRACTION, dict(rel=1e-4)),
    ("gzero", "m3_ua", 1e6 * NFET, dict(rel=1e-4)),
    ("gzero", "tail_ua", 2e6 * NFET, dict(rel=1e-4)),
    ("tail", "edge_code", edge_code(), dict(abs=0)),
    ("tail", "net_ms_code0", 1e3 * tank_conductance(0), dict(rel=1e-4)),
    ("tail", "q_before_edge", 2 * math.pi * F0 * C_TANK / tank_conductance(edge_code() - 1), dict(rel=1e-3)),
]


# runs of benches/stage.py

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(\w+) *= +({NUMBER})(?:,-?0\.0*e\+00)?(?:\s|$)")


def figures(text):
    """{name: its last value} of the lines 'name = number' that meas, print and the runner write."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run(bench, folder, corner="tt", design=DESIGN, netlist=NETLIST, runner=RUNNER, unset=()):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP=str(TEMP_C),
                       SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(netlist))
    for name in unset:
        del environment[name]
    return subprocess.run([sys.executable, str(runner), bench, "--design", str(design)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=environment)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The figures of each bench on the stand-in, one run a bench; the kick runs at ss, where its ring lasts."""
    done = {}

    def figures_of(bench):
        if bench not in done:
            result = run(bench, tmp_path_factory.mktemp(bench), corner="ss" if bench == "kick" else "tt")
            assert result.returncode == 0, result.stdout + result.stderr
            done[bench] = figures(result.stdout)
        return done[bench]
    return figures_of


def figure(values, name):
    if name not in values:
        pytest.fail(f"no '{name} = number' in the bench's output; it printed {sorted(values)}")
    return values[name]


# the figures against hand numbers

@pytest.mark.parametrize("bench, name, hand, tolerance", HAND, ids=[f"{row[0]}.{row[1]}" for row in HAND])
def test_figure_matches_hand(measured, bench, name, hand, tolerance):
    assert figure(measured(bench), name) == pytest.approx(hand, **tolerance)


def test_kick_ring_decay_matches_hand(measured):
    # at 25 ps the step moved the near-cancelling rings of the pulse's two edges and read 36.8 dB; the deck's 5 ps reads
    # within 0.3%
    assert figure(measured("kick"), "ring_decay_db") == pytest.approx(RING_DECAY_DB, rel=0.01)


def test_kick_steps_no_longer_than_5ps(measured):
    assert figure(measured("kick"), "points") >= 210e-9 / 5e-12 + 1


# tail_figures

def tail_rows(nets, qs=None):
    qs = qs or [10.0] * len(nets)
    rows = [f"tail_row {code} 0.5 {net!r} {q!r} 1900.1 20.2" for code, (net, q) in enumerate(zip(nets, qs))]
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("net, edge", [(1e-9, 3), (0.0, 2), (-1e-9, 2)], ids=["just_over", "zero", "just_under"])
def test_tail_edge_at_first_net_at_or_under_zero(net, edge):
    found, stable = stage.tail_figures(tail_rows([1.2, 0.4, net, -0.3, -0.8]))
    assert found["edge_code"] == edge and not stable
    assert found["net_ms_code0"] == 1.2


@pytest.mark.parametrize("qs, highest", [([5.0, 8.0, 13.0, 99.0, -40.0], 13.0), ([13.0, 8.0, 5.0, 99.0, -40.0], 13.0)],
                         ids=["rising", "falling"])
def test_tail_q_before_edge_is_the_highest_under_the_edge(qs, highest):
    found, _ = stage.tail_figures(tail_rows([1.0, 0.6, 0.2, -0.2, -0.6], qs))
    assert found["edge_code"] == 3
    assert found["q_before_edge"] == highest


def test_tail_edge_at_code_0_leaves_no_q():
    found, stable = stage.tail_figures(tail_rows([-0.1, -0.3], [50.0, 20.0]))
    assert (found["edge_code"], found["q_before_edge"], stable) == (0, 0.0, False)


def test_tail_no_edge_gives_the_code_count():
    found, stable = stage.tail_figures(tail_rows([1.0, 0.7, 0.4, 1e-9], [4.0, 9.0, 7.0, 6.0]))
    assert found == {"edge_code": 4, "net_ms_code0": 1.0, "q_before_edge": 9.0}
    assert stable


@pytest.mark.parametrize("text, message", [
    ("tail_row 0 0.5 1.0 10 1900 20\ntail_row 1 0.5 abc 10 1900 20\n", "unreadable tail row"),
    ("tail_row 0 0.5 1.0 10 1900 20\ntail_row 1 0.5 0.8 10 1900\n", "unreadable tail row"),
    ("tail_row 0 0.5 1.0 10 1900 20\ntail_row 1 0.5 0.8 10 1900 20 3\n", "unreadable tail row"),
    ("tail_row 1 0.5 1.0 10 1900 20\ntail_row 2 0.5 0.8 10 1900 20\n", "not from 0 in steps of 1"),
    ("tail_row 0 0.5 1.0 10 1900 20\ntail_row 2 0.5 0.8 10 1900 20\n", "not from 0 in steps of 1"),
    ("f0_mhz = 1900\n", "not from 0 in steps of 1"),
], ids=["garbled", "too_few_words", "too_many_words", "not_from_0", "skipped_code", "no_rows"])
def test_tail_bad_rows_fail(text, message):
    with pytest.raises(stage.BenchError, match=message):
        stage.tail_figures(text)


# the runner's own failures

def refused(result, message):
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr


def test_missing_corner_fails(tmp_path):
    refused(run("ac", tmp_path, unset=["SIGNOFF_CORNER"]), "SIGNOFF_CORNER is not set")


@pytest.mark.parametrize("corners, message", [
    ('[[corner]]\nname = "ss"\n', "0 corners named tt, not one"),
    ('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "tt"\n', "2 corners named tt, not one"),
    ('[[corner]]\nname = "tt"\ncap = "huge"\n', "has cap 'huge'"),
])
def test_band_without_one_good_corner_fails(tmp_path, corners, message):
    band_text = (ROOT / "tests/cases/benches/band.toml").read_text()
    band = tmp_path / "band.toml"
    band.write_text(band_text[:band_text.index("[[corner]]")] + corners)
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace("# band file: tests/cases/benches/band.toml", f"# band file: {band}"))
    refused(run("ac", tmp_path / "run", design=design), message)


def test_design_without_predicted_gcode_fails(tmp_path):
    lines = DESIGN.read_text().splitlines()
    start = lines.index("[predicted.tt]")
    at = start + lines[start:].index(f"gcode = {GCODE['tt']}")
    design = tmp_path / "design.toml"
    design.write_text("\n".join(lines[:at] + lines[at + 1:]) + "\n")
    refused(run("ac", tmp_path / "run", design=design), "predicted.tt.gcode is missing")


def test_netlist_without_poly_fails_noise(tmp_path):
    # each poly resistor made a plain one of the same value
    text = NETLIST.read_text()
    plain = re.sub(r"^x(r\w+) (\w+) (\w+) vss sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)$",
                   lambda match: f"{match[1]} {match[2]} {match[3]} {200 * float(match[4]):g}", text,
                   flags=re.MULTILINE)
    assert stage.POLY in text and stage.POLY not in plain
    netlist = tmp_path / "plain.spice"
    netlist.write_text(plain)
    refused(run("noise", tmp_path / "run", netlist=netlist), f"no {stage.POLY} to add noise for")


def test_tail_deck_without_block_markers_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    runner = benches / "stage.py"
    shutil.copy(RUNNER, runner)
    lines = (ROOT / "benches" / "tail.sp").read_text().splitlines()
    assert stage.BEGIN in lines and stage.END in lines
    (benches / "tail.sp").write_text("\n".join(line for line in lines if line not in (stage.BEGIN, stage.END)) + "\n")
    refused(run("tail", tmp_path / "run", runner=runner), "holds no block between")


@pytest.mark.parametrize("edit, message", [("reversed", "holds no block between"), ("unmarked", "must begin with")])
def test_tail_deck_with_a_broken_block_fails(tmp_path, edit, message):
    lines = (ROOT / "benches" / "tail.sp").read_text().splitlines()
    begin, end = lines.index(stage.BEGIN), lines.index(stage.END)
    if edit == "reversed":
        lines[begin], lines[end] = stage.END, stage.BEGIN
    else:
        lines[begin + 1] = lines[begin + 1].removeprefix(stage.PREFIX)
    deck = tmp_path / "tail.sp"
    deck.write_text("\n".join(lines) + "\n")
    with pytest.raises(stage.BenchError, match=message):
        stage.tail_runs(DESIGN, deck, VDD)
