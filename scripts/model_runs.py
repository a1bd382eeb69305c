"""Reads model bench runs (signoff sim ... model --out DIR): parameters and figures by corner."""

import os
import re

CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_cold"]
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)\s*$")


def read_pairs(path):
    out = {}
    with open(path) as f:
        for line in f:
            m = FIGURE.match(line.strip())
            if m:
                out[m.group(1)] = m.group(2)
    return out


def read_params(path):
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^([A-Z_0-9]+) = (\S+)\s*$", line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def corner_dirs(out_dir):
    """{corner: run folder} of a signoff sim --out folder of the model bench."""
    found = {}
    base = os.path.join(out_dir, "spec", "model")
    for c in CORNERS:
        d = os.path.join(base, c)
        if os.path.isdir(d):
            found[c] = d
    return found


def read_run(run_dir):
    """(params, figures) of one corner's run folder; a run that printed no figure is an error."""
    log = os.path.join(run_dir, "command.log")
    params = os.path.join(run_dir, "model_params.txt")
    for p in (log, params):
        if not os.path.isfile(p):
            raise SystemExit(f"{p} is missing: the model bench did not complete in {run_dir}")
    figs = {k: float(v) for k, v in read_pairs(log).items() if re.match(r"^-?[0-9.eE+-]+$", v)}
    if "access_error_pct" not in figs:
        raise SystemExit(f"{log} holds no access_error_pct: the model bench did not complete")
    return read_params(params), figs


def bound_cases(run_dir):
    """(node, value) cases whose Qcrit search never flipped up to its bound in a run"""
    out = set()
    with open(os.path.join(run_dir, "command.log")) as f:
        for line in f:
            m = re.match(r"^# 8t_(q|qb|q2|q2b)_([01]) never flipped up to the bound", line)
            if m:
                out.add((m.group(1), int(m.group(2))))
    return out
