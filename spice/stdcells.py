#!/usr/bin/env python3
"""Writes the tuning logic's gate netlist as a SPICE subcircuit of the kit's standard cells."""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = KIT / "spice/sky130_fd_sc_hd.spice"

TOP = "rosbiq_tune_ctrl"
PORTS = ("clk", "rst_n", "tune", "auto", "cmp", "trim2", "trim1", "trim0",
         "run", "int_reset", "int_step", "strobe", "trial2", "trial1", "trial0",
         "done", "code2", "code1", "code0")
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


# Kit cells

def read_subckts(path):
    """Each subcircuit of a SPICE file as (pins, lines), keyed by name."""
    subckts, name, body = {}, None, []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and body:
            body[-1] += " " + raw[1:].strip()
            continue
        words = raw.split()
        if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
            name, body = words[1], [raw.strip()]
        elif name is not None:
            body.append(raw.rstrip())
            if words[:1] in ([".ends"], [".ENDS"]):
                pins = body[0].split()[2:]
                subckts[name] = (pins, body)
                name = None
    return subckts


# Gate netlist

def liberty_cells(liberty):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', Path(liberty).read_text(), re.M))


def to_json(netlist, liberty, top, kit):
    """The gate netlist as Yosys's JSON, with every kit cell a black box."""
    # Taps and fill cells have no Liberty entry, so they are declared here as
    # empty black boxes, or yosys would refuse the routed netlist.
    known = liberty_cells(liberty)
    stubs = [f"(* blackbox *) module {name}(); endmodule" for name, (pins, _) in sorted(kit.items())
             if name not in known and all(pin in SUPPLY for pin in pins)]
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch) / "netlist.json"
        stub_file = Path(scratch) / "physical.v"
        stub_file.write_text("\n".join(stubs) + "\n")
        script = (f"read_liberty -lib {liberty}; read_verilog {stub_file}; read_verilog {netlist}; "
                  f"hierarchy -check -top {top}; write_json {out}")
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0 or not out.exists():
            raise NetlistError(f"yosys could not read {netlist}: "
                               f"{(run.stdout + run.stderr).strip()[-600:]}")
        return json.loads(out.read_text())


def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_")
    return name if name[:1].isalpha() else "n" + name


def net_names(module, ports):
    """SPICE net name of every bit: the port's name, else a visible wire's, else n<bit>."""
    names = {}
    for port in ports:
        names[module["ports"][port]["bits"][0]] = port
    taken = set(names.values()) | {"vdd", "vss"}
    wires = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for wire, entry in wires:
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")
            if entry.get("hide_name"):
                base = f"n{bit}"
            name, suffix = base, 1
            while name in taken:
                name, suffix = f"{base}_{suffix}", suffix + 1
            names[bit] = name
            taken.add(name)
    return names


def build(netlist, liberty=LIBERTY, cells=CELLS, top=TOP, ports=PORTS):
    """Text of the SPICE file and the names of the cells that were dropped."""
    kit = read_subckts(cells)
    design = to_json(netlist, liberty, top, kit)
    if top not in design.get("modules", {}):
        raise NetlistError(f"{netlist}: no module {top}")
    module = design["modules"][top]

    found = list(module["ports"])
    if sorted(found) != sorted(ports):
        raise NetlistError(f"{top} has ports {' '.join(found)}, not {' '.join(ports)}")
    for port in ports:
        if len(module["ports"][port]["bits"]) != 1:
            raise NetlistError(f"port {port} is not a single bit")
    port_bits = [module["ports"][port]["bits"][0] for port in ports]
    if len(set(port_bits)) != len(port_bits) or any(isinstance(bit, str) for bit in port_bits):
        raise NetlistError("two ports share a net or a port is tied to a constant, which needs a buffer")

    names = net_names(module, ports)
    instances, used, dropped, labels = [], [], [], set()
    spare = 0
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        connections = cell.get("connections", {})
        if kind not in kit:
            raise NetlistError(f"{instance}: cell {kind} is not in {cells}")
        pins, _ = kit[kind]
        signals = [pin for pin in pins if pin not in SUPPLY]

        # Taps, fill and decaps carry only power pins. We drop them.
        if not signals:
            dropped.append(kind)
            continue

        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                declared = design["modules"].get(kind, {}).get("ports", {})
                if declared.get(pin, {}).get("direction") != "output":
                    raise NetlistError(f"{instance} ({kind}): input {pin} is not connected")
                spare += 1
                nodes.append(f"open{spare}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"{instance} ({kind}): pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANT:
                    raise NetlistError(f"{instance} ({kind}): pin {pin} is tied to {bit}")
                nodes.append(CONSTANT[bit])
            else:
                nodes.append(names[bit])
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{instance} ({kind}): pins {' '.join(sorted(unknown))} are not in the kit's subcircuit")
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$"))
        if label in labels:
            raise NetlistError(f"two instances are both written {label}")
        labels.add(label)
        instances.append(f"{label} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)

    if not instances:
        raise NetlistError(f"{netlist}: no cell to write")
    lines = [f"* {top}: standard cells of the routed gate netlist, written by spice/stdcells.py", ""]
    for kind in sorted(used):
        lines += kit[kind][1] + [""]
    lines.append(f".subckt {top} {' '.join(ports)} vdd vss")
    lines += instances
    lines += [f".ends {top}", ""]
    return "\n".join(lines), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed gate netlist (Verilog)")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--cells", default=str(CELLS), help="the kit's cell netlists")
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)
    try:
        text, dropped = build(args.netlist, args.liberty, args.cells, args.top)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"stdcells: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    placed = text.split(f".subckt {args.top} ")[1].count("\nX")
    print(f"{args.out}: {placed} cells, {len(dropped)} physical-only cells dropped"
          + (f" ({', '.join(sorted(set(dropped)))})" if dropped else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
