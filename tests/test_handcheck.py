from pathlib import Path

import pytest

from qtank import handcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_design_table_holds_against_the_operating_point():
    hand = handcheck.read_hand_table((ROOT / "docs/design.md").read_text())
    rows = handcheck.deviations(hand, handcheck.read_op(handcheck.run_op(ROOT)))
    assert len(rows) == 21
    assert handcheck.failures(rows) == []


def _table(current, gm=10.0, g0=5.0):
    return (CASES / "hand_table.md").read_text().format(current=current, gm=gm, g0=g0)


def _op(current, gm=10.0):
    return f"op m3 id_ua {current} gm_ms {gm}\nop m4 id_ua {current} gm_ms {gm}\n"


@pytest.mark.parametrize("simulated, fails", [(125.1, True), (124.9, False), (74.9, True), (75.1, False)])
def test_just_past_each_limit(simulated, fails):
    rows = handcheck.deviations(handcheck.read_hand_table(_table(100)), handcheck.read_op(_op(simulated)))
    assert bool(handcheck.failures(rows)) == fails


def test_factor_of_two_in_gm_fails():
    rows = handcheck.deviations(handcheck.read_hand_table(_table(100, gm=20.0)), handcheck.read_op(_op(100)))
    assert {row[0] for row in handcheck.failures(rows)} == {"m3 gm_ms", "m4 gm_ms"}


def test_g0_uses_both_gm():
    assert handcheck.g0_ms(9.0, 9.0) == pytest.approx(4.5)
    assert handcheck.g0_ms(6.0, 12.0) == pytest.approx(4.0)
    assert handcheck.g0_ms(12.0, 6.0) == pytest.approx(4.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    rows = [("a", 1.0, 1.1, 0.10), ("b", 1.0, 0.8, -0.20)]
    if order:
        rows.reverse()
    assert handcheck.worst(rows)[0] == "b"


@pytest.mark.parametrize("text", [
    "no table here\n",
    "| Device | Current (uA) | gm (mS) |\n|---|---|---|\n| M3 | 1O0 | 10 |\n",
    "| Device | Current (uA) | gm (mS) |\n|---|---|---|\n| M3 | 100 |\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(handcheck.TableError):
        handcheck.read_hand_table(text)


def test_missing_g0_row_fails():
    text = _table(100).replace("-G0 (mS)", "G0")
    with pytest.raises(handcheck.TableError):
        handcheck.read_hand_table(text)


def test_missing_device_in_op_fails():
    hand = handcheck.read_hand_table(_table(100))
    with pytest.raises(handcheck.TableError):
        handcheck.deviations(hand, handcheck.read_op("op m3 id_ua 100 gm_ms 10\n"))


@pytest.mark.parametrize("text", ["", "op m3 id_ua\n", "op m3 id_ua 1e gm_ms 10\n"])
def test_garbled_op_fails(text):
    with pytest.raises(handcheck.TableError):
        handcheck.read_op(text)
