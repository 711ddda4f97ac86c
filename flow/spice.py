#!/usr/bin/env python3
# ==================================================================================================
# spice.py    Routed trim register netlist to a SPICE subcircuit
# ==================================================================================================
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RES  = ROOT / "build" / "logic" / "results" / "ihp-sg13g2" / "dalgem_trim" / "base"

# --- the subcircuit -------------------------------------------------------------------------------
TOP      = "dalgem_trim"
PORTS    = ["SCLK", "SDI", "SLE", "RSTN", "SDO"] + [f"TRIM{k}" for k in range(6)] + ["VDD", "VSS"]
SUPPLIES = ("VDD", "VSS")
CONST    = {"1'b0": "VSS", "1'b1": "VDD"}  # tie values, to the rails

# --- the kit, from $PDK_ROOT at run time (never copied) -------------------------------------------
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class NetlistError(RuntimeError):
    """The netlist or the kit can't be turned into a complete subcircuit."""


# ==================================================================================================
# Kit
# ==================================================================================================
def kit_cells(path):
    """Subcircuit name -> (port order, device count), from the kit's SPICE."""
    cells, name, lines = {}, None, []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            cells[name] = [ports, 0]
        elif key == ".ends":
            name = None
        elif name is not None and not key.startswith("."):
            cells[name][1] += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuit found")
    return {k: (tuple(v[0]), v[1]) for k, v in cells.items()}


def kit_directions(path):
    """Cell -> {pin: direction}, from the kit's Liberty."""
    dirs, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        m = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if m:
            cell, pin = m.group(1), None
            dirs[cell] = {}
            continue
        m = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if m and cell:
            pin = m.group(1)
            continue
        m = re.match(r'\s*direction\s*:\s*"?(\w+)"?\s*;', line)
        if m and cell and pin:
            dirs[cell][pin] = m.group(1)
            pin = None
    return dirs


# ==================================================================================================
# Verilog
# ==================================================================================================
# The flow's write_verilog: one flat module, ports, wires, instances with named pins, assigns.
IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET   = rf"(?:{IDENT}(?:\s*\[\d+\])?|1'b[01])"


def statements(text):
    """Comments removed, split on semicolons outside escaped names; endmodule kept apart."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out, cur, i = [], [], 0
    while i < len(text):
        c = text[i]
        if c == "\\":                                  # escaped name runs to white space
            j = i
            while j < len(text) and not text[j].isspace():
                j += 1
            cur.append(text[i:j] + " ")
            i = j
            continue
        if c == ";":
            out.append("".join(cur).strip())
            cur = []
        else:
            cur.append(c)
        i += 1
    tail = " ".join("".join(cur).split())
    for word in tail.split():
        if word != "endmodule":
            raise NetlistError(f"unparsed text after the last statement: {tail!r}")
        out.append("endmodule")
    return [" ".join(s.split()) for s in out if s.strip()]


def bare(name):
    """A net reference without its escape and with a bit index kept: '\\a[0] ' -> 'a[0]'."""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", name)
    if m:
        return f"{m.group(1)}[{m.group(2)}]"
    return name


def parse_verilog(path):
    """Module name, ports {bit: direction}, instances [(cell, name, {pin: net})], assigns."""
    mods, ports, insts, assigns, module = 0, {}, [], [], None
    for st in statements(path.read_text()):
        if st == "endmodule":
            continue
        m = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", st)
        if m:
            mods += 1
            module = bare(m.group(1))
            continue
        m = re.fullmatch(r"(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)", st)
        if m:
            kind = m.group(1)
            names = [bare(n) for n in m.group(4).split(",")]
            for n in names:
                if m.group(2) is None:
                    ports[n] = kind
                else:
                    hi, lo = int(m.group(2)), int(m.group(3))
                    for k in range(min(hi, lo), max(hi, lo) + 1):
                        ports[f"{n}[{k}]"] = kind
            continue
        if re.fullmatch(r"wire\s+(?:\[\d+:\d+\]\s+)?.+", st):
            continue
        m = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET})", st)
        if m:
            assigns.append((bare(m.group(1)), bare(m.group(2))))
            continue
        m = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", st)
        if m:
            cell, name, body = bare(m.group(1)), bare(m.group(2)), m.group(3).strip()
            pins = {}
            for conn in re.split(r",(?![^()]*\))", body) if body else []:
                c = re.fullmatch(rf"\s*\.(\w+)\s*\(\s*({NET})?\s*\)\s*", conn)
                if not c:
                    raise NetlistError(f"instance {name}: unparsed connection {conn.strip()!r}")
                if c.group(1) in pins:
                    raise NetlistError(f"instance {name}: pin {c.group(1)} connected twice")
                pins[c.group(1)] = bare(c.group(2)) if c.group(2) else None
            insts.append((cell, name, pins))
            continue
        raise NetlistError(f"unparsed statement: {st[:120]!r}")
    if mods != 1:
        raise NetlistError(f"{path}: {mods} modules, a flat netlist has one")
    return module, ports, insts, assigns


# ==================================================================================================
# Nets
# ==================================================================================================
def port_node(bit):
    """Port bit to its subcircuit node: TRIM[k] -> TRIMk."""
    m = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return f"{m.group(1)}{m.group(2)}" if m else bit


def node_name(net):
    """An inner net to a SPICE node name: letters, digits and underscores."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


class Aliases:
    """Nets joined by assigns; a port or a rail names the joined net."""

    def __init__(self, fixed):
        self.up, self.fixed = {}, fixed

    def find(self, a):
        while self.up.get(a, a) != a:
            a = self.up[a]
        return a

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return
        if ra in self.fixed and rb in self.fixed:
            raise NetlistError(f"assign joins {ra} and {rb}, two ports or rails, in one node")
        if ra in self.fixed:
            ra, rb = rb, ra
        self.up[ra] = rb


