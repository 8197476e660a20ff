import math
import shutil
import tomllib
from types import SimpleNamespace

import pytest

import scratch
from qtank import search, size, spiral

BAND = size.read_band("bands/bpa_1g9.toml")
STACK = spiral.load_stack()


def candidate(inductance, nf, idd, missed=()):
    """A sized candidate of the given worst figures, the same at every corner and at both ends."""
    rows = {name: dict(nf_db=nf, idd_ma=idd, gain_db=30.0) for name in ("tt", "ss", "ff")}
    done = SimpleNamespace(judged=dict(predicted=rows, filament=dict(predicted=rows)), missed=list(missed))
    return search.Candidate(inductance * 1e-9, done=done)


# the choice

def test_lowest_noise_within_the_supply_target_wins_in_either_order():
    quiet, noisy = candidate(6.0, 5.0, 2.3), candidate(5.0, 5.5, 2.2)
    for order in ([quiet, noisy], [noisy, quiet]):
        assert search.choose(order, 2.4) is quiet


def test_lowest_supply_wins_when_none_is_within_the_target_in_either_order():
    lean, hungry = candidate(6.0, 5.5, 2.5), candidate(5.0, 5.0, 2.6)
    for order in ([lean, hungry], [hungry, lean]):
        assert search.choose(order, 2.4) is lean


def test_a_candidate_just_past_the_supply_target_is_not_within_it():
    within, past = candidate(6.0, 5.5, 2.4), candidate(5.0, 5.0, 2.4001)
    assert search.choose([past, within], 2.4) is within


def test_a_candidate_that_misses_a_row_is_never_chosen():
    missing = candidate(6.0, 4.0, 2.0, ["bandwidth at ss filament: 55 MHz, limit 60 to 190 MHz"])
    assert search.choose([missing], 2.4) is None
    meeting = candidate(5.0, 5.5, 2.9)
    assert search.choose([missing, meeting], 2.4) is meeting


def test_a_candidate_that_could_not_be_sized_is_never_chosen():
    broken = search.Candidate(5e-9, error="can't be sized: no front end")
    assert broken.missed == ["can't be sized: no front end"]
    assert search.choose([broken], 2.4) is None


# the range and the grid

def test_range_runs_from_a_quarter_of_the_top_to_the_top_at_100_ohm():
    low, high = search.inductance_range(BAND, STACK)
    assert high == pytest.approx(100 / (2 * math.pi * 1.9e9), rel=1e-12)
    assert low == pytest.approx(high / 4, rel=1e-12)
    grid = search.candidate_inductances(BAND, STACK)
    assert len(grid) == search.CANDIDATES and grid == sorted(grid)
    assert grid[0] == pytest.approx(low, abs=0.006e-9) and grid[-1] == pytest.approx(high, abs=0.006e-9)


def test_range_top_falls_to_the_largest_spiral_that_fits_a_small_area_cap():
    small = BAND.spiral.target.__class__(None, BAND.centre, 100.0, 2.0)
    band = SimpleNamespace(centre=BAND.centre, spiral=SimpleNamespace(target=small))
    low, high = search.inductance_range(band, STACK)
    assert high < 100 / (2 * math.pi * 1.9e9)
    assert search.fits(band, STACK, high) is not None
    assert search.fits(band, STACK, high * (1 + 2 * search.FIT_RESOLUTION)) is None


def test_refinements_step_out_about_the_closest_candidate():
    base = [search.Candidate(5e-9, error="x"), search.Candidate(6.2e-9, error="y")]
    # neither could be sized, so the first of equals is the closest, and the grid's own values are skipped
    found = search.refinements(base)
    assert [round(v * 1e9, 2) for v in found[:4]] == [5.1, 4.9, 5.2, 4.8]
    assert len(found) == search.REFINE and len(set(found)) == len(found)


# a band of our own at 1.35 GHz, sized with no value given by hand

@pytest.fixture(scope="module")
def low_band(tmp_path_factory):
    folder = scratch.folder_with_inputs(tmp_path_factory.mktemp("low"))
    (folder / "design/kit").mkdir(parents=True)
    shutil.copy(scratch.ROOT / "design/kit/sky130A.toml", folder / "design/kit/sky130A.toml")
    result = scratch.qtank(folder, ["size", "tests/cases/bpa_1g35.toml"])
    return folder, result


# Listed miss: no candidate meets the band. The best bandwidth reached at the filament end's spread cases is
# 57.82 MHz at tt (trip 80 mV, G0 -5%) with 9.13 nH, against 60 MHz; gain, noise figure and supply are each met
# by some candidate.
@pytest.mark.xfail(strict=True, reason="bpa_1g35 unmet: bandwidth 57.82 MHz at tt filament (trip 80 mV, G0 -5%), 9.13 nH")
def test_band_at_1g35_is_sized_with_no_value_given_by_hand(low_band):
    folder, result = low_band
    assert "inductance_nh" not in (scratch.ROOT / "tests/cases/bpa_1g35.toml").read_text()
    assert result.returncode == 0, result.stdout + result.stderr
    design = tomllib.loads((folder / "design/bpa_1g35/design.toml").read_text())
    assert design["band"]["centre_mhz"] == 1350
    for rows in (design["predicted"], design["filament"]["predicted"]):
        for corner, figures in rows.items():
            assert figures["fails"] == [], corner
