"""What every record page shares: the run it came from, the limits, and writing it."""
import json
import re
import sys
import tomllib
from pathlib import Path

from measure import RecordError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import record  # noqa: E402

LIMITS = ROOT / "signoff" / "rosbiq.limits.toml"
EXIT = re.compile(r"^signoff sim exit (\d+)$")


class Run:
    """A signoff sim output folder with FOLDER.commit and FOLDER.log beside it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        commit_file = self.folder.with_name(self.folder.name + ".commit")
        log_file = self.folder.with_name(self.folder.name + ".log")
        for path in (self.folder, commit_file, log_file):
            if not path.exists():
                raise RecordError(f"{path}: missing")
        self.commit = commit_file.read_text().strip()
        lines = log_file.read_text(errors="replace").splitlines()
        codes = [int(match.group(1)) for match in map(EXIT.match, lines) if match]
        if not codes:
            raise RecordError(f"{log_file}: no line with signoff sim's exit status")
        self.status = codes[-1]
        self.log_lines = lines

    def netlists(self):
        return record.netlists(self.folder)

    def bench(self, name, corner):
        return self.folder / "spec" / name / corner


def limits():
    """Each locked row's min and max by name."""
    data = tomllib.loads(LIMITS.read_text())
    return {row["name"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])}


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "reported"


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def failure_section(failures):
    if not failures:
        return "## Failures\n\nNone.\n"
    return "## Failures\n\n" + "\n".join(f"- {line}" for line in failures) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(path.suffix + ".part")
    scratch.write_text(text)
    scratch.replace(path)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|"*len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def finish(page, text, folder, figures, summary, failures):
    """Writes the page and its figures, prints the summary and failures, and gives the exit code."""
    write(page, text)
    (Path(folder) / "figures.json").write_text(json.dumps(figures, indent=1))
    for line in summary:
        print(line)
    print(f"{len(failures)} failures" + "".join(f"\n  {line}" for line in failures))
    return 1 if failures else 0


def run_record(record_name, main):
    """Runs a record's main, so that an unusable run stops it with one line and exit code 1."""
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"{record_name} record failed: {error}", file=sys.stderr)
        sys.exit(1)


def runs_with_models(run_name):
    """Arguments RUN MODELS PAGE of a record beside the model bench, both runs, and their failed exits."""
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("models")
    parser.add_argument("page")
    args = parser.parse_args()
    run, models = Run(args.run), Run(args.models)
    failures = [f"signoff sim exited with {each.status} in {name}"
                for name, each in ((run_name, run), ("the model bench run", models)) if each.status != 0]
    return args, run, models, failures
