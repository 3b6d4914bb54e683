#!/usr/bin/python3
"""Draws a run's device figures from its own result files.

Usage: scripts/figures.py RUN_DIR OUT_DIR      (OUT_DIR normally RUN_DIR/figures)
       scripts/figures.py --sens RUN_DIR OUT_DIR

Reads RUN_DIR/device/fitcurve_TT.tsv and every RUN_DIR/device/playback_<corner>.tsv, writes
  idvg_<flavour>.png  Id-Vgs, log y, |Vds| = 50 mV and Vdd, nMOS and pMOS of the flavour at TT
  idvd_<flavour>.png  Id-Vds, linear, at the fixed |Vgs| steps
  playback_hist.png   error of the fitted model played back in ngspice against BSIM-CMG at
                      unseen points, all devices and corners pooled, one colour per region
BSIM-CMG points are markers (filled: used by the fit, hollow: unseen), the fitted model is
lines. A missing input stops the script (exit 1) before anything is drawn.

With --sens it reads every RUN_DIR/sens/<cell>_TT.tsv (mural sens) and writes
  sens_hist.png       per table, the error of the aged value predicted from sensitivities
                      against the direct run at the unseen ageing points, in units of the
                      bound max(5 %, 2 ps) (signed; |x| <= 1 passes), one colour per scenario
"""
import csv
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import to_rgba  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

FLAVOURS = ["R", "L", "SL"]
COLOUR = {"n": "tab:blue", "p": "tab:red"}  # the type column: n or p
EVERY = 3  # markers: every third BSIM-CMG point of a curve (the figure stays small and readable)
REGIONS = [("sub", "subthreshold", "tab:green"), ("near", "near threshold", "tab:orange"),
           ("strong", "strong inversion", "tab:purple")]
BOUND = 5.0  # the playback bound, %
KINDS = ["idvg_lin", "idvg_sat", "idvd"]
NUMERIC = {"vgs", "vds", "id_bsim", "id_model", "in_fit", "err"}


def fail(msg):
    sys.exit(f"figures: {msg}")


def number(s):
    """A float, or nan for an empty or unparsable cell (id_model where no model was fitted)."""
    try:
        return float(s)
    except ValueError:
        return math.nan


def read_tsv(path, columns):
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f, delimiter="\t"))
        header = rows[0].keys() if rows else []
    missing = [c for c in columns if c not in header]
    if not rows or missing:
        fail(f"{path}: no rows" if not rows else f"{path}: no column {', '.join(missing)}")
    for r in rows:
        for c in NUMERIC & set(columns):
            r[c] = number(r[c])
    return rows


def save(fig, out_dir, name):
    """Writes the PNG under a temporary name, then renames it (never a half-written figure)."""
    tmp = os.path.join(out_dir, f".{name}.tmp")
    fig.savefig(tmp, format="png", dpi=100)
    plt.close(fig)
    os.replace(tmp, os.path.join(out_dir, name))
    print(f"figures: {os.path.join(out_dir, name)}")


def curve(ax, rows, x, colour, style, label, scale=1.0):
    """One curve: BSIM-CMG points as markers (filled: in the fit, hollow: unseen), the fitted
    model as a line (skipped where it was not fitted). A log axis leaves out zero currents."""
    shown = sorted(rows, key=lambda r: r[x])[::EVERY]
    for fit in (True, False):
        pts = [r for r in shown if (r["in_fit"] == 1) == fit and math.isfinite(r["id_bsim"])]
        ax.scatter([r[x] for r in pts], [r["id_bsim"] * scale for r in pts], s=10, linewidths=0.7,
                   edgecolors=colour, facecolors=colour if fit else "none", zorder=3)
    pts = sorted((r for r in rows if math.isfinite(r["id_model"])), key=lambda r: r[x])
    ax.plot([r[x] for r in pts], [r["id_model"] * scale for r in pts],
            color=colour, linestyle=style, linewidth=1.2, label=label)


def legend(ax):
    handles, _ = ax.get_legend_handles_labels()
    handles += [Line2D([], [], marker="o", color="grey", linestyle="none", label="BSIM-CMG, in fit"),
                Line2D([], [], marker="o", color="grey", markerfacecolor="none", linestyle="none",
                       label="BSIM-CMG, unseen")]
    ax.legend(handles=handles, fontsize=7, loc="best")