# ==================================================================================================
# Subcircuit
# ==================================================================================================
def build(netlist, kit_spice, kit_lib):
    cells = kit_cells(kit_spice)
    dirs = kit_directions(kit_lib)
    module, ports, insts, assigns = parse_verilog(netlist)
    if module != TOP:
        raise NetlistError(f"module {module}, expected {TOP}")

    # --- ports ---
    nodes = {p: port_node(p) for p in ports}
    want = [p for p in PORTS if p not in SUPPLIES]
    if sorted(nodes.values()) != sorted(want):
        raise NetlistError(f"ports {sorted(nodes.values())}, expected {want}")

    # --- aliases ---
    fixed = set(ports) | set(CONST)
    alias = Aliases(fixed)
    for a, b in assigns:
        alias.join(a, b)

    origin = {n.lower(): n for n in PORTS}
    taken = {}

    def node(net):
        root = alias.find(net)
        if root in CONST:
            return CONST[root]
        if root in nodes:
            return nodes[root]
        n = node_name(root)
        if taken.setdefault(n.lower(), root) != root or n.lower() in origin:
            raise NetlistError(f"nets {taken[n.lower()]} and {root} both become node {n}")
        return n

    # --- instances ---
    lines, left_out, names = [], [], {}
    drivers, readers = {}, {}
    for cell, name, pins in insts:
        if cell not in cells:
            raise NetlistError(f"instance {name}: cell {cell} is not in the kit's SPICE")
        order, devices = cells[cell]
        signals = [p for p in order if p not in SUPPLIES]
        if devices == 0 or not signals:
            why = "no device" if devices == 0 else "supply pins only"
            left_out.append((name, cell, why))
            continue
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"instance {name}: pins {sorted(extra)} not on {cell} in the kit")
        pin_dirs = dirs.get(cell)
        if pin_dirs is None:
            raise NetlistError(f"instance {name}: cell {cell} is not in the kit's Liberty")
        inst = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if inst.lower() in names:
            raise NetlistError(f"instances {names[inst.lower()]} and {name} both become {inst}")
        names[inst.lower()] = name
        row = []
        for p in order:
            if p in SUPPLIES:
                row.append(p)                               # every rail pin to its rail
                continue
            direction = pin_dirs.get(p)
            if direction is None:
                raise NetlistError(f"instance {name}: pin {p} of {cell} has no direction")
            net = pins.get(p)
            if net is None:
                if direction != "output":
                    raise NetlistError(f"instance {name}: {direction} {p} of {cell} unconnected")
                n = f"nc_{inst[1:]}_{p}"                    # open output
            else:
                n = node(net)
            (drivers if direction == "output" else readers).setdefault(n, []).append(f"{name}/{p}")
            row.append(n)
        lines.append((inst, row, cell))

    # --- connectivity ---
    inputs = {nodes[p] for p, d in ports.items() if d == "input"}
    outputs = {nodes[p] for p, d in ports.items() if d == "output"}
    for n, who in readers.items():
        if n not in drivers and n not in inputs and n not in SUPPLIES:
            raise NetlistError(f"net {n} is read by {who[0]} and driven by nothing")
    for n in sorted(inputs):
        if n not in readers:
            raise NetlistError(f"input port {n} reaches no cell")
    for n in sorted(outputs):
        if n not in drivers:
            raise NetlistError(f"output port {n} is driven by no cell")
    for n, who in drivers.items():
        if len(who) > 1:
            raise NetlistError(f"net {n} has {len(who)} drivers: {who}")
    return lines, left_out


def write(netlist, out, kit_spice, lines, left_out):
    rule = "* " + "=" * 98
    used = {}
    for _, _, cell in lines:
        used[cell] = used.get(cell, 0) + 1
    head = [
        rule,
        f"* {out.name}    Routed trim register, kit stdcells (generated)",
        rule,
        "* Generated by flow/spice.py; do not edit.",
        f"* From {netlist}",
        "* Cells: the kit's subcircuits, included at simulation time from",
        f"*   ${{PDK_ROOT}}/{KIT_SPICE}",
        f"* {len(lines)} instances; every rail pin on VDD or VSS.",
    ]
    if left_out:
        head.append("* Left out (the kit's subcircuit has no device, or only rail pins):")
        head += [f"*   {n:<28} {c:<20} {why}" for n, c, why in left_out]
    else:
        head.append("* Left out: none. The flow's 6_final.v omits its fill cells (no device).")
    head.append("* Cell use: " + ", ".join(f"{c} {k}" for c, k in sorted(used.items())))
    head.append("")
    body = [f".subckt {TOP} " + " ".join(PORTS)]
    wi = max(len(i) for i, _, _ in lines)
    wn = max(len(n) for _, row, _ in lines for n in row)
    for inst, row, cell in lines:
        body.append(f"{inst:<{wi}}  " + " ".join(f"{n:<{wn}}" for n in row) + f"  {cell}")
    body.append(f".ends {TOP}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head + body) + "\n")


def main():
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else RES / "6_final.v"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "logic" / f"{TOP}.sp"
    pdk = os.environ.get("PDK_ROOT")
    try:
        if not pdk:
            raise NetlistError("PDK_ROOT is not set")
        kit_spice, kit_lib = Path(pdk) / KIT_SPICE, Path(pdk) / KIT_LIB
        lines, left_out = build(netlist, kit_spice, kit_lib)
        write(netlist, out, kit_spice, lines, left_out)
    except (NetlistError, OSError) as e:
        print(f"spice.py: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"spice.py: {out} ({len(lines)} instances, {len(left_out)} left out)")


if __name__ == "__main__":
    main()
