"""Post-script figure output."""

import math

from scoria.post import print_figures, run_post


def test_figures_print_as_name_value_lines(capsys):
    assert print_figures({"thd_db": -61.8293, "gain": 0.73}, "test") == 0
    assert capsys.readouterr().out.splitlines() == ["thd_db = -61.8293", "gain = 0.73"]


def test_a_nan_prints_no_figure(capsys):
    assert print_figures({"thd_db": -61.8, "hd2_db": math.nan}, "test") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hd2_db is nan" in captured.err


def test_run_folder_must_be_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_post("test", "tran.txt", lambda path: {"thd_db": -60.0}) == 1
    assert capsys.readouterr().out == ""


def test_a_failed_measurement_prints_no_figure(monkeypatch, tmp_path, capsys):
    def measure(path):
        raise ValueError(f"{path}: file not found")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_post("test", "tran.txt", measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "file not found" in captured.err


def test_the_measurement_reads_the_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_post("test", "tran.txt", lambda path: {"folder_match": float(path.parent == tmp_path)}) == 0
    assert capsys.readouterr().out == "folder_match = 1\n"
