import math
import re
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.optimize import brentq

import scratch
from qtank import check, cli, netlist, size, spiral
from qtank.size import SizeError, State

BAND = Path("bands/bpa_1g9.toml")
LIMITS = Path("signoff/bpa_1g9.limits.toml")
DESIGN = Path("design/bpa_1g9/design.toml")


@pytest.fixture(scope="module")
def design():
    return netlist.Design(DESIGN)


@pytest.fixture(scope="module")
def ctx(design):
    """The default band with the spiral that its committed design.toml chose, which tests/test_generated.py holds
    against a fresh search."""
    return size.context(BAND, inductance=design.number("search.chosen_nh") * 1e-9)


@pytest.fixture(scope="module")
def sized(ctx):
    return size.results(ctx)


@pytest.fixture(scope="module")
def point(ctx, sized):
    return calibrated(ctx, sized, "tt")


def calibrated(ctx, sized, name):
    sizes, sections = sized
    figures = sections["predicted"][name]
    state = State(figures["gcode"], figures["ccode"], True)
    return sizes, state, size.operating_point(ctx, size.corner_named(ctx, name), sizes, state)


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


def test_band_that_cannot_be_met_prints_its_figures(tmp_path, capsys):
    # a 60 dB band with a limits file that asks for it
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert text.count('name = "gain"\nfigure = "cal.gain_db"\nmin = 20') == 1
    limits.write_text(text.replace('name = "gain"\nfigure = "cal.gain_db"\nmin = 20', 'name = "gain"\nfigure = "cal.gain_db"\nmin = 60'))
    band = edited(tmp_path, "gain_db_min = 20", "gain_db_min = 60")
    band.write_text(band.read_text().replace(f'limits = "{LIMITS}"', f'limits = "{limits}"'))
    assert cli.main(["size", str(band), "--out", str(tmp_path / "design.toml")]) == 2
    error = capsys.readouterr().err
    assert "no inductance meets the band" in error
    # every candidate that could be sized names its gain at its worst, and the best over them is printed last
    lines = [line.strip() for line in error.splitlines() if line.strip().startswith("gain at ")]
    assert len(lines) >= 3, error
    for line in lines:
        figure = float(line.split(": ")[1].split(" dB")[0])
        assert 0 < figure < 60 and line.endswith("limit at least 60 dB"), line
    best = next(line for line in error.splitlines() if line.strip().startswith("best for gain: "))
    assert max(float(line.split(": ")[1].split(" dB")[0]) for line in lines) == float(best.split(": ")[2].split(" dB")[0])
    assert not (tmp_path / "design.toml").exists()


def test_edited_band_given_by_any_path_is_refused(tmp_path, capsys):
    band = edited(tmp_path, "bw_mhz_max = 190", "bw_mhz_max = 200")
    out = tmp_path / "design.toml"
    for spelling in (str(band.resolve()), os.path.relpath(band, Path.cwd())):
        assert cli.main(["size", spelling, "--out", str(out)]) == 2
        error = capsys.readouterr().err
        assert "disagrees with" in error and "bw_mhz_max is 200" in error, (spelling, error)
        assert not out.exists()


# hand sums of the tank, from its parts

def mim_by_hand(ctx, corner, side):
    """cap_mim_m3_1 as the kit's model computes it: the area capacitance times the square of the drawn side plus its bias."""
    values = ctx.values
    return values[f"mim_ca_{corner.cap}"].value * 1e-15 * (side + values[f"mim_dw_{corner.cap}"].value) ** 2


def wiring_by_hand(ctx, corner, name):
    under = ctx.stack.under
    return size.WIRING[name] * under.sheet(corner.res, corner.temp) / under.sheet("typ", spiral.SIMULATOR_TNOM)


def spiral_by_hand(ctx, corner, frequency):
    """The spiral's admittance from its own series loss, inductance and oxide capacitance, with the tank track and
    the vdd return in series."""
    omega = 2 * math.pi * frequency
    series = (spiral.series_loss(ctx.coil, ctx.stack, corner.res, corner.temp, frequency).total
              + wiring_by_hand(ctx, corner, "tank_track") + wiring_by_hand(ctx, corner, "vdd_return"))
    oxide = spiral.capacitances(ctx.coil, ctx.stack, corner.cap)
    return 1 / complex(series, omega * spiral.crols_inductance(ctx.coil)) + 1j * omega * (oxide.port1 + oxide.feedthrough)


