import sys
from pathlib import Path

import pytest

from caybank import icarus
from caybank.icarus import IcarusError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write(folder, text):
    path = folder / "model.params"
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    path = write(tmp_path, "# a comment\n\nvdd_v 1.2  # supply\noffset_mv -3.5\noffset_seed 7\n")
    assert icarus.read_params(path) == {"vdd_v": 1.2, "offset_mv": -3.5, "offset_seed": 7}


def test_tt_file_gives_every_plusarg():
    params = icarus.read_params(CASES / "model_tt.params")
    arguments = icarus.plusargs(params)
    assert len(arguments) == len(icarus.PARAMETERS)
    assert f"+t_wordline_ns={params['t_wordline_ns']!r}" in arguments and "+offset_seed=1" in arguments


def test_unknown_name(tmp_path):
    with pytest.raises(IcarusError, match="unknown parameter t_word_ns"):
        icarus.read_params(write(tmp_path, "vdd_v 1.2\nt_word_ns 0.4\n"))


@pytest.mark.parametrize("line", ["vdd_v", "vdd_v 1.2 V", "vdd_v 1,2", "offset_seed 1.5", "vdd_v nan"])
def test_garbled_line(tmp_path, line):
    with pytest.raises(IcarusError, match=r"model.params:2"):
        icarus.read_params(write(tmp_path, f"t_ce_ns 0.6\n{line}\n"))


def test_order_of_lines(tmp_path):
    first = icarus.read_params(write(tmp_path, "t_ready_ns 0.9\nt_ce_ns 0.6\n"))
    second = icarus.read_params(write(tmp_path, "t_ce_ns 0.6\nt_ready_ns 0.9\n"))
    assert first == second == {"t_ready_ns": 0.9, "t_ce_ns": 0.6}


def test_repeated_and_missing_names(tmp_path):
    with pytest.raises(IcarusError, match="given twice"):
        icarus.read_params(write(tmp_path, "t_ce_ns 0.6\nt_ce_ns 0.7\n"))
    with pytest.raises(IcarusError, match="cannot read the parameter file"):
        icarus.read_params(tmp_path / "nosuch.params")
    with pytest.raises(IcarusError, match="parameters missing: t_ce_ns"):
        params = icarus.read_params(CASES / "model_tt.params")
        del params["t_ce_ns"]
        icarus.plusargs(params)


def test_model_stops_without_a_plusarg(tmp_path):
    # the runner would refuse first, so the model is called directly
    top, source, _ = icarus.BENCHES["check"]
    compiled = icarus.compile_bench(top, [icarus.MODEL, source], tmp_path / f"{top}.vvp")
    arguments = icarus.plusargs(icarus.read_params(CASES / "model_tt.params"))
    with pytest.raises(IcarusError, match="exited with"):
        icarus.simulate(compiled, [argument for argument in arguments if not argument.startswith("+tau_latch_ns=")])


def test_check_passes_at_tt(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert icarus.main(["check", "--params", str(CASES / "model_tt.params")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"
    assert (tmp_path / "caybank_tb.vvp").is_file()


def test_compile_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial begin\nendmodule\n")
    with pytest.raises(IcarusError, match="iverilog failed"):
        icarus.compile_bench("broken", [source], tmp_path / "broken.vvp")


def test_bench_without_its_figure_line(tmp_path, monkeypatch):
    source = tmp_path / "silent.sv"
    source.write_text("module silent;\n  caybank dut ();\n  initial $display(\"failures =\");\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(icarus.BENCHES, "check", ("silent", source, "failures"))
    with pytest.raises(IcarusError, match="did not end with its `failures = ` line"):
        icarus.run_bench("check", CASES / "model_tt.params")


def test_reset_has_no_unknowns_at_tt(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert icarus.main(["reset", "--params", str(CASES / "model_tt.params")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknowns = 0"
