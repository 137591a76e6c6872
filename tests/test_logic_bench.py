# ============================================================================
#  test_logic_bench.py    testbench runner and its figures
# ============================================================================
import pytest

import logic_bench
from logic_bench import BenchError


@pytest.fixture
def models():
    return logic_bench.kit_models()


# ----------------------------------------------------------------------------
#  Simulation logs
# ----------------------------------------------------------------------------
def test_listed_failures_are_counted(cases):
    text = (cases / "logic_two_failures.log").read_text()
    assert logic_bench.read_figure(text, "failures", "FAIL ") == 2


def test_count_without_its_misses_fails(cases):
    text = (cases / "logic_count_mismatch.log").read_text()
    with pytest.raises(BenchError, match="lists 1 lines"):
        logic_bench.read_figure(text, "failures", "FAIL ")


def test_garbled_count_fails(cases):
    text = (cases / "logic_garbled.log").read_text()
    with pytest.raises(BenchError, match="unreadable count"):
        logic_bench.read_figure(text, "failures", "FAIL ")


def test_truncated_log_fails(cases):
    text = (cases / "logic_truncated.log").read_text()
    with pytest.raises(BenchError, match="0 lines"):
        logic_bench.read_figure(text, "failures", "FAIL ")


def test_other_figure_is_not_taken(cases):
    text = (cases / "logic_two_failures.log").read_text()
    with pytest.raises(BenchError, match="0 lines"):
        logic_bench.read_figure(text, "unknown_outputs", "UNKNOWN ")


# ----------------------------------------------------------------------------
#  Compiled stubs
# ----------------------------------------------------------------------------
def test_stub_with_two_misses(cases, tmp_path, models):
    count = logic_bench.simulate(cases / "logic_known_tb.sv", "failures", "FAIL ", tmp_path,
                                 models)
    assert count == 2


def test_stub_that_does_not_compile_fails(cases, tmp_path, models):
    with pytest.raises(BenchError, match="iverilog exited"):
        logic_bench.simulate(cases / "logic_syntax_error_tb.sv", "failures", "FAIL ", tmp_path,
                             models)


def test_stub_that_stops_with_an_error_fails(cases, tmp_path, models):
    with pytest.raises(BenchError, match="vvp exited"):
        logic_bench.simulate(cases / "logic_fatal_tb.sv", "failures", "FAIL ", tmp_path, models)


def test_stub_without_a_count_fails(cases, tmp_path, models):
    with pytest.raises(BenchError, match="0 lines"):
        logic_bench.simulate(cases / "logic_silent_tb.sv", "failures", "FAIL ", tmp_path, models)


def test_missing_testbench_fails(cases, tmp_path, models):
    with pytest.raises(BenchError, match="not found"):
        logic_bench.simulate(cases / "logic_absent_tb.sv", "failures", "FAIL ", tmp_path, models)


# ----------------------------------------------------------------------------
#  Netlist view
# ----------------------------------------------------------------------------
def test_netlist_becomes_kit_cell_verilog(cases, tmp_path):
    text = logic_bench.netlist_verilog(cases / "logic_netlist.spice", tmp_path / "absent.spice")
    assert text.splitlines() == [
        "module wake_seq (CLK, PD, BIASOK, FASTCHG, READY);",
        "    input  CLK, PD, BIASOK;",
        "    output FASTCHG, READY;",
        "    wire n1;",
        "    sky130_fd_sc_hd__clkinv_1 X1 (.A(READY), .Y(n1));",
        "    sky130_fd_sc_hd__dfrtp_1 X2 (.CLK(CLK), .D(n1), .RESET_B(PD), .Q(READY));",
        "    sky130_fd_sc_hd__dfrtp_1 X3 (.CLK(CLK), .D(1'b1), .RESET_B(BIASOK), .Q(FASTCHG));",
        "endmodule",
    ]


def test_netlist_with_swapped_ports_fails(cases, tmp_path):
    with pytest.raises(BenchError, match="has ports"):
        logic_bench.netlist_verilog(cases / "logic_netlist_ports.spice", tmp_path / "absent.spice")


def test_netlist_with_unknown_cell_fails(cases):
    kit = logic_bench.kit_folder() / "spice" / "sky130_fd_sc_hd.spice"
    with pytest.raises(BenchError, match="not a kit cell"):
        logic_bench.netlist_verilog(cases / "logic_netlist_unknown_cell.spice", kit)


def test_missing_netlist_fails(cases, tmp_path):
    with pytest.raises(BenchError, match="unreadable netlist"):
        logic_bench.netlist_verilog(cases / "logic_absent.spice", tmp_path / "absent.spice")