# res_xhigh_po_0p35 as the kit's model computes it: the body's width less its narrow-width term, and a head at each
# end; the end capacitance is on a width of w - 0.056 without that term
XHIGH_WIDTH = 0.35
XHIGH_BODY = XHIGH_WIDTH - 0.056 - 0.0672 * (0.69 - XHIGH_WIDTH)
XHIGH_HEADS = 2 * 188.2 / (XHIGH_BODY + 1.41)


def xhigh_by_hand(ctx, resistance, res):
    """The length in um drawn for a resistance at the typical sheet, on the 0.01 um grid, and the resistance that
    length gives at a res corner."""
    values = ctx.values
    length = round((resistance - XHIGH_HEADS) * XHIGH_BODY / values["xhigh_rsh_typ"].value + 0.0592, 2)
    return length, values[f"xhigh_rsh_{res}"].value * (length - 0.0592) / XHIGH_BODY + XHIGH_HEADS


def xhigh_end_by_hand(ctx, corner, resistance):
    """The capacitance to the substrate that the kit's model hangs on each end: half the area of the drawn length
    and 2.08 um."""
    values = ctx.values
    length, _ = xhigh_by_hand(ctx, resistance, corner.res)
    area = 0.5 * (XHIGH_WIDTH - 0.056) * (length + 2.08)
    return area * values["poly_substrate_cap"].value * 1e-15 * values[f"fox_poly_cap_{corner.cap}"].value


def cascode_by_hand(device, below, omega, gate_c=None):
    """A device with its source on the admittance below and its gate held, or on a capacitor gate_c to ground:
    the admittance into its drain, and the current out of the tank into its drain for 1 A drawn from its source.
    Each current is the device's own, from its gm, gmb, gds and capacitance matrix with the body at ground."""
    jw = 1j * omega
    # a gate on a capacitor follows the drain through Cgd and the source through Cgs
    if gate_c is None:
        by_drain = by_source = 0.0
    else:
        gate = device.cgs + device.cgd + device.cgb + gate_c
        by_drain, by_source = device.cgd / gate, device.cgs / gate
    from_gate = device.gm + jw * device.csg
    source = below + device.gm + device.gmb + device.gds + jw * device.css - from_gate * by_source

    def drain(vd, vs):
        vg = by_drain * vd + by_source * vs
        return (device.gm * (vg - vs) + device.gds * (vd - vs) - device.gmb * vs
                + jw * (device.cdd * vd - device.cdg * vg - device.cds * vs))
    # 1 V on the drain; then the drain held and 1 A drawn from the source
    admittance = drain(1.0, (device.gds + jw * device.csd + from_gate * by_drain) / source)
    return admittance, drain(0.0, -1 / source)


def m2_by_hand(sizes, op, omega):
    """M2 from the tank, over M1's drain with M1's output and the off steering cascode's source on it."""
    m1 = op.m1
    below = m1.gds + 1j * omega * (m1.cdd + op.m2_off.css + op.junctions["m1_drain"])
    admittance, transfer = cascode_by_hand(op.m2, below, omega, sizes.cascode_gate_c)
    return admittance + 1j * omega * op.junctions["tank_m2"], transfer


