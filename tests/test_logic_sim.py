"""Icarus reset test of the trim search."""

import pytest

from scoria.logic_sim import (RESET_TOP, RTL, LogicSimError, count_figure, run_testbench,
                              unknown_outputs)


def write_printer(folder, text):
    """A testbench that prints the given text and stops."""
    path = folder / "printer_tb.sv"
    lines = "".join(f'        $display("{line}");\n' for line in text.splitlines())
    path.write_text("module printer_tb;\n    initial begin\n" + lines
                    + "        $finish;\n    end\nendmodule\n")
    return path


def test_clean_design_leaves_no_unknown_output(tmp_path):
    assert unknown_outputs(tmp_path) == 0


def test_unreset_done_flag_is_counted_and_named(tmp_path):
    text = RTL.read_text()
    assert text.count("done  <= 1'b0;") == 2
    copy = tmp_path / "scoria_trim_search.sv"
    copy.write_text(text.replace("done  <= 1'b0;", ""))

    assert unknown_outputs(tmp_path, rtl=copy) == 1
    assert "unknown output: done" in (tmp_path / f"{RESET_TOP}.log").read_text()


def test_missing_count_line_fails(tmp_path):
    testbench = write_printer(tmp_path, "checks = 12")
    with pytest.raises(LogicSimError, match="found 0"):
        count_figure(run_testbench(tmp_path, "printer_tb", [testbench]), "unknown_outputs")


@pytest.mark.parametrize("text", ["unknown_outputs = x", "unknown_outputs = -1",
                                  "unknown_outputs = 2 of 5", "unknown_outputs ="])
def test_garbled_count_line_fails(tmp_path, text):
    testbench = write_printer(tmp_path, text)
    with pytest.raises(LogicSimError, match="garbled"):
        count_figure(run_testbench(tmp_path, "printer_tb", [testbench]), "unknown_outputs")


def test_repeated_count_line_fails():
    with pytest.raises(LogicSimError, match="found 2"):
        count_figure("unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs")


def test_count_is_read_from_its_own_line():
    assert count_figure("unknown output: done at 70000\nunknown_outputs = 3\n",
                        "unknown_outputs") == 3


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_tb;\n    initial $display(\"x\")\nendmodule\n")
    with pytest.raises(LogicSimError, match="iverilog failed"):
        run_testbench(tmp_path, "broken_tb", [broken])


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicSimError, match="not found"):
        unknown_outputs(tmp_path, testbench=tmp_path / "absent_tb.sv")


def test_simulation_error_fails(tmp_path):
    fatal = tmp_path / "fatal_tb.sv"
    fatal.write_text("module fatal_tb;\n    initial $fatal(1, \"stop\");\nendmodule\n")
    with pytest.raises(LogicSimError, match="vvp failed"):
        run_testbench(tmp_path, "fatal_tb", [fatal])



def test_functional_testbench_passes(tmp_path):
    testbench = RTL.parents[1] / "tb" / "scoria_trim_search_tb.sv"
    output = run_testbench(tmp_path, "scoria_trim_search_tb", [testbench, RTL])
    assert count_figure(output, "failures") == 0
