import math
from dataclasses import replace
from pathlib import Path

import pytest

from qtank import corners, kit, spiral
from qtank.spiral import Spiral, SpiralError, Target

STACK = spiral.load_stack()
EXAMPLE = spiral.EXAMPLE
CENTRE = 1.9e9


# inductance

def test_three_inductances_agree_at_one_point():
    shape = Spiral(5, 12, 2, 250)
    crols = spiral.crols_inductance(shape)
    greenhouse = spiral.greenhouse_inductance(shape, STACK.top.thickness)
    mohan = spiral.mohan_inductance(shape)
    for a, b in ((crols, greenhouse), (crols, mohan), (greenhouse, mohan)):
        assert 0.8 < a / b < 1.25


def test_crols_reading_by_hand_at_the_example():
    # 4 turns, 10/2 um, 100 um outer: inner 100 - 2 (40 + 6) = 8 um
    hand = 1.3e-7 * (100e-6) ** 3 / (10e-6) ** 2 * (1 - (8 / 100) ** 2) ** (5 / 3) * (10 / 12) ** 2
    assert spiral.crols_inductance(EXAMPLE) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.893e-9, rel=1e-3)


def test_mohan_by_hand_at_the_example():
    average, fill = 54e-6, 92 / 108
    hand = 4e-7 * math.pi * 16 * average * 1.27 / 2 * (math.log(2.07 / fill) + 0.18 * fill + 0.13 * fill ** 2)
    assert spiral.mohan_inductance(EXAMPLE) == pytest.approx(hand, rel=1e-9)