def cell_by_hand(ctx, sizes, op, omega):
    """The cell from the tank, by KCL at the common source s and at M4's gate, with M4's gate resistor."""
    corner = op.corner
    jw = 1j * omega
    m3, m4 = op.m3, op.m4

    # the DAC under s: each on unit's switch cascodes its leg, and the off units' switches hang their drains on s
    units = op.units
    legs = units.legs.gds + jw * (units.legs.cdd + op.junctions["dac_node"])
    dac = cascode_by_hand(units.on, legs, omega)[0] + jw * (units.off.cdd + op.junctions["dac_s"])
    dac = 1 / (1 / dac + wiring_by_hand(ctx, corner, "cell_source"))

    # M4's gate: fed from the tank by its resistor and Cgd and from s by Cgs, held by its capacitor
    end = xhigh_end_by_hand(ctx, corner, size.M4_GATE_R)
    if sizes.m4_gate_c is None:
        by_tank = by_source = 0.0
    else:
        gate = 1 / size.M4_GATE_R + jw * (m4.cgs + m4.cgd + m4.cgb + sizes.m4_gate_c + end)
        by_tank, by_source = (1 / size.M4_GATE_R + jw * m4.cgd) / gate, jw * m4.cgs / gate

    # s, driven by M3's gate and M4's drain on the tank and by M4's gate
    from_gate = m4.gm + jw * m4.csg
    source = (m3.gm + m3.gmb + m3.gds + jw * m3.css + m4.gm + m4.gmb + m4.gds + jw * m4.css
              + jw * op.junctions["s"] + dac - from_gate * by_source)
    vs = (m3.gm + jw * m3.csg + m4.gds + jw * m4.csd + from_gate * by_tank) / source
    vg = by_tank + by_source * vs

    # on the tank: M3's gate, M4's drain and its junction, the gate resistor and its end
    return (jw * (m3.cgs + m3.cgd + m3.cgb - m3.cgs * vs)
            + m4.gm * (vg - vs) + m4.gds * (1 - vs) - m4.gmb * vs + jw * (m4.cdd - m4.cdg * vg - m4.cds * vs)
            + (1 - vg) / size.M4_GATE_R + jw * (op.junctions["tank"] + end))


def tank_by_hand(ctx, sizes, state, op, frequency):
    """Capacitance and conductance on the tank, part by part, from the kit's formulas and the devices' figures."""
    corner = op.corner
    omega = 2 * math.pi * frequency
    jw = 1j * omega
    capacitance = {"fixed": mim_by_hand(ctx, corner, sizes.fixed_cap),
                   "layout_and_load": (ctx.band.design["layout_tank_ff"] + ctx.band.load["output_ff"]) * 1e-15}

    # each bit's units in series with its switch's drain, which carries the bias resistor's end; an off switch's
    # drain also hangs on the resistor to vdd, which is nothing beside an on switch
    unit = mim_by_hand(ctx, corner, sizes.bank_unit)
    end = xhigh_end_by_hand(ctx, corner, size.BANK_BIAS_R)
    bank = 0j
    for bit in range(sizes.bank_bits):
        count = 2 ** bit
        if state.ccode >> bit & 1:
            drain = op.switch_on.gds * count + jw * (op.junctions["bank_on"][bit] + end)
        else:
            drain = jw * (op.switch_off.cdd * count + op.junctions["bank_off"][bit] + end) + 1 / size.BANK_BIAS_R
        bank += 1 / (1 / (jw * unit * count) + 1 / drain)

    m2, _ = m2_by_hand(sizes, op, omega)
    cell = cell_by_hand(ctx, sizes, op, omega)
    coil = spiral_by_hand(ctx, corner, frequency)
    conductance = {"spiral": coil.real}
    for name, admittance in (("bank", bank), ("m2", m2), ("cell", cell)):
        capacitance[name] = admittance.imag / omega
        conductance[name] = admittance.real
    return capacitance, conductance, coil


def centre_by_hand(ctx, sizes, state, op):
    def susceptance(frequency):
        capacitance, _, coil = tank_by_hand(ctx, sizes, state, op, frequency)
        return 2 * math.pi * frequency * sum(capacitance.values()) + coil.imag
    return brentq(susceptance, 0.7 * ctx.band.centre, 1.4 * ctx.band.centre, xtol=1e2)


CORNER_NAMES = ("tt", "ss", "ff")

# each corner with M4's and M2's gates held, as the sizing holds them, and on the periphery's capacitors
HAND_CASES = ([pytest.param(name, False, id=name) for name in CORNER_NAMES]
              + [pytest.param(name, True, id=f"{name}-gate_capacitors") for name in CORNER_NAMES])


