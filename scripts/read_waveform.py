#!/usr/bin/env python3
"""Plots the access bench's read at ss, 1.62 V, -40 C from a signoff run: reruns that run's deck with its
waveforms written out, then draws clk, wle, the row line, sae, one bitline pair and dout into doc/.

usage: python3 scripts/read_waveform.py "RUN LABEL" [BUILD]   (BUILD: the run's build/signoff/nyaqore)
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import png_draw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNALS = [("v(clk)", "clk", "black"), ("v(xmac.wle)", "wle", "gray50"), ("v(xmac.wl1)", "wl1", "blue3"),
           ("v(xmac.sae)", "sae", "red3"), ("v(dout0)", "dout0", "green4")]
BITLINES = [("v(xmac.bl0)", "bl0", "orange3"), ("v(xmac.blb0)", "blb0", "purple")]
SPAN = 7.0   # ns shown from the second read's clock edge (word 1, all zeros)


def rerun(folder, work):
    for name in ("run.sp", "cells.spice"):
        src = os.path.join(folder, name)
        if not os.path.exists(src):
            raise SystemExit(f"read_waveform: {src} is missing")
        shutil.copy(src, work)
    init = os.path.join(folder, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.exists(init):
        raise SystemExit(f"read_waveform: {init} is missing")
    shutil.copy(init, os.path.join(work, ".spiceinit"))
    deck = os.path.join(work, "run.sp")
    with open(deck) as f:
        text = f.read()
    names = " ".join(s for s, _, _ in SIGNALS + BITLINES)
    text, n = re.subn(r"^(tran .*)$", r"\1\nwrdata wave.txt " + names, text, count=1, flags=re.M)
    if n != 1:
        raise SystemExit("read_waveform: no tran line in the deck")
    with open(deck, "w") as f:
        f.write(text)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, check=True, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL)
    rows = []
    with open(os.path.join(work, "wave.txt")) as f:
        for line in f:
            v = [float(x) for x in line.split()]
            # wrdata writes a time column before every vector
            rows.append([v[0] * 1e9] + v[1::2])
    if not rows:
        raise SystemExit("read_waveform: ngspice wrote no waveform")
    return rows


def plot(path, rows, label):
    # the second read's clock edge: clk's first rise through half the supply after 17 ns
    clk = [r for r in rows if r[0] >= 17.0]
    edge = next((b[0] for a, b in zip(clk, clk[1:]) if a[1] < 0.81 <= b[1]), None)
    if edge is None:
        raise SystemExit("read_waveform: no clock edge after 17 ns")
    T0, T1 = edge - 0.5, edge - 0.5 + SPAN
    w, h = 780, 460
    x0, x1 = 70, 640
    top = (40, 250)      # logic signals, 0 to 1.62 V
    bot = (290, 410)     # bitlines, -0.3 to 0.1 V

    def px(t):
        return x0 + (t - T0) / (T1 - T0) * (x1 - x0)

    def py(v, box, lo, hi):
        return box[1] - (v - lo) / (hi - lo) * (box[1] - box[0])

    d = ["stroke black", "fill none", f"rectangle {x0},{top[0]} {x1},{top[1]}",
         f"rectangle {x0},{bot[0]} {x1},{bot[1]}"]
    text = [(8, 20, f"Read of word 1 (all zeros) at ss, 1.62 V, -40 C, extracted column ({label})")]
    for k in range(int(SPAN)):
        t = edge + k
        d.append(f"stroke gray85 line {px(t):.1f},{top[0]} {px(t):.1f},{bot[1]}")
        text.append((px(t) - 4, bot[1] + 16, f"{k}"))
    text.append((x0 + 200, bot[1] + 36, "time from the clock edge (ns)"))
    for v in (0, 0.9, 1.62):
        text.append((x0 - 34, py(v, top, -0.1, 1.8) + 4, f"{v:g}"))
    for v in (-0.3, -0.1, 0.1):
        text.append((x0 - 38, py(v, bot, -0.3, 0.1) + 4, f"{v:g}"))
    series = [(i + 1, n, c, top, -0.1, 1.8) for i, (_, n, c) in enumerate(SIGNALS)]
    series += [(len(SIGNALS) + i + 1, n, c, bot, -0.3, 0.1) for i, (_, n, c) in enumerate(BITLINES)]
    ly = top[0] + 10
    for col, name, colour, box, lo, hi in series:
        pts = [f"{px(r[0]):.1f},{py(min(max(r[col], lo), hi), box, lo, hi):.1f}" for r in rows if T0 <= r[0] <= T1]
        d.append(f"push graphic-context stroke {colour} stroke-width 2 fill none polyline {' '.join(pts)} "
                 "pop graphic-context")
        d.append(f"push graphic-context stroke {colour} stroke-width 2 line {x1 + 15},{ly} {x1 + 40},{ly} "
                 "pop graphic-context")
        text.append((x1 + 45, ly + 4, name))
        ly += 18
    png_draw.render(path, w, h, d, text, 32)


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(__doc__)
    build = os.path.abspath(argv[1] if len(argv) == 2 else os.path.join(ROOT, "build", "signoff", "nyaqore"))
    folder = os.path.join(build, "spec", "access", "ss_hot_temp_-40")
    with tempfile.TemporaryDirectory() as work:
        rows = rerun(folder, work)
    plot(os.path.join(ROOT, "doc", "read_waveform.png"), rows, argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
