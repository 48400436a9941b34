"""Runs model/records_tb.sv in Icarus and reads what it wrote."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import NOMINAL_HZ, RecordError, cutoff, settled, step_response

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
STEP_S = 1e-9
STEP_V = 0.01
SEARCHED = re.compile(r"^#.*searched trim code (\d)\b")


@dataclass
class Block:
    range_bit: int
    code: int
    decimate: int
    before: np.ndarray
    samples: np.ndarray


@dataclass
class Record:
    mode: str
    values: np.ndarray
    blocks: list


def searched_code(param_file):
    """The trim code that the model bench searched, from its parameter file's comment."""
    path = Path(param_file)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        match = SEARCHED.match(line)
        if match:
            return int(match.group(1))
    raise RecordError(f"{path}: no comment naming the searched trim code")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[-1] != "end":
        raise RecordError(f"{path}: ends before its end line")
    head = lines[0].split()
    if len(head) != 3 or head[0] != "copies" or head[1] not in ("step", "tone"):
        raise RecordError(f"{path}:1: expected 'copies step|tone N'")
    mode, copies = head[1], int(head[2])

    def numbers(number, words):
        try:
            values = np.array([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if len(values) != copies or not np.all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: expected {copies} finite values")
        return values

    values = None
    blocks = []
    current = None
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        if not words:
            raise RecordError(f"{path}:{number}: empty line")
        if words[0] in ("scale", "vpp") and values is None:
            values = numbers(number, words[1:])
        elif words[0] == "block" and len(words) == 4:
            current = {"head": [int(word) for word in words[1:]], "before": None, "samples": []}
            blocks.append(current)
        elif words[0] == "before" and current is not None and current["before"] is None:
            current["before"] = numbers(number, words[1:])
        elif words[0] == "sample" and current is not None:
            current["samples"].append(numbers(number, words[1:]))
        else:
            raise RecordError(f"{path}:{number}: unexpected line: {line[:60]}")
    if values is None or not blocks:
        raise RecordError(f"{path}: no values or no blocks")
    out = []
    for block in blocks:
        if not block["samples"]:
            raise RecordError(f"{path}: block {block['head']} has no samples")
        before = block["before"] if block["before"] is not None else np.zeros(copies)
        out.append(Block(*block["head"], before, np.array(block["samples"])))
    return Record(mode, values, out)


def run(workdir, param_file, **parameters):
    """Compile and run the record testbench; parameters are its own, by name."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(param_file).is_file():
        raise RecordError(f"{param_file}: missing")
    out_file = workdir / "records_out.txt"
    settings = {"PARAM_FILE": str(Path(param_file).resolve()), "OUT_FILE": str(out_file), **parameters}
    options = []
    for name, value in settings.items():
        if isinstance(value, str):
            text = f'"{value}"'
        elif isinstance(value, (int, np.integer)):
            text = str(int(value))
        else:
            text = repr(float(value))
        options.append(f"-Precords_tb.{name}={text}")
    binary = workdir / "records_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "records_tb", "-o", str(binary), *options,
               str(MODEL / "records_tb.sv"), str(MODEL / "rosbiq_filter.sv")]
    compiled = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    # iverilog reports a -P value that it can't read, keeps the default and exits with 0
    said = (compiled.stdout + compiled.stderr).lower()
    if compiled.returncode != 0 or "error" in said or "warning" in said:
        raise RecordError(f"iverilog: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    (workdir / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RecordError(f"vvp exited with {ran.returncode}: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return read_record(out_file)


def block_response(block, freqs):
    """Complex response of every copy of a step block at freqs (rows), copies as columns."""
    if not np.all(np.abs(block.before) <= 1e-6*STEP_V):
        raise RecordError(f"range {block.range_bit}, code {block.code}: the state was not at rest before the step")
    if not np.all(settled(block.samples)):
        raise RecordError(f"range {block.range_bit}, code {block.code}: a step response has not settled")
    return step_response(block.before, block.samples, STEP_V, block.decimate*STEP_S, freqs)


def block_cutoffs(block):
    """-3 dB cutoff of every copy of a step block, in Hz."""
    nominal = NOMINAL_HZ[block.range_bit]
    out = []
    for copy in range(block.samples.shape[1]):
        single = Block(block.range_bit, block.code, block.decimate, block.before[copy:copy + 1],
                       block.samples[:, copy:copy + 1])

        def gain_at(freqs, single=single):
            return 20*np.log10(np.abs(block_response(single, freqs)[:, 0]))

        out.append(cutoff(gain_at, 1e4, 8*nominal))
    return np.array(out)


def cascade(rows, range_bit, code, freqs, rc_scale=1.0):
    """Response of the parameter rows' three sections at freqs, as the model's own equations state them."""
    response = np.ones(len(freqs), dtype=complex)
    s = 2j*np.pi*np.asarray(freqs, dtype=float)
    for section in (1, 2, 3):
        f0, q, gain = rows[section, range_bit, code][:3]
        w0 = 2*np.pi*f0/rc_scale
        response *= gain*w0*w0/(s*s + s*w0/q + w0*w0)
    return response


def read_parameters(param_file):
    """Rows of a parameter file by (section, range, code): f0, q, gain, a3."""
    path = Path(param_file)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            key = tuple(int(word) for word in words[:3])
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
        if len(words) != 7 or key in rows:
            raise RecordError(f"{path}:{number}: not seven numbers, or a second row of {key}")
        rows[key] = values
    if len(rows) != 48:
        raise RecordError(f"{path}: {len(rows)} rows, expected 48")
    return rows