def device_figures(rows, flavour, out_dir):
    """idvg_ and idvd_<flavour>.png: the first device (by name) of each type of the flavour."""
    devices = {}
    for r in rows:
        if r["flavour"] == flavour:
            devices.setdefault(r["type"], set()).add(r["device"])
    picked = {t: min(d) for t, d in sorted(devices.items())}

    fig, ax = plt.subplots(figsize=(6, 4))
    for kind, style in (("idvg_sat", "-"), ("idvg_lin", "--")):
        for typ, dev in picked.items():
            sel = [r for r in rows if r["device"] == dev and r["kind"] == kind]
            if sel:
                vds = max(r["vds"] for r in sel)
                curve(ax, sel, "vgs", COLOUR.get(typ, "black"), style, f"{dev}, |Vds| = {vds:.2f} V")
    ax.set_yscale("log")
    ax.set(xlabel="|Vgs| (V)", ylabel="|Id| per fin (A)", title=f"Id-Vgs, flavour {flavour}, TT")
    ax.grid(True, which="major", alpha=0.3)
    legend(ax)
    fig.tight_layout()
    save(fig, out_dir, f"idvg_{flavour}.png")

    fig, ax = plt.subplots(figsize=(6, 4))
    for typ, dev in picked.items():
        sel = [r for r in rows if r["device"] == dev and r["kind"] == "idvd"]
        steps = sorted({round(r["vgs"], 4) for r in sel})
        for i, vgs in enumerate(steps):
            shade = to_rgba(COLOUR.get(typ, "black"), 0.3 + 0.7 * (i + 1) / len(steps))
            curve(ax, [r for r in sel if round(r["vgs"], 4) == vgs], "vds", shade, "-",
                  f"{dev}, |Vgs| = {vgs:.2f} V", scale=1e6)
    ax.set(xlabel="|Vds| (V)", ylabel="|Id| per fin (µA)", title=f"Id-Vds, flavour {flavour}, TT")
    ax.grid(True, alpha=0.3)
    legend(ax)
    fig.tight_layout()
    save(fig, out_dir, f"idvd_{flavour}.png")


def playback_hist(rows, corners, out_dir):
    finite = [r for r in rows if math.isfinite(r["err"])]
    lost = len(rows) - len(finite)
    err = [100 * r["err"] for r in finite]
    lim = min(50.0, max(1.6 * BOUND, max(abs(e) for e in err)))  # beyond +-50 %: in the end bins
    data = [[max(-lim, min(lim, 100 * r["err"])) for r in finite if r["region"] == key]
            for key, _, _ in REGIONS]
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.hist(data, bins=2 * int(math.ceil(lim / 0.5)), range=(-lim, lim), stacked=True, color=[c for _, _, c in REGIONS],
            label=[f"{name} ({len(d)})" for (_, name, _), d in zip(REGIONS, data)])
    for x in (-BOUND, BOUND):
        ax.axvline(x, color="black", linestyle="--", linewidth=1)
    inside = sum(abs(e) <= BOUND for e in err)
    note = f"{inside}/{len(rows)} within ±{BOUND:g} %" + (f", {lost} not finite" if lost else "")
    ax.set(xlabel="relative error of the played-back model (%)", ylabel="unseen bias points",
           title=f"Playback vs BSIM-CMG, {', '.join(corners)}: {note}")
    ax.title.set_fontsize(9)
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.legend(fontsize=8)
    fig.tight_layout()
    save(fig, out_dir, "playback_hist.png")


SENS_COLUMNS = ["cell", "scenario", "table", "direct_ps", "predicted_ps", "allowance_ps"]


