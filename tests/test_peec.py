import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

import scratch
from qtank import corners, peec, spiral
from qtank.peec import PeecError
from qtank.spiral import Spiral

STACK = spiral.load_stack()
DESIGN = Spiral(4, 12, 2.8, 247.21)
CENTRE = 1.9e9
CORNERS = {corner.name: corner for corner in corners.corners("signoff/bpa_1g9.limits.toml")}

# the DC inductance of the turns against Greenhouse's sum, in a fresh interpreter importing qtank from PYTHONPATH
GREENHOUSE_RATIO = """
from qtank import peec, spiral
stack = spiral.load_stack()
shape = spiral.Spiral(4, 12, 2.8, 247.21)
solution = peec.solve(shape, stack, frequency=0, with_underpass=False)
print(peec.__file__)
print(solution.inductance / spiral.greenhouse_inductance(shape, stack.top.thickness))
"""


def filament_mutual(length, distance):
    return 2e-7 * length * 1e-6 * (math.log(length / distance + math.sqrt(1 + length ** 2 / distance ** 2))
                                   - math.sqrt(1 + distance ** 2 / length ** 2) + distance / length)


def bar(along, across, vertical):
    return np.array([along, across, vertical], dtype=float)


# bars

def test_mutual_of_square_bars_against_the_filament_formula():
    # square sections: the bars' mean distance equals the centres' to fourth order in side / distance
    length, distance = 100.0, 20.0
    first = bar((0, length), (0, 1), (0, 1))
    hand = filament_mutual(length, distance)
    assert peec.bar_mutual(first, bar((0, length), (distance, distance + 1), (0, 1))) == pytest.approx(hand, rel=1e-4)
    # the same distance taken partly in height, and the two bars swapped
    lifted = bar((0, length), (12, 13), (16, 17))
    assert peec.bar_mutual(first, lifted) == pytest.approx(hand, rel=1e-4)
    assert peec.bar_mutual(lifted, first) == pytest.approx(peec.bar_mutual(first, lifted), rel=1e-12)


def test_mutual_of_offset_bars_against_the_filament_primitive():
    first = bar((0, 100), (0, 1), (0, 1))
    second = bar((50, 150), (20, 21), (0, 1))
    assert peec.bar_mutual(first, second) == pytest.approx(spiral._filament_mutual(0, 100, 50, 150, 20), rel=1e-4)


def test_self_inductance_against_rosa():
    # Rosa's bar: mu0 / (2 pi) l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
    length, width, thickness = 1000.0, 12.0, 1.26
    hand = 2e-7 * length * 1e-6 * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    single = bar((0, length), (0, width), (0, thickness))
    assert peec.bar_mutual(single, single) == pytest.approx(hand, rel=1e-3)


def test_thin_bars_far_apart_keep_their_precision():
    # 0.04 um squares 235 um apart: Hoer and Love's sum alone reads 29% off here
    first = bar((0, 235), (0, 0.04), (0, 0.04))
    second = bar((0, 235), (235, 235.04), (0, 0.04))
    assert peec.bar_mutual(first, second) == pytest.approx(filament_mutual(235, 235), rel=1e-6)


@pytest.mark.parametrize("width", [0.75, 12 / 128])
def test_exact_sum_and_quadrature_meet_at_the_switch(width):
    first = bar((0, 235), (0, width), (0, 1.26))
    second = bar((30, 205), (peec.FAR * 1.26, peec.FAR * 1.26 + width), (0, 1.26))
    exact = peec._exact(first[None], second[None])[0]
    assert peec._quadrature(first[None], second[None])[0] == pytest.approx(exact, rel=1e-6)


def test_flat_bar_is_refused():
    with pytest.raises(PeecError, match="width and thickness must be positive"):
        peec.bar_mutual(bar((0, 10), (0, 0), (0, 1)), bar((0, 10), (5, 6), (0, 1)))


# network

def test_two_filaments_in_parallel_by_hand():
    resistance = np.array([1.0, 3.0])
    matrix = np.array([[2e-9, 0.5e-9], [0.5e-9, 1.5e-9]])
    frequency = 1e9
    omega = 2 * math.pi * frequency
    z1, z2, zm = complex(1, omega * 2e-9), complex(3, omega * 1.5e-9), complex(0, omega * 0.5e-9)
    hand = (z1 * z2 - zm ** 2) / (z1 + z2 - 2 * zm)
    impedance, inductance, currents, dc_currents = peec._network(resistance, matrix, [2], frequency)
    assert impedance == pytest.approx(hand, rel=1e-12)
    assert inductance == pytest.approx(hand.imag / omega, rel=1e-12)
    assert currents.sum() == pytest.approx(1, rel=1e-12)
    assert dc_currents == pytest.approx([0.75, 0.25], rel=1e-12)
    # DC: 1 and 3 ohm in parallel, and the inductance their shares see
    impedance, inductance, _, _ = peec._network(resistance, matrix, [2], 0)
    assert impedance == pytest.approx(0.75, rel=1e-12)
    assert inductance == pytest.approx((0.75 ** 2 * 2 + 2 * 0.75 * 0.25 * 0.5 + 0.25 ** 2 * 1.5) * 1e-9, rel=1e-12)


