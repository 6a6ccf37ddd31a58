# ------------------------------------------------------------------
# plot_curves.py : datasheet curves from a sign-off run
# ------------------------------------------------------------------
"""$PYTHON_EXE doc/plot_curves.py SPEC_FOLDER OUTPUT_FOLDER

SPEC_FOLDER is the spec folder of a whole run of signoff/pecfa.toml
(build/signoff/pecfa/spec), which keeps each bench's files by corner.
"""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure          # noqa: E402
from model.bench import T_HOLD, T_STEP  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_cold")
COLOURS = {"typical": "#1f77b4", "slow": "#d62728", "fast": "#2ca02c", "slow_cold": "#9467bd"}


def footer(figure, source):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=ROOT).stdout.strip() or "unknown"
    figure.text(0.01, 0.005, f"doc/plot_curves.py, {source}, extracted layout, commit {commit}",
                fontsize=6, color="#666666")


def read(folder, bench, corner, name, columns):
    return measure.read_wrdata(os.path.join(folder, bench, corner, name), columns)


# ==================================================================
# Settling
# ==================================================================
def settling(folder, output):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for corner in CORNERS:
        data = read(folder, "model", corner, "step.dat", ["time", "vout"])
        finals = measure.read_figures(os.path.join(folder, "model", corner, "step.log"),
                                      ["final_low", "final_high"])
        for column, (edge, final) in enumerate(((T_STEP, finals["final_high"]),
                                                (T_STEP + T_HOLD, finals["final_low"]))):
            window = (data["time"] >= edge - 2e-9) & (data["time"] <= edge + 60e-9)
            time = (data["time"][window] - edge) / 1e-9
            axes[0, column].plot(time, data["vout"][window], color=COLOURS[corner], label=corner)
            axes[1, column].plot(time, (data["vout"][window] - final) / 1e-3, color=COLOURS[corner])
    for column, title in enumerate(("Rising 1.15 to 2.15 V", "Falling 2.15 to 1.15 V")):
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].axhspan(-1, 1, color="#dddddd")
        axes[1, column].set_ylim(-5, 5)
        axes[1, column].set_xlabel("Time after the edge (ns)")
    axes[0, 0].set_ylabel("Output (V)")
    axes[1, 0].set_ylabel("Error (mV)")
    axes[0, 0].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    footer(figure, "model bench 1 V step into 2 pF")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(os.path.join(output, "settling.png"), dpi=90)


# ==================================================================
# Loop gain
# ==================================================================
def loop(folder, output):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in CORNERS:
        data = read(folder, "model", corner, "loop_mid.dat", ["freq", "loop_re", "loop_im"])
        value = data["loop_re"] + 1j * data["loop_im"]
        angle = np.degrees(np.unwrap(np.angle(value)))
        angle -= 360 * np.round(angle[0] / 360)
        gain.semilogx(data["freq"], 20 * np.log10(np.abs(value)), color=COLOURS[corner], label=corner)
        phase.semilogx(data["freq"], angle, color=COLOURS[corner])
    gain.set_ylabel("Loop gain (dB)")
    gain.set_ylim(-40, 100)
    gain.legend(fontsize=7)
    phase.set_ylabel("Phase (deg)")
    phase.set_ylim(-270, 10)
    phase.set_xlabel("Frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    footer(figure, "model bench loop gain at 1.65 V, 2 pF")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(os.path.join(output, "loop.png"), dpi=90)


# ==================================================================
# Supply rejection and noise
# ==================================================================
def spectrum(folder, output, bench, name, column, scale, ylabel, source, png, log_y):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        data = read(folder, bench, corner, name, ["freq", column])
        plot = axis.loglog if log_y else axis.semilogx
        plot(data["freq"], data[column] * scale, color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(output, png), dpi=90)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, output = argv[1:]
    try:
        settling(folder, output)
        loop(folder, output)
        spectrum(folder, output, "psrr", "psrr_sweep.dat", "psrr_curve_db", 1, "PSRR (dB)",
                 "psrr bench at 1.65 V", "psrr.png", False)
        spectrum(folder, output, "noise", "noise_density.dat", "density", 1e9,
                 "Output noise (nV/rtHz)", "noise bench, unity gain, 2 pF", "noise.png", True)
    except measure.MeasureError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
