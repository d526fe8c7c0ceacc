import pytest

from rxlane import icarus


def test_a_module_prints_what_it_displays(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top #(parameter int N = 1);\n"
                      "  initial begin $display(\"n = %0d\", N); $finish; end\nendmodule\n")
    assert "n = 3" in icarus.run("top", [source], tmp_path / "run", {"N": 3})
    assert "n = 1" in icarus.run("top", [source], tmp_path / "plain")


def test_a_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top; this is not verilog\nendmodule\n")
    with pytest.raises(icarus.IcarusError):
        icarus.run("top", [source], tmp_path / "run")


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(icarus.IcarusError):
        icarus.run("top", [tmp_path / "absent.sv"], tmp_path / "run")
