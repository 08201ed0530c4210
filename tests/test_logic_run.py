import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))

import logic_run  # noqa: E402
from logic_run import RunError, figure, icarus_cells  # noqa: E402

TWO_CELLS = """module sg13g2_a21o_1 (X, A1, A2, B1);
\toutput X;
\tinput A1, A2, B1;
\tand (int_fwire_0, A1, A2);
\tor (X, int_fwire_0, B1);
\tspecify
\t\tif (B1 == 1'b0)
\t\t\t(posedge A1 => (X : A1)) = (0.0,0.0);
\t\tifnone 
\t\t\t(posedge A1 => (X : A1)) = (0.0,0.0);
\t\t(B1 => X) = (0.0,0.0);
\tendspecify
endmodule
module sg13g2_inv_1 (Y, A);
\toutput Y;
\tinput A;
\tnot (Y, A);
endmodule
"""


# kit cell views

def test_ifnone_paths_are_dropped_and_the_rest_kept():
    text = icarus_cells(TWO_CELLS)
    assert "ifnone" not in text
    assert text.count("(posedge A1 => (X : A1)) = (0.0,0.0);") == 1
    assert "(B1 => X) = (0.0,0.0);" in text
    assert "module sg13g2_inv_1 (Y, A);" in text
    assert text.count("endmodule") == 2


def test_views_without_a_kit_cell_fail():
    with pytest.raises(RunError, match="no sg13g2 cell"):
        icarus_cells("module nokit_inv_1 (Y, A);\nendmodule\n")


# figures

def test_figure_is_read_from_its_own_line():
    output = "reset test: 97 cases\nunknown_outputs = 3\n$finish called\n"
    assert figure(output, "unknown_outputs") == 3


def test_missing_figure_fails():
    with pytest.raises(RunError, match="0 values of failures"):
        figure("bench: 12 checks\n", "failures")


def test_repeated_or_garbled_figure_fails():
    with pytest.raises(RunError, match="2 values"):
        figure("failures = 0\nfailures = 1\n", "failures")
    with pytest.raises(RunError, match="0 values"):
        figure("failures = x\n", "failures")


# whole runs

def test_compile_error_exits_non_zero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module medboost_ctrl (input logic ck;\nendmodule\n")
    monkeypatch.setitem(logic_run.CONTROLLER_VIEWS, "rtl", broken)
    assert logic_run.main(["--out", str(tmp_path / "run")]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_missing_netlist_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(logic_run.CONTROLLER_VIEWS, "netlist", tmp_path / "medboost_ctrl.v")
    assert logic_run.main(["--out", str(tmp_path / "run")]) == 1
    assert "is missing" in capsys.readouterr().err
