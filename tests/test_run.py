import pytest

from crav import run


def test_corner_letters_map_to_signoff_corners():
    command = run.sim_command("tune", "ss", vdd="1.08", temp="-40")
    assert command[:6] == ["signoff", "sim", "signoff/crav.toml", "tune", "--corner", "ss_cold"]
    assert "vdd=1.08" in command and "temp=-40" in command


def test_vtune_passes_inside_its_range():
    command = run.sim_command("top", "ff", temp="105", vtune="1.1")
    assert "vtune=1.1" in command and "ff_hot" in command


def test_vtune_list_keeps_its_order():
    command = run.sim_command("pn", "ss", vtune="1.1,0.1,0.6")
    assert "vtune=1.1,0.1,0.6" in command and "ss_cold" in command


@pytest.mark.parametrize("corner, vdd, temp, vtune", [
    ("nokit", None, None, None),
    ("tt", None, None, "1.2"),
    ("tt", None, None, "0.05"),
    ("tt", None, None, "abc"),
    ("tt", "1.5", None, None),
    ("tt", None, "150", None),
    ("tt", None, None, "0.1,1.2"),
    ("tt", None, None, "0.1,"),
])
def test_bad_arguments_stop(corner, vdd, temp, vtune, capsys):
    with pytest.raises(run.UsageError):
        run.sim_command("top", corner, vdd, temp, vtune)
    argv = ["top", "--corner", corner] + (["--vtune", vtune] if vtune else [])
    argv += (["--vdd", vdd] if vdd else []) + (["--temp", temp] if temp else [])
    assert run.main(argv) == 2
    assert "crav:" in capsys.readouterr().err


def test_missing_kit_stops(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run.main(["tune", "--corner", "tt"]) == 2
    assert "not found" in capsys.readouterr().err
