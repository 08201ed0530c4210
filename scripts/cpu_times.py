#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

# CI's CPU seconds of ngspice for each group of configurations, planted faults included
BUDGETS = {"medboost": (("medboost", "pump_core"), 14500), "medneg": (("medneg",), 12000)}
RUN_LIMIT_S = 1200

# signoff stops a run after its bench's minutes of wall time, 30 where the key is absent
DEFAULT_MINUTES = 30
MINUTES_RATIO = 2.5

# Every ngspice deck prints its own process's CPU seconds (scripts/ngspice_cpu.py), and the command
# benches print those of the ngspice runs they start.
CPU = re.compile(r"^cpu_s = ([\d.eE+-]+)", re.M)


class ConfigError(Exception):
    pass


def read_benches(path):
    """The ngspice benches of a configuration and its included files: {name: (log file, minutes)}.

    A deck writes run.log, and a command bench with cells (its own ngspice decks) writes command.log.
    """
    data = tomllib.loads(Path(path).read_text())
    benches = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            benches[bench["name"]] = ("run.log", bench.get("minutes", DEFAULT_MINUTES))
        elif "command" in bench and "cell" in bench:
            benches[bench["name"]] = ("command.log", bench.get("minutes", DEFAULT_MINUTES))
    included = data.get("include", [])
    for include in [included] if isinstance(included, str) else included:
        benches.update(read_benches(include))
    return benches


def read_config(path):
    data = tomllib.loads(Path(path).read_text())
    name = data.get("name", Path(path).stem)
    if "$" in name:
        raise ConfigError(f"{path}: the name {name} depends on [vars]")
    return name, read_benches(path)


def group_of(config):
    for group, (members, _) in BUDGETS.items():
        if config in members:
            return group
    return None


def find_runs(top, config, benches):
    """(bench, fault, run folder, log) for each run of the configuration's ngspice benches, a planted
    fault's runs under faults/FAULT/run/. signoff sim writes elsewhere (CONFIG.sim.BENCH)."""
    runs = []
    for log in sorted((top / config).glob("**/spec/*/*/*.log")):
        parts = log.relative_to(top / config).parts
        bench = parts[-3]
        if bench not in benches or log.name != benches[bench][0]:
            continue
        fault = parts[parts.index("faults") + 1] if "faults" in parts[:-4] else None
        runs.append((bench, fault, log.parent.relative_to(top), log))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("top", type=Path, help="signoff's output folder, build/signoff")
    parser.add_argument("configs", nargs="+", help="the configurations whose runs are under top")
    args = parser.parse_args(argv)

    errors = []
    configs = {}
    for path in args.configs:
        try:
            name, benches = read_config(path)
        except (OSError, tomllib.TOMLDecodeError, ConfigError) as error:
            errors.append(f"can't read {path}: {error}")
            continue
        configs[name] = benches
        if group_of(name) is None:
            errors.append(f"configuration {name} is in no budget group")

    seconds, runs, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    config_seconds, config_runs = defaultdict(float), defaultdict(int)
    long_runs, missing, fault_missing, ran = [], [], [], set()
    for config, benches in configs.items():
        found = find_runs(args.top, config, benches)
        if not found:
            errors.append(f"no ngspice run of configuration {config} under {args.top}")
            continue
        for bench, fault, folder, log in found:
            ran.add((config, bench))
            figures = CPU.findall(log.read_text(errors="replace"))
            if not figures:
                # a planted fault may stop its run, which is how it is caught
                (fault_missing if fault else missing).append(log)
                continue
            value = float(figures[-1])
            row = f"{config}/faults/{fault}/{bench}" if fault else f"{config}/{bench}"
            seconds[row] += value
            runs[row] += 1
            config_seconds[config] += value
            config_runs[config] += 1
            longest[config, bench] = max(longest[config, bench], value)
            if value > RUN_LIMIT_S:
                long_runs.append((folder, value))

    # seconds per bench, configuration and budget group
    print(f"{'bench':<44}{'runs':>6}{'cpu s':>10}")
    for row in sorted(seconds):
        print(f"{row:<44}{runs[row]:>6}{seconds[row]:>10.1f}")
    for config in sorted(config_seconds):
        print(f"{'total ' + config:<44}{config_runs[config]:>6}{config_seconds[config]:>10.1f}")
    for group, (members, budget) in BUDGETS.items():
        present = [member for member in members if member in configs]
        if not present:
            continue
        for member in members:
            if member not in configs:
                errors.append(f"budget group {group} lacks configuration {member}")
        total = sum(config_seconds[member] for member in present)
        count = sum(config_runs[member] for member in present)
        verdict = "within" if total <= budget else "over"
        print(f"{'budget ' + ' + '.join(present):<44}{count:>6}{total:>10.1f}  against {budget} CPU seconds: "
              f"{verdict} by {abs(budget - total):.0f}")

    # single runs
    print(f"runs over {RUN_LIMIT_S} CPU seconds: {len(long_runs)}")
    for folder, value in sorted(long_runs, key=lambda item: -item[1]):
        print(f"  {folder}: {value:.0f} s")

    # time-outs against the longest runs; a bench that no row reads has no run in a sign-off
    print(f"each bench's minutes against its longest run's CPU minutes, at least {MINUTES_RATIO} times")
    print(f"{'bench':<44}{'cpu min':>10}{'minutes':>9}{'ratio':>8}")
    for config, benches in configs.items():
        for bench, (_, minutes) in sorted(benches.items()):
            if (config, bench) not in longest:
                state = "no cpu s" if (config, bench) in ran else "no run"
                print(f"{config + '/' + bench:<44}{state:>10}{minutes:>9g}")
                continue
            cpu_minutes = longest[config, bench] / 60
            ratio = minutes / cpu_minutes if cpu_minutes else float("inf")
            verdict = "ok" if ratio >= MINUTES_RATIO else "short"
            print(f"{config + '/' + bench:<44}{cpu_minutes:>10.2f}{minutes:>9g}{ratio:>8.1f}  {verdict}")

    for log in missing:
        print(f"no CPU time in {log}")
    for log in fault_missing:
        print(f"no CPU time in {log} (a planted fault's run)")
    for error in errors:
        print(f"cpu_times: {error}")
    return 1 if missing or errors else 0


if __name__ == "__main__":
    sys.exit(main())
