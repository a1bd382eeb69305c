#!/usr/bin/env python3
"""Supply current by block at one corner: python3 scripts/supply_split.py [--schematic] [--corner tt]."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "supply_split")
# block instances of nyq_macro and the supply each gets in the split deck
BLOCKS = [("xseq", "vdd_seq"), ("xdec", "vdd_dec"), ("xrep", "vdd_rep"), ("xkdet", "vdd_kdet")]
NAMES = {"vdd_seq": "sequencer", "vdd_dec": "decoder", "vdd_rep": "replica", "vdd_kdet": "supply detector",
         "vdd": "column periphery (precharge, kick, write driver, SA)", "vdda": "array (cells)"}


def split_macro(text):
    sup = [s for _, s in BLOCKS]
    text = text.replace(" vdd vdda vss\n", " vdd vdda vss %s\n" % " ".join(sup), 1)
    out = []
    for line in text.splitlines():
        for inst, s in BLOCKS:
            if line.startswith(inst + " "):
                f = line.split()
                line = " ".join(s if x == "vdd" else x for x in f)
        out.append(line)
    return "\n".join(out) + "\n"


def split_deck(text):
    sup = [s for _, s in BLOCKS]
    text = text.replace("$ROOT/cells/nyq_macro.spice", "$ROOT/build/supply_split/nyq_macro_split.spice")
    text = re.sub(r"^(xmac .* vdd vdda 0) nyq_macro$", r"\1 %s nyq_macro" % " ".join(sup), text, flags=re.M)
    src = "".join("V%s %s 0 {vdd}\n" % (s, s) for s in sup)
    text = text.replace("Vdda vdda 0 {vdd}\n", "Vdda vdda 0 {vdd}\n" + src, 1)
    text = text.replace("save i(vdd) i(vdda)", "save i(vdd) i(vdda) " + " ".join("i(v%s)" % s for s in sup))
    meas = "".join("meas tran i_%s avg i(v%s) from=49.000n to=129.000n\n" % (s, s) for s in sup)
    text = text.replace("meas tran vddm", meas + "meas tran vddm", 1)
    echo = "".join('let u_%s = -i_%s*1e6\necho "%s_ua = $&u_%s"\n' % (s, s, s, s) for s in sup)
    echo += 'let u_col = -idd*1e6\necho "vdd_ua = $&u_col"\nlet u_arr = -idda*1e6\necho "vdda_ua = $&u_arr"\n'
    text = text.replace('echo "i_avg_ua = $&iavg"\n', 'echo "i_avg_ua = $&iavg"\n' + echo, 1)
    return text


def config(text):
    """The project's configuration with only its library, spice options and the split bench, at its corners."""
    lib = re.search(r"^\[library\]\n(.*?)(?=^\[spice\])", text, re.M | re.S).group(0)
    spice = re.search(r"^\[spice\]\n(.*?)(?=^\[)", text, re.M | re.S).group(0)
    lim = open(os.path.join(ROOT, "signoff", "nyaqore.limits.toml")).read()
    corners = "".join(m.group(0) for m in re.finditer(r"^\[\[corner\]\]\n(?:[^\[\n].*\n)*", lim, re.M))
    return ('# written by scripts/supply_split.py\nkind = "models"\nkit = "sky130"\n\n[models]\n'
            'no_liberty = "a split of the supply bench by block, outside sign-off"\n\n' + corners + "\n" + lib
            + spice + '[[bench]]\nname = "supply_split"\ncommand = "tclsh benches/deck.tcl build/supply_split/supply_split.sp"\n'
            'cell = ["nyq_col", "nyq_dec", "nyq_rep", "nyq_kdet"]\nminutes = 20\n')


def main(argv):
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(ROOT, "cells", "nyq_macro.spice")) as f:
        macro = f.read()
    with open(os.path.join(OUT, "nyq_macro_split.spice"), "w") as f:
        f.write(split_macro(macro))
    with open(os.path.join(ROOT, "benches", "supply.sp")) as f:
        deck = f.read()
    with open(os.path.join(OUT, "supply_split.sp"), "w") as f:
        f.write(split_deck(deck))
    with open(os.path.join(ROOT, "signoff", "nyaqore.toml")) as f:
        cfg = f.read()
    with open(os.path.join(OUT, "split.toml"), "w") as f:
        f.write(config(cfg))
    corner = "tt"
    if "--corner" in argv:
        corner = argv[argv.index("--corner") + 1]
    cmd = ["signoff", "sim", "build/supply_split/split.toml", "supply_split", "--corner", corner, "-j", "1",
           "--out", "build/supply_split/run"] + (["--schematic"] if "--schematic" in argv else [])
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = []
    for d, _, files in os.walk(os.path.join(OUT, "run")):
        logs += [os.path.join(d, x) for x in files if x == "run.log"]
    if r.returncode != 0 or len(logs) != 1:
        sys.stderr.write(r.stdout + r.stderr)
        sys.exit("supply_split: the run failed")
    vals = dict(re.findall(r"^(\w+) = (\S+)$", open(logs[0]).read(), re.M))
    need = ["i_avg_ua", "writes_seen"] + ["%s_ua" % s for s in list(NAMES)]
    missing = [k for k in need if k not in vals]
    if missing:
        sys.exit("supply_split: %s not printed (see %s)" % (", ".join(missing), logs[0]))
    print("corner %s, %s view, writes seen %s of 2" % (corner, "schematic" if "--schematic" in argv else "configured",
                                                       vals["writes_seen"]))
    for s, name in NAMES.items():
        print("%-55s %8.1f uA" % (name, float(vals["%s_ua" % s])))
    print("%-55s %8.1f uA" % ("total", sum(float(vals["%s_ua" % s]) for s in NAMES)))


if __name__ == "__main__":
    main(sys.argv[1:])
