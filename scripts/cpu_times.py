#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from pathlib import Path


# ngspice prints 'Total analysis time' through '.options acct' or through 'rusage time'; the model
# bench prints the CPU time of its own ngspice runs as cpu_s.
ANALYSIS = r"Total analysis time \(seconds\) = ([\d.eE+-]+)"
PATTERNS = {"run.log": ANALYSIS, "stress.log": ANALYSIS, "command.log": r"^cpu_s = ([\d.eE+-]+)"}


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    seconds, runs, missing = defaultdict(float), defaultdict(int), []
    logs = [*top.glob("*/spec/*/*/run.log"), *top.glob("*/spec/*/*/stress.log"), *top.glob("*/spec/model/*/command.log")]
    # only the sign-off runs of each configuration, not the single-bench runs of signoff sim
    for log in sorted(log for log in logs if "." not in log.relative_to(top).parts[0]):
        bench = f"{log.relative_to(top).parts[0]}/{log.parent.parent.name}"
        found = re.findall(PATTERNS[log.name], log.read_text(errors="replace"), flags=re.M)
        if not found:
            missing.append(str(log))
            continue
        seconds[bench] += float(found[-1])
        runs[bench] += 1
    if not seconds and not missing:
        print(f"cpu_times: no ngspice run under {top}")
        return 1
    print(f"{'bench':<24}{'runs':>6}{'cpu s':>10}")
    for bench in sorted(seconds):
        print(f"{bench:<24}{runs[bench]:>6}{seconds[bench]:>10.1f}")
    print(f"{'total':<24}{sum(runs.values()):>6}{sum(seconds.values()):>10.1f}")
    for log in missing:
        print(f"no CPU time in {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
