import os
import re
import subprocess
from pathlib import Path

from measure.stress_run import inline
from measure.waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"(?im)^(error|fatal)\b|simulation\(s\) aborted|no such vector|singular matrix")
STALL = re.compile(r"(?i)timestep too small; time = ([-+\d.e]+)")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SOURCES = ["model/medboost.sv", "model/sg13g2_lgcp_1.sv", "rtl/medboost_ctrl.sv", "model/schedule_tb.sv"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_params(deck):
    """The numeric .param values of a deck, in SI units (1u is 1e-6), so that the scripts read the deck's own timing."""
    values = {}
    for line in (ROOT / deck).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number, suffix in re.findall(r"(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\b", line[6:], re.I):
            values[name.lower()] = float(number) * SUFFIXES.get(suffix.lower(), 1.0)
    return values


def set_params(lines, values):
    """The deck's lines with the named .param values replaced."""
    done = set()
    changed = []
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line, count = re.subn(rf"(?i)\b{name}\s*=\s*[^\s]+", f"{name}={value:.6g}", line)
                done |= {name} if count else set()
        changed.append(line)
    missing = set(values) - done
    if missing:
        raise MeasureError(f"the deck sets no .param {', '.join(sorted(missing))}")
    return changed


class Runner:
    """Simulations in one folder, each on one thread, with their CPU time summed."""

    def __init__(self, folder, header=None, cells=None):
        self.folder = Path(folder).resolve()
        self.header, self.cells = (Path(path).resolve() if path else None for path in (header, cells))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = 0.0
        # ngspice reads the .spiceinit of its working folder first, so signoff's own (the configuration's
        # [spice] init, the step control among it) is copied in when there is one
        signoff_init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
        if signoff_init.is_file():
            lines = signoff_init.read_text().splitlines()
        else:
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
            lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {kit / name}" for name in OSDI)]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, command, quiet=False):
        before = os.times()
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(command, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        after = os.times()
        seconds = after.children_user + after.children_system - before.children_user - before.children_system
        self.cpu += seconds
        if not quiet:
            print(f"cpu_{name}_s = {seconds:.1f}")
        if done.returncode:
            raise MeasureError(f"{command[0]} exited with {done.returncode} in the {name} run; see {self.folder / (name + '.log')}")

    def spice(self, name, deck, vectors, params=None):
        """One deck through ngspice, with the bench's header and cells and any .param values replaced; returns its waveforms."""
        body = set_params(inline(ROOT / deck), params or {})
        lines = [f"* {name} run of the model bench, from {deck}", f".include {self.header}", f".include {self.cells}",
                 *body, ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {name}.txt {vectors}", ".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        try:
            self.run(name, ["ngspice", "-b", f"{name}.sp"])
        finally:
            text = log.read_text(errors="replace") if log.is_file() else ""
            stall = STALL.search(text)
            if stall:
                raise MeasureError(f"ngspice stopped with 'timestep too small' at {float(stall[1]) * 1e6:.3f} us in the {name} run; see {log}")
        if ERRORS.search(text):
            raise MeasureError(f"ngspice failed in the {name} run; see {log}")
        return read_wrdata(self.folder / f"{name}.txt")

    def compile(self, params_folder, name="model", load_capacitance=None):
        """The model and its schedule testbench in Icarus, with medboost_params.svh from params_folder."""
        program = self.folder / f"{name}.vvp"
        sources = [str(ROOT / source) for source in SOURCES]
        load = [f"-Pschedule_tb.load_capacitance={load_capacitance:.6g}"] if load_capacitance else []
        self.run(f"{name}_compile", ["iverilog", "-g2012", *load, "-I", str(Path(params_folder).resolve()), "-o", str(program),
                                     *sources], quiet=True)
        return program

    def schedule(self, program, name, vdd, stop, events, sample=1e-9, vref=0.6):
        """Runs the model on a schedule of (time, load current, pd) events; returns its waveforms."""
        lines = []
        for when, iload, pd in events:
            lines.append(f"{when * 1e9:.4f} {iload:.6e} {int(pd)}")
        (self.folder / f"{name}_schedule.txt").write_text("\n".join(lines) + "\n")
        self.run(name, ["vvp", "-n", str(program), f"+vdd={vdd}", f"+vref={vref}", f"+stop={stop * 1e9}",
                        f"+sample={sample * 1e9}", f"+schedule={name}_schedule.txt", f"+out={name}.txt"], quiet=True)
        log = (self.folder / f"{name}.log").read_text(errors="replace")
        if re.search(r"(?im)^(error|fatal)\b|\$fatal", log) or "FATAL" in log:
            raise MeasureError(f"the model failed in the {name} run; see {self.folder / (name + '.log')}")
        return read_wrdata(self.folder / f"{name}.txt")


def wakeup_schedule(release, iload):
    """Parked from the start (a pd edge just after zero, so the controller sees its reset), released at release."""
    return [(0.0, iload, 0), (0.1e-9, iload, 1), (release, iload, 0)]