def designed(ctx, design, name, capacitors):
    """A corner's running point at design.toml's sizes and codes. The hand sums take the design as it stands rather
    than a fresh sizing, so that a planted fault in the tank model meets them even when it leaves the stage
    unsizeable."""
    sizes = check.sizes_of(design)
    if not capacitors:
        sizes = replace(sizes, m4_gate_c=None, cascode_gate_c=None)
    state = State(design.count(f"predicted.{name}.gcode", 0), design.count(f"predicted.{name}.ccode", 0), True)
    return sizes, state, size.operating_point(ctx, size.corner_named(ctx, name), sizes, state)


@pytest.mark.parametrize("name, capacitors", HAND_CASES)
def test_centre_by_hand(ctx, design, name, capacitors):
    sizes, state, op = designed(ctx, design, name, capacitors)
    # the double count of the layout and load capacitance moves the centre by about 6%
    assert size.resonance(ctx, sizes, state, op) == pytest.approx(centre_by_hand(ctx, sizes, state, op), rel=1e-3)


@pytest.mark.parametrize("name, capacitors", HAND_CASES)
def test_gain_and_q_by_hand(ctx, design, name, capacitors):
    sizes, state, op = designed(ctx, design, name, capacitors)
    frequency = centre_by_hand(ctx, sizes, state, op)
    omega = 2 * math.pi * frequency
    capacitance, conductance, _ = tank_by_hand(ctx, sizes, state, op, frequency)
    net = sum(conductance.values())

    # gain at the centre: M1 degenerated by its source wiring, its gate divider from the pin, and M2's transfer
    m1 = op.m1
    source = wiring_by_hand(ctx, op.corner, "m1_source")
    gate = 1 / (1j * omega * (m1.cgs + m1.cgb + 2 * m1.cgd))
    _, transfer = m2_by_hand(sizes, op, omega)
    hand_gain = m1.gm / (1 + (m1.gm + m1.gmb) * source) * abs(gate / (op.gate + source + gate)) * abs(transfer) / net
    model_frequency = size.resonance(ctx, sizes, state, op)
    assert 20 * math.log10(size.gain(ctx, sizes, state, op, model_frequency)) == pytest.approx(20 * math.log10(hand_gain), abs=0.1)

    # Q: the bandwidth's capacitance is half the slope of the susceptance, and the spiral's own slope is not its
    # inductance's alone, because its loss rises with frequency
    step = frequency * 1e-4
    slope = ((spiral_by_hand(ctx, op.corner, frequency + step).imag - spiral_by_hand(ctx, op.corner, frequency - step).imag)
             / (2 * math.pi * 2 * step))
    hand_q = omega * (sum(capacitance.values()) + slope) / 2 / net
    assert size.response(ctx, sizes, state, op).q == pytest.approx(hand_q, rel=0.05)
    assert -conductance["cell"] == pytest.approx(-size.network(ctx, sizes, state, op, frequency).cell.real, rel=0.01)


def test_planted_double_count_fails_the_hand_sums(tmp_path):
    package = scratch.patched_package(tmp_path, "double_count.patch")
    result = subprocess.run([sys.executable, "-P", "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_size.py",
                             "-k", "centre_by_hand or gain_and_q_by_hand"], cwd=scratch.ROOT, capture_output=True,
                            text=True, timeout=900, env=dict(os.environ, PYTHONPATH=str(package)))
    assert result.returncode == 1, result.stdout + result.stderr
    for name in CORNER_NAMES:
        assert f"FAILED tests/test_size.py::test_centre_by_hand[{name}]" in result.stdout, result.stdout


def test_g0_by_hand(ctx, point):
    sizes, state, op = point
    frequency = size.resonance(ctx, sizes, state, op)
    g0 = -size.network(ctx, sizes, state, op, frequency).cell.real
    hand = op.m3.gm * op.m4.gm / (op.m3.gm + op.m4.gm)
    # the capacitive and output-conductance terms take some of it; a factor of 2 would not pass
    assert 0.7 * hand < g0 < 1.05 * hand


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


