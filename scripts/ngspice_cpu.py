#!/usr/bin/env python3
"""Prints the CPU seconds (user and system) that the ngspice process running this deck has used.

ngspice's own 'Total analysis time' is elapsed time, which grows with every other run that shares a core.
"""
import os
import sys


def stat(pid):
    with open(f"/proc/{pid}/stat") as file:
        head, tail = file.read().rsplit(")", 1)
    return head.split("(", 1)[1], tail.split()


def main():
    pid = os.getppid()
    while pid > 1:
        name, fields = stat(pid)
        if name == "ngspice":
            print(f"cpu_s = {(int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'):.2f}")
            return 0
        pid = int(fields[1])
    print("ngspice_cpu: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
