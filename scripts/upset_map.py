"""Upset map: strikes the behavioural model over a fixed LET list at every corner of model bench runs.

usage: python3 scripts/upset_map.py RUN_DIR MD PNG "COMMAND" [COMMIT]
RUN_DIR is a signoff sim --out folder of the model bench (its five corners); COMMAND and COMMIT (default: the
work tree's) name the run in the page.
"""

import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import png_draw  # noqa: E402
import model_runs  # noqa: E402

# LET in MeV cm2/mg: from well under the 6T's lowest Qcrit (about 2.4 at tt) to past twelve times it
LETS = [0.5, 1, 2, 3, 4, 5, 6, 8, 10, 15, 20, 30, 40, 60]
FC_PER_LET_UM = 10.4
L_UM = 1.0
CASES = [(n, v) for n in ("q", "qb", "q2", "q2b") for v in (1, 0)]
SIX = [(n, v) for n in ("q", "qb") for v in (1, 0)]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def compile_model(params, out_dir):
    vvp = os.path.join(out_dir, "tb.vvp")
    args = ["iverilog", "-g2012", "-o", vvp, "-s", "nyq_model_tb"]
    args += [f"-Pnyq_model_tb.{k}={v}" for k, v in params.items()]
    args += [os.path.join(ROOT, p) for p in ("model/nyq_macro.sv", "model/nyq_array.sv",
                                               "benches/model/nyq_model_tb.sv")]
    subprocess.run(args, check=True)
    return vvp


def strike(vvp, let):
    out = subprocess.run(["vvp", "-n", vvp, f"+let={let}"], check=True, capture_output=True, text=True).stdout
    figs = {}
    for line in out.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            figs[parts[0].strip()] = parts[1].strip()
    if figs.get("model_errors") != "0":
        raise SystemExit(f"the model's bench failed at LET {let}:\n{out}")
    return {(n, v): int(figs[f"flip_{n}_{v}"]) for n, v in CASES}


def git_commit():
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                             text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"working tree of {rev} with changes" if dirty else rev


def plot(path, lets, table, corners):
    """flips of the 8T cases (of eight) and of the 6T cases (of four) against LET, log axis, by ImageMagick"""
    w, h, x0, y0, x1, y1 = 760, 420, 70, 30, 600, 360
    import math
    lx0, lx1 = math.log10(lets[0]), math.log10(lets[-1])

    def px(let):
        return x0 + (math.log10(let) - lx0) / (lx1 - lx0) * (x1 - x0)

    def py(frac):
        return y1 - frac * (y1 - y0)

    colours = {"tt": "black", "ss_hot": "red3", "ff_hot": "blue3", "sf_cold": "green4", "fs_cold": "orange3"}
    d = ["stroke black", "fill none", f"rectangle {x0},{y0} {x1},{y1}", "font-size 12"]
    text = []
    for let in lets:
        text.append((px(let) - 8, y1 + 16, f"{let:g}"))
        d.append(f"stroke gray80 line {px(let):.1f},{y0} {px(let):.1f},{y1}")
    for k in range(5):
        frac = k / 4
        d.append(f"stroke gray80 line {x0},{py(frac):.1f} {x1},{py(frac):.1f}")
        text.append((x0 - 34, py(frac) + 4, f"{frac:.2f}"))
    text.append((x0 + 150, y1 + 36, "LET (MeV cm2/mg), L = 1 um"))
    text.append((8, y0 - 10, "fraction of node and value cases flipped"))
    ly = y0 + 10
    for c in corners:
        col = colours[c]
        for kind, dash in (("8t", ""), ("6t", "stroke-dasharray 6 4")):
            pts = []
            for let in lets:
                n = table[c][let][kind]
                frac = n / (8 if kind == "8t" else 4)
                pts.append(f"{px(let):.1f},{py(frac):.1f}")
            d.append(f"push graphic-context stroke {col} stroke-width 2 {dash} fill none "
                     f"polyline {' '.join(pts)} pop graphic-context")
            for p in pts:
                x, y = (float(v) for v in p.split(","))
                d.append(f"push graphic-context stroke {col} fill {col} circle {x:.1f},{y:.1f} {x + 2.5:.1f},{y:.1f} "
                         f"pop graphic-context")
        d.append(f"push graphic-context stroke {col} stroke-width 2 line {x1 + 15},{ly} {x1 + 40},{ly} "
                 f"pop graphic-context")
        text.append((x1 + 45, ly + 4, c))
        ly += 18
    d.append(f"push graphic-context stroke black stroke-width 2 line {x1 + 15},{ly + 6} {x1 + 40},{ly + 6} "
             f"pop graphic-context")
    text.append((x1 + 45, ly + 10, "8T model"))
    d.append(f"push graphic-context stroke black stroke-width 2 stroke-dasharray 6 4 "
             f"line {x1 + 15},{ly + 24} {x1 + 40},{ly + 24} pop graphic-context")
    text.append((x1 + 45, ly + 28, "6T"))
    png_draw.render(path, w, h, d, text, 16)


