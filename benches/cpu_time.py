#!/usr/bin/env python3
"""CPU time of the simulator run that calls this script."""
import os
import sys

SIMULATOR = "ngspice"


def stat_fields(text):
    """Name, parent and CPU ticks (user and system) from a /proc/PID/stat line."""
    name_start, name_end = text.index("(") + 1, text.rindex(")")
    rest = text[name_end + 2:].split()
    # Fields after the name, counted from the state (field 3 of proc(5))
    return text[name_start:name_end], int(rest[1]), int(rest[11]) + int(rest[12])


def simulator_seconds(pid, read=None, hertz=None):
    """User plus system CPU seconds of the nearest ancestor of PID named ngspice."""
    read = read or (lambda number: open(f"/proc/{number}/stat").read())
    hertz = hertz or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, parent, ticks = stat_fields(read(pid))
        if name == SIMULATOR:
            return ticks / hertz
        pid = parent
    raise LookupError(f"no {SIMULATOR} process above this one")


def main():
    try:
        seconds = simulator_seconds(os.getppid())
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"\ncpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
