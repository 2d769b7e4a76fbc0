#!/usr/bin/env python3
"""CPU seconds of the ngspice process that runs this script from its deck, with the processes that it waited for.

A bench deck calls it last, through the shell, and echoes the figure as deck_cpu_seconds for scripts/bench_times.py.
A run's wall time is no measure of its cost when signoff runs more processes than the machine has cores; the CPU
time that the kernel counts for the process is."""

import os
import sys


def stat(pid):
    """(command name, parent pid, CPU seconds of the process and of its waited-for children) from /proc."""
    with open(f"/proc/{pid}/stat") as file:
        text = file.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields[0] is the state (field 3 of proc(5)), so field N of proc(5) is fields[N - 3]
    ticks = sum(int(fields[number - 3]) for number in (14, 15, 16, 17))
    return name, int(fields[1]), ticks / os.sysconf("SC_CLK_TCK")


def ngspice_seconds(pid):
    """CPU seconds of the nearest ancestor of pid that is ngspice."""
    while pid > 1:
        name, parent, seconds = stat(pid)
        if name.startswith("ngspice"):
            return seconds
        pid = parent
    raise LookupError("no ngspice process above this one")


def main():
    try:
        seconds = ngspice_seconds(os.getppid())
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        return 1
    print(f"{seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
