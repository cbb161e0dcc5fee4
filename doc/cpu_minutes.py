# ============================================================================
# cpu_minutes.py    CPU minutes of each bench from a sign-off run
# ============================================================================

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Last file time less the first, over the files of one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="the spec folder of a run, such as build/signoff/pharb/spec")
    args = parser.parse_args()
    if not args.spec.is_dir():
        sys.exit(f"{args.spec}: no such folder")

    rows = []
    for bench in sorted(path for path in args.spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        seconds = [run_seconds(path) for path in runs]
        if not runs or None in seconds:
            sys.exit(f"{bench}: a run folder without files")
        rows.append((bench.name, len(runs), sum(seconds) / 60, max(seconds)))
    if not rows:
        sys.exit(f"{args.spec}: no bench folders")

    total = sum(minutes for _, _, minutes, _ in rows)
    print(f"| Bench | Runs | CPU minutes | Share | Longest run (s) |")
    print(f"|---|---|---|---|---|")
    for name, count, minutes, longest in sorted(rows, key=lambda row: -row[2]):
        print(f"| {name} | {count} | {minutes:.1f} | {100 * minutes / total:.0f}% | {longest:.0f} |")
    print(f"| total | {sum(row[1] for row in rows)} | {total:.1f} | | |")


if __name__ == "__main__":
    main()
