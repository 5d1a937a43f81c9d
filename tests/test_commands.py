"""Arguments of python -m tripscreen."""

import pytest

from tripscreen.__main__ import main


def test_effects_without_a_path_exits_with_a_message(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["effects", "--out", str(tmp_path)])
    assert stopped.value.code == 2
    assert "the following arguments are required: --path" in capsys.readouterr().err
