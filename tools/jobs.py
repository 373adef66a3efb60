"""Prints how many simulations signoff may run at once on this machine: make JOBS=$(python3 tools/jobs.py)."""

import os
import sys

# peak resident memory of one whole-macro ngspice run (pattern and access decks) with the kit's
# models, from GNU time; the smaller benches need far less, so the macro runs set the bound
RUN_PEAK_BYTES = 3.0e9
# left to signoff itself, the layout tools and the rest of the machine
RESERVE_BYTES = 1.5e9


def available_bytes(meminfo):
    """MemAvailable of /proc/meminfo, in bytes."""
    for line in meminfo.splitlines():
        name, _, rest = line.partition(":")
        if name == "MemAvailable":
            value, unit = rest.split()
            if unit != "kB":
                raise ValueError(f"MemAvailable in {unit}, not kB")
            return int(value) * 1024
    raise ValueError("no MemAvailable line in /proc/meminfo")


def jobs(cores, available):
    """Runs at once: one a core, and no more than the free memory holds at the peak of a macro run."""
    if cores < 1:
        raise ValueError(f"{cores} cores")
    by_memory = int((available - RESERVE_BYTES) // RUN_PEAK_BYTES)
    if by_memory < 1:
        raise ValueError(f"{available / 1e9:.1f} GB free holds no whole-macro run of {RUN_PEAK_BYTES / 1e9:.1f} GB")
    return min(cores, by_memory)


def main():
    with open("/proc/meminfo") as file:
        available = available_bytes(file.read())
    print(jobs(len(os.sched_getaffinity(0)), available))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"tools/jobs.py: {error}", file=sys.stderr)
        sys.exit(1)