def main(argv):
    if len(argv) not in (5, 6):
        raise SystemExit(__doc__)
    run_dir, md, png, command = argv[1:5]
    commit = argv[5] if len(argv) == 6 else git_commit()
    dirs = model_runs.corner_dirs(run_dir)
    corners = [c for c in model_runs.CORNERS if c in dirs]
    missing = [c for c in model_runs.CORNERS if c not in dirs]
    if missing:
        raise SystemExit(f"{run_dir} has no model bench run at {', '.join(missing)}")
    table = {}
    six = {}
    bound = {}
    with tempfile.TemporaryDirectory() as tmp:
        for c in corners:
            params, figs = model_runs.read_run(dirs[c])
            six[c] = {case: figs[f"qcrit_6t_{case[0]}_{case[1]}_fc"] for case in SIX}
            six[c]["min"] = figs["qcrit_6t_min_fc"]
            bound[c] = model_runs.bound_cases(dirs[c])
            vvp = compile_model(params, tmp)
            table[c] = {}
            for let in LETS:
                flips = strike(vvp, let)
                q = let * FC_PER_LET_UM * L_UM
                six_flips = sum(1 for case in SIX if q >= six[c][case])
                table[c][let] = {"cases": flips, "8t": sum(flips.values()), "6t": six_flips}
    L = ["<!-- Generated by scripts/upset_map.py (make upset-map): do not edit. -->", "# Upset map", ""]
    L.append(f"Run: `{command}` at {', '.join(corners)}, {commit}; the model's parameters are that run's "
             "block runs at each corner (model_params.txt of each corner's folder).")
    L.append("")
    L.append(f"Charge from LET: Q = LET x 10.4 fC/um x L, L = {L_UM:g} um. Each strike lands on one node of bit 3 "
             "of word 5 of the behavioural model (model/nyq_macro.sv), which then reads the word back; 1 is a flip. "
             "The model flips a node when the charge exceeds its Qcrit for the stored value; a case that never "
             "flipped up to the Qcrit search's bound (12 x the 6T's lowest) carries the bound, and its flips past the "
             "bound are marked 1b: the transistors were not struck there. The 6T column "
             "counts the 6T reference's four cases (Q and Qb, stored 1 and 0) whose Qcrit, from the same bench, the "
             "charge reaches. Flips in neighbouring cells (multi-cell upsets) are out of the map's scope.")
    L.append("")
    for c in corners:
        L.append(f"## {c}")
        L.append("")
        L.append(f"6T lowest Qcrit {six[c]['min']:.4g} fC (LET {six[c]['min'] / (FC_PER_LET_UM * L_UM):.3g}).")
        L.append("")
        head = ["LET", "Q (fC)"] + [f"{n}_{v}" for n, v in CASES] + ["8T of 8", "6T of 4"]
        L.append("| " + " | ".join(head) + " |")
        L.append("|" + "---|" * len(head))
        for let in LETS:
            row = table[c][let]
            cells = [f"{let:g}", f"{let * FC_PER_LET_UM * L_UM:.4g}"]
            cells += [f"{row['cases'][case]}{'b' if row['cases'][case] and case in bound[c] else ''}"
                      for case in CASES]
            cells += [str(row["8t"]), str(row["6t"])]
            L.append("| " + " | ".join(cells) + " |")
        L.append("")
    L.append("![flips against LET](upset_map.png)")
    L.append("")
    with open(md, "w") as f:
        f.write("\n".join(L))
    plot(png, LETS, table, corners)
    print(f"upset_map.py: wrote {md} and {png}")


if __name__ == "__main__":
    main(sys.argv)
