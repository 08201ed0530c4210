import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT_PORTS = """.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def convert(tmp_path, json_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT_PORTS)
    spice, verilog = tmp_path / "ctrl.spice", tmp_path / "ctrl_registers.v"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cells_to_spice.py"), str(json_path), "ctrl", str(kit),
                           str(spice), str(verilog)], capture_output=True, text=True)
    return done, spice, verilog


def test_registers_and_their_logic_go_to_icarus_and_port_gates_stay_cells(tmp_path):
    done, spice, verilog = convert(tmp_path, CASES / "controller_cells.json")
    assert done.returncode == 0, done.stderr
    cells = [line.split()[-1] for line in spice.read_text().splitlines() if line.startswith("x")]
    assert sorted(cells) == ["sg13g2_inv_1", "sg13g2_lgcp_1", "sg13g2_nor2_1"]
    text = verilog.read_text()
    assert "sg13g2_dfrbpq_1" in text and text.count("sg13g2_inv_1") == 1
    bridge = next(line for line in spice.read_text().splitlines() if line.startswith("aregisters"))
    assert bridge.split("]")[0].split("[")[1].split() == ["cmp_d", "gated_ck_d", "pd_d"]
    assert "ready_d loaded" in bridge
    assert (tmp_path / "ctrl_registers.nets").read_text().split() == ["ready"]
    parked = (tmp_path / "ctrl_registers_parked.spice").read_text()
    assert "d_cosim" in parked and "ic=0" in parked


def test_a_cell_the_kit_lacks_fails(tmp_path):
    design = json.loads((CASES / "controller_cells.json").read_text())
    design["modules"]["ctrl"]["cells"]["$abc$3"]["type"] = "sg13g2_nor2_4"
    changed = tmp_path / "changed.json"
    changed.write_text(json.dumps(design))
    done, _, _ = convert(tmp_path, changed)
    assert done.returncode != 0
    assert "sg13g2_nor2_4, which is no kit cell" in done.stderr


def test_a_missing_module_fails(tmp_path):
    design = tmp_path / "empty.json"
    design.write_text(json.dumps({"modules": {}}))
    done, _, _ = convert(tmp_path, design)
    assert done.returncode != 0 and "no module ctrl" in done.stderr