def test_filament_mutual_against_grover():
    length, distance = 100.0, 12.0
    grover = 2e-7 * length * 1e-6 * (math.log(length / distance + math.sqrt(1 + (length / distance) ** 2))
                                    - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    assert spiral._filament_mutual(0, length, 0, length, distance) == pytest.approx(grover, rel=1e-9)
    # offset filaments couple less, and the order of the two does not matter
    shifted = spiral._filament_mutual(0, length, 50, 150, distance)
    assert shifted < grover
    assert spiral._filament_mutual(50, 150, 0, length, distance) == pytest.approx(shifted, rel=1e-12)


def test_greenhouse_counts_opposite_sides_against():
    # the example's opposite sides carry opposite currents, so the sum sits under its self inductances alone
    selfs = 0.0
    for x0, y0, x1, y1 in EXAMPLE.segments():
        length = abs(x1 - x0) + abs(y1 - y0)
        bulk = EXAMPLE.width + STACK.top.thickness
        selfs += 2e-7 * length * 1e-6 * (math.log(2 * length / bulk) + 0.50049 + bulk / (3 * length))
    greenhouse = spiral.greenhouse_inductance(EXAMPLE, STACK.top.thickness)
    assert 0.5 * selfs < greenhouse < 2 * selfs
    assert greenhouse == pytest.approx(spiral.mohan_inductance(EXAMPLE), rel=0.1)


# geometry

def test_example_track_length_by_hand():
    # sides of 90 um, then two of each shorter by a 12 um pitch
    hand = 90 * 3 + 2 * (78 + 66 + 54 + 42 + 30 + 18) + 6
    assert EXAMPLE.length == pytest.approx(hand)
    assert EXAMPLE.inner == pytest.approx(8)


def test_via_cuts_by_hand():
    # 12 um landing: 11.76 um of via area, 0.19 um border, 0.8 um cuts 0.8 um apart: 7 a side
    assert Spiral(4, 12, 2, 250).via_cuts(STACK) == 49
    # 1.6 um: 1.36 um of via area holds one cut
    assert Spiral(4, 1.6, 2, 250).via_cuts(STACK) == 1


@pytest.mark.parametrize("shape", [
    Spiral(4, 1.595, 2, 250),     # just under met5's minimum width
    Spiral(4, 10, 1.595, 250),    # just under met5's minimum spacing
    Spiral(4.1, 10, 2, 250),      # not a whole number of quarter turns
    Spiral(11, 10, 2, 250),       # turns past the centre
    Spiral(4, 10, 2, 250, under_width=0.295),  # underpass under met4's minimum width
])
def test_check_refuses(shape):
    with pytest.raises(SpiralError):
        shape.check(STACK)


def test_check_passes_at_the_minimums():
    Spiral(4, 1.6, 1.6, 250, under_width=1.6).check(STACK)


# loss

def test_turns_resistance_by_hand():
    # 852 um of met5 at 27.5 mohm/sq, narrowed by 0.09 um
    loss = spiral.series_loss(EXAMPLE, STACK, "typ", 27.0, 1e3)
    assert loss.turns_dc == pytest.approx(0.0275 * 852 / 9.91, rel=1e-9)
    assert loss.crowding == pytest.approx(0, abs=1e-9)


def test_sheet_corners_and_temperature():
    # 1.40 times tt at ss (res high, 85 C) and 0.61 at ff (res low, -40 C)
    tt = STACK.top.sheet("typ", 27)
    assert STACK.top.sheet("high", 85) / tt == pytest.approx(0.032 / 0.0275 * (1 + 3.5e-3 * 58 - 7.5e-7 * 58 ** 2), rel=1e-9)
    assert 1.35 < STACK.top.sheet("high", 85) / tt < 1.45
    assert 0.57 < STACK.top.sheet("low", -40) / tt < 0.65


def test_crowding_by_hand():
    shape = Spiral(4, 12, 2, 250)
    sheet = 0.0275
    critical = 3.1 / (4e-7 * math.pi) * 14e-6 / (12e-6) ** 2 * sheet
    hand = (2 * math.pi * CENTRE / critical) ** 2 / 10
    assert spiral.crowding(shape, sheet, CENTRE) == pytest.approx(hand, rel=1e-9)
    # it falls as the sheet resistance rises, so ss gains less than its sheet resistance
    assert spiral.crowding(shape, 2 * sheet, CENTRE) == pytest.approx(hand / 4, rel=1e-9)


def test_skin_factor_by_hand():
    # where the thickness equals the skin depth
    depth = 1.26e-6
    resistivity = depth ** 2 * 2 * math.pi * CENTRE * 4e-7 * math.pi / 2
    sheet = resistivity / 1.26e-6
    hand = 0.5 * (math.sinh(1) + math.sin(1)) / (math.cosh(1) - math.cos(1))
    assert spiral.skin_factor(1.26, sheet, CENTRE) == pytest.approx(hand, rel=1e-6)
    assert spiral.skin_factor(1.26, 0.0275, 1e6) == pytest.approx(1, abs=1e-6)


def test_q_without_capacitance_is_omega_l_over_r():
    none = spiral.Capacitance(0, 0, 0)
    impedance = spiral.one_port(5e-9, 10.0, none, CENTRE)
    assert impedance.imag / impedance.real == pytest.approx(2 * math.pi * CENTRE * 5e-9 / 10, rel=1e-12)


def test_self_resonance_by_hand():
    shape = Spiral(5, 12, 2, 250)
    capacitance = spiral.capacitances(shape, STACK)
    inductance = spiral.crols_inductance(shape)
    hand = 1 / (2 * math.pi * math.sqrt(inductance * (capacitance.port1 + capacitance.feedthrough)))
    # the series resistance lowers it a little
    assert spiral.self_resonance(shape, STACK) == pytest.approx(hand, rel=0.03)
    assert spiral.self_resonance(shape, STACK) < hand


def test_capacitance_by_hand():
    shape = Spiral(4, 12, 2, 250)
    inner = shape.inner
    hand = (6.32 * (250 ** 2 - inner ** 2) + 38.85 * 4 * (250 + inner)) * 1e-18
    assert spiral.capacitances(shape, STACK).substrate == pytest.approx(hand, rel=1e-9)
    assert spiral.capacitances(shape, STACK, "high").substrate > spiral.capacitances(shape, STACK, "low").substrate


# synthesis

TARGET = Target(5e-9, CENTRE, 250, 2.0)


@pytest.fixture(scope="module")
def best():
    return spiral.synthesise(TARGET, STACK)


def test_synthesis_meets_its_target(best):
    best.check(STACK)
    assert spiral.crols_inductance(best) == pytest.approx(5e-9, rel=0.005)
    assert best.outer <= 250
    for size in (best.width, best.spacing, best.outer):
        assert abs(size / STACK.grid - round(size / STACK.grid)) < 1e-6
    assert spiral.self_resonance(best, STACK) >= 2 * CENTRE


def test_synthesis_beats_its_neighbours(best):
    q = spiral.figures(best, STACK, "typ", "typ", 27.0, CENTRE).q
    others = 0
    for width in (best.width - 1, best.width - 0.5, best.width, best.width + 0.5, best.width + 1):
        for spacing in (best.spacing - 0.4, best.spacing, best.spacing + 0.4):
            for turns in (best.turns - 0.25, best.turns, best.turns + 0.25):
                try:
                    neighbour = spiral.synthesise(TARGET, STACK, widths=[width], spacings=[spacing], turns=[turns])
                except SpiralError:
                    continue
                others += neighbour != best
                assert spiral.figures(neighbour, STACK, "typ", "typ", 27.0, CENTRE).q <= q
    assert others >= 2


def test_synthesis_picks_the_better_in_either_order(best):
    other = best.width + 4
    forward = spiral.synthesise(TARGET, STACK, widths=[best.width, other], spacings=[best.spacing], turns=[best.turns])
    backward = spiral.synthesise(TARGET, STACK, widths=[other, best.width], spacings=[best.spacing], turns=[best.turns])
    assert forward == backward == best


def test_synthesis_just_past_the_area_cap(best):
    tighter = replace(TARGET, outer_max=best.outer - 0.01)
    assert spiral.synthesise(tighter, STACK).outer <= tighter.outer_max


def test_synthesis_refuses_an_impossible_target():
    with pytest.raises(SpiralError):
        spiral.synthesise(Target(50e-9, CENTRE, 100, 2.0), STACK)


# inputs

def test_band_file_errors(tmp_path):
    with pytest.raises(SpiralError, match="no band file"):
        spiral.read_band(tmp_path / "missing.toml")
    text = spiral.DEFAULT_BAND.read_text()
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("outer_max_um = 250", 'outer_max_um = "wide"'))
    with pytest.raises(SpiralError, match="garbled"):
        spiral.read_band(garbled)
    missing = tmp_path / "missing_key.toml"
    missing.write_text(text.replace("outer_max_um = 250\n", ""))
    with pytest.raises(SpiralError, match="outer_max_um"):
        spiral.read_band(missing)
    negative = tmp_path / "negative.toml"
    negative.write_text(text.replace("outer_max_um = 250", "outer_max_um = -250"))
    with pytest.raises(SpiralError, match="positive"):
        spiral.read_band(negative)
    # the sizing chooses the inductance, so a band file that fixes one is refused
    fixed = tmp_path / "fixed.toml"
    fixed.write_text(text.replace("outer_max_um = 250", "inductance_nh = 5.0\nouter_max_um = 250"))
    with pytest.raises(SpiralError, match="the sizing chooses the inductance"):
        spiral.read_band(fixed)


