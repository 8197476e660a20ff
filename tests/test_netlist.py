import math
import os
import re
import subprocess
import tomllib
from types import SimpleNamespace

import pytest

import scratch
from qtank import netlist
from scratch import ROOT

CASE = ROOT / "tests/cases/second_design.toml"
COMMITTED = ROOT / "design/bpa_1g9/design.toml"
SPIRAL = ROOT / "benches/models/spiral_1g9_model.spice"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# the case design's bit counts, and codes near the middle of each range
SECOND_BITS = dict(gcode=5, ccode=5)
SECOND_CODES = dict(gcode=15, ccode=16)

FIGURES = ("m1_ma", "tank_v", "source_v", "supply_ma")


def generate(folder, design, out=None):
    out = out or folder / "out.spice"
    return scratch.qtank(folder, ["netlist", "--design", str(design), "--out", str(out)])


def generated_text(folder, design):
    result = generate(folder, design)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "out.spice").read_text()


def edited(key, value):
    """The case design's text with one key set to a TOML literal, or deleted when value is None."""
    section, name = key.rsplit(".", 1)
    lines = CASE.read_text().splitlines()
    for index in range(lines.index(f"[{section}]") + 1, len(lines)):
        if lines[index].startswith("["):
            break
        if lines[index].startswith(f"{name} = "):
            lines[index:index + 1] = [] if value is None else [f"{name} = {value}"]
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {key} in {CASE}")


def pins(text, name):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subckt {name} in the netlist")


