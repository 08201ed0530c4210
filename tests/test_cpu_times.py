import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from cpu_times import main  # noqa: E402

MEDBOOST = """
[[bench]]
name = "wakeup"
deck = "bench/wakeup.spice"
minutes = 60

[[bench]]
name = "divider"
deck = "bench/divider.spice"

[[bench]]
name = "stress"
command = "python3 -m measure.stress_run bench/stress.spice"
minutes = 10
cell = ["pump_core"]

[[bench]]
name = "logic"
command = "python3 scripts/logic_run.py"
no_corners = "zero delays"
"""

PUMP_CORE = """
[[bench]]
name = "pump"
deck = "bench/pump.spice"
"""

# (log below the output folder, its text)
RUNS = [
    ("medboost/spec/wakeup/tt/run.log", "vout_v = 2.4\ncpu_s = 600.00\n"),
    ("medboost/spec/wakeup/slow_cold/run.log", "cpu_s = 1300.00\n"),
    ("medboost/spec/divider/tt/run.log", "vtrip_v = 2.3776\ncpu_s = 3.00\nngspice-45 done\n"),
    ("medboost/spec/stress/tt/command.log", "cpu_s = 420.00\n"),
    ("medboost/spec/logic/none/command.log", "0 failed checks\n"),
    ("medboost/faults/divider_short_leg/run/spec/divider/tt/run.log", "cpu_s = 2.00\n"),
    ("medboost/faults/divider_cap_digits/run/spec/divider/tt/run.log", "Error: timestep too small\n"),
    ("medboost.sim.wakeup/spec/wakeup/tt/run.log", "cpu_s = 9999.00\n"),
    ("pump_core/spec/pump/tt_vhold_1.5/run.log", "cpu_s = 50.00\n"),
    ("pump_core/spec/pump/tt_vhold_2.4/run.log", "cpu_s = 52.00\n"),
]


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "medboost.toml").write_text(MEDBOOST)
    (tmp_path / "pump_core.toml").write_text(PUMP_CORE)
    for name, text in RUNS:
        log = tmp_path / "signoff" / name
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
    return tmp_path


def run(tree, capsys, *configs):
    configs = configs or ("medboost", "pump_core")
    status = main([str(tree / "signoff")] + [str(tree / f"{config}.toml") for config in configs])
    return status, capsys.readouterr().out


def tables(out):
    """The seconds per bench and per configuration, {name: [runs, seconds]}, and the minutes per bench,
    {bench: [longest run's CPU minutes, minutes, ratio, verdict]}."""
    lines = out.splitlines()
    end = next(number for number, line in enumerate(lines) if line.startswith("runs over"))
    seconds = {" ".join(line.split()[:-2]): line.split()[-2:] for line in lines[1:end]
               if not line.startswith("budget")}
    minutes = {line.split()[0]: line.split()[1:] for line in lines[end:]
               if line.split()[-1:] in (["ok"], ["short"])}
    return seconds, minutes


def test_seconds_per_bench_configuration_and_group(tree, capsys):
    status, out = run(tree, capsys)
    assert status == 0, out
    assert tables(out)[0] == {
        "medboost/divider": ["1", "3.0"],
        "medboost/faults/divider_short_leg/divider": ["1", "2.0"],
        "medboost/stress": ["1", "420.0"],
        "medboost/wakeup": ["2", "1900.0"],
        "pump_core/pump": ["2", "102.0"],
        "total medboost": ["5", "2325.0"],
        "total pump_core": ["2", "102.0"],
    }
    assert "budget medboost + pump_core 7 2427.0 against 14500 CPU seconds: within by 12073" in " ".join(out.split())
    assert "logic" not in out
    assert "9999" not in out


def test_runs_over_twenty_minutes_are_listed(tree, capsys):
    status, out = run(tree, capsys)
    assert status == 0
    assert "runs over 1200 CPU seconds: 1" in out
    assert "  medboost/spec/wakeup/slow_cold: 1300 s\n" in out


def test_minutes_against_the_longest_run(tree, capsys):
    status, out = run(tree, capsys)
    assert status == 0
    minutes = tables(out)[1]
    assert minutes["medboost/wakeup"] == ["21.67", "60", "2.8", "ok"]
    assert minutes["medboost/divider"] == ["0.05", "30", "600.0", "ok"]
    assert minutes["medboost/stress"] == ["7.00", "10", "1.4", "short"]
    assert minutes["pump_core/pump"] == ["0.87", "30", "34.6", "ok"]


def test_a_run_without_cpu_time_fails(tree, capsys):
    log = tree / "signoff/medboost/spec/divider/fast_hot/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("vtrip_v = 2.3776\nTotal analysis time (seconds) = 2.85\n")
    status, out = run(tree, capsys)
    assert status == 1
    assert f"no CPU time in {log}\n" in out


def test_a_stopped_fault_run_is_listed_and_passes(tree, capsys):
    status, out = run(tree, capsys)
    assert status == 0
    log = tree / "signoff/medboost/faults/divider_cap_digits/run/spec/divider/tt/run.log"
    assert f"no CPU time in {log} (a planted fault's run)" in out


def add_configuration(tree, name, run, cpu_s):
    """A configuration with the pump bench and one run of it."""
    (tree / f"{name}.toml").write_text(PUMP_CORE)
    log = tree / f"signoff/{name}/spec/pump/{run}/run.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"cpu_s = {cpu_s:.2f}\n")


def test_medneg_has_a_budget_of_its_own(tree, capsys):
    add_configuration(tree, "medneg", "tt_vhold_1.5", 12500)
    status, out = run(tree, capsys, "medboost", "medneg", "pump_core")
    assert status == 0, out
    assert "budget medneg 1 12500.0 against 12000 CPU seconds: over by 500" in " ".join(out.split())
    assert "budget medboost + pump_core 7 2427.0" in " ".join(out.split())


def test_a_configuration_in_no_budget_group_fails(tree, capsys):
    add_configuration(tree, "spare", "tt", 1)
    status, out = run(tree, capsys, "medboost", "pump_core", "spare")
    assert status == 1
    assert "configuration spare is in no budget group" in out


def test_a_group_with_a_configuration_left_out_fails(tree, capsys):
    status, out = run(tree, capsys, "medboost")
    assert status == 1
    assert "budget group medboost lacks configuration pump_core" in out


def test_a_bench_with_no_run_is_listed_and_passes(tree, capsys):
    (tree / "pump_core.toml").write_text(PUMP_CORE + '\n[[bench]]\nname = "clock"\ndeck = "bench/clock.spice"\n')
    status, out = run(tree, capsys)
    assert status == 0, out
    assert "pump_core/clock no run 30" in " ".join(out.split())


def test_a_configuration_with_no_runs_fails(tree, capsys):
    for log in (tree / "signoff/pump_core").rglob("*.log"):
        log.unlink()
    status, out = run(tree, capsys)
    assert status == 1
    assert "no ngspice run of configuration pump_core" in out
