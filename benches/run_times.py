"""Sum the run time of every bench run that signoff left under build/signoff.

Each run folder holds the deck and the log of one single-threaded run, so the
span between its first and its last written file is that run's time. Summed
over a bench, it is the bench's share of the CPU time of the whole sign-off.
"""
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else 0.0


def run_folders(bench):
    """Folders under a bench that hold a log, one per run."""
    return sorted({log.parent for log in bench.rglob("*.log")})


def collect(root):
    table = defaultdict(lambda: [0, 0.0])
    for config in sorted(root.iterdir()):
        if not config.is_dir() or ".sim." in config.name:
            continue
        for group in ("spec", "faults"):
            for bench in sorted((config / group).glob("*")) if (config / group).is_dir() else []:
                if not bench.is_dir():
                    continue
                for run in run_folders(bench):
                    entry = table[(config.name, group, bench.name)]
                    entry[0] += 1
                    entry[1] += run_seconds(run)
    return table


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    if not root.is_dir():
        print(f"run_times: no folder {root}", file=sys.stderr)
        return 1
    table = collect(root)
    if not table:
        print(f"run_times: no bench runs under {root}", file=sys.stderr)
        return 1
    total = 0.0
    print("| Configuration | Bench | Runs | Minutes run |")
    print("|---|---|---|---|")
    for (config, group, bench), (runs, seconds) in sorted(table.items()):
        name = bench if group == "spec" else f"fault {bench}"
        print(f"| {config} | {name} | {runs} | {seconds / 60:.1f} |")
        total += seconds
    print(f"| total | | {sum(runs for runs, _ in table.values())} | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
