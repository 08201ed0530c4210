#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from pathlib import Path

# medboost's share of CI's ngspice time, both configurations with their planted faults, and the
# longest single run
BUDGET_S = 5500
RUN_LIMIT_S = 1200

# ngspice prints 'Total analysis time' through '.options acct' or through 'rusage time'; the model
# bench prints the CPU time of its own ngspice runs as cpu_s.
ANALYSIS = r"Total analysis time \(seconds\) = ([\d.eE+-]+)"
PATTERNS = {"run.log": ANALYSIS, "stress.log": ANALYSIS, "command.log": r"^cpu_s = ([\d.eE+-]+)"}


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
    logs = [log for log in logs if log.name != "command.log" or log.parent.parent.name == "model"]
    for log in sorted(logs):
        found = re.findall(PATTERNS[log.name], log.read_text(errors="replace"), flags=re.M)
        config, bench = bench_of(log, top)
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
