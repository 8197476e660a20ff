import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from qtank import cli, corners, size
from qtank.size import SizeError, State

BAND = Path("bands/bpa_1g9.toml")
DESIGN = Path("design/bpa_1g9/design.toml")


@pytest.fixture(scope="module")
def ctx():
    return size.context(BAND)


@pytest.fixture(scope="module")
def sized(ctx):
    return size.results(ctx)


@pytest.fixture(scope="module")
def point(ctx, sized):
    sizes, sections = sized
    tt = ctx.band.corners[0]
    figures = sections["predicted"]["tt"]
    state = State(figures["gcode"], figures["ccode"], True)
    return sizes, state, size.operating_point(ctx, tt, sizes, state)


# the band file against the limits

def test_band_agrees_with_the_limits(ctx):
    assert size.band_against_limits(ctx.band) == []


@pytest.mark.parametrize("key, value", [("gain_db_min", 20.01), ("bw_mhz_max", 190.01), ("nf_db_max", 6.99),
                                        ("idd_ma_max", 2.99), ("f0_mhz_min", 1881.01), ("ring_decay_db_min", 19.99)])
def test_band_just_past_a_limit_disagrees(ctx, key, value):
    changed = replace(ctx.band, spec=dict(ctx.band.spec, **{key: value}))
    assert any(key in problem for problem in size.band_against_limits(changed))


def test_band_with_other_corners_disagrees(ctx):
    corner = replace(ctx.band.corners[1], temp=84.0)
    changed = replace(ctx.band, corners=(ctx.band.corners[0], corner, ctx.band.corners[2]))
    assert "the corners differ from the limits file's" in size.band_against_limits(changed)


# bad inputs

def edited(tmp_path, old, new):
    text = BAND.read_text()
    assert old in text
    path = tmp_path / "band.toml"
    path.write_text(text.replace(old, new))
    return path


def test_missing_key_fails(tmp_path):
    with pytest.raises(SizeError, match="nf_db_target"):
        size.read_band(edited(tmp_path, "nf_db_target = 5.5\n", ""))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SizeError, match="garbled"):
        size.read_band(edited(tmp_path, "gain_db_min = 20", 'gain_db_min = "twenty"'))


def test_garbled_trip_range_fails(tmp_path):
    with pytest.raises(SizeError, match="trip_mv"):
        size.read_band(edited(tmp_path, "trip_mv = [40, 80]", "trip_mv = [80, 40]"))


