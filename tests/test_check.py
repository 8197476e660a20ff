"""qtank check: the tank model held against the benches of the generated stage, figure by figure and corner by
corner, its planted faults, and the parts that read the benches' lines."""

import json
import math
import os
import stat
import sys
from pathlib import Path

import pytest

from qtank import check, netlist, size, tank

import scratch

ROOT = scratch.ROOT
CORNERS = ("tt", "ss", "ff")

# listed misses: (case, corner, figure) still past its bound after the repairs, each with its cause; strict, so a
# row that comes within its bound shows up as a pass to be taken off this list, never loosened
LISTED_MISSES = {
}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """One real run of qtank check at every corner, its bench figures written to a scratch file."""
    out = tmp_path_factory.mktemp("check") / "measured.json"
    result = scratch.qtank(ROOT, ["check", "--out", str(out)])
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    if result.returncode not in (0, 1) or not out.is_file():
        raise AssertionError(f"qtank check could not run (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    return result, out


@pytest.fixture(scope="module")
def rows(run):
    _, out = run
    tool = {case.name: check.model_figures(ROOT / case.design) for case in check.CASES}
    return {(row.case, row.corner, row.figure.name): row for row in check.compare(tool, json.loads(out.read_text()))}


def _ids():
    for case in check.CASES:
        for corner in CORNERS:
            for figure in check.FIGURES:
                if figure.bench in case.benches:
                    yield case.name, corner, figure.name


def _params():
    for key in _ids():
        marks = ()
        if key in LISTED_MISSES:
            marks = pytest.mark.xfail(strict=True, reason=LISTED_MISSES[key])
        yield pytest.param(key, id="-".join(key), marks=marks)


@pytest.mark.parametrize("key", list(_params()))
def test_figure_within_its_bound(rows, key):
    row = rows[key]
    assert row.within, check.past([row])[0]


def test_every_row_is_compared(rows):
    assert sorted(rows) == sorted(_ids())


def test_exit_and_message_follow_the_rows(run, rows):
    result, _ = run
    failed = [row for row in rows.values() if not row.within]
    assert result.returncode == (1 if failed else 0)
    for row in failed:
        assert f"{row.figure.name} at {row.corner} ({row.case})" in result.stderr
    assert check.table(list(rows.values())).splitlines()[0] in result.stdout


# planted faults of the tool, each held against the bench figures of the real run

@pytest.mark.parametrize("patch, named", [
    ("g0_doubled.patch", "g0_ms at tt (stage)"),
    ("gm_swapped.patch", "vs_ratio at tt (unequal)"),
    ("bank_off_left_out.patch", "f0_mhz at tt (stage)"),
])
def test_planted_fault_fails_the_comparison(tmp_path, run, patch, named):
    _, out = run
    package = scratch.patched_package(tmp_path, patch)
    result = scratch.qtank(ROOT, ["check", "--measured", str(out)], package)
    assert result.returncode == 1, result.stdout + result.stderr
    assert named in result.stderr


# the benches' lines

LINE = "ac tt: gain_db=17.2, f0_mhz=1901.5, bw_mhz=95.0, idd_ma=2.25"


def test_printed_line_is_read():
    assert check.printed(f"noise\n{LINE}\nend\n", "ac", "tt") == {"gain_db": "17.2", "f0_mhz": "1901.5",
                                                                 "bw_mhz": "95.0", "idd_ma": "2.25"}


@pytest.mark.parametrize("text, match", [
    ("", "0 result lines"),
    (f"{LINE}\n{LINE}\n", "2 result lines"),
    ("ac ss: gain_db=1\n", "0 result lines"),
    ("ac tt: gain_db 17.2\n", "can't read"),
    ("ac tt: =17.2\n", "can't read"),
])
def test_garbled_or_missing_line_fails(text, match):
    with pytest.raises(check.CheckError, match=match):
        check.printed(text, "ac", "tt")


@pytest.mark.parametrize("figures, match", [
    ({"gain_db": "17.2", "f0_mhz": "1900", "idd_ma": "2"}, "printed no bw_mhz"),
    ({"gain_db": "nan", "f0_mhz": "1900", "bw_mhz": "95", "idd_ma": "2"}, "not a number"),
    ({"gain_db": "17.2", "f0_mhz": "1900", "bw_mhz": "0", "idd_ma": "2"}, "not above zero"),
    ({"gain_db": "17.2", "f0_mhz": "1900", "bw_mhz": "-95", "idd_ma": "2"}, "not above zero"),
])
def test_bad_ac_figures_fail(figures, match):
    with pytest.raises(check.CheckError, match=match):
        check.bench_figures("ac", figures, "ac at tt")


def test_q_is_centre_over_bandwidth_by_hand():
    # 1900 MHz over 95 MHz is 20
    figures = check.bench_figures("ac", {"gain_db": "17", "f0_mhz": "1900", "bw_mhz": "95", "idd_ma": "2"}, "ac")
    assert figures["q"] == pytest.approx(20.0, rel=1e-12)


def test_gzero_and_tail_figures_are_read():
    assert check.bench_figures("gzero", {"g0_ms": "5.5", "vs_ratio": "0.45"}, "gzero") == {"g0_ms": 5.5, "vs_ratio": 0.45}
    assert check.bench_figures("tail", {"edge_code": "47"}, "tail") == {"edge_code": 47.0}
    with pytest.raises(check.CheckError, match="printed no vs_ratio"):
        check.bench_figures("gzero", {"g0_ms": "5.5"}, "gzero")


# the bounds

def _figure(name):
    return next(figure for figure in check.FIGURES if figure.name == name)


@pytest.mark.parametrize("name, bench, inside, outside", [
    ("gain_db", 10.0, 10.49, 10.51),
    ("f0_mhz", 1900.0, 1904.7, 1904.8),
    ("bw_mhz", 100.0, 106.9, 107.1),
    ("q", 20.0, 21.39, 21.41),
    ("nf_db", 6.0, 6.24, 6.26),
    ("idd_ma", 2.0, 2.059, 2.061),
    ("g0_ms", 5.0, 5.19, 5.21),
    ("vs_ratio", 0.5, 0.5099, 0.5101),
    ("edge_code", 47.0, 48.0, 49.0),
])
def test_each_bound_just_inside_and_just_past_on_both_sides(name, bench, inside, outside):
    figure = _figure(name)
    assert check.Row("stage", "tt", figure, inside, bench).within
    assert check.Row("stage", "tt", figure, 2 * bench - inside, bench).within
    assert not check.Row("stage", "tt", figure, outside, bench).within
    assert not check.Row("stage", "tt", figure, 2 * bench - outside, bench).within


def test_difference_is_tool_minus_bench_in_both_orders():
    f0 = _figure("f0_mhz")
    assert check.Row("stage", "tt", f0, 1919.0, 1900.0).difference == pytest.approx(1.0)
    assert check.Row("stage", "tt", f0, 1900.0, 1919.0).difference == pytest.approx(-0.990099, rel=1e-5)
    gain = _figure("gain_db")
    assert check.Row("stage", "tt", gain, 17.0, 16.0).difference == pytest.approx(1.0)
    assert check.Row("stage", "tt", gain, 16.0, 17.0).difference == pytest.approx(-1.0)


def test_past_names_figure_corner_and_case():
    rows = [check.Row("stage", "ss", _figure("g0_ms"), 10.0, 5.0), check.Row("stage", "tt", _figure("g0_ms"), 5.0, 5.0)]
    lines = check.past(rows)
    assert len(lines) == 1 and lines[0].startswith("g0_ms at ss (stage): tool 10, ngspice 5, +100%")


def test_tool_without_a_figure_fails_its_row():
    row = check.Row("stage", "tt", _figure("gain_db"), math.nan, 31.5)
    assert not row.within
    assert check.past([row]) == ["gain_db at tt (stage): the model gives no figure, its tank oscillating at these "
                                 "codes; ngspice 31.5"]


def test_oscillating_model_gives_no_small_signal_figures_but_its_g0():
    design = netlist.Design(ROOT / "design/bpa_1g9/design.toml")
    sizes = check.sizes_of(design)
    ctx = size.context(ROOT / "bands/bpa_1g9.toml", inductance=design.number("spiral.inductance_nh") * 1e-9)
    drawn = ctx.as_drawn()
    corner = size.corner_named(drawn, "tt")
    # full scale at the predicted ccode oscillates in the model as on the bench (edge code 53 against 255)
    figures = tank.at_codes(drawn, sizes, corner, sizes.gcode_max, design.count("predicted.tt.ccode"),
                                  size.overhead(drawn, sizes))
    for name in ("gain_db", "f0_mhz", "bw_mhz", "q", "nf_db"):
        assert math.isnan(figures[name]), name
    for name in ("idd_ma", "g0_ms", "vs_ratio", "edge_code"):
        assert math.isfinite(figures[name]) and figures[name] > 0, name


def _tool_and_bench():
    stage = {f.name: 1.0 for f in check.FIGURES}
    unequal = {"g0_ms": 1.0, "vs_ratio": 1.0}
    return {"stage": {"tt": dict(stage)}, "unequal": {"tt": dict(unequal)}}, \
           {"stage": {"tt": dict(stage)}, "unequal": {"tt": dict(unequal)}}


def test_compare_makes_a_row_a_figure():
    tool, bench = _tool_and_bench()
    assert len(check.compare(tool, bench)) == len(check.FIGURES) + 2


@pytest.mark.parametrize("side, case, match", [("bench", "stage", "no bench figure"), ("tool", "unequal", "no tool figure")])
def test_compare_with_a_figure_missing_fails(side, case, match):
    tool, bench = _tool_and_bench()
    del {"tool": tool, "bench": bench}[side][case]["tt"]["g0_ms"]
    with pytest.raises(check.CheckError, match=match):
        check.compare(tool, bench)


def test_compare_with_a_corner_missing_from_the_tool_fails():
    tool, bench = _tool_and_bench()
    bench["stage"]["ss"] = bench["stage"]["tt"]
    with pytest.raises(check.CheckError, match="no figures at ss"):
        check.compare(tool, bench)


def test_compare_of_nothing_fails():
    with pytest.raises(check.CheckError, match="no figure"):
        check.compare({}, {})


# the command's inputs

def _main(tmp_path, text, capsys):
    path = tmp_path / "measured.json"
    if text is not None:
        path.write_text(text)
    code = check.main(["--measured", str(path), "--corner", "tt"])
    return code, capsys.readouterr().err


@pytest.mark.parametrize("text, match", [
    (None, "No such file"),
    ("{not json", "Expecting"),
    ("[1, 2]", "not a table of figures"),
    ('{"stage": {"ss": {}}, "unequal": {"ss": {}}}', "no bench figures for stage at tt, unequal at tt"),
])
def test_missing_or_garbled_measured_file_fails(tmp_path, capsys, monkeypatch, text, match):
    monkeypatch.chdir(ROOT)
    code, err = _main(tmp_path, text, capsys)
    assert code == 2 and match in err


def test_unknown_corner_fails(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert check.main(["--measured", "nowhere.json", "--corner", "nocorner"]) == 2
    assert "no corner nocorner" in capsys.readouterr().err


def _fake_signoff(folder, script):
    path = Path(folder) / "signoff"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


@pytest.mark.parametrize("script, match", [
    ("echo 'ac tt: gain_db=17'; exit 3", "signoff sim exited 3"),
    ("echo 'ac tt gain_db=17'", "0 result lines"),
    ("echo 'ac tt: gain_db=17'; echo 'ac tt: gain_db=18'", "2 result lines"),
])
def test_failed_or_garbled_bench_run_fails(tmp_path, monkeypatch, script, match):
    _fake_signoff(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(check.CheckError, match=match):
        check.run_bench("ac", ["tt"])


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(check.CheckError, match="signoff sim"):
        check.run_bench("ac", ["tt"])


def test_design_with_a_key_missing_fails(tmp_path):
    text = (ROOT / check.CASES[1].design).read_text().replace("gate_c_pf", "gate_c_gone")
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(check.CheckError):
        check.model_figures(path)