# the design's spiral

@pytest.mark.parametrize("shape", [DESIGN, Spiral(5, 12, 2, 250), Spiral(2, 6, 2, 200)], ids=str)
def test_dc_inductance_of_the_turns_against_greenhouse(shape):
    solution = peec.solve(shape, STACK, frequency=0, with_underpass=False)
    assert solution.inductance == pytest.approx(spiral.greenhouse_inductance(shape, STACK.top.thickness), rel=0.005)


def test_low_frequency_meets_dc():
    dc = peec.solve(DESIGN, STACK, frequency=0)
    low = peec.solve(DESIGN, STACK, frequency=1e3)
    assert low.inductance == pytest.approx(dc.inductance, rel=1e-6)
    assert low.resistance == pytest.approx(dc.resistance, rel=1e-6)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_dc_resistance_by_hand(name):
    corner = CORNERS[name]
    top, under = STACK.top, STACK.under
    delta = corner.temp - 27
    top_sheet = top.rsh[corner.res] * (1 + top.tc1 * delta + top.tc2 * delta ** 2)
    under_sheet = under.rsh[corner.res] * (1 + under.tc1 * delta + under.tc2 * delta ** 2)
    # sides of 247.21 - 12 = 235.21 um, the outer three, then two of each shorter by the 14.8 um pitch, and the last
    length = 3 * 235.21 + 2 * (220.41 + 205.61 + 190.81 + 176.01 + 161.21 + 146.41) + 131.61
    turns = top_sheet * length / (12 + top.sw_dw[corner.res] + top.dw)
    # the underpass: 4 pitches of 14.8 um
    underpass = under_sheet * 59.2 / (12 + under.sw_dw[corner.res] + under.dw)
    assert peec.solve(DESIGN, STACK, corner.res, corner.temp, 0, with_underpass=False).resistance == pytest.approx(turns, rel=1e-3)
    assert peec.solve(DESIGN, STACK, corner.res, corner.temp, 0).resistance == pytest.approx(turns + underpass, rel=1e-3)


def test_ratio_rises_with_frequency():
    solutions = [peec.solve(DESIGN, STACK, frequency=frequency) for frequency in (0.5e9, 1.9e9, 5e9)]
    ratios = [solution.ratio for solution in solutions]
    assert 1 < ratios[0] < ratios[1] < ratios[2]
    # an RL network's inductance can only fall as its current crowds
    inductances = [solution.inductance for solution in solutions]
    assert inductances[0] > inductances[1] > inductances[2]


def test_excess_loss_adds_up_by_turn():
    solution = peec.solve(DESIGN, STACK, frequency=CENTRE)
    assert [name for name, _ in solution.excess] == ["turn 1", "turn 2", "turn 3", "turn 4", "underpass"]
    assert sum(excess for _, excess in solution.excess) == pytest.approx(solution.resistance - solution.dc_resistance, rel=1e-6)
    assert sum(share for _, share in solution.shares) == pytest.approx(1, rel=1e-9)
    assert all(excess == 0 for _, excess in peec.solve(DESIGN, STACK, frequency=0).excess)


def test_underpass_runs_out_under_the_left_side():
    x0, y0, x1, y1 = DESIGN.segments()[-1]
    under = peec.underpass(DESIGN)
    assert (under.x0, under.y0) == (x1, y1)
    assert under.y1 == y1 and under.x1 == pytest.approx(x1 - DESIGN.under_length)
    assert under.layer == "under" and under.width == DESIGN.underpass_width
    left = [segment[0] for segment in DESIGN.segments() if segment[0] == segment[2] and segment[0] < x1 - 1e-9]
    assert len(set(left)) == DESIGN.crossings
    assert all(under.x1 < x < under.x0 for x in left)


def test_figures_add_the_vias_and_the_capacitance():
    corner = CORNERS["ss"]
    solution = peec.solve(DESIGN, STACK, corner.res, corner.temp, CENTRE)
    capacitance = spiral.capacitances(DESIGN, STACK, corner.cap)
    omega = 2 * math.pi * CENTRE
    series = complex(solution.resistance + 2 * STACK.via_cut_r["high"] / 49, omega * solution.inductance)
    hand = 1 / (1 / series + 1j * omega * (capacitance.port1 + capacitance.feedthrough))
    result = peec.figures(DESIGN, STACK, corner.res, corner.cap, corner.temp, CENTRE)
    assert result.impedance == pytest.approx(hand, rel=1e-9)


def test_filaments_settle_at_the_centre():
    rows = peec.convergence(DESIGN, STACK, CENTRE, (peec.FILAMENTS, 2 * peec.FILAMENTS))
    assert abs(rows[1][3] - 1) <= 0.005 and abs(rows[1][4] - 1) <= 0.005
    assert rows[0][3] is None