def test_pick_in_both_orders():
    for figures in ({"tt": 1.0, "ss": 3.0, "ff": 2.0}, {"ff": 2.0, "ss": 3.0, "tt": 1.0}):
        assert size.pick(figures) == "ss"
        assert size.pick(figures, highest=False) == "tt"
        assert size.nearest_middle(figures) == "ff"
    assert size.nearest_middle({"tt": 1.0, "ss": 1.9, "ff": 3.0}) == size.nearest_middle({"ff": 3.0, "ss": 1.9, "tt": 1.0}) == "ss"
    with pytest.raises(SizeError, match="no corner"):
        size.pick({})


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
    # at both ends of the bracket
    needed = [value for rows in dac["full_scale_needed_by_corner"].values() for value in rows.values()]
    edges = [value for rows in dac["edge_fingers_by_corner"].values() for value in rows.values()]
    assert len(needed) == len(edges) == 6
    assert full >= max(needed) == dac["full_scale_needed_fingers"]
    # the lowest edge sits at least k plus two codes above code 0
    assert dac["edge_fingers"] == min(edges)
    assert (dac["edge_fingers"] - dac["base_fingers"]) / dac["lsb_fingers"] >= sizes.backoff + 2
    for corner, count in sections["window_codes"].items():
        assert count >= 4, corner


def test_bank_lsb_and_allocation(sized):
    _, sections = sized
    assert sections["bank"]["lsb_ff"] <= sections["bank"]["lsb_bound_ff"]
    assert sections["allocation_percent"]["total"] <= 1.0


# listed miss: with the chosen 5.21 nH spiral, a spread case's centre lies 0.59% off, past the 0.56% that the
# allocation's items add up to (though inside the specification's 1%)
@pytest.mark.xfail(strict=True, reason="modelled worst centre 0.59% against an allocation of 0.56%")
def test_modelled_worst_centre_lies_inside_the_allocation(sized):
    _, sections = sized
    assert sections["allocation_percent"]["modelled_worst"] <= sections["allocation_percent"]["total"]


def test_predictions_meet_the_band(sized):
    _, sections = sized
    for corner, figures in sections["predicted"].items():
        assert figures["fails"] == [], corner


def test_supply_within_the_target(sized):
    _, sections = sized
    for corner, figures in sections["predicted"].items():
        assert figures["idd_ma"] <= 2.4 + 1e-9, corner


def test_every_spread_case_is_judged(ctx, sized):
    _, sections = sized
    for corner, cases in sections["spread"].items():
        assert sorted(cases) == sorted(size.spread_cases(ctx)), corner
        for case, figures in cases.items():
            assert figures["fails"] == size.failing_rows(ctx, figures) == [], (corner, case)
            assert {"nf_db", "idd_ma", "bw_mhz", "gain_db", "f0_mhz"} <= set(figures), (corner, case)


def test_unmet_names_each_spread_case(ctx):
    wide = dict(FIGURES, bw_mhz=195.0, failed="", fails=["bandwidth"])
    sections = {
        "predicted": {"tt": dict(FIGURES, failed="", fails=[])},
        "spread": {"ff": {"trip_40_mv_g0_high": wide,
                          "trip_80_mv_g0_low": dict(failed="no_trip", fails=["calibration"]),
                          "trip_80_mv_g0_high": dict(oscillates=1, gcode=9, failed="", fails=["gain"])}},
        "filament": {"predicted": {"ss": dict(FIGURES, nf_db=7.5, failed="", fails=["noise_figure"])}, "spread": {}},
    }
    assert size.unmet(ctx, sections) == [
        "bandwidth at ff (trip 40 mV, G0 +5%): 195 MHz, limit 60 to 190 MHz",
        "calibration at ff (trip 80 mV, G0 -5%): fails (no_trip)",
        "gain at ff (trip 80 mV, G0 +5%): the tank oscillates at gcode 9, limit at least 20 dB",
        "noise_figure at ss filament: 7.5 dB, limit at most 7 dB",
    ]
    sections["spread"] = {}
    sections["filament"]["predicted"] = {}
    assert size.unmet(ctx, sections) == []


def test_widened_allowance_is_refused_naming_the_row(tmp_path):
    package = scratch.patched_package(tmp_path, "wide_allowance.patch")
    out = tmp_path / "design.toml"
    result = scratch.qtank(scratch.ROOT, ["size", "--out", str(out)], package)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no inductance meets the band" in result.stderr, result.stderr
    assert re.search(r"bandwidth at \w+( filament)? \(trip \d+ mV, G0 [+-]15%\)", result.stderr), result.stderr
    assert not out.exists()


