import math
import os
import subprocess
import tomllib
from types import SimpleNamespace

import pytest

from qtank import kit, periphery, size
from scratch import ROOT

DESIGN = ROOT / "design/bpa_1g9/design.toml"
NETLIST = ROOT / "design/bpa_1g9/bpa_1g9.spice"
SPIRAL = ROOT / "benches/models/spiral_1g9_model.spice"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def values():
    return kit.load(ROOT / "design/kit/sky130A.toml")


@pytest.fixture(scope="module")
def design():
    return tomllib.loads(DESIGN.read_text())


def run(folder, text):
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


# hand sums

def test_mim_array_of_one_square_by_hand(values):
    side, count = periphery.mim_array(values, 0.2e-12)
    area = 0.2e-12 / (values["mim_ca_typ"].value * 1e-15)
    assert count == 1
    assert side == pytest.approx(math.sqrt(area) - values["mim_dw_typ"].value, abs=0.01)


def test_mim_array_of_many_squares_by_hand(values):
    square = values["mim_ca_typ"].value * 1e-15 * (30 + values["mim_dw_typ"].value) ** 2
    side, count = periphery.mim_array(values, 12e-12)
    assert (side, count) == (30.0, math.ceil(12e-12 / square))


def test_mim_array_keeps_the_smallest_square(values):
    assert periphery.mim_array(values, 1e-18) == (values["mim_min_width"].value, 1)


def test_gate_capacitor_by_hand():
    # 50 fF of Cgd and half of 100 fF of Cgs over 1% is 10 pF, less the gate's own 160 fF
    assert periphery.gate_capacitor(50e-15, 100e-15, 10e-15, 0.5) == pytest.approx(9.84e-12, rel=1e-9)


def test_poly_length_keeps_the_kits_shortest():
    length, _ = periphery.xhigh({"xhigh_rsh_typ": kit.KitValue(2000.0, "ohm/sq", "", 0)}, 100.0)
    assert length == periphery.POLY_MIN_LENGTH


@pytest.mark.parametrize("nets", [(0.5, 0.7), (0.7, 0.5)])
def test_bank_bias_follows_the_least_net_conductance(nets, values):
    ctx = SimpleNamespace(values=values)
    sizes = size.Sizes(m1_fingers=1, m1_current=1e-3, m3_fingers=1, m4_fingers=1, dac_length=2.0, dac_base_fingers=1,
                       dac_lsb_fingers=1, dac_bits=1, bank_unit=2.0, bank_bits=6, bank_switch_fingers=1, fixed_cap=10.0,
                       backoff=1)
    found = {"tt": {"net_ms": nets[0]}, "ss": {"net_ms": nets[1]}}
    drawn = periphery.bank_bias(ctx, sizes, found)["bias_kohm"] * 1e3
    # six bits at 1% of 0.5 mS, rounded up to 100 kohm
    assert drawn == pytest.approx(1.2e6, rel=0.01)


@pytest.mark.parametrize("tanks", [(1.0, 1.2), (1.2, 1.0)])
def test_decoupling_follows_the_largest_tank(tanks, values):
    ctx = SimpleNamespace(values=values)
    found = {"tt": {"tank_pf": tanks[0]}, "ff": {"tank_pf": tanks[1]}}
    assert periphery.decoupling(ctx, found)["cap_pf"] * 1e-12 >= 12e-12


def test_prediction_without_codes_is_refused():
    with pytest.raises(periphery.PeripheryError, match="no codes"):
        periphery.size(None, None, {"tt": {"gain_db": 30.0}})


# against ngspice

def test_poly_resistor_against_ngspice(tmp_path, values):
    length, resistance = periphery.xhigh(values, 100e3)
    found = run(tmp_path, "\n".join([
        "* res_xhigh_po_0p35 at 0.1 V, tt",
        f".lib {LIBRARY} tt",
        ".temp 25",
        f"xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}",
        "va a 0 0.1",
        ".control", "op", "let ohm = -0.1 / i(va)", "print ohm", ".endc", ".end"]) + "\n")
    assert found["ohm"] == pytest.approx(resistance, rel=0.01)


