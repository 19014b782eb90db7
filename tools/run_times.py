"""Time of every simulation run that signoff left in a run folder, summed per bench.

Each run is one ngspice thread, so a run's time is its CPU time on an unloaded core. A run's
time is taken from its folder: the newest file less the oldest.
"""

import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")


class RunTimeError(RuntimeError):
    pass


def run_folders(root):
    """Folders that hold a simulation's log and no further run below them."""
    folders = {path.parent for name in LOGS for path in Path(root).rglob(name)}
    return sorted(folder for folder in folders
                  if not any(other != folder and folder in other.parents for other in folders))


def run_seconds(folder):
    # A link (d_cosim's image) carries the time of the file it points to, not of the run.
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise RunTimeError(f"{folder}: too few files to time the run")
    return max(times) - min(times)


def summary(root):
    """(bench, runs, total seconds, longest seconds) per bench, where a bench is the folder above its runs."""
    root = Path(root)
    benches = defaultdict(list)
    for folder in run_folders(root):
        benches[str(folder.parent.relative_to(root))].append(run_seconds(folder))
    if not benches:
        raise RunTimeError(f"{root}: no run folders")
    return [(bench, len(times), sum(times), max(times)) for bench, times in sorted(benches.items())]


def main(roots):
    for root in roots:
        print(f"== run times under {root}: bench, runs, summed run time (one thread a run), longest run")
        for bench, runs, total, longest in summary(root):
            print(f"{bench:48s} {runs:4d} {total:8.0f} s {longest:7.0f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["build/signoff"])
    except (RunTimeError, OSError) as error:
        sys.exit(f"run_times: {error}")
