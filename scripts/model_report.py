"""Prints a model bench run's parameters beside the transistor figures (make model).

usage: python3 scripts/model_report.py RUN_DIR           the parameters beside the transistors, corner by corner
       python3 scripts/model_report.py --table RUN_DIR   the same run as doc/model.md's table of figures (Markdown)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_runs  # noqa: E402

# parameter, its block run, the whole macro's figure of the access deck beside it
ROWS = [
    ("T_SEQ", "sequencer deck", "macro_t_clk_wle_ns"),
    ("T_DEC", "row deck", "macro_t_wle_wl_ns"),
    ("T_BL", "row deck", "macro_t_wl_sae_ns"),
    ("T_SA", "SA deck", "macro_t_sae_dout_ns"),
    ("T_PREF", "sequencer deck", None),
    ("T_KICK", "sequencer deck", None),
    ("T_END", "sequencer deck", None),
    ("T_WSEQ", "sequencer deck", None),
    ("T_WR", "sequencer deck", None),
    ("T_PRE", "sequencer deck", None),
    ("T_FLIP", "sequencer deck (writes)", None),
    ("T_SETTLE", "sequencer deck (writes)", None),
]


def table(out_dir):
    """doc/model.md's figures table: one column a corner, every corner of the run required"""
    dirs = model_runs.corner_dirs(out_dir)
    missing = [c for c in model_runs.CORNERS if c not in dirs]
    if missing:
        raise SystemExit(f"{out_dir} holds no model bench run at {', '.join(missing)}")
    runs = {c: model_runs.read_run(d) for c, d in dirs.items()}
    bound = {c: model_runs.bound_cases(d) for c, d in dirs.items()}
    corners = model_runs.CORNERS
    rows = []
    for name, _, macro in ROWS:
        if macro:
            rows.append([f"{name} (ns), model / macro"] +
                        [f"{runs[c][0][name]:.3f} / {runs[c][1][macro]:.3f}" for c in corners])
    rows.append(["read access (ns), model / macro"] +
                [f"{runs[c][1]['t_access_model_ns']:.3f} / {runs[c][1]['t_access_ns']:.3f}" for c in corners])
    rows.append(["access_error_pct (at most 15)"] + [f"{runs[c][1]['access_error_pct']:.2f}" for c in corners])
    for name, _, macro in ROWS:
        if not macro:
            rows.append([f"{name} (ns)"] + [f"{runs[c][0][name]:.3f}" for c in corners])
    for node in ("Q", "QB", "Q2", "Q2B"):
        for v in (1, 0):
            key = f"QCRIT_{node}_{v}"
            rows.append([f"{key} (fC)"] + [f"{runs[c][0][key]:.4g}" +
                                          (" (bound)" if (node.lower(), v) in bound[c] else "") for c in corners])
    rows.append(["6T lowest Qcrit (fC)"] + [f"{runs[c][1]['qcrit_6t_min_fc']:.2f}" for c in corners])
    rows.append(["qcrit_ratio_model (at least 1.5, row at tt)"] +
                [f"{runs[c][1]['qcrit_ratio_model']:.3f}" for c in corners])
    rows.append(["bl - blb at sae, row deck (mV)"] + [f"{runs[c][1]['dv_sae_mv']:.1f}" for c in corners])
    print("| figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for r in rows:
        print("| " + " | ".join(r) + " |")


def main(argv):
    if len(argv) == 3 and argv[1] == "--table":
        table(argv[2])
        return
    if len(argv) != 2:
        raise SystemExit(__doc__)
    dirs = model_runs.corner_dirs(argv[1])
    if not dirs:
        raise SystemExit(f"{argv[1]} holds no model bench run")
    for corner, d in dirs.items():
        params, figs = model_runs.read_run(d)
        print(f"model bench at {corner} ({d})")
        print(f"  {'parameter':<12} {'model':>10} {'macro':>10}  block run")
        for name, block, macro in ROWS:
            m = f"{figs[macro]:.4g}" if macro else ""
            print(f"  {name:<12} {params[name]:>10.4g} {m:>10}  {block}")
        print(f"  {'access (ns)':<12} {figs['t_access_model_ns']:>10.4g} {figs['t_access_ns']:>10.4g}"
              f"  Icarus clk to dout; access deck")
        print(f"  access_error_pct = {figs['access_error_pct']:.3g} (at most 15)")
        for node in ("Q", "QB", "Q2", "Q2B"):
            for v in (1, 0):
                key = f"QCRIT_{node}_{v}"
                print(f"  {key:<12} {params[key]:>10.4g} fC  Qcrit search, struck model "
                      f"{figs['model_qcrit_' + node.lower() + '_' + str(v) + '_fc']:.4g} fC")
        print(f"  6T lowest Qcrit {figs['qcrit_6t_min_fc']:.4g} fC; qcrit_ratio_model = "
              f"{figs['qcrit_ratio_model']:.4g} (at least 1.5)")


if __name__ == "__main__":
    main(sys.argv)