def test_converged_picks_the_first_settled_count():
    rows = [(4, 1.0, 1.0, None, None), (8, 1.01, 1.0, 1.01, 1.0), (16, 1.012, 1.0, 1.002, 1.0)]
    assert peec.converged(rows) == 8
    with pytest.raises(PeecError, match="do not settle"):
        peec.converged(rows[:2])
    with pytest.raises(PeecError, match="must double"):
        peec.converged([rows[0], rows[2]])


def test_convergence_table_holds_every_row():
    rows = peec.convergence(DESIGN, STACK, CENTRE, (1, 2))
    lines = peec.convergence_table(rows).splitlines()
    assert lines[0].startswith("| n | R (ohm) | L (nH)") and len(lines) == 4
    assert lines[3].startswith("| 2 | ")


@pytest.mark.parametrize("shape", [DESIGN, replace(DESIGN, under_width=6)], ids=["equal", "narrow underpass"])
def test_mutual_matrix_against_every_pair(shape):
    count = 3
    parts = peec.conductors(shape)
    layers = {"top": (STACK.top.height, STACK.top.thickness), "under": (STACK.under.height, STACK.under.thickness)}
    bars, senses, horizontal = [], [], []
    for part in parts:
        height, thickness = layers[part.layer]
        if part.horizontal:
            along, middle = sorted((part.x0, part.x1)), part.y0
        else:
            along, middle = sorted((part.y0, part.y1)), part.x0
        step = part.width / count
        for k in range(count):
            low = middle - part.width / 2 + k * step
            bars.append(bar(along, (low, low + step), (height, height + thickness)))
            senses.append(part.direction)
            horizontal.append(part.horizontal)
    bars, senses, horizontal = np.array(bars), np.array(senses), np.array(horizontal)
    every = peec.bar_mutual(bars[:, None], bars[None, :]) * np.outer(senses, senses)
    every[horizontal[:, None] != horizontal[None, :]] = 0
    assert peec.mutual_matrix(shape, STACK, count) == pytest.approx(every, rel=1e-9, abs=1e-22)


def test_mutual_matrix_is_built_once():
    first = peec.mutual_matrix(DESIGN, STACK)
    assert peec.mutual_matrix(DESIGN, STACK) is first
    assert not first.flags.writeable
    assert np.allclose(first, first.T, rtol=0, atol=1e-24)


# refused inputs

def test_zero_filaments_are_refused():
    with pytest.raises(PeecError, match="filaments must be a whole number, at least 1"):
        peec.solve(DESIGN, STACK, frequency=CENTRE, filaments=0)


def test_negative_width_is_refused():
    with pytest.raises(PeecError, match="width must be positive"):
        peec.solve(replace(DESIGN, width=-12), STACK, frequency=CENTRE)


def test_spiral_that_does_not_fit_is_refused():
    with pytest.raises(PeecError, match="the turns do not fit inside the outer size"):
        peec.solve(Spiral(4, 12, 2.8, 120), STACK, frequency=CENTRE)


def test_negative_frequency_and_unknown_corner_are_refused():
    with pytest.raises(PeecError, match="frequency must be zero or positive"):
        peec.solve(DESIGN, STACK, frequency=-1)
    with pytest.raises(PeecError, match="no res corner 'fast'"):
        peec.solve(DESIGN, STACK, "fast", 27, CENTRE)


# planted bug

def greenhouse_ratio(package):
    result = subprocess.run([sys.executable, "-P", "-c", GREENHOUSE_RATIO], cwd=scratch.ROOT, capture_output=True,
                            text=True, timeout=300,
                            env=dict(os.environ, PYTHONPATH=str(package), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    module, ratio = result.stdout.split()
    assert module.startswith(str(package)), module
    return float(ratio)


def test_planted_reversed_segment_misses_greenhouse(tmp_path):
    assert abs(greenhouse_ratio(scratch.ROOT) - 1) <= 0.005
    package = scratch.patched_package(tmp_path, "peec_reversed_segment.patch")
    assert abs(greenhouse_ratio(package) - 1) > 0.005


# the command

def test_design_spiral_reads_the_sizing_record(tmp_path):
    record = tmp_path / "design.toml"
    record.write_text("[spiral]\nturns = 4\nwidth_um = 12\nspacing_um = 2.8\nouter_um = 247.21\n")
    assert peec.design_spiral(record) == DESIGN
    record.write_text("[spiral]\nturns = 4\nwidth_um = 12\nouter_um = 247.21\n")
    with pytest.raises(PeecError, match="missing or garbled .spiral. 'spacing_um'"):
        peec.design_spiral(record)
    with pytest.raises(PeecError, match="no design file"):
        peec.design_spiral(tmp_path / "none.toml")


def test_command_prints_the_three_tables(tmp_path, capsys):
    record = tmp_path / "design.toml"
    record.write_text("[spiral]\nturns = 4\nwidth_um = 12\nspacing_um = 2.8\nouter_um = 247.21\n")
    assert peec.main(["--design", str(record), "--counts", "4", "8", "16"]) == 0
    printed = capsys.readouterr().out
    assert "settled within 0.5% at n = 8" in printed
    assert "| ss | " in printed and "| turn 4 | " in printed and "| underpass | " in printed
