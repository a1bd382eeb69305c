#!/usr/bin/env python3
"""Write the mapped sequencer (Yosys JSON) as one flat SPICE subcircuit on sky130_fd_sc_hd.

Usage: seq_spice.py NETLIST.json KIT.spice OUT.spice TOP "generated-by text"

Each cell instance gets its kit subcircuit's pin order, with the power pins tied VPWR/VPB -> vdd and
VGND/VNB -> vss; constant drivers become vdd/vss. The kit subcircuits used follow the top subcircuit, copied
from KIT.spice. The kit's transistor lines carry no junction areas (ngspice then takes them as zero), so each
nfet/pfet line gets the project's schematic rule appended: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).
Exits non-zero on anything it cannot convert.
"""
import json
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = ["clk", "rst", "cs", "we", "sae", "pre", "kick", "wle", "wen"]
FET = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*[np]fet\S*)\s+(.*)$")


def die(msg):
    sys.stderr.write("seq_spice.py: " + msg + "\n")
    sys.exit(1)


def kit_subckts(path):
    """Map subcircuit name -> (pin list, list of lines .subckt .. .ends)."""
    joined = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()  # continuation lines joined to their line
            else:
                joined.append(line)
    cells, cur, lines = {}, None, []
    for line in joined:
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            cur, lines = tok[1], [line]
            pins = [t for t in tok[2:] if "=" not in t]
            continue
        if cur is None:
            continue
        lines.append(line)
        if low.startswith(".ends"):
            cells[cur] = (pins, lines)
            cur = None
    return cells


def with_areas(line, cell):
    m = FET.match(line)
    if not m:
        return line
    params = dict(p.split("=", 1) for p in m.group(2).split())
    if any(k in params for k in ("ad", "as", "pd", "ps")):
        return line
    if "w" not in params or not params["w"].endswith("u"):
        die("cannot read the width of a device in %s: %s" % (cell, line))
    w = float(params["w"][:-1]) * 1e-6  # kit writes 420000u = 0.42, in the models' 1 um scale
    a, p = w * 0.29, 2 * (w + 0.29)
    return "%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" % (line, a, a, p, p)


def spice_name(name):
    n = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return n


def main():
    if len(sys.argv) != 6:
        die("usage: seq_spice.py NETLIST.json KIT.spice OUT.spice TOP GENERATED_BY")
    js, kit, out, top, gen = sys.argv[1:]
    with open(js) as f:
        design = json.load(f)
    mods = design.get("modules", {})
    if top not in mods:
        die("module %s not in %s" % (top, js))
    mod = mods[top]
    cells = kit_subckts(kit)

    ports = mod["ports"]
    if sorted(ports) != sorted(PORTS):
        die("ports of %s are %s, expected %s" % (top, sorted(ports), PORTS))
    # bit number -> net name: ports first, then the shortest public net name, then a generated one
    bitname = {}
    for p in PORTS:
        bits = ports[p]["bits"]
        if len(bits) != 1:
            die("port %s is not one bit" % p)
        bitname[bits[0]] = p
    def prefer(kv):  # public names first, then single bits, then the shortest
        return (kv[1].get("hide_name", 0), len(kv[1]["bits"]) > 1, len(kv[0]), kv[0])

    for name, net in sorted(mod["netnames"].items(), key=prefer):
        bits = net["bits"]
        for i, b in enumerate(bits):
            if isinstance(b, str) or b in bitname:
                continue
            if net.get("hide_name", 0):
                bitname[b] = "n%d" % b  # Yosys' internal names are long: a short one from the bit number
            else:
                bitname[b] = spice_name(name if len(bits) == 1 else "%s[%d]" % (name, i))
    used = set()
    seen_names = {}
    for b, n in bitname.items():
        if n in seen_names and seen_names[n] != b:
            die("two nets map to the SPICE name %s" % n)
        seen_names[n] = b

    def net(b):
        if b == "0":
            return "vss"
        if b == "1":
            return "vdd"
        if isinstance(b, str):
            die("undefined bit %r in the mapped netlist" % b)
        if b not in bitname:
            bitname[b] = "n%d" % b
        return bitname[b]

    body = []
    for iname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in cells:
            die("cell %s of type %s is not a kit subcircuit (unmapped logic?)" % (iname, ctype))
        pins, _ = cells[ctype]
        conn = cell["connections"]
        nodes = []
        for p in pins:
            if p in POWER:
                nodes.append(POWER[p])
            elif p in conn:
                bits = conn[p]
                if len(bits) != 1:
                    die("pin %s of %s is not one bit" % (p, iname))
                nodes.append(net(bits[0]))
            else:
                die("pin %s of %s (%s) is not connected" % (p, iname, ctype))
        extra = set(conn) - set(pins)
        if extra:
            die("pins %s of %s are not in the kit subcircuit %s" % (sorted(extra), iname, ctype))
        used.add(ctype)
        short = "u%d" % len(body) if cell.get("hide_name", 0) else spice_name(iname)
        body.append("X%s %s %s" % (short, " ".join(nodes), ctype))
    if not body:
        die("no cells in %s" % top)

    with open(out, "w") as f:
        f.write("* %s\n" % gen)
        f.write("* Flat netlist of %s on sky130_fd_sc_hd; power pins VPWR/VPB -> vdd, VGND/VNB -> vss.\n" % top)
        f.write("* Kit subcircuits copied below from %s, their transistor lines given\n" % kit)
        f.write("* ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um) (the kit lines carry none).\n")
        f.write(".subckt %s %s vdd vss\n" % (top, " ".join(PORTS)))
        f.write("\n".join(body) + "\n")
        f.write(".ends %s\n" % top)
        for ctype in sorted(used):
            f.write("\n")
            for line in cells[ctype][1]:
                f.write(with_areas(line, ctype) + "\n")
    print("seq_spice.py: %d cells (%d kinds) written to %s" % (len(body), len(used), out))


if __name__ == "__main__":
    main()
