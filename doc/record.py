#!/usr/bin/env python3
"""Writes a record page from a `signoff sim` output folder: figures by corner, then signoff's own table."""
import csv
import subprocess
import sys
from pathlib import Path


def commit():
    """The commit and any uncommitted changes, as git tells them now."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.split("\n")
    files = [line[3:] for line in changed if line.strip()]
    return head + (f" with uncommitted changes to {', '.join(files)}" if files else "")


def netlists(folder):
    """Which cells the run simulated as schematics and which as extracted layouts."""
    names = sorted(path.name for path in (Path(folder) / "netlists").glob("*.spice"))
    if not names:
        raise SystemExit(f"{folder}: no netlists")
    schematic = [name.split(".")[0] for name in names if name.endswith(".schematic.spice")]
    extracted = [name.split(".")[0] for name in names if not name.endswith(".schematic.spice")]
    parts = []
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    return " and ".join(parts)


def main(folder, title, command, started):
    spec = Path(folder) / "spec"
    rows = list(csv.DictReader((spec / "values.csv").open()))
    table = (spec / "table.md").read_text().strip()
    if not rows or not table:
        raise SystemExit(f"{spec}: no figures")

    places = list(dict.fromkeys(row["where"] for row in rows))
    figures = {}
    units = {}
    for row in rows:
        figures.setdefault(row["row"], {}).setdefault(row["where"], []).append(row["value"])
        units[row["row"]] = row["unit"]

    print(f"# {title}\n")
    print(f"Written by doc/record.py from the run `{command}` on commit {started}. The run simulated "
          f"{netlists(folder)}, the sections that are not drawn as their own schematics, and signoff's "
          "status words below say schematic for any run that holds one. Values are as signoff printed them.\n")
    print("| Row | Unit | " + " | ".join(places) + " |")
    print("|---|---|" + "---|" * len(places))
    for name, by_place in figures.items():
        cells = [", ".join(by_place.get(place, ["not run"])) for place in places]
        print(f"| {name} | {units[name]} | " + " | ".join(cells) + " |")
    print("\nSignoff's table of the same run, worst over the places above:\n")
    print(table)


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "--commit":
        print(commit())
    elif len(sys.argv) == 5:
        main(sys.argv[1], sys.argv[2], sys.argv[3], Path(sys.argv[4]).read_text().strip())
    else:
        raise SystemExit("usage: record.py --commit, or record.py FOLDER TITLE COMMAND COMMIT_FILE")
