#!/usr/bin/env python3
"""Loop gain of every ROSBIQ op-amp, broken at its outputs inside its section."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"

AMPLIFIERS = [(section, stage) for section in (1, 2, 3) for stage in (1, 2)]
INJECTIONS = {
    # mode: (p side, n side) of the injected voltage or current
    "diff": (0.5, -0.5),
    "cm": (0.5, 0.5),
}
# every unity crossing lies far above 100 kHz, where the loop gain is over 40 dB
SWEEP = "dec 25 100k 3g"
SENSE_NODE = "cmsense"
# op-amp outputs inside a drawn section, by stage. Only S3 has isolation
# resistors, so OA2 of S1 and S2 drives the section's own outputs.
FLAT_OUTPUTS = {1: ("band_p", "band_n"), 2: ("low_p", "low_n")}
# The output stage's own nets: second-stage gates, load gate and Miller
# network. Only elements that touch one of these drive the outputs, so the
# sense resistors stay on the load side however many segments they have.
DRIVE_NETS = ("st1p", "st1n", "pload", "zp", "zn")
CHECK_HZ = 1.4e6


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        # inline comments would read as nodes
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    """Indices of the node words of one netlist element."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [k for k, word in enumerate(words) if "=" not in word]
        return plain[1:-1]
    if kind == "m":
        return [1, 2, 3, 4]
    return [1, 2]


def opamp_cell(section):
    """The op-amp cell of a section."""
    return "rosbiq_opamp"


def flat_outputs(section, stage):
    if stage == 2 and section != 3:
        return ("outp", "outn")
    return FLAT_OUTPUTS[stage]


