"""What every record page shares: the run it came from, the limits, and writing it."""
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