def stage_deck(design, title, det_en, extra, control):
    """A deck of the stage at tt and its predicted codes, with det_en's source, more elements and a control script."""
    gbits, cbits = design["dac"]["bits"], design["bank"]["bits"]
    gcode, ccode = design["predicted"]["tt"]["gcode"], design["predicted"]["tt"]["ccode"]
    levels = [(f"g{b}", gcode >> b & 1) for b in range(gbits)] + [(f"c{b}", ccode >> b & 1) for b in range(cbits)]
    return "\n".join([
        f"* {title}",
        f".lib {LIBRARY} tt",
        f".include {NETLIST}",
        f".include {SPIRAL}",
        "vdd vdd 0 1.8",
        "iref vdd iref 10u",
        "xspiral tank vdd 0 spiral_1g9_model",
        f"xdut vdd 0 rfin tank iref {' '.join(name for name, _ in levels)} det_en {design['band']['name']}",
        *(f"v{name} {name} 0 {1.8 * level}" for name, level in levels),
        f"vdet det_en 0 {det_en}",
        "rsrc src 0 50",
        "cblock src rfin 10p",
        *extra,
        ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def stage(tmp_path_factory, design):
    """The stage at tt and its predicted codes: the operating point, and an AC drive into the tank at the centre."""
    assert design["predicted"]["tt"]["gcode"] & 1, "the unit drain is read on bit 0, which must be on at the tt codes"
    centre = design["band"]["centre_mhz"] * 1e6
    text = stage_deck(design, "the stage at tt, an AC current into the tank", "0", ["itest 0 tank dc 0 ac 1"], [
        "op",
        "let m1_drain = v(xdut.n1)",
        "let unit_drain = v(xdut.xcell.dn0)",
        "print m1_drain unit_drain",
        f"ac lin 1 {centre} {centre}",
        "let m4_follow = mag(v(xdut.xcell.g4) / v(tank))",
        "let cascode_follow = mag(v(xdut.vb2) / v(tank))",
        "print m4_follow cascode_follow"])
    return run(tmp_path_factory.mktemp("stage"), text)


@pytest.mark.parametrize("name, key, tolerance", [
    ("m1_drain", ("bias", "cascode", "m1_drain_v", "tt"), 0.05),
    pytest.param("unit_drain", ("dac_switch", "unit_drain_v", "tt"), 0.05, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the tables hold 4 um fingers, and the 0.42 um DAC switch's narrow-width terms "
                            "put the unit's drain at 0.764 V in ngspice against 0.8206 V predicted at tt")),
])
def test_predicted_voltage_against_ngspice(stage, design, name, key, tolerance):
    predicted = design
    for part in key:
        predicted = predicted[part]
    assert stage[name] == pytest.approx(predicted, abs=tolerance)


@pytest.mark.parametrize("name, key", [
    ("m4_follow", ("m4_gate", "gate_follow", "tt")),
    ("cascode_follow", ("bias", "cascode", "gate_follow", "tt")),
])
def test_gate_follow_against_ngspice(stage, design, name, key):
    predicted = design
    for part in key:
        predicted = predicted[part]
    # within a third, which a factor of 2 or Cgs counted at the drain's swing would pass
    assert stage[name] == pytest.approx(predicted, rel=0.33)


@pytest.fixture(scope="module")
def steering_run(tmp_path_factory, design):
    """The stage at tt with det_en rising in 0.1 ns (L4): M2's current leaving the tank, over 30 ns."""
    m2 = "@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]"
    text = stage_deck(design, "the stage at tt, det_en rising in 0.1 ns", "pwl(0 0 2n 0 2.1n 1.8)", [], [
        f"save all {m2}", "tran 5p 30n",
        f"meas tran start find {m2} at=1.9n",
        "let high = 0.9 * start", "let low = 0.1 * start",
        f"meas tran t_high when {m2}=$&high fall=1",
        f"meas tran t_low when {m2}=$&low fall=1",
        "let fall_ns = 1e9 * (t_low - t_high)",
        "print fall_ns"])
    return run(tmp_path_factory.mktemp("steering"), text)


def test_steering_moves_m1s_current_no_faster_than_the_ramp(steering_run):
    assert steering_run["fall_ns"] >= periphery.RAMP * 1e9


def test_steering_ramp_against_ngspice(steering_run, design):
    # within a third, which a factor of 2 in the ramp resistor or the gate's capacitance would pass
    assert steering_run["fall_ns"] == pytest.approx(design["steering_gate"]["current_ramp_ns"]["tt"], rel=0.33)
