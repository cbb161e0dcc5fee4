#!/usr/bin/env python3
# ============================================================================
# sim_runs.py    Run count and row table of a signoff sim
# ============================================================================
"""Say how many runs `signoff sim` will start for a bench, and print the
table of rows that it leaves.

The count follows `signoff help spec`: a row runs at each of its corners
(every corner when it names none, the typical one when it has samples and
names none), at every combination of its at conditions, once or once for
each sample, and rows that meet at the same corner, conditions and sample
share one run.
"""

import argparse
import itertools
import os
import sys
import tomllib
from pathlib import Path

TYPICAL = ("tt", "typ", "typ", "typ")


class ConfigError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load(path, seen=()):
    """Corners, benches and rows of a configuration and the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise ConfigError(f"{path} includes itself")
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    found = {key: list(settings.get(key, [])) for key in ("corner", "bench", "spec")}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load(os.path.expandvars(name), (*seen, path.resolve()))
        for key in found:
            found[key] += more[key]
    return found


def process(corner):
    return tuple(corner.get(key, default) for key, default in
                 (("process", "tt"), ("res", "typ"), ("cap", "typ"), ("hbt", "typ")))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def chosen_rows(settings, bench, samples=None):
    """The rows that `signoff sim CONFIG bench [--samples N]` runs, with their
    sample counts; a bench that no row asks for runs as one nameless row."""
    rows = []
    for row in settings["spec"]:
        if row.get("figure", "").rpartition(".")[0] != bench:
            continue
        count = row.get("samples", 0)
        if count and samples == 0:
            continue
        rows.append(row | {"samples": count and (samples or count)})
    if not any(row["samples"] or not samples for row in rows):
        rows.append({"name": "", "samples": samples or 0})
    return rows


def runs(settings, bench, corners=None, samples=None):
    """Every run as (corner, conditions, sample), in order, and the rows."""
    known = {corner["name"]: corner for corner in settings["corner"]}
    if bench not in [entry.get("name") for entry in settings["bench"]]:
        raise ConfigError(f"there is no bench {bench}")
    if not known:
        raise ConfigError("the configuration has no corner")
    typical = min(known, key=lambda name: process(known[name]) != TYPICAL)
    rows = chosen_rows(settings, bench, samples)
    found = {}
    for row in rows:
        names = corners or row.get("corners") or ([typical] if row["samples"] else list(known))
        if unknown := [name for name in names if name not in known]:
            raise ConfigError(f"there is no corner {', '.join(unknown)}")
        at = {name.lower(): value if isinstance(value, list) else [value]
              for name, value in sorted(row.get("at", {}).items())}
        for corner, values, sample in itertools.product(dict.fromkeys(names), itertools.product(*at.values()),
                                                        range(row["samples"]) if row["samples"] else [None]):
            found[(corner, tuple(zip(at, values)), sample)] = True
    return list(found), [row for row in rows if row.get("name")]


def plural(count, word):
    return f"{count} {word}" + "s" * (count != 1)


def describe(bench, found, rows, cores, order):
    """One line: the runs, the cores, the rows and each corner's share, the
    corners in the configuration's order."""
    counts = [(name, sum(corner == name for corner, _, _ in found)) for name in order]
    shares = ", ".join(f"{name} {count}" for name, count in counts if count)
    sampled = sum(sample is not None for _, _, sample in found)
    chosen = f"for {plural(len(rows), 'row')}" if rows else "for no row"
    mismatch = f"; {sampled} of them mismatch samples" if sampled else ""
    return (f"{bench}: {plural(len(found), 'run')} on {plural(min(cores, len(found)), 'core')}, "
            f"{chosen} ({shares}{mismatch})")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(out, bench):
    """The spec table that signoff sim left under out, and its run folders;
    False when there is no table."""
    path = Path(out) / "spec" / "table.md"
    if not path.is_file():
        print(f"{path} was not written")
        return False
    folders = [folder for folder in (Path(out) / "spec" / bench).glob("*") if folder.is_dir()]
    print(f"\n{path}, from {plural(len(folders), 'run')} of {bench}:\n")
    print(path.read_text().rstrip())
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("count", help="runs that signoff sim will start for a bench")
    count.add_argument("config")
    count.add_argument("bench")
    count.add_argument("-j", dest="cores", type=int, default=1, help="cores given to signoff sim")
    count.add_argument("--corner", help="corners with commas between them, as signoff sim takes them")
    count.add_argument("--samples", type=int, help="samples, as signoff sim takes them")
    shown = commands.add_parser("table", help="print the spec table that signoff sim left")
    shown.add_argument("out", help="the --out folder of signoff sim")
    shown.add_argument("bench")
    args = parser.parse_args(argv)

    if args.command == "table":
        return 0 if table(args.out, args.bench) else 1
    try:
        settings = load(args.config)
        found, rows = runs(settings, args.bench, args.corner.split(",") if args.corner else None, args.samples)
    except ConfigError as error:
        sys.exit(f"sim_runs: {args.config}: {error}")
    print(describe(args.bench, found, rows, max(1, args.cores), [corner["name"] for corner in settings["corner"]]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
