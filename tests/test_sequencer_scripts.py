"""Sequencer bench script tests"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("sequencer_bench", "benches/sequencer_bench.py")
sequencer_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sequencer_bench)

CASES = Path("tests/cases")


def test_count_is_read_from_the_last_line():
    print("reading the last failures line")
    output = "failures = 9\nwake-up 1 ok\nfailures = 3\n"
    assert sequencer_bench.figure(output, "failures") == 3


def test_garbled_and_missing_counts_fail():
    print("refusing garbled, negative and missing counts")
    for output in ["failures = 3x\n", "failures = -1\n", "failures =\n", "done\n"]:
        with pytest.raises(sequencer_bench.CannotRun):
            sequencer_bench.figure(output, "failures")


def test_flops_are_read_from_the_gate_model():
    print("reading two flops with escaped names")
    assert sequencer_bench.flop_names(CASES / "flow_final_gates_small.v") == [
        "\\clamp$_DFF_PN1_.IQ ", "\\count[0]$_DFF_PN0_.IQ "]


def test_vector_missing_and_absent_registers_fail():
    print("refusing a vector register, a model without registers and a missing model")
    for name in ["flow_final_gates_vector.v", "flow_final_small.v", "no_such_file.v"]:
        with pytest.raises(sequencer_bench.CannotRun):
            sequencer_bench.flop_names(CASES / name)


def test_flop_tasks_name_every_flop(tmp_path):
    print("writing the force, release and count of both flops")
    sequencer_bench.write_flops((CASES / "flow_final_gates_small.v").resolve(), tmp_path)
    text = (tmp_path / sequencer_bench.FLOPS_FILE).read_text()
    assert "localparam int FLOPS = 2;" in text
    assert text.count("force dut.") == 2 and text.count("release dut.") == 2 and text.count("count++") == 2
    assert "force dut.\\count[0]$_DFF_PN0_.IQ  = 1'bx;" in text


def test_final_run_refuses_a_missing_model_and_other_arguments(capsys):
    print("refusing a missing final model and unknown arguments")
    for argv in [["--final", "no_such_model.v"], ["--final"], ["--gates", "model.v"]]:
        assert sequencer_bench.main("failures", "tests/seq/noa_seq_tb.sv", argv=argv) == 1
    assert " = " not in capsys.readouterr().out