def instance(text, name):
    """An instance line's nodes and model, and its parameters by name."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == f"x{name}":
            plain = [word for word in words[1:] if "=" not in word]
            return plain, dict(word.split("=", 1) for word in words if "=" in word)
    raise AssertionError(f"no x{name} in the netlist")


def code_pins(prefix, bits):
    return [f"{prefix}{bit}" for bit in range(bits)]


@pytest.fixture(scope="module")
def second_netlist(tmp_path_factory):
    return generated_text(tmp_path_factory.mktemp("second"), CASE)


# the second design's netlist

def test_second_design_pins_follow_its_bit_counts(second_netlist):
    gcode, ccode = code_pins("gcode", SECOND_BITS["gcode"]), code_pins("ccode", SECOND_BITS["ccode"])
    assert pins(second_netlist, "second_cell") == ["vdd", "vss", "tank", "iref", *gcode]
    assert pins(second_netlist, "second") == ["vdd", "vss", "rfin", "tank", "iref", *gcode, *ccode, "det_en"]
    assert instance(second_netlist, "cell")[0] == ["vdd", "vss", "tank", "iref", *gcode, "second_cell"]


@pytest.mark.parametrize("device, fingers", [("m3", 40), ("m4", 48), ("dbase", 4), ("dleg0", 2), ("dleg4", 32),
                                             ("cbank4", 16), ("bsw4", 16)])
def test_second_design_devices_carry_its_finger_counts(second_netlist, device, fingers):
    _, parameters = instance(second_netlist, device)
    assert int(parameters["m"]) == fingers


def test_second_design_has_no_bits_past_its_counts(second_netlist):
    for name in ("dleg5", "dsw5", "cbank5", "bsw5"):
        assert f"x{name} " not in second_netlist


@pytest.mark.parametrize("which", ["second", "bpa_1g9"])
def test_every_transistor_carries_diffusion_and_multiplier(second_netlist, which):
    text = second_netlist if which == "second" else (ROOT / "design/bpa_1g9/bpa_1g9.spice").read_text()
    lines = [line for line in text.splitlines() if re.search(r" sky130_fd_pr__[np]fet_01v8 ", line)]
    assert lines
    for line in lines:
        words = line.split()
        assert words[0].startswith("x") and words[5] in (netlist.NFET, netlist.PFET), line
        parameters = dict(word.split("=", 1) for word in words[6:])
        assert {"ad", "as", "pd", "ps", "m", "mult"} <= set(parameters), line
        assert all(float(parameters[key]) > 0 for key in ("ad", "as", "pd", "ps")), line
        assert int(parameters["m"]) == int(parameters["mult"]) >= 1, line


# the operating point in ngspice

def deck(spice, name, bits, codes):
    pins = [*code_pins("gcode", bits["gcode"]), *code_pins("ccode", bits["ccode"])]
    levels = [1.8 if codes[kind] >> bit & 1 else 0 for kind in ("gcode", "ccode") for bit in range(bits[kind])]
    return "\n".join([
        f"* {name} operating point at tt",
        f".lib {LIBRARY} tt",
        f".include {spice}",
        f".include {SPIRAL}",
        "",
        "vdd vdd 0 1.8",
        "iref vdd iref 10u",
        "xspiral tank vdd 0 spiral_1g9_model",
        "vdet det_en 0 0",
        *(f"v{pin} {pin} 0 {level}" for pin, level in zip(pins, levels)),
        f"xdut vdd 0 rfin tank iref {' '.join(pins)} det_en {name}",
        "",
        "* 50 ohm source through a DC block",
        "rsrc src 0 50",
        "cblock src rfin 10p",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let m1_ma = 1e3 * @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]",
        "let tank_v = v(tank)",
        "let source_v = v(xdut.xcell.s)",
        "let supply_ma = -1e3 * i(vdd)",
        'echo "op m1_ma $&m1_ma tank_v $&tank_v source_v $&source_v supply_ma $&supply_ma"',
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module", params=["second", "bpa_1g9"])
def operating_point(request, second_netlist, tmp_path_factory):
    """One ngspice operating point of a netlist, with the design it was written from."""
    folder = tmp_path_factory.mktemp(f"op_{request.param}")
    if request.param == "second":
        design = tomllib.loads(CASE.read_text())
        spice = folder / "second.spice"
        spice.write_text(second_netlist)
        bits, codes = SECOND_BITS, SECOND_CODES
    else:
        design = tomllib.loads(COMMITTED.read_text())
        spice = ROOT / "design/bpa_1g9/bpa_1g9.spice"
        bits = dict(gcode=design["dac"]["bits"], ccode=design["bank"]["bits"])
        codes = {kind: design["predicted"]["tt"][kind] for kind in ("gcode", "ccode")}
    assert all(0 <= codes[kind] < 2 ** bits[kind] for kind in codes), (codes, bits)
    (folder / "op.sp").write_text(deck(spice, design["band"]["name"], bits, codes))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    return SimpleNamespace(result=result, design=design)


def figures(result):
    """The figures the deck echoes; a failed run or an unreadable figure fails the test."""
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower() and "abort" not in output.lower(), output
    lines = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("op ")]
    assert len(lines) == 1, output
    words = lines[0]
    assert words[::2] == list(FIGURES), output
    try:
        values = {key: float(value) for key, value in zip(words[::2], words[1::2])}
    except ValueError:
        pytest.fail(f"ngspice printed a figure that is not a number: {lines[0]}")
    assert all(math.isfinite(value) for value in values.values()), values
    return values


def test_op_holds_m1_at_its_sizing(operating_point):
    assert figures(operating_point.result)["m1_ma"] == pytest.approx(operating_point.design["m1"]["current_ma"], rel=0.15)


def test_op_holds_the_cell_source_inside_the_supply(operating_point):
    assert 0.3 < figures(operating_point.result)["source_v"] < 1.6


def test_op_holds_the_tank_just_under_vdd(operating_point):
    assert 1.8 - 0.1 < figures(operating_point.result)["tank_v"] < 1.8


# missing and garbled keys

BROKEN = [
    ("m3.fingers", None, "is missing"),
    ("bias.pfet.length_um", None, "is missing"),
    ("band.name", None, "is missing"),
    ("dac.bits", '"seven"', "= 'seven' is not a whole number of at least 1"),
    ("bank.bits", "5.0", "= 5.0 is not a whole number of at least 1"),
    ("m4.fingers", "0", "= 0 is not a whole number of at least 1"),
    ("m3.finger_um", '"four"', "= 'four' is not a number above 0"),
    ("diffusion.end_um", "-0.29", "= -0.29 is not a number above 0"),
]


@pytest.mark.parametrize("key, value, reason", BROKEN, ids=[key for key, _, _ in BROKEN])
def test_missing_or_garbled_key_is_named(tmp_path, key, value, reason):
    design = tmp_path / "design.toml"
    design.write_text(edited(key, value))
    result = generate(tmp_path, design)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == f"qtank netlist: {design}: {key} {reason}\n"
    assert not (tmp_path / "out.spice").exists()


def test_design_file_that_does_not_exist(tmp_path):
    result = generate(tmp_path, tmp_path / "absent.toml")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == f"qtank netlist: {tmp_path / 'absent.toml'}: No such file or directory\n"


@pytest.mark.parametrize("content", [
    b"[m3\nfingers = 40\n",
    CASE.read_text().encode("utf-16"),
], ids=["broken_table_header", "utf16_text"])
def test_design_file_that_is_not_toml(tmp_path, content):
    design = tmp_path / "design.toml"
    design.write_bytes(content)
    result = generate(tmp_path, design)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith(f"qtank netlist: {design}: ") and "Traceback" not in result.stderr
    assert not (tmp_path / "out.spice").exists()


# the pin count follows the bits

@pytest.mark.parametrize("bits", [1, 8])
def test_gcode_pins_follow_the_dac_bits(tmp_path, bits):
    design = tmp_path / "design.toml"
    design.write_text(edited("dac.bits", str(bits)))
    text = generated_text(tmp_path, design)
    gcode = code_pins("gcode", bits)
    assert pins(text, "second") == ["vdd", "vss", "rfin", "tank", "iref", *gcode,
                                    *code_pins("ccode", SECOND_BITS["ccode"]), "det_en"]
    assert pins(text, "second_cell") == ["vdd", "vss", "tank", "iref", *gcode]


# the diffusion rule by hand

WIDTH, END, SHARED = 4.0, 0.29, 0.28
RULE = netlist.Diffusion(end=END, shared=SHARED)


def strips(fingers, ends, shared):
    """Area and perimeter per finger of a side's strips: ends strips END long, shared ones SHARED long."""
    area = WIDTH * (ends * END + shared * SHARED)
    perimeter = ends * 2 * (WIDTH + END) + shared * 2 * (WIDTH + SHARED)
    return area / fingers, perimeter / fingers


