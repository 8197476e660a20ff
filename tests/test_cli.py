import pytest

from qtank import cli


@pytest.mark.parametrize("step", sorted(cli.STEPS))
def test_unbuilt_step_fails(step, capsys):
    assert cli.main([step]) == 2
    assert "not built yet" in capsys.readouterr().err


def test_unknown_step_fails():
    with pytest.raises(SystemExit):
        cli.main(["nokit"])


def test_every_option_has_a_help_line():
    commands = next(action for action in cli.parser()._actions if action.dest == "command")
    assert set(commands.choices) >= {"tables", "kit", "spiral", "size", "hand"}
    for name, command in commands.choices.items():
        for action in command._actions:
            assert action.help, f"qtank {name} {'/'.join(action.option_strings) or action.dest} has no help line"
