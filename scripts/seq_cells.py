#!/usr/bin/env python3
"""Turn the sequencer's synthesised netlist into a SPICE subcircuit of the kit's cells.

    python3 scripts/seq_cells.py build/seq/perwake_seq_syn.v build/seq/perwake_seq_cells.sp

Reads the flat yosys netlist (write_verilog -noattr) and writes
`.subckt perwake_seq_cells clk en fc_en bias_en out_en ready VDDL VSS`, one X line per cell with
the pin order of the kit's sg13g2_stdcell.spice and each cell's VDD on VDDL. Pin directions come
from the kit's Verilog models. Constants that synthesis left as 1'b0 / 1'b1 go to the rails (the
synthesis script maps them to tie cells first). Anything else it does not know (a cell missing
from the kit, a vector, an unconnected input, an unparsed statement) stops it with an error.
"""
import os
import re
import sys

PORTS = ["clk", "en", "fc_en", "bias_en", "out_en", "ready"]
SUPPLY = {"VDD": "VDDL", "VSS": "VSS"}
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
KIT_VERILOG = os.path.join(KIT, "verilog", "sg13g2_stdcell.v")


def die(msg):
    sys.exit(f"seq_cells.py: error: {msg}")


def kit_pin_order(path):
    """{cell: [pins]} from the .subckt lines of the kit's SPICE file (continuations joined)."""
    try:
        text = open(path).read()
    except OSError as e:
        die(f"cannot read the kit's SPICE file: {e}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            cells[f[1]] = [p for p in f[2:] if "=" not in p]
    if not cells:
        die(f"no .subckt found in {path}")
    return cells


def kit_outputs(path):
    """{cell: set of output pins} from the kit's Verilog models."""
    try:
        text = open(path).read()
    except OSError as e:
        die(f"cannot read the kit's Verilog models: {e}")
    outs = {}
    for m in re.finditer(r"^\s*module\s+(\w+)\s*\(.*?^\s*endmodule", text, re.S | re.M):
        body = m.group(0)
        pins = set()
        for d in re.finditer(r"^\s*output\s+([^;]+);", body, re.M):
            pins.update(p.strip() for p in d.group(1).split(","))
        outs[m.group(1)] = pins
    return outs


def parse_netlist(path):
    """Return (module ports, declared nets, instances [(cell, name, {pin: net})], assigns)."""
    try:
        text = open(path).read()
    except OSError as e:
        die(f"cannot read {path}: {e}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # Escaped identifiers become plain tokens (their characters are sanitised later).
    text = re.sub(r"\\(\S+)\s", lambda m: "ESC" + re.sub(r"\W", "_", m.group(1)) + " ", text)
    stmts = [s.strip() for s in text.split(";") if s.strip()]
    if not stmts or not stmts[-1].startswith("endmodule"):
        die("netlist does not end with endmodule")
    stmts[-1] = stmts[-1][len("endmodule"):].strip()
    if stmts[-1]:
        die(f"text after endmodule: {stmts[-1][:60]!r}")
    stmts.pop()
    m = re.fullmatch(r"module\s+(\w+)\s*\(([^)]*)\)", stmts[0], re.S)
    if not m:
        die(f"cannot parse module header: {stmts[0][:80]!r}")
    if m.group(1) != "perwake_seq":
        die(f"module is {m.group(1)}, expected perwake_seq")
    ports = [p.strip() for p in m.group(2).split(",")]
    nets, insts, assigns = set(), [], []
    for s in stmts[1:]:
        d = re.fullmatch(r"(input|output|wire)\s+(\w+)", s)
        if d:
            nets.add(d.group(2))
            continue
        if re.match(r"(input|output|inout|wire|reg)\b", s):
            die(f"unsupported declaration (vector or inout?): {s[:80]!r}")
        a = re.fullmatch(r"assign\s+(\w+)\s*=\s*(\w+|1'[bh][01])", s)
        if a:
            assigns.append((a.group(1), a.group(2)))
            continue
        c = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", s, re.S)
        if not c:
            die(f"unparsed statement: {s[:80]!r}")
        conns = {}
        body = c.group(3).strip()
        for pin in re.split(r",\s*(?=\.)", body) if body else []:
            p = re.fullmatch(r"\.(\w+)\s*\(\s*(\w+|1'[bh][01])?\s*\)", pin.strip(), re.S)
            if not p:
                die(f"cell {c.group(2)}: unparsed connection {pin.strip()[:60]!r}")
            if p.group(2) is not None:
                conns[p.group(1)] = p.group(2)
        insts.append((c.group(1), c.group(2), conns))
    return ports, nets, insts, assigns


def main(argv):
    if len(argv) != 3:
        die("usage: seq_cells.py NETLIST.v OUT.sp")
    src, dst = argv[1], argv[2]
    order = kit_pin_order(KIT_SPICE)
    outputs = kit_outputs(KIT_VERILOG)
    ports, nets, insts, assigns = parse_netlist(src)
    if ports != PORTS:
        die(f"ports {ports} differ from {PORTS}")

    # Aliases from assign statements: every name resolves to one representative.
    alias = {}

    def find(n):
        while n in alias:
            n = alias[n]
        return n

    for lhs, rhs in assigns:
        a, b = find(lhs), find(rhs)
        if a == b:
            continue
        if a in PORTS and b in PORTS:
            die(f"assign joins two ports: {lhs} = {rhs}")
        # Keep a port or a constant as the representative.
        if a in PORTS or a.startswith("1'"):
            alias[b] = a
        else:
            alias[a] = b

    # SPICE node names: ports as they are, constants on the rails, other nets prefixed;
    # ngspice is case-insensitive, so names are checked for collisions in lower case.
    spice_name = {}
    taken = {p.lower() for p in PORTS} | {"vddl", "vss", "0"}

    def node(n):
        n = find(n)
        if n in ("1'b1", "1'h1"):
            return "VDDL"
        if n in ("1'b0", "1'h0"):
            return "VSS"
        if n in PORTS:
            return n
        if n not in nets:
            die(f"net {n} is not declared")
        if n not in spice_name:
            s = "n" + re.sub(r"\W", "_", n)
            if s.lower() in taken:
                die(f"net name collision on {s}")
            taken.add(s.lower())
            spice_name[n] = s
        return spice_name[n]

    lines = [
        f"* Generated by scripts/seq_cells.py from {src}: do not edit.",
        "* The wake-up sequencer (rtl/perwake_seq.sv) as the kit's standard cells, for the",
        "* power-down bench. Cell bodies: the kit's sg13g2_stdcell.spice (included by the caller).",
        ".subckt perwake_seq_cells " + " ".join(PORTS) + " VDDL VSS",
    ]
    driven = {}
    dangling = 0
    for cell, name, conns in insts:
        if cell not in order:
            die(f"cell {cell} ({name}) is not in the kit's SPICE file")
        if cell not in outputs:
            die(f"cell {cell} ({name}) has no Verilog model in the kit")
        pins = order[cell]
        extra = set(conns) - set(pins)
        if extra:
            die(f"cell {name} ({cell}): pins {sorted(extra)} not in the kit's subcircuit")
        nodes = []
        for p in pins:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif p in conns:
                n = node(conns[p])
                if p in outputs[cell]:
                    if n in ("VDDL", "VSS") or n in ("clk", "en"):
                        die(f"cell {name}: output {p} drives {n}")
                    if n in driven:
                        die(f"net {n} driven by {driven[n]} and {name}")
                    driven[n] = name
                nodes.append(n)
            elif p in outputs[cell]:
                dangling += 1
                nc = f"nc_{dangling}"  # an unused output
                if nc in taken:
                    die(f"net name collision on {nc}")
                taken.add(nc)
                nodes.append(nc)
            else:
                die(f"cell {name} ({cell}): input {p} is not connected")
        lines.append(f"X{re.sub(chr(92) + 'W', '_', name)} " + " ".join(nodes) + f" {cell}")
    for p in PORTS[2:]:
        if p not in driven:
            die(f"output port {p} is not driven by any cell")
    lines.append(".ends perwake_seq_cells")
    with open(dst, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