def test_one_finger_by_hand():
    ad, as_, pd, ps = RULE.geometry(WIDTH, 1)
    assert (ad, as_) == pytest.approx((1.16, 1.16))
    assert (pd, ps) == pytest.approx((8.58, 8.58))


# each side's end and shared strips, counted by hand along the row (S D S is two fingers, S D S D three)
@pytest.mark.parametrize("fingers, drain_ends, drain_shared, source_ends, source_shared", [
    (2, 0, 1, 2, 0),
    (3, 1, 1, 1, 1),
    (4, 0, 2, 2, 1),
    (40, 0, 20, 2, 19),
    (48, 0, 24, 2, 23),
], ids=["2", "3", "4", "40", "48"])
def test_row_by_its_strips(fingers, drain_ends, drain_shared, source_ends, source_shared):
    ad, pd = strips(fingers, drain_ends, drain_shared)
    as_, ps = strips(fingers, source_ends, source_shared)
    assert RULE.geometry(WIDTH, fingers) == pytest.approx((ad, as_, pd, ps))


def test_even_row_puts_both_ends_on_the_source():
    # with the drain and source swapped, ad and as trade places
    ad, as_, pd, ps = RULE.geometry(WIDTH, 2)
    assert (ad, as_) == pytest.approx((0.56, 1.16))
    assert (pd, ps) == pytest.approx((4.28, 8.58))


@pytest.mark.parametrize("device, fingers, source_shared", [("m3", 40, 19), ("m4", 48, 23)])
def test_second_design_pair_carries_its_rows(second_netlist, device, fingers, source_shared):
    _, parameters = instance(second_netlist, device)
    ad, pd = strips(fingers, 0, fingers // 2)
    as_, ps = strips(fingers, 2, source_shared)
    written = [float(parameters[key]) for key in ("ad", "as", "pd", "ps")]
    assert written == pytest.approx([ad, as_, pd, ps], rel=1e-3)
