import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import scratch
from scratch import GENERATED, ROOT

SECOND = {"band": "tests/cases/bpa_1g8.toml", "outputs": ("design/bpa_1g8/design.toml", "design/bpa_1g8/spiral.toml",
                                                            "benches/models/spiral_1g8_model.spice",
                                                            "benches/models/spiral_1g8_model_filament.spice")}


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Every committed generated file made afresh by the command it records, in a scratch folder."""
    folder = scratch.folder_with_inputs(tmp_path_factory.mktemp("fresh"))
    scratch.replay(folder)
    return folder


def copy_of(folder, target):
    shutil.copytree(folder, target, symlinks=True)
    return target


def files_under(folder):
    return {str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file() and "build" not in path.parts}


# committed files against fresh runs

def test_committed_files_match_a_fresh_run(fresh):
    assert scratch.moved(fresh) == []


def test_planted_model_constant_moves_the_design(fresh, tmp_path):
    package = scratch.patched_package(tmp_path / "package", "design_constant.patch")
    folder = copy_of(fresh, tmp_path / "run")
    # the planted constant either moves the design or leaves no inductance that meets the band
    result = scratch.qtank(folder, scratch.recorded_command(ROOT / "design/bpa_1g9/design.toml"), package)
    if result.returncode == 0:
        assert scratch.moved(folder) == ["design/bpa_1g9/design.toml"]
    else:
        assert result.returncode == 2 and "no inductance meets the band" in result.stderr, result.stderr


# a second band

def test_second_band_keeps_to_its_own_files(fresh, tmp_path):
    folder = copy_of(fresh, tmp_path / "run")
    before = files_under(folder)
    for command in (["size", SECOND["band"]], ["spiral", "--band", SECOND["band"]]):
        result = scratch.qtank(folder, command)
        assert result.returncode == 0, result.stdout + result.stderr
    assert scratch.moved(folder) == []
    assert files_under(folder) - before == set(SECOND["outputs"])
    for name in SECOND["outputs"]:
        assert (folder / name).read_text().splitlines()[1].endswith(f"band file: {SECOND['band']}"), name
    assert tomllib.loads((folder / SECOND["outputs"][0]).read_text())["band"]["centre_mhz"] == 1800


def test_band_of_a_taken_name_is_refused(fresh, tmp_path):
    folder = copy_of(fresh, tmp_path / "run")
    (folder / "other").mkdir()
    shutil.copy(folder / "bands/bpa_1g9.toml", folder / "other/bpa_1g9.toml")
    for command in (["spiral", "--band", "other/bpa_1g9.toml"], ["size", "other/bpa_1g9.toml"]):
        result = scratch.qtank(folder, command)
        assert result.returncode == 2, result.stdout + result.stderr
        assert "belongs to the band file bands/bpa_1g9.toml" in result.stderr, result.stderr
    assert scratch.moved(folder) == []


# the corners each quantity is sized at

def picks_by_hand(design):
    """The corner of each pick, read from the per-corner figures that design.toml records beside it; a pick made at
    both ends of the bracket names the corner and the method."""
    def highest(figures):
        return max(figures, key=figures.get)

    def lowest(figures):
        return min(figures, key=figures.get)

    def flat(by_method):
        return {f"{corner} {method}": value for method, rows in by_method.items() for corner, value in rows.items()}
    needs = design["bank"]["needs_ff"]
    crols = needs["crols"]
    middle = (max(crols.values()) + min(crols.values())) / 2
    predicted = design["predicted"]
    return {
        "noise_point": highest(design["front_choice"]["nf_db_at_start"]),
        "bank_low": lowest(flat(needs)), "bank_high": highest(flat(needs)),
        "bank_lsb": lowest(design["bank"]["switch_off_ff"]),
        "dac_full_scale": highest(flat(design["dac"]["full_scale_needed_by_corner"])),
        "dac_base": lowest(flat(design["dac"]["edge_fingers_by_corner"])),
        "count_table": min(crols, key=lambda name: abs(crols[name] - middle)),
        "gain": lowest({name: figures["gain_db"] for name, figures in predicted.items()}),
        "bandwidth_low": lowest({name: figures["bw_mhz"] for name, figures in predicted.items()}),
        "bandwidth_high": highest({name: figures["bw_mhz"] for name, figures in predicted.items()}),
        "noise_figure": highest({name: figures["nf_db"] for name, figures in predicted.items()}),
        "supply_current": highest({name: figures["idd_ma"] for name, figures in predicted.items()}),
    }


def reversed_corners(text):
    """The band file with its [[corner]] tables listed in the opposite order."""
    head, *blocks = text.split("[[corner]]\n")
    last, tail = blocks[-1].split("\n\n", 1)
    blocks[-1] = last + "\n"
    return head + "".join("[[corner]]\n" + block.rstrip("\n") + "\n\n" for block in reversed(blocks)) + tail


@pytest.fixture(scope="module")
def other_bands(fresh, tmp_path_factory):
    """design.toml of the default band with its corners listed in the opposite order, and of the crossed band."""
    folder = copy_of(fresh, tmp_path_factory.mktemp("bands") / "run")
    text = (folder / "bands/bpa_1g9.toml").read_text()
    (folder / "reversed.toml").write_text(reversed_corners(text))
    runs = {"reversed": ["size", "reversed.toml", "--out", "reversed/design.toml"],
            "crossed": ["size", "tests/cases/bpa_1g9_crossed.toml"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(runs, pool.map(lambda command: scratch.qtank(folder, command), runs.values())))
    for name, result in results.items():
        assert result.returncode == 0, f"{name}:\n{result.stdout}\n{result.stderr}"
    return {"default": tomllib.loads((ROOT / "design/bpa_1g9/design.toml").read_text()),
            "reversed": tomllib.loads((folder / "reversed/design.toml").read_text()),
            "crossed": tomllib.loads((folder / "design/bpa_1g9_crossed/design.toml").read_text())}


def test_reversed_band_lists_its_corners_the_other_way():
    text = (ROOT / "bands/bpa_1g9.toml").read_text()
    names = [line for line in reversed_corners(text).splitlines() if line.startswith("name = ")]
    assert names == ['name = "bpa_1g9"', 'name = "ff"', 'name = "ss"', 'name = "tt"']
    assert reversed_corners(reversed_corners(text)) == text


@pytest.mark.parametrize("band", ["default", "reversed", "crossed"])
def test_picks_follow_the_modelled_figures(other_bands, band):
    assert other_bands[band]["worst"] == picks_by_hand(other_bands[band])


def test_picks_do_not_follow_the_order_of_the_corners(other_bands):
    default, flipped = other_bands["default"], other_bands["reversed"]
    assert flipped["worst"] == default["worst"]
    for table in ("m1", "m3", "m4", "dac", "bank", "calibration", "predicted"):
        assert same(flipped[table], default[table]), table


def same(one, other):
    """Equal tables, numbers within a part in a million, since the corners' order moves a sum's last digit."""
    if isinstance(one, dict) and isinstance(other, dict):
        return one.keys() == other.keys() and all(same(one[key], other[key]) for key in one)
    if isinstance(one, float) or isinstance(other, float):
        return one == pytest.approx(other, rel=1e-6)
    return one == other


def test_crossed_band_swaps_the_bank_ends(other_bands):
    default, crossed = other_bands["default"]["worst"], other_bands["crossed"]["worst"]
    assert (crossed["bank_low"], crossed["bank_high"]) == ("ff crols", "ss filament"), crossed
    assert (default["bank_low"], default["bank_high"]) == ("ss crols", "ff filament"), default


# listed miss: with ss at low R and C the DAC's full scale still binds at ss (80 fingers against 70 at tt and 60 at
# ff by Crols's loss, in a run of 2026-12-25), so it does not move with the crossed corners
@pytest.mark.xfail(strict=True, reason="crossed band: the DAC's full scale stays at ss (80 fingers against 70 at tt)")
def test_crossed_band_is_sized_at_other_corners(other_bands):
    default, crossed = other_bands["default"]["worst"], other_bands["crossed"]["worst"]
    moved = {key for key in default if crossed[key] != default[key]}
    assert {"bank_low", "bank_high", "dac_full_scale"} <= moved, (default, crossed)
