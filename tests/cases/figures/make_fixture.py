#!/usr/bin/python3
"""Writes a small synthetic run for scripts/figures.py: FOLDER/device/fitcurve_TT.tsv and
playback_TT.tsv, playback_SS.tsv, in the formats the device step writes.

Usage: tests/cases/figures/make_fixture.py FOLDER

Two devices of two flavours (nmos_rvt: R, pmos_slvt: SL), an EKV-like current (exponential
below threshold, square law above), the "model" the same current off by up to 3 %; every
other point in the fit; one point with no model (empty id_model) and one with "nan". Playback:
a few rows per region, one outside the 5 % bound.
"""
import math
import os
import random
import sys

VDD, VT = 0.7, 0.0259  # V; thermal voltage at 27 C
DEVICES = [("nmos_rvt", "R", "nmos", 0.25), ("pmos_slvt", "SL", "pmos", 0.20)]  # name, flavour, type, Vth


def current(vgs, vds, vth):
    """A per fin: I0 ln(1 + e^((Vgs-Vth)/2nVt))^2 (1 - e^(-Vds/Vdsat)) (1 + 0.2 Vds),
    Vdsat = max(2 Vt, 0.6 (Vgs - Vth))."""
    n = 1.3
    inv = math.log1p(math.exp((vgs - vth) / (2 * n * VT))) ** 2
    vdsat = max(2 * VT, 0.6 * (vgs - vth))
    return 2e-6 * inv * (1 - math.exp(-vds / vdsat)) * (1 + 0.2 * vds)


def write(path, header, rows):
    with open(path, "w") as f:
        f.write("\t".join(header) + "\n")
        for r in rows:
            f.write("\t".join(str(v) for v in r) + "\n")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_fixture.py FOLDER")
    folder = os.path.join(sys.argv[1], "device")
    os.makedirs(folder, exist_ok=True)
    rnd = random.Random(7)

    fit = []
    for dev, flav, typ, vth in DEVICES:
        sweeps = [("idvg_lin", k * 0.025, 0.05) for k in range(29)] + \
                 [("idvg_sat", k * 0.025, VDD) for k in range(29)] + \
                 [("idvd", vgs, k * 0.05) for vgs in (0.3, 0.5, 0.7) for k in range(15)]
        for i, (kind, vgs, vds) in enumerate(sweeps):
            ib = current(vgs, vds, vth)
            im = f"{ib * (1 + 0.03 * math.sin(9 * vgs + 5 * vds)):.6e}"  # a fit off by up to 3 %
            fit.append([dev, flav, typ, "TT", kind, f"{vgs:.3f}", f"{vds:.3f}", f"{ib:.6e}", im, i % 2])
    fit[3][8] = ""     # a point where the model was not fitted
    fit[40][8] = "nan"
    write(os.path.join(folder, "fitcurve_TT.tsv"),
          ["device", "flavour", "type", "corner", "kind", "vgs", "vds", "id_bsim", "id_model", "in_fit"], fit)

    for corner, shift in (("TT", 0.0), ("SS", 0.03)):
        play = []
        for dev, flav, typ, vth in DEVICES:
            for region, vgs in (("sub", 0.1), ("sub", 0.15), ("near", 0.25), ("near", 0.3),
                                ("strong", 0.5), ("strong", 0.65)):
                vds = rnd.choice([0.05, 0.35, VDD])
                ib = current(vgs, vds, vth + shift)
                err = rnd.uniform(-0.04, 0.04)
                play.append([dev, flav, typ, corner, vgs, vds, f"{ib:.6e}", f"{ib * (1 + err):.6e}",
                             f"{err:.5f}", region])
        if corner == "SS":
            play[0][7:9] = [f"{float(play[0][6]) * 1.062:.6e}", "0.06200"]  # outside the bound
        write(os.path.join(folder, f"playback_{corner}.tsv"),
              ["device", "flavour", "type", "corner", "vgs", "vds", "id_bsim", "id_model", "err", "region"],
              play)
    print(f"fixture: {folder}")


if __name__ == "__main__":
    main()
