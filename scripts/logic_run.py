import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

CONTROLLER_VIEWS = {
    "rtl": ROOT / "rtl/medboost_ctrl.sv",
    "netlist": ROOT / "build/synth/medboost_ctrl.v",
}
POWER_UP_MODES = {0: "clock running", 1: "clock stopped low", 2: "clock stopped high"}
MODEL = ROOT / "model/medboost.sv"
MODEL_PARAMETERS = ROOT / "model/params"


class RunError(Exception):
    pass


# Icarus refuses the kit's ifnone paths even with specify blocks off. Every path in the kit's views
# has zero delay, so they are dropped from the copy that is compiled.
def icarus_cells(text):
    if not re.search(r"^module sg13g2_\w+", text, re.MULTILINE):
        raise RunError("no sg13g2 cell module in the kit's Verilog")
    return re.sub(r"\bifnone\s+\([^;]*;", "", text)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"the simulation printed {len(values)} values of {name}, not one")
    return int(values[0])


def simulate(sources, top, out, label, plusargs=(), includes=()):
    image = out / f"{label}.vvp"
    options = [f"-I{folder}" for folder in includes]
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"iverilog failed on {label}:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (out / f"{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"vvp failed on {label} (exit {run.returncode}), see {out / label}.log")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller reset test and testbench in Icarus")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        cells = out / "sg13g2_stdcell.v"
        cells.write_text(icarus_cells((KIT_VERILOG / "sg13g2_stdcell.v").read_text()))
        library = [cells, KIT_VERILOG / "sg13g2_udp.v"]

        # reset test
        unknown_outputs = 0
        for view, controller in CONTROLLER_VIEWS.items():
            if not controller.exists():
                raise RunError(f"{controller} is missing (make synth)")
            for mode, mode_name in POWER_UP_MODES.items():
                output = simulate([ROOT / "tests/logic/reset_test.sv", controller, *library], "reset_test", out,
                                  f"reset_{view}_{mode}", [f"+power_up={mode}"])
                count = figure(output, "unknown_outputs")
                print(f"reset test, {view}, power-up with {mode_name}: {count} unknown outputs")
                unknown_outputs += count

        # testbench around the model
        output = simulate([ROOT / "tests/logic/controller_bench.sv", MODEL, CONTROLLER_VIEWS["rtl"], *library],
                          "controller_bench", out, "bench", includes=[MODEL_PARAMETERS])
        failures = figure(output, "failures")
        for line in output.splitlines():
            if line.startswith(("FAIL", "bench:")):
                print(line)
    except (RunError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