def sens_hist(run_dir, out_dir):
    """sens_hist.png: one panel per table, signed error / allowance, stacked per scenario."""
    sens_dir = os.path.join(run_dir, "sens")
    paths = sorted(os.path.join(sens_dir, f) for f in (os.listdir(sens_dir) if os.path.isdir(sens_dir) else [])
                   if f.endswith("_TT.tsv"))
    if not paths:
        fail(f"missing {os.path.join(sens_dir, '<cell>_TT.tsv')} (no mural sens result)")
    rows = []
    for p in paths:
        with open(p, newline="") as f:
            got = list(csv.DictReader(f, delimiter="\t"))
        missing = [c for c in SENS_COLUMNS if not got or c not in got[0]]
        if not got or missing:
            fail(f"{p}: no rows" if not got else f"{p}: no column {', '.join(missing)}")
        rows += got
    os.makedirs(out_dir, exist_ok=True)
    tables = list(dict.fromkeys(r["table"] for r in rows))
    scenarios = list(dict.fromkeys(r["scenario"] for r in rows))
    cells = sorted({r["cell"] for r in rows})
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    cols = 4
    fig, axes = plt.subplots((len(tables) + cols - 1) // cols, cols, figsize=(12, 5.5), sharex=True, squeeze=False)
    lim = 1.5
    for ax, t in zip(axes.flat, tables):
        data = [[max(-lim, min(lim, (float(r["predicted_ps"]) - float(r["direct_ps"])) / float(r["allowance_ps"])))
                 for r in rows if r["table"] == t and r["scenario"] == s] for s in scenarios]
        ax.hist(data, bins=30, range=(-lim, lim), stacked=True, color=colours[:len(scenarios)],
                label=[f"{s} ({len(d)})" for s, d in zip(scenarios, data)])
        for x in (-1, 1):
            ax.axvline(x, color="black", linestyle="--", linewidth=1)
        worst = max(abs(v) for d in data for v in d)
        ax.set_title(f"{t}\nworst {worst:.2f} of the bound", fontsize=8)
        ax.yaxis.set_major_locator(MaxNLocator(integer=True))
        ax.tick_params(labelsize=7)
    for ax in axes.flat[len(tables):]:
        ax.axis("off")
    for ax in axes[-1]:
        ax.set_xlabel("(predicted - direct) / max(5 %, 2 ps)", fontsize=7)
    axes.flat[0].legend(fontsize=7)
    fig.suptitle(f"Aged values from sensitivities vs direct runs, {', '.join(cells)}, TT", fontsize=10)
    fig.tight_layout()
    save(fig, out_dir, "sens_hist.png")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--sens":
        sens_hist(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 3:
        sys.exit("usage: scripts/figures.py [--sens] RUN_DIR OUT_DIR")
    run_dir, out_dir = sys.argv[1:]
    fit_path = os.path.join(run_dir, "device", "fitcurve_TT.tsv")
    # The corners' playback files only: playback_TT_<plant>.tsv holds a planted fault.
    play_paths = [p for c in ("TT", "FF", "SS")
                  for p in [os.path.join(run_dir, "device", f"playback_{c}.tsv")] if os.path.isfile(p)]
    if not os.path.isfile(fit_path):
        fail(f"missing {fit_path}")
    if not play_paths:
        fail(f"missing {os.path.join(run_dir, 'device', 'playback_<corner>.tsv')} (no playback file)")

    fit = read_tsv(fit_path, ["device", "flavour", "type", "corner", "kind", "vgs", "vds",
                              "id_bsim", "id_model", "in_fit"])
    play = []
    for p in play_paths:
        play += read_tsv(p, ["device", "flavour", "type", "corner", "vgs", "vds",
                             "id_bsim", "id_model", "err", "region"])
    for path, rows, col, allowed in ((fit_path, fit, "flavour", FLAVOURS), (fit_path, fit, "kind", KINDS),
                                     ("playback", play, "region", [k for k, _, _ in REGIONS])):
        bad = {r[col] for r in rows} - set(allowed)
        if bad:
            fail(f"{path}: unknown {col} {', '.join(sorted(bad))} (expected {', '.join(allowed)})")
    # Every figure has something to draw, checked before any is drawn.
    flavours = [f for f in FLAVOURS if any(r["flavour"] == f for r in fit)]
    for f in flavours:
        kinds = {r["kind"] for r in fit if r["flavour"] == f and math.isfinite(r["id_bsim"])}
        if "idvd" not in kinds or not kinds & {"idvg_lin", "idvg_sat"}:
            fail(f"{fit_path}: flavour {f} lacks Id-Vgs or Id-Vds points (has {', '.join(sorted(kinds))})")
    if not any(math.isfinite(r["err"]) for r in play):
        fail(f"{', '.join(play_paths)}: no finite err")

    os.makedirs(out_dir, exist_ok=True)
    for flavour in flavours:
        device_figures(fit, flavour, out_dir)
    playback_hist(play, [os.path.basename(p)[9:-4] for p in play_paths], out_dir)


if __name__ == "__main__":
    main()
