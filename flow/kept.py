#!/usr/bin/env python3
"""The RTL's kept cells in the flow's netlist: same names, same cells, same connections among themselves."""
import re
import sys

CELL = re.compile(r'^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);', re.M | re.S)
PIN = re.compile(r'\.(\w+)\s*\(\s*([^()]*?)\s*\)')
OUTPUTS = {'X', 'Y', 'Q'}


def cells(path):
    """name -> (cell, {pin: net}) for every cell instance of a flat gate-level netlist"""
    out = {}
    for kind, name, body in CELL.findall(open(path).read()):
        out[name.lstrip('\\')] = (kind, {p: n.lstrip('\\').strip() for p, n in PIN.findall(body)})
    return out


def links(netlist, kept):
    """(driver.pin, load.pin) pairs where a kept cell's output drives a kept cell's input"""
    drivers = {}
    for name in kept:
        for pin, net in netlist[name][1].items():
            if pin in OUTPUTS:
                drivers[net] = f'{name}.{pin}'
    return {(drivers[net], f'{name}.{pin}') for name in kept
            for pin, net in netlist[name][1].items() if pin not in OUTPUTS and net in drivers}


yosys, final = cells(sys.argv[1]), cells(sys.argv[2])
# Yosys names its own cells _N_; the named ones are the RTL's instances
kept = sorted(n for n in yosys if not n.startswith('_'))
bad = [f'{n}: {yosys[n][0]} became {final[n][0] if n in final else "nothing"}'
       for n in kept if n not in final or final[n][0] != yosys[n][0]]
if not bad:
    want, got = links(yosys, kept), links(final, kept)
    bad = [f'{a} no longer drives {b} directly' for a, b in sorted(want - got)]
for line in bad:
    print(f'kept.py: {line}', file=sys.stderr)
if not kept or bad:
    sys.exit(1)
print(f'flow: {len(kept)} kept cells and their {len(links(yosys, kept))} links as Yosys mapped them')