def test_stack_needs_every_value():
    values = kit.load(spiral.DEFAULT_KIT)
    del values["met5_tc1"]
    with pytest.raises(SpiralError, match="met5_tc1"):
        spiral.Stack.from_kit(values)


def test_synthesis_just_past_the_resonance_bound(best):
    ratio = spiral.self_resonance(best, STACK) / CENTRE
    stricter = replace(TARGET, resonance_ratio=ratio + 0.01)
    other = spiral.synthesise(stricter, STACK)
    assert other != best
    assert spiral.self_resonance(other, STACK) >= stricter.resonance_ratio * CENTRE


def test_agreement_bound_both_sides(best):
    crols = spiral.crols_inductance(best)
    seconds = (spiral.greenhouse_inductance(best, STACK.top.thickness), spiral.mohan_inductance(best))
    worst = max(abs(crols / second - 1) for second in seconds)
    assert spiral.agrees(best, STACK, tolerance=worst + 1e-6)
    assert not spiral.agrees(best, STACK, tolerance=worst - 1e-6)


def test_via_cuts_just_past_the_minimum_landing():
    # 1.42 um of met5 leaves exactly via4's minimum area of 1.18 um inside its 0.12 um surround
    assert Spiral(4, 1.42, 2, 250).via_cuts(STACK) == 1
    assert Spiral(4, 1.415, 2, 250).via_cuts(STACK) == 0


def test_command_fails_on_a_missing_band(tmp_path, capsys):
    from qtank import cli
    assert cli.main(["spiral", "--band", str(tmp_path / "missing.toml")]) == 2
    assert "no band file" in capsys.readouterr().err


def test_ngspice_check_fails_on_a_missing_model(tmp_path):
    corner = corners.corners()[0]
    library = kit.library("sky130A")
    with pytest.raises(SpiralError):
        spiral.ngspice_figures(tmp_path / "missing.spice", "spiral_1g9_model", corner, library, CENTRE)
