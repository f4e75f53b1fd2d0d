#!/usr/bin/env python3
"""Datasheet plots from the sign-off runs"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ("tt", "ss", "ff", "fs", "sf")
SIZE = (5.0, 3.2)


def fail(message):
    sys.exit(f"make_plots: {message}")


def read_csv(path):
    if not os.path.exists(path):
        fail(f"{path} is missing; run the sign-off (and make screen) first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def read_pairs(path):
    """An ngspice wrdata file of one vector: scale and value columns."""
    if not os.path.exists(path):
        fail(f"{path} is missing; run the sign-off first")
    scale, values = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                fail(f"{path}: expected two columns, got {len(fields)}")
            scale.append(float(fields[0]))
            values.append(float(fields[1]))
    return scale, values


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"make_plots: wrote {os.path.relpath(path, ROOT)}", flush=True)


def corner_plot(args, bench, name, picture, title, x_label, y_label, kind, x_scale, y_scale):
    """One wrdata file of each corner's run, drawn on one pair of axes."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        x, y = read_pairs(os.path.join(args.runs, bench, corner, name))
        getattr(axis, kind)([value * x_scale for value in x], [value * y_scale for value in y], label=corner)
    axis.set_xlabel(x_label)
    axis.set_ylabel(y_label)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=5)
    save(figure, args.out, picture)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "sibvref", "spec"))
    parser.add_argument("--screen", default=os.path.join(ROOT, "build", "screen", "spec", "screen", "tt", "screen.csv"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # Vref against temperature
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_csv(os.path.join(args.runs, "trim", corner, "sweep.csv"))
        axis.plot([float(row["temp_c"]) for row in rows], [float(row["vref_mv"]) for row in rows], label=corner)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Vref (mV)")
    axis.set_title("Vref after trim, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=5)
    save(figure, args.out, "vref_temperature.png")

    # trim codes
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_csv(os.path.join(args.runs, "trim", corner, "codes.csv"))
        axis.plot([int(row["code"]) for row in rows], [float(row["vref_mv"]) for row in rows], marker=".", label=corner)
    axis.axhline(600.0, color="black", linewidth=0.8)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Vref at 27 C (mV)")
    axis.set_title("Trim codes, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=5)
    save(figure, args.out, "trim_codes.png")

    # noise density, supply rejection and start-up
    corner_plot(args, "noise", "density.txt", "noise_density.png", "Output noise density, extracted core",
                "Frequency (Hz)", "Vref noise (nV/rtHz)", "loglog", 1.0, 1e9)
    corner_plot(args, "psrr", "psrr.txt", "psrr.png", "Supply rejection, extracted core",
                "Frequency (Hz)", "PSRR (dB)", "semilogx", 1.0, 1.0)
    corner_plot(args, "startup", "startup.txt", "startup.png", "Start-up from a 10 us supply ramp",
                "Time (us)", "Vref (mV)", "plot", 1e6, 1e3)

    # model against the macro
    rows = read_csv(os.path.join(args.runs, "model", "tt", "model.csv"))
    figure, axis = plt.subplots(figsize=SIZE)
    temps = [float(row["temp_c"]) for row in rows]
    axis.plot(temps, [float(row["macro_mv"]) for row in rows], label="macro, extracted core")
    axis.plot(temps, [float(row["model_mv"]) for row in rows], linestyle="--", label="model")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Vref (mV)")
    axis.set_title("Model against the macro, tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, args.out, "model.png")

    # production screen
    rows = read_csv(args.screen)
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    left.hist([float(row["vref_mv"]) for row in rows], bins=40)
    for edge in (598.5, 601.5):
        left.axvline(edge, color="black", linewidth=0.8)
    left.set_xlabel("Trimmed Vref (mV)")
    left.set_ylabel("Parts")
    right.hist([float(row["tc_ppm"]) for row in rows], bins=40)
    right.axvline(60, color="black", linewidth=0.8)
    right.set_xlabel("TC after trim (ppm/C)")
    figure.suptitle(f"Screen through the model, {len(rows)} parts at tt", fontsize=10)
    save(figure, args.out, "screen.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
