import pytest

from model.spice_io import SimulationError, read_figures, read_table, run_command


def test_reads_last_value_of_each_figure():
    text = "x = 1\nnoise = 2.5e-6\n  x = -3e2 \nother junk\n"
    assert read_figures(text, ["x", "noise"]) == {"x": -300.0, "noise": 2.5e-6}


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="missing"):
        read_figures("x = 1\n", ["x", "y"])


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="not a number"):
        read_figures("x = 1.2.3\n", ["x"])


def test_table_reads_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 1.0  2.0\n 3.0 4e-3\n")
    assert read_table(path, 2) == [[1.0, 2.0], [3.0, 4e-3]]


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1.0 2.0 3.0\n")
    with pytest.raises(SimulationError, match="columns"):
        read_table(path, 2)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(SimulationError):
        read_table(empty, 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1.0 abc\n")
    with pytest.raises(SimulationError):
        read_table(path, 2)


def test_run_command_turns_a_failed_simulation_into_exit_status_1(capsys):
    def main():
        raise SimulationError("no crossing")

    with pytest.raises(SystemExit) as stop:
        run_command(main)
    assert stop.value.code == 1
    assert "no crossing" in capsys.readouterr().err


def test_run_command_lets_a_clean_run_return():
    run_command(lambda: None)
