#!/usr/bin/env python3
"""Writes the README's results table from a signoff run: python3 scripts/readme_results.py RUN_NAME."""
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START = "<!-- results -->"
END = "<!-- end of results -->"
CONFIGS = [("signoff/nyaqore.toml", "build/signoff/nyaqore"), ("signoff/column.toml", "build/signoff/column")]


def rows_of(cfg_path):
    """name -> (about, limit text, unit) for every [[spec]] of a configuration and its includes."""
    with open(os.path.join(ROOT, cfg_path), "rb") as f:
        cfg = tomllib.load(f)
    specs = list(cfg.get("spec", []))
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        with open(os.path.join(ROOT, p), "rb") as f:
            specs += tomllib.load(f).get("spec", [])
    out = {}
    for s in specs:
        lim = []
        if "min" in s:
            lim.append("at least %g" % s["min"])
        if "max" in s:
            lim.append("at most %g" % s["max"])
        stat = s.get("statistic")
        out[s["name"]] = (s.get("about", s["name"]), ", ".join(lim) + (" (%s)" % stat if stat else ""),
                          s.get("unit", ""))
    return out


def table_status(run_dir):
    """about -> (worst, where, status) from the run's spec/table.md."""
    path = os.path.join(ROOT, run_dir, "spec", "table.md")
    out = {}
    with open(path) as f:
        for line in f:
            # a cell may hold an escaped pipe (\|)
            cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                out[cells[0]] = (cells[2], cells[4], cells[7])
    return out


def views(run_dir):
    """row -> the netlists its figures came from (layout is the extracted column)."""
    out = {}
    with open(os.path.join(ROOT, run_dir, "spec", "values.csv")) as f:
        for r in csv.DictReader(f):
            out.setdefault(r["row"], set()).add(r["netlist"])
    return out


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: scripts/readme_results.py RUN_NAME (how the run is named in the README)")
    lines = [START, "", "Written by scripts/readme_results.py from build/signoff; do not edit.", "",
             "From %s. Netlist is signoff's label of each row's figures: extracted where every listed block"
             " was its layout's extracted netlist, schematic where any was a schematic, configured where a"
             " command bench chose its own. In signoff/nyaqore.toml the column nyq_col is its extracted"
             " netlist in every bench (its [[cell]] layout) and the other blocks are schematics, so those rows"
             " read schematic; qcrit takes the lower of the extracted column and the schematic column with its"
             " estimated wire; hnm carves row 0's cell from the extracted column. A row not measured had a"
             " run that gave no figure; signoff/pending gives its figures and reason." % argv[0], "",
             "| configuration | row | limit | worst | unit | where | status | netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for cfg, run in CONFIGS:
        rows = rows_of(cfg)
        status = table_status(run)
        view = views(run)
        for name, (about, lim, unit) in rows.items():
            if about not in status:
                worst, where, st = "", "", "not run"
            else:
                worst, where, st = status[about]
            v = view.get(name, set())
            net = "extracted" if v == {"layout"} else " and ".join(sorted(v))
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (os.path.basename(cfg), name, lim, worst,
                                                                       unit, where, st, net))
    lines += ["", END]
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as f:
        text = f.read()
    block = "\n".join(lines)
    if START in text and END in text:
        text = text[:text.index(START)] + block + text[text.index(END) + len(END):]
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", block, 1)
    else:
        sys.exit("readme_results: README.md has no results block")
    with open(readme, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
