#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from pathlib import Path

# medboost's share of CI's ngspice time, both configurations with their planted faults, and the
# longest single run
BUDGET_S = 5500
RUN_LIMIT_S = 1200

# The whole-macro decks print their ngspice process's CPU seconds as cpu_s (scripts/ngspice_cpu.py),
# and the stress and model benches print those of their own ngspice runs. The block benches are
# batch decks, whose measures need ngspice's batch mode, so only ngspice's 'Total analysis time'
# stands for them: elapsed time, which overstates CPU time where runs share a core, and is marked so.
CPU = r"^cpu_s = ([\d.eE+-]+)"
ELAPSED = r"Total analysis time \(seconds\) = ([\d.eE+-]+)"
PATTERNS = {"run.log": CPU, "command.log": CPU}


def bench_of(log, top):
    """configuration/bench for a run of the configuration, configuration/fault/bench for a planted fault's run."""
    parts = log.relative_to(top).parts
    config, spec = parts[0], len(parts) - 1 - parts[::-1].index("spec")
    fault = next((part for part in parts[1:spec] if part.startswith("fault")), None)
    bench = parts[spec + 1]
    return config, f"{config}/{fault}/{bench}" if fault else f"{config}/{bench}"


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    seconds, runs, missing, long_runs = defaultdict(float), defaultdict(int), [], []
    fault_missing = []
    configs = defaultdict(float)
    # only the sign-off runs of each configuration, not the single-bench runs of signoff sim
    logs = [log for name in PATTERNS for log in top.glob(f"*/**/{name}")
            if "." not in log.relative_to(top).parts[0] and "spec" in log.relative_to(top).parts]
    logs = [log for log in logs if log.name != "command.log" or log.parent.parent.name in ("model", "stress")]
    for log in sorted(logs):
        text = log.read_text(errors="replace")
        found = re.findall(PATTERNS[log.name], text, flags=re.M)
        config, bench = bench_of(log, top)
        if not found and log.name == "run.log":
            found = re.findall(ELAPSED, text)
            if found:
                bench += " (elapsed)"
        if not found:
            # a planted fault may stop its run, which is how it is caught
            (fault_missing if "/fault" in bench else missing).append(str(log))
            continue
        value = float(found[-1])
        seconds[bench] += value
        runs[bench] += 1
        configs[config] += value
        if value > RUN_LIMIT_S:
            long_runs.append((log.parent.relative_to(top), value))
    if not seconds:
        print(f"cpu_times: no ngspice run under {top}")
        return 1

    print(f"{'bench':<40}{'runs':>6}{'cpu s':>10}")
    for bench in sorted(seconds):
        print(f"{bench:<40}{runs[bench]:>6}{seconds[bench]:>10.1f}")
    for config in sorted(configs):
        print(f"{'total ' + config:<40}{'':>6}{configs[config]:>10.1f}")
    total = sum(configs.values())
    print(f"{'total':<40}{sum(runs.values()):>6}{total:>10.1f}  against {BUDGET_S} CPU seconds: "
          f"{'within' if total <= BUDGET_S else 'over'} by {abs(BUDGET_S - total):.0f}")
    longest = max((value, str(folder)) for folder, value in long_runs) if long_runs else None
    print(f"runs over {RUN_LIMIT_S} CPU seconds: {len(long_runs)}" + (f" (longest {longest[1]}, {longest[0]:.0f} s)" if longest else ""))
    for folder, value in long_runs:
        print(f"  {folder}: {value:.0f} s")
    for log in missing:
        print(f"no CPU time in {log}")
    for log in fault_missing:
        print(f"no CPU time in {log} (a planted fault's run)")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
