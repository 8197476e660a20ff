import pytest

from qtank import cli


@pytest.mark.parametrize("step", sorted(cli.STEPS))
def test_unbuilt_step_fails(step, capsys):
    assert cli.main([step]) == 2
    assert "not built yet" in capsys.readouterr().err


def test_unknown_step_fails():
    with pytest.raises(SystemExit):
        cli.main(["nokit"])