def test_dwell_refuses_a_tank_that_does_not_grow(ctx, sized):
    sizes, sections = sized
    found = {name: SimpleNamespace(figures=figures) for name, figures in sections["predicted"].items()}
    trip = max(size.trips(ctx))
    assert size.dwell(ctx, sizes, found, trip) * 1e9 == pytest.approx(sections["calibration"]["dwell_ns"])
    # a DAC whose codes add no current never reaches the edge, so no dwell can be computed
    with pytest.raises(SizeError, match="dwell is not positive"):
        size.dwell(ctx, replace(sizes, dac_lsb_fingers=0), found, trip)


def test_amplitude_by_hand(ctx, point):
    sizes, state, op = point
    net = size.Network(total=complex(-0.1e-3, 0), spiral=0j, cell=complex(-2e-3, 0), cascode=0j, caps=0j, bank=0j,
                       ratio=0j, to_tank=0j, transfer=0j, m2_noise=0j, node=0j)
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
    for name, figures in sections["predicted"].items():
        # iref's diode, the mirror leg and the cascode's diode take 10 uA each, and M1's replica finger a whole
        # number of them, M1's current a finger; the detector 60 uA
        units = round(sizes.m1_current / sizes.m1_fingers / 10e-6)
        assert sizes.m1_current == pytest.approx(sizes.m1_fingers * units * 10e-6, rel=1e-12)
        # each bank bit that is on holds vdd across its bias resistor
        corner = size.corner_named(ctx, name)
        _, bias = xhigh_by_hand(ctx, size.BANK_BIAS_R, corner.res)
        bank = bin(figures["ccode"]).count("1") * corner.vdd / bias
        hand = sizes.m1_current * 1e3 + figures["tail_ma"] + 3 * 0.010 + units * 0.010 + 0.060 + bank * 1e3
        assert figures["idd_ma"] == pytest.approx(hand, rel=1e-6), name


def test_operating_point_follows_the_corner_it_is_given(ctx, sized):
    sizes, sections = sized
    corner = size.corner_named(ctx, "ss")
    state = State(sections["predicted"]["ss"]["gcode"], sections["predicted"]["ss"]["ccode"], True)
    nominal = size.operating_point(ctx, corner, sizes, state)
    # a corner moved in vdd or temperature keeps its name, and must not be read back as the named corner's point
    for moved in (replace(corner, vdd=round(corner.vdd * 0.95, 3)), replace(corner, vdd=round(corner.vdd * 1.05, 3)),
                  replace(corner, temp=corner.temp + 40)):
        point = size.operating_point(ctx, moved, sizes, state)
        assert point.corner == moved
        if moved.vdd != corner.vdd:
            assert point.tank != nominal.tank


def test_spiral_methods_share_a_point_but_the_schematic_keeps_its_own(ctx, sized):
    sizes, sections = sized
    corner = size.corner_named(ctx, "tt")
    state = State(sections["predicted"]["tt"]["gcode"], sections["predicted"]["tt"]["ccode"], False)
    crols = size.operating_point(ctx, corner, sizes, state)
    # with M2 off the tank sits at vdd whatever the spiral's resistance, so the filament sizing reads this point
    assert size.operating_point(ctx.at("filament"), corner, sizes, state) is crols
    drawn = size.operating_point(ctx.as_drawn(), corner, sizes, state)
    assert crols.gate > 0 and drawn.gate == 0.0
    assert drawn.tank == crols.tank and drawn.vs == crols.vs


def test_running_bandwidth_moves_with_vdd_in_design(sized):
    sizes, sections = sized
    for name, row in sections["drift_supply"].items():
        assert row["bw_mhz_vdd_lower"] != row["bw_mhz_vdd_higher"], name


def test_garbled_corner_fails(tmp_path):
    with pytest.raises(SizeError, match="res huge"):
        size.read_band(edited(tmp_path, 'res = "high"', 'res = "huge"'))