def test_missing_band_fails(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "none.toml"), "--out", str(tmp_path / "design.toml")]) == 2
    assert "no band file" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    band = edited(tmp_path, 'kit = "sky130A"', 'kit = "nokit"')
    assert cli.main(["size", str(band), "--out", str(tmp_path / "design.toml")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("qtank size: ") and "nokit" in error


def test_band_that_cannot_be_met_names_its_limit(tmp_path, capsys):
    band = edited(tmp_path, "gain_db_min = 20", "gain_db_min = 60")
    assert cli.main(["size", str(band), "--out", str(tmp_path / "design.toml")]) == 2
    error = capsys.readouterr().err
    assert "can't be met" in error and "gain_db_min at tt" in error
    assert not (tmp_path / "design.toml").exists()


# predictions against hand calculations

def test_g0_by_hand(ctx, point):
    sizes, state, op = point
    frequency = size.resonance(ctx, sizes, state, op)
    g0 = -size.network(ctx, sizes, state, op, frequency).cell.real
    hand = op.m3.gm * op.m4.gm / (op.m3.gm + op.m4.gm)
    # the capacitive and output-conductance terms take some of it; a factor of 2 would not pass
    assert 0.7 * hand < g0 < 1.05 * hand


def test_centre_by_hand(ctx, point):
    sizes, state, op = point
    frequency = size.resonance(ctx, sizes, state, op)
    capacitance = size.tank_capacitance(ctx, sizes, state, op, frequency)
    inductance = size.spiral_module.crols_inductance(ctx.coil)
    hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert frequency == pytest.approx(hand, rel=0.05)


def test_gain_and_q_by_hand(ctx, point):
    sizes, state, op = point
    result = size.response(ctx, sizes, state, op)
    capacitance = size.tank_capacitance(ctx, sizes, state, op, result.peak)
    hand_gain = op.m1.gm / result.net
    hand_q = 2 * math.pi * result.peak * capacitance / result.net
    assert 10 ** (result.gain_db / 20) == pytest.approx(hand_gain, rel=0.25)
    assert result.q == pytest.approx(hand_q, rel=0.1)


def test_source_ratio_follows_m3_and_m4(ctx, sized):
    sizes, _ = sized
    tt = ctx.band.corners[0]
    state = State(sizes.gcode_max // 2, (sizes.ccode_max + 1) // 2, True)
    ratios = {}
    for m3, m4 in ((48, 24), (24, 48)):
        trial = replace(sizes, m3_fingers=m3, m4_fingers=m4)
        op = size.operating_point(ctx, tt, trial, state)
        net = size.network(ctx, trial, state, op, ctx.band.centre)
        ratios[m3, m4] = abs(net.ratio)
        hand = op.m3.gm / (op.m3.gm + op.m4.gm)
        assert ratios[m3, m4] == pytest.approx(hand, rel=0.3)
    # the swap moves the ratio, so a tool that swapped gm3 and gm4 would show it
    assert ratios[48, 24] > 1.3 * ratios[24, 48]


# choices and limits

def test_worst_corner_in_both_orders():
    low_first = {"tt": {"nf_db": 4.0}, "ss": {"nf_db": 6.0}}
    high_first = {"ss": {"nf_db": 6.0}, "tt": {"nf_db": 4.0}}
    assert size.worst(low_first, "nf_db") == size.worst(high_first, "nf_db") == "ss"
    assert size.worst(low_first, "nf_db", highest=False) == size.worst(high_first, "nf_db", highest=False) == "tt"


FIGURES = dict(gain_db=25.0, f0_mhz=1900.0, bw_mhz=100.0, ring_decay_db=100.0, nf_db=6.0, idd_ma=2.5)


@pytest.mark.parametrize("key, value, row", [
    ("gain_db", 19.99, "gain"), ("f0_mhz", 1880.9, "centre"), ("f0_mhz", 1919.1, "centre"),
    ("bw_mhz", 59.9, "bandwidth"), ("bw_mhz", 190.1, "bandwidth"), ("ring_decay_db", 19.9, "ringing"),
    ("nf_db", 7.01, "noise_figure"), ("idd_ma", 3.01, "supply_current"),
])
def test_just_past_each_limit_fails_its_row(ctx, key, value, row):
    assert size.failing_rows(ctx, FIGURES) == []
    assert size.failing_rows(ctx, dict(FIGURES, **{key: value})) == [row]


def test_dac_meets_its_ends(ctx, sized):
    sizes, sections = sized
    dac = sections["dac"]
    full = dac["base_fingers"] + (2 ** dac["bits"] - 1) * dac["lsb_fingers"]
    assert full >= dac["full_scale_needed_fingers"]
    # the ff edge sits at least k plus two codes above code 0
    assert (dac["ff_edge_fingers"] - dac["base_fingers"]) / dac["lsb_fingers"] >= sizes.backoff + 2
    for corner, count in sections["window_codes"].items():
        assert count >= 4, corner


def test_bank_lsb_and_allocation(sized):
    _, sections = sized
    assert sections["bank"]["lsb_ff"] <= sections["bank"]["lsb_bound_ff"]
    assert sections["allocation_percent"]["total"] <= 1.0
    assert sections["allocation_percent"]["modelled_worst"] <= sections["allocation_percent"]["total"]


def test_predictions_meet_the_band(sized):
    _, sections = sized
    for corner, figures in sections["predicted"].items():
        assert figures["fails"] == [], corner
        assert figures["idd_ma"] <= 2.4 + 1e-9


def test_committed_design_matches_a_fresh_run(sized):
    _, sections = sized
    committed = DESIGN.read_text()
    command = committed.splitlines()[0].removeprefix("# generated by: ").removesuffix("; do not edit")
    assert size.render(command, sections) == committed
    assert tomllib.loads(committed)["predicted"]["tt"]["gcode"] == sections["predicted"]["tt"]["gcode"]


def test_amplitude_by_hand(ctx, point):
    sizes, state, op = point
    net = size.Network(total=complex(-0.1e-3, 0), spiral=0j, cell=complex(-2e-3, 0), cascode=0j, caps=0j, bank=0j,
                       y_ss=1 + 0j, ratio=0j, cell_tank=0j, transfer=0j, m2_noise=0j, node=0j)
    overdrive = 2 / (0.5 * (op.m3.gm_id + op.m4.gm_id))
    # 0.1 mS of net gain on 2 mS of G0 leaves the oscillation at 5% excess
    assert size.amplitude(op, net) == pytest.approx(size.AMPLITUDE_SHAPE * overdrive * math.sqrt(0.05))
    stable = replace(net, total=complex(0.1e-3, 0))
    assert size.amplitude(op, stable) == 0.0


def test_noise_shares_by_hand(ctx, point):
    sizes, state, op = point
    frequency = size.resonance(ctx, sizes, state, op)
    factor, shares = size.noise(ctx, sizes, state, op, frequency)
    net = size.network(ctx, sizes, state, op, frequency)
    omega = 2 * math.pi * frequency
    z_gate = 1 / (1j * omega * (op.m1.cgs + op.m1.cgb + 2 * op.m1.cgd))
    around = 50 + 1 / (1j * omega * 10e-12) + op.gate + ctx.wiring(op.corner, "m1_source") + z_gate
    gm = op.m1.gm / (1 + (op.m1.gm + op.m1.gmb) * ctx.wiring(op.corner, "m1_source"))
    source = abs(gm * net.transfer * z_gate / around) ** 2 * 4 * 1.380649e-23 * 290 * 50
    drain = op.m1.sth + op.m1.sfl / frequency ** op.m1.ef
    assert shares["m1"] == pytest.approx(drain * abs(net.transfer) ** 2 / source, rel=1e-9)
    spiral = 4 * 1.380649e-23 * (27 + 273.15) * net.spiral.real / source
    assert shares["spiral"] == pytest.approx(spiral, rel=1e-9)
    assert factor == pytest.approx(1 + sum(shares.values()), rel=1e-12)


def test_supply_by_hand(ctx, sized):
    sizes, sections = sized
    for corner, figures in sections["predicted"].items():
        hand = sizes.m1_current * 1e3 + figures["tail_ma"] + 4 * 0.010 + 0.060
        assert figures["idd_ma"] == pytest.approx(hand, rel=1e-6), corner


def test_garbled_corner_fails(tmp_path):
    with pytest.raises(SizeError, match="res huge"):
        size.read_band(edited(tmp_path, 'res = "high"', 'res = "huge"'))