def split_outputs(netlist_text, cell, outputs, driving):
    """Copy of subcircuit CELL as CELL_probe with break sources at its outputs.

    Elements for which driving(names) holds move to new nets NET_drv, and the
    rest stay on the outputs. Each side gets a series voltage source from NET
    to NET_drv and a current source into NET, both zero until the control
    section sets their AC values. Returns the copy and the number of moved
    terminals.
    """
    out = []
    inside = False
    moved = 0
    for line in join_continuations(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == cell:
            inside = True
            out.append(line.replace(words[1], cell + "_probe", 1))
            for side, net in zip("pn", outputs):
                out.append(f"Vbrk_{side} {net} {net}_drv dc 0 ac 0")
                out.append(f"Ibrk_{side} 0 {net} dc 0 ac 0")
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            out.append(".ends " + cell + "_probe")
            break
        if head.startswith("."):
            out.append(line)
            continue
        nodes = element_nodes(words)
        names = [words[k].lower() for k in nodes]
        if any(net in outputs for net in names) and driving(names):
            for k in nodes:
                if words[k].lower() in outputs:
                    words[k] += "_drv"
                    moved += 1
        out.append(" ".join(words))
    if not inside:
        raise ValueError(f"no {cell} subcircuit in the netlist")
    return "\n".join(out) + "\n", moved


def probe_opamp(opamp_text, cell):
    """Copy of an op-amp cell with its output stage split from its pins.

    The pins keep the section load and the common-mode sense elements, so
    both the differential loop and the CMFB loop pass through the break.
    """
    text, moved = split_outputs(opamp_text, cell, ("outp", "outn"),
                                lambda names: any(net in DRIVE_NETS for net in names))
    if moved < 2:
        raise ValueError(f"{cell}: no output-stage elements on {DRIVE_NETS}")
    if not sensed_through_resistors(text, ("outp", "outn")):
        raise ValueError(f"{cell}: the pins reach no {SENSE_NODE} through resistors, so the CM loop would miss the break")
    return text


def sensed_through_resistors(text, outputs):
    """Whether every output reaches the CM sense net through resistors on the pin side of the break."""
    links = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        resistor = words[0][0].lower() == "r" or any("res_" in word.lower() for word in words)
        if not resistor:
            continue
        ends = [words[k].lower() for k in element_nodes(words)][:2]
        for a, b in (ends, ends[::-1]):
            links.setdefault(a, set()).add(b)
    for start in outputs:
        seen, todo = {start}, [start]
        while todo:
            for net in links.get(todo.pop(), ()):
                if net not in seen:
                    seen.add(net)
                    todo.append(net)
        if SENSE_NODE not in seen:
            return False
    return True


def probe_section(section_text, section, stage):
    """Copy a section as rosbiq_biquadN_probe with the probed op-amp in it."""
    name = f"rosbiq_biquad{section}"
    instance = f"xoa{stage}"
    out = []
    found = False
    for line in join_continuations(section_text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() == name:
            line = line.replace(words[1], name + "_probe", 1)
        elif head.startswith(".ends"):
            line = ".ends " + name + "_probe"
        elif head == instance:
            cell = [k for k, word in enumerate(words) if "=" not in word][-1]
            if words[cell].lower() != opamp_cell(section):
                raise ValueError(f"{name}: {instance} is not a {opamp_cell(section)}: {line}")
            words[cell] = opamp_cell(section) + "_probe"
            line = " ".join(words)
            found = True
        out.append(line)
    if not found:
        raise ValueError(f"{name}: no instance {instance}")
    return "\n".join(out) + "\n"


def subckt_text(netlist_text, name):
    """One subcircuit of a netlist as text, or None where it is not there."""
    out = []
    for line in join_continuations(netlist_text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() == name:
            out = [line]
        elif out:
            out.append(line)
            if head.startswith(".ends"):
                return "\n".join(out) + "\n"
    return None


def is_hierarchical(section_text):
    """A section netlist that still instantiates its op-amps (a schematic, not an extraction)."""
    return any(line.split()[0].lower() in ("xoa1", "xoa2") for line in join_continuations(section_text)
               if line.split())


def probe_flat_section(section_text, section, stage):
    """Copy of an extracted (flat) section with break sources at one op-amp's outputs.

    An element that joins an output to one of the op-amp's output-stage nets
    belongs to the driving side.
    """
    drive = {f"xoa{stage}_{net}" for net in DRIVE_NETS}
    outputs = flat_outputs(section, stage)
    text, moved = split_outputs(section_text, f"rosbiq_biquad{section}", outputs,
                                lambda names: any(net in drive for net in names))
    if moved < 2:
        raise ValueError(f"rosbiq_biquad{section}: no driving elements of xoa{stage} found on {outputs}")
    return text


def probe_filter(filter_text, section):
    text = re.sub(r"(?i)\brosbiq_biquad%d\b" % section, f"rosbiq_biquad{section}_probe", filter_text)
    text = re.sub(r"(?i)(\.subckt\s+)rosbiq_core\b", r"\1rosbiq_core_probe", text)
    return re.sub(r"(?i)(\.ends\s+)rosbiq_core\b", r"\1rosbiq_core_probe", text)


def injection_lines(prefix, kind, mode, on):
    """alter lines for one injection (kind 'v' or 'i') in one mode."""
    lines = []
    for side, value in zip("pn", INJECTIONS[mode]):
        device = f"{kind}.{prefix}.{kind}brk_{side}"
        magnitude = abs(value) if on else 0
        phase = 180 if value < 0 else 0
        lines.append(f"alter {device} acmag = {magnitude}")
        lines.append(f"alter {device} acphase = {phase}")
    return lines


def probe_runs(prefix, saved, stem):
    """Control lines for the four AC runs of one probe, written to STEM_MODE_KIND.txt."""
    lines = []
    for mode in INJECTIONS:
        for kind in ("v", "i"):
            lines += injection_lines(prefix, kind, mode, True)
            lines.append(f"ac {SWEEP}")
            lines.append(f"wrdata {stem}_{mode}_{kind}.txt " + " ".join(saved))
            lines += injection_lines(prefix, kind, mode, False)
    return lines


def probe_vectors(prefix, outputs=("outp", "outn")):
    return [f"v({prefix}.{net}_drv)" for net in outputs] + [f"i(v.{prefix}.vbrk_{side})" for side in "pn"]


def loop_gains(stem):
    """Frequencies and loop gain of each mode from the files of probe_runs."""
    gains = {}
    for mode in INJECTIONS:
        freqs, voltage_run = read_wrdata(f"{stem}_{mode}_v.txt")
        _, current_run = read_wrdata(f"{stem}_{mode}_i.txt")
        gains[mode] = combine(mode, voltage_run, current_run)
    return freqs, gains


def hold_code(code):
    """Control lines that set a known trim code at the corner supply."""
    lines = [".control", "op", "let vsup_now = v(vdd)", 'set vsup = "$&vsup_now"']
    for bit, source in zip((4, 2, 1), ("vtrim2", "vtrim1", "vtrim0")):
        level = 1 if code & bit else 0
        lines.append(f"alter {source} dc = {level}*$vsup")
    return lines + ["op", ".endc"]


def write_deck(workdir, section, stage, code=None):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    flat = subckt_text(netlist, f"rosbiq_biquad{section}")
    if flat is not None and is_hierarchical(flat):
        flat = None
    if flat is not None:
        # the drawn section comes extracted, with the op-amps flattened into it
        probed = probe_flat_section(flat, section, stage)
        opamp = ""
        prefix = f"xdut.xs{section}"
        outputs = flat_outputs(section, stage)
    else:
        probed = probe_section(subckt_text(netlist, f"rosbiq_biquad{section}")
                               or (SPICE / f"rosbiq_biquad{section}.spice").read_text(), section, stage)
        opamp = probe_opamp(netlist, opamp_cell(section))
        prefix = f"xdut.xs{section}.xoa{stage}"
        outputs = ("outp", "outn")
    top = probe_filter((SPICE / "rosbiq_core.spice").read_text(), section)
    fixture = (BENCHES / "fixture.inc").read_text()
    fixture = re.sub(r"(?m)^(XDUT .*) rosbiq_core\s*$", r"\1 rosbiq_core_probe", fixture)

    lines = [f"ROSBIQ loop gain of S{section} OA{stage}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    for other in (1, 2, 3):
        if other != section and subckt_text(netlist, f"rosbiq_biquad{other}") is None:
            lines.append(f".include {SPICE / f'rosbiq_biquad{other}.spice'}")
    lines += [opamp, probed, top, (BENCHES / "pins.inc").read_text(), fixture,
              (BENCHES / "nodeset.inc").read_text(),
              "Vdacp dacp vcm dc 0 ac 0.5",
              "Vdacn dacn vcm dc 0 ac 0.5 180",
              f".include {BENCHES / 'trim_search.ctl'}" if code is None else "\n".join(hold_code(code)),
              f".include {BENCHES / 'cm_check.ctl'}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "alter vdacp acmag = 0",
              "alter vdacn acmag = 0"]
    for rng in (0, 1):
        lines.append(f"alter vrange dc = {rng}*$vsup")
        lines += probe_runs(prefix, probe_vectors(prefix, outputs), f"{workdir}/s{section}_oa{stage}_r{rng}")
    lines += [".endc", ".end"]
    deck = Path(workdir) / f"loop_s{section}_oa{stage}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_wrdata(path):
    """Frequencies and complex columns (drv_p, drv_n, i_p, i_n) of one wrdata file."""
    rows = Path(path).read_text().split("\n")[1:]
    freqs, columns = [], [[], [], [], []]
    for row in rows:
        values = [float(word) for word in row.split()]
        if not values:
            continue
        if len(values) != 9:
            raise ValueError(f"{path}: expected 9 columns, got {len(values)}")
        freqs.append(values[0])
        for k in range(4):
            columns[k].append(complex(values[1 + 2*k], values[2 + 2*k]))
    if len(freqs) < 2:
        raise ValueError(f"{path}: no sweep data")
    return freqs, columns


def combine(mode, voltage_run, current_run):
    """Middlebrook's loop gain from the voltage and current injections."""
    weight_p, weight_n = INJECTIONS[mode]
    sign = -1 if weight_n < 0 else 1
    gains = []
    for drv_p, drv_n, _, _, _, _, i_p, i_n in zip(*voltage_run, *current_run):
        # voltage injection: load side = driver side + injected voltage
        driver = drv_p + sign*drv_n
        load = driver + weight_p + sign*weight_n
        t_voltage = -driver/load
        # current injection: the driver's current reaches the load through
        # the break source, plus the injected current
        from_driver = -(i_p + sign*i_n)
        into_load = from_driver + weight_p + sign*weight_n
        # 1/Ti is used because an ideal voltage driver takes all of the
        # injected current, which makes Ti infinite
        inverse_current = -into_load/from_driver
        gains.append((t_voltage - inverse_current)/(t_voltage*inverse_current + 1 + 2*inverse_current))
    return gains


def phase_margin(freqs, gains):
    """Least margin over every unity crossing, in degrees, or None."""
    margins = []
    for k in range(1, len(freqs)):
        low, high = abs(gains[k - 1]), abs(gains[k])
        if (low - 1)*(high - 1) > 0 or low == high:
            continue
        share = (math.log(low))/(math.log(low) - math.log(high))
        ratio = gains[k]/gains[k - 1]
        crossing = gains[k - 1]*cmath.exp(share*cmath.log(ratio))
        margins.append(180 - abs(math.degrees(cmath.phase(crossing))))
    return min(margins) if margins else None


def gain_at(freqs, gains, frequency):
    for k in range(1, len(freqs)):
        if freqs[k - 1] <= frequency <= freqs[k]:
            share = math.log(frequency/freqs[k - 1])/math.log(freqs[k]/freqs[k - 1])
            low, high = abs(gains[k - 1]), abs(gains[k])
            return 20*math.log10(low) + share*20*math.log10(high/low)
    raise ValueError(f"{frequency} Hz is outside the sweep")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    worst = {"diff": None, "cm": None}
    code = None
    for section, stage in AMPLIFIERS:
        # the first deck searches the trim code and the others hold it
        deck = write_deck(workdir, section, stage, code)
        log = deck.with_suffix(".log")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                                capture_output=True, text=True, timeout=1800)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            errors = [line for line in log.read_text().splitlines() if line.startswith("Error")]
            print(f"S{section} OA{stage}: ngspice failed ({result.returncode}): {errors[:3]}", file=sys.stderr)
            return 1
        if code is None:
            for line in result.stdout.splitlines():
                if line.startswith(("trim_code", "cm_")):
                    print(line)
                if line.startswith("trim_code"):
                    code = int(line.split("=")[1])
            if code is None:
                print("no trim code from the first loop deck", file=sys.stderr)
                return 1
        for rng in (0, 1):
            freqs, gains_by_mode = loop_gains(workdir / f"s{section}_oa{stage}_r{rng}")
            for mode, gains in gains_by_mode.items():
                margin = phase_margin(freqs, gains)
                if margin is None:
                    print(f"S{section} OA{stage} range {rng} {mode}: no unity crossing", file=sys.stderr)
                    return 1
                name = f"s{section}_oa{stage}_r{rng}_{mode}"
                print(f"pm_{name}_deg = {margin:.2f}")
                if mode == "diff":
                    print(f"loop_gain_1m4_{name}_db = {gain_at(freqs, gains, CHECK_HZ):.2f}")
                if worst[mode] is None or margin < worst[mode]:
                    worst[mode] = margin
    print(f"pm_diff_deg = {worst['diff']:.2f}")
    print(f"pm_cm_deg = {worst['cm']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
