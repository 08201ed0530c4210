import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CHECK = ROOT / "scripts" / "isolation_ties.py"
FLOATING = ROOT / "tests" / "faults" / "pump_core_isolation_float.patch"
OUTPUTS = ["v1", "v2", "vout"]


def draw(folder, patch=None):
    (folder / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "pump_core.tcl", folder / "layout")
    if patch:
        subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], check=True, capture_output=True)

    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    magicrc = Path(kit_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    build = folder / "build"
    build.mkdir()
    with open(build / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(folder / "layout" / "pump_core.tcl")],
                       cwd=build, stdout=log, stderr=subprocess.STDOUT, check=True, timeout=300,
                       env={**os.environ, "PDK_ROOT": kit_root})
    gds = build / "pump_core.gds"
    assert gds.is_file(), (build / "magic.log").read_text()
    return gds


def run_check(gds, outputs=OUTPUTS):
    return subprocess.run([sys.executable, str(CHECK), str(gds), *outputs], capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("drawn"))


def test_drawn_core_ties_every_isolation_to_its_stage_output(drawn):
    result = run_check(drawn)
    assert result.returncode == 0, result.stdout + result.stderr
    for stage, output in enumerate(OUTPUTS, 1):
        assert f"stage {stage} " in result.stdout and f"tied to {output}" in result.stdout


def test_floating_isolation_fails(tmp_path):
    result = run_check(draw(tmp_path, FLOATING))
    assert result.returncode == 1
    assert result.stdout.count("floats") == len(OUTPUTS)


def test_outputs_in_the_wrong_order_fail(drawn):
    result = run_check(drawn, ["v1", "vout", "v2"])
    assert result.returncode == 1
    assert "reaches v2, not vout" in result.stdout


def test_wrong_stage_count_fails(drawn):
    result = run_check(drawn, ["v1", "v2"])
    assert result.returncode == 1
    assert "3 deep n-wells for 2 stage outputs" in result.stdout


def test_missing_or_garbled_gds_fails(tmp_path):
    assert run_check(tmp_path / "pump_core.gds").returncode == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    result = run_check(garbled)
    assert result.returncode == 1
    assert "unreadable" in result.stdout
