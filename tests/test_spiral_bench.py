import shutil
import subprocess
from pathlib import Path

import pytest

from qtank import cli, corners, kit, spiral

STACK = spiral.load_stack()
BAND = spiral.read_band(spiral.DEFAULT_BAND)
# the spiral that the committed design.toml chose
SHAPE = spiral.chosen(spiral.design_path(BAND), spiral.DEFAULT_BAND)[1]
CORNERS = {corner.name: corner for corner in corners.corners(BAND.limits)}
LIBRARY = kit.library(BAND.kit)
FAULT = Path("tests/faults/spiral_fixed_loss.patch")


def tool(corner):
    return spiral.figures(SHAPE, STACK, corner.res, corner.cap, corner.temp, BAND.centre)


def bench(corner, model=spiral.MODEL_PATH):
    return spiral.ngspice_figures(model, BAND.model, corner, LIBRARY, BAND.centre)


def test_inductance_and_q_at_tt():
    corner = CORNERS["tt"]
    assert bench(corner).effective_inductance == pytest.approx(tool(corner).effective_inductance, rel=spiral.BENCH_AGREEMENT)
    assert bench(corner).q == pytest.approx(tool(corner).q, rel=spiral.BENCH_AGREEMENT)


@pytest.mark.parametrize("name", ["ss", "ff"])
def test_inductance_and_q_at_other_corners(name):
    corner = CORNERS[name]
    assert bench(corner).effective_inductance == pytest.approx(tool(corner).effective_inductance, rel=spiral.BENCH_AGREEMENT)
    assert bench(corner).q == pytest.approx(tool(corner).q, rel=spiral.BENCH_AGREEMENT)


@pytest.mark.parametrize("name", ["ss", "ff"])
def test_loss_follows_the_corner(name):
    corner = CORNERS[name]
    assert bench(corner).loss == pytest.approx(tool(corner).loss, rel=spiral.BENCH_AGREEMENT)


def test_corners_move_the_loss_well_past_the_bound():
    tt = tool(CORNERS["tt"]).loss
    assert tool(CORNERS["ss"]).loss > 1.15 * tt
    assert tool(CORNERS["ff"]).loss < 0.9 * tt


@pytest.fixture
def fixed_loss(tmp_path):
    copy = tmp_path / "model.spice"
    shutil.copy(spiral.MODEL_PATH, copy)
    applied = subprocess.run(["patch", "--silent", str(copy), str(FAULT.resolve())], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "sky130_fd_pr__res_generic" not in copy.read_text().split(".subckt")[1]
    return copy


def test_planted_fixed_loss_is_caught(fixed_loss):
    for name in ("ss", "ff"):
        corner = CORNERS[name]
        assert bench(corner, fixed_loss).loss != pytest.approx(tool(corner).loss, rel=spiral.BENCH_AGREEMENT)


# listed miss: the filament bench model's loss at ff reads 4.14% over the filament solution's, against 2%, because
# its eddy branch follows Crols's crowding with the sheet resistance and not the filament solution's
@pytest.mark.xfail(strict=True, reason="filament bench model: loss at ff +4.14% and Q -4.49% against 2%")
def test_committed_models_pass_the_ngspice_check(capsys):
    assert cli.main(["spiral", "--ngspice"]) == 0
    assert "misses" not in capsys.readouterr().err


def test_ngspice_check_exits_on_a_miss(fixed_loss, capsys):
    cli.main(["spiral", "--ngspice"])
    assert "misses loss at ss (crols)" not in capsys.readouterr().err
    assert cli.main(["spiral", "--ngspice", "--model", str(fixed_loss)]) == 1
    error = capsys.readouterr().err
    assert "bench model misses loss at ss (crols)" in error and "bench model misses loss at ff (crols)" in error, error


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_kit_resistor_against_ngspice(name, tmp_path):
    # one met5 resistor alone: the kit's sheet, narrowing and temperature law, applied from 27 C
    corner = CORNERS[name]
    deck = tmp_path / "r.sp"
    deck.write_text("\n".join([
        f"* res_generic_m5 at {name}",
        f".lib {LIBRARY} {spiral.model_section(corner)}",
        f".temp {corner.temp:g}",
        "v1 a 0 1",
        "r1 a 0 sky130_fd_pr__res_generic_m5 w=10 l=1000",
        ".control",
        "op",
        "let r = -1 / i(v1)",
        'echo "resistance $&r"',
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    lines = [line for line in result.stdout.splitlines() if line.startswith("resistance ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout + result.stderr
    simulated = float(lines[0].split()[1])
    hand = STACK.top.sheet(corner.res, corner.temp) * 1000 / STACK.top.effective_width(10, corner.res)
    assert simulated == pytest.approx(hand, rel=1e-3)
