#!/usr/bin/env python3
"""Writes the datasheet's figures and its Qcrit plot from a signoff run of signoff/nyaqore.toml.

usage: python3 scripts/datasheet.py "RUN LABEL" [BUILD]   (BUILD: the run's build/signoff/nyaqore)
"""
import glob
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import png_draw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START = "<!-- figures -->"
END = "<!-- end of figures -->"
CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_cold"]
CORNER_TEXT = {
    "tt": "tt, 1.80 V, 27 C",
    "ss_hot": "ss, 1.62 V, 125 C",
    "ff_hot": "ff, 1.98 V, 125 C",
    "sf_cold": "sf, 1.62 V, -40 C",
    "fs_cold": "fs, 1.62 V, -40 C",
}
CASES = [("q", "1"), ("q", "0"), ("qb", "1"), ("qb", "0"), ("q2", "1"), ("q2", "0"), ("q2b", "1"), ("q2b", "0")]
NODE_NAME = {"q": "Q", "qb": "Qb", "q2": "Q2", "q2b": "Q2b"}
FC_PER_LET_UM = 10.4


def figures(folder):
    """name -> value of the 'name = number' lines a bench printed in one run folder"""
    for log in ("command.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            out = {}
            with open(path, errors="replace") as f:
                for line in f:
                    m = re.match(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                    if m:
                        out[m.group(1)] = float(m.group(2))
            return out
    raise SystemExit(f"datasheet: no command.log or run.log in {folder}")


def need(figs, name, where):
    if name not in figs:
        raise SystemExit(f"datasheet: {where} printed no {name}")
    return figs[name]


def samples(build, bench, prefix, name):
    """the figure of every mismatch sample of a bench whose run folders start with prefix"""
    dirs = sorted(glob.glob(os.path.join(build, "spec", bench, prefix + "_sample_*")),
                  key=lambda d: int(d.rsplit("_", 1)[1]))
    if not dirs:
        raise SystemExit(f"datasheet: no samples of {bench} under {prefix}")
    return [need(figures(d), name, d) for d in dirs]


def stats(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma


def fmt(x, digits=3):
    return f"{x:.{digits}g}" if abs(x) < 1000 else f"{x:.0f}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def qcrit_section(build):
    per = {c: figures(os.path.join(build, "spec", "qcrit", c)) for c in CORNERS}
    lines = ["### Critical charge", "",
             "Lowest charge that flipped the cell, in fC, per struck node and stored value, on the drawn column "
             "extracted (the schematic column with its estimated wire in brackets), beside the 6T reference's "
             "lowest at the same corner. A case marked (bound) never flipped up to the search's bound of 12 times "
             "the 6T's lowest. LET in MeV cm2/mg is Q / (10.4 fC/um x 1 um). Qcrit bench, schematic and extracted.",
             ""]
    rows = []
    for node, bit in CASES:
        key = f"qcrit_8t_{node}_{bit}_fc"
        row = [f"{NODE_NAME[node]} storing {bit}"]
        for c in CORNERS:
            ext = need(per[c], key, f"qcrit at {c}")
            sch = need(per[c], "sch_" + key, f"qcrit at {c}")
            bound = need(per[c], "bound_fc", f"qcrit at {c}")
            tag = " (bound)" if ext >= bound * 0.999 else ""
            row.append(f"{fmt(ext)} ({fmt(sch)}){tag}")
        rows.append(row)
    low = [min(need(per[c], f"qcrit_8t_{n}_{b}_fc", f"qcrit at {c}") for n, b in CASES) for c in CORNERS]
    rows.append(["8T lowest as LET (extracted)"] + [f"{x / FC_PER_LET_UM:.2f}" for x in low])
    six = [need(per[c], "qcrit_6t_min_fc", f"qcrit at {c}") for c in CORNERS]
    rows.append(["6T reference, lowest"] + [fmt(x) for x in six])
    rows.append(["6T lowest as LET"] + [f"{x / FC_PER_LET_UM:.2f}" for x in six])
    rows.append(["ratio, 8T lowest over 6T lowest (at least 1.5)"] +
                [fmt(need(per[c], "ratio", f"qcrit at {c}")) for c in CORNERS])
    rows.append(["Q2 and Q2b only, over 6T lowest (stretch: 10)"] +
                [fmt(need(per[c], "q2_ratio", f"qcrit at {c}")) for c in CORNERS])
    lines += table(["case"] + CORNERS, rows)
    return lines, per


def access_section(build):
    lines = ["### Read access", "",
             "Clock rise to the last dout crossing 50 %, in the access bench's slowest read (a 0 into a bitline "
             "that 15 cells storing 1 load), with its parts. Extracted column.", ""]
    rows = []
    for temp in ("-40", "125"):
        f = figures(os.path.join(build, "spec", "access", f"ss_hot_temp_{temp}"))
        rows.append([f"ss, 1.62 V, {temp} C", fmt(need(f, "t_access_ns", "access")),
                     fmt(need(f, "t_clk_wle_ns", "access")), fmt(need(f, "t_wle_wl_ns", "access")),
                     fmt(need(f, "t_wl_sae_ns", "access")), fmt(need(f, "t_sae_dout_ns", "access")),
                     fmt(need(f, "dv_sae_min_mv", "access"))])
    lines += table(["condition", "access (ns, at most 5)", "clk to wle", "wle to row line", "row line to sae",
                    "sae to dout", "smallest bl - blb at sae (mV)"], rows)
    acc = samples(build, "access", "ss_hot_temp_-40", "t_access_ns")
    over = sum(1 for x in acc if x > 5.0)
    lines += ["", f"Under fixed-seed mismatch of the replica, its comparator, the SAs and the cells ({len(acc)} samples at "
              f"ss, 1.62 V, -40 C) read access spans {min(acc):.2f} to {max(acc):.2f} ns, and {over} of the "
              f"{len(acc)} samples take longer than 5 ns."]
    lines += ["", "The behavioural model's read access against the whole macro's at each corner (model bench: the "
              "model's parts from block runs, the macro's from the access deck at the same corner, extracted "
              "column):", ""]
    rows = []
    for c in CORNERS:
        f = figures(os.path.join(build, "spec", "model", c))
        rows.append([c, fmt(need(f, "t_access_model_ns", "model")), fmt(need(f, "t_access_ns", "model")),
                     fmt(need(f, "access_error_pct", "model"))])
    lines += table(["corner", "model (ns)", "transistors (ns)", "error (%, at most 15)"], rows)
    lines += ["", "The read at ss, 1.62 V, -40 C (scripts/read_waveform.py, the same run's deck rerun with its "
              "waveforms written out):", "", "![Read of word 1 at ss, 1.62 V, -40 C](read_waveform.png)"]
    return lines


def current_section(build):
    sup = figures(os.path.join(build, "spec", "supply", "tt"))
    stb = figures(os.path.join(build, "spec", "standby", "ff_hot"))
    lines = ["### Currents", ""]
    lines += table(["figure", "value", "limit", "condition"], [
        ["supply current, reads and writes alternating at 50 MHz, every write flipping 8 bits",
         f"{need(sup, 'i_avg_ua', 'supply'):.1f} uA", "150 uA", CORNER_TEXT["tt"]],
        ["array standby current (vdda, all cells written)", f"{need(stb, 'i_array_ua', 'standby') * 1000:.1f} nA",
         "2 uA", CORNER_TEXT["ff_hot"]],
    ])
    return lines


def margin_section(build):
    lines = ["### Sense amplifier offset and cell margins", "",
             "Fixed-seed mismatch samples; mean and standard deviation of the samples' own figures. Extracted "
             "column.", ""]
    offs = []
    for c in CORNERS:
        vos = samples(build, "offset", c, "vos_mv")
        m, s = stats(vos)
        offs.append([CORNER_TEXT[c], str(len(vos)), f"{m:.2f}", f"{s:.2f}"])
    lines += ["SA input offset on the column's own floating bitlines, a 0 read into a bitline that 15 cells storing 1 "
              "load (offset bench, pattern a); positive where bl must lie above blb. Limit: sigma at most 8 mV.", ""]
    lines += table(["corner", "samples", "mean (mV)", "sigma (mV)"], offs)
    lines += [""]
    rows = []
    for c in CORNERS:
        hold = samples(build, "hnm", f"{c}_vdd_1.62", "hnm_mv")
        read = samples(build, "margins", c, "read_margin_mv")
        write = samples(build, "margins", c, "write_margin_ns")
        cells = []
        for vals, unit in ((hold, "mV"), (read, "mV"), (write, "ns")):
            mean, sigma = stats(vals)
            d = 2 if unit == "ns" else 0
            cells.append(f"{mean:.{d}f} / {sigma:.{d}f} / {mean - 3 * sigma:.{d}f}")
        rows.append([c] + cells)
    lines += table(["corner", "hold margin at 1.62 V, 30 samples (mV)", "read-disturb margin, 10 samples (mV)",
                    "write margin, 10 samples (ns)"], rows)
    lines += ["", "Each entry is mean / sigma / mean - 3 sigma. Limits: hold margin mean - 3 sigma at least 200 mV; "
              "read-disturb and write margins mean - 3 sigma above 0, sigma over mean at most 0.25."]
    return lines


def plot_qcrit(path, per):
    """Qcrit of each case at each corner over the 6T's lowest there, bars on a log axis, by ImageMagick"""
    w, h, x0, y0, x1, y1 = 780, 400, 70, 30, 620, 340
    lo, hi = 1.0, 16.0

    def py(ratio):
        return y1 - (math.log10(ratio) - math.log10(lo)) / (math.log10(hi) - math.log10(lo)) * (y1 - y0)

    colours = {"tt": "black", "ss_hot": "red3", "ff_hot": "blue3", "sf_cold": "green4", "fs_cold": "orange3"}
    d = ["stroke black", "fill none", f"rectangle {x0},{y0} {x1},{y1}"]
    text = []
    for r in (1, 1.5, 2, 4, 8, 16):
        d.append(f"stroke gray80 line {x0},{py(r):.1f} {x1},{py(r):.1f}")
        text.append((x0 - 30, py(r) + 4, f"{r:g}"))
    d.append(f"push graphic-context stroke red stroke-width 2 line {x0},{py(1.5):.1f} {x1},{py(1.5):.1f} "
             "pop graphic-context")
    group = (x1 - x0) / len(CASES)
    bar = group / (len(CORNERS) + 1.5)
    for i, (node, bit) in enumerate(CASES):
        gx = x0 + i * group + bar * 0.75
        text.append((gx, y1 + 16, f"{NODE_NAME[node]}={bit}"))
        for j, c in enumerate(CORNERS):
            f = per[c]
            ratio = f[f"qcrit_8t_{node}_{bit}_fc"] / f["qcrit_6t_min_fc"]
            ratio = min(max(ratio, lo), hi)
            bx = gx + j * bar
            d.append(f"push graphic-context stroke {colours[c]} fill {colours[c]} "
                     f"rectangle {bx:.1f},{py(ratio):.1f} {bx + bar * 0.8:.1f},{y1} pop graphic-context")
    at_bound = [f"{NODE_NAME[n]}={b}" for n, b in CASES
                if all(per[c][f"qcrit_8t_{n}_{b}_fc"] >= 0.999 * per[c]["bound_fc"] for c in CORNERS)]
    note = f"; {' and '.join(at_bound)} never flipped (the search's bound, 12)" if at_bound else ""
    text.append((x0 + 40, y1 + 40, "struck node = stored value (Q's value)" + note))
    text.append((8, y0 - 10, "Qcrit over the 6T reference's lowest (extracted column), red line 1.5"))
    ly = y0 + 10
    for c in CORNERS:
        d.append(f"push graphic-context stroke {colours[c]} fill {colours[c]} rectangle {x1 + 15},{ly - 6} "
                 f"{x1 + 35},{ly + 4} pop graphic-context")
        text.append((x1 + 42, ly + 4, c))
        ly += 18
    png_draw.render(path, w, h, d, text, 16)


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(__doc__)
    label = argv[0]
    build = os.path.abspath(argv[1] if len(argv) == 2 else os.path.join(ROOT, "build", "signoff", "nyaqore"))
    qlines, per = qcrit_section(build)
    body = [START, "", "<!-- Written by scripts/datasheet.py from a signoff run; do not edit. -->", "",
            "## Figures", "", f"From {label}. Corners: " +
            "; ".join(f"{c} ({CORNER_TEXT[c]})" for c in CORNERS) + ".", ""]
    body += qlines + [""]
    body += access_section(build) + [""]
    body += current_section(build) + [""]
    body += margin_section(build) + [""]
    body += ["![Qcrit of each node and stored value over the 6T reference's lowest, per corner](qcrit_corners.png)",
             "", END]
    path = os.path.join(ROOT, "doc", "datasheet.md")
    with open(path) as f:
        text = f.read()
    a, b = text.find(START), text.find(END)
    if a < 0 or b < 0:
        raise SystemExit("datasheet: the figures markers are missing from doc/datasheet.md")
    text = text[:a] + "\n".join(body) + text[b + len(END):]
    with open(path, "w") as f:
        f.write(text)
    plot_qcrit(os.path.join(ROOT, "doc", "qcrit_corners.png"), per)


if __name__ == "__main__":
    main(sys.argv[1:])
