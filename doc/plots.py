"""Writes the datasheet's curves (doc/datasheet/*.png) from the runs of make model-ladder."""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNS = os.path.join(ROOT, "build", "signoff", "model_ladder_nominal", "spec", "model_ladder")
OUT = os.path.join(ROOT, "doc", "datasheet")
CORNERS = [("ss_cold", "#1e88e5"), ("tt", "#43a047"), ("ff_hot", "#e53935")]
VDD = {"ss_cold": 3.0, "tt": 3.3, "ff_hot": 3.6}
STAGES = ["coarse", "medium", "fine"]
STAGE_COLOURS = ["#8e24aa", "#fb8c00", "#43a047"]
LINE = re.compile(r"^code (\d+): done (\d) stage (\d) pulses (\d+)/(\d+)/(\d+) error (\S+)% time (\S+) ms$")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read_curve(corner):
    path = os.path.join(RUNS, corner, "model_1e-07.params")
    gates, currents = [], []
    try:
        with open(path) as handle:
            for line in handle:
                parts = line.split()
                if parts and parts[0] == "curve":
                    gates.append(float(parts[1]))
                    currents.append(float(parts[3]))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if len(gates) < 10:
        fail(f"{path} holds no read curve")
    return gates, currents


def ladder(corner):
    path = os.path.join(RUNS, corner, "command.log")
    rows = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if match:
                    rows[int(match.group(1))] = [int(match.group(index)) for index in (4, 5, 6)]
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if sorted(rows) != list(range(8, 32)):
        fail(f"{path} does not hold codes 8 to 31")
    return rows


def trace(corner):
    path = os.path.join(RUNS, corner, "trace_code16.txt")
    points = []
    try:
        with open(path) as handle:
            for line in handle:
                if not line.startswith("#"):
                    time, stage, iout, dac = line.split()
                    points.append((float(time), int(stage), float(iout), float(dac)))
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if not points:
        fail(f"{path} is empty")
    return points


def main():
    os.makedirs(OUT, exist_ok=True)

    # READ CURVE
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, colour in CORNERS:
        gates, currents = read_curve(corner)
        axis.semilogy([VDD[corner] - gate for gate in gates], currents, color=colour, label=corner)
    axis.axhline(100e-9, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(0.4, 2.2)
    axis.set_ylim(1e-12, 1e-5)
    axis.set_xlabel("VDDA - V(FG) in the verify state (V)")
    axis.set_ylabel("IOUT, mission mode (A)")
    axis.set_title("Read curve (block simulations, extracted cell and mirror)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "read_curve.png"))

    # PROGRAMMING FROM A FRESH CELL
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, colour in CORNERS:
        points = trace(corner)
        axis.semilogy([point[0] for point in points], [1e9 * point[2] for point in points], color=colour,
                      label=corner, marker=".", markersize=2, linewidth=0.8)
    for level, name in ((25, "coarse code"), (87.5, "medium code"), (100, "target")):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    axis.text(0.3, 28, "coarse code (code >> 2)", fontsize=7, color="grey")
    axis.text(0.3, 120, "medium code and target", fontsize=7, color="grey")
    axis.set_xlim(0, 450)
    axis.set_ylim(1e-4, 300)
    axis.set_xlabel("time from START (ms)")
    axis.set_ylabel("IOUT at each verify (nA)")
    axis.set_title("Fresh cell to DONE, code 16 (model)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "fresh_program.png"))

    # STAGE LADDER
    figure, axes = plt.subplots(1, 3, figsize=(8.5, 3.2), dpi=110, sharey=True)
    for axis, (corner, _) in zip(axes, CORNERS):
        rows = ladder(corner)
        codes = list(range(8, 32))
        bottom = [0] * len(codes)
        for index, (stage, colour) in enumerate(zip(STAGES, STAGE_COLOURS)):
            heights = [rows[code][index] for code in codes]
            axis.bar(codes, heights, bottom=bottom, color=colour, label=stage, width=0.8)
            bottom = [low + height for low, height in zip(bottom, heights)]
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("code")
    axes[0].set_ylabel("pulses to DONE, fresh cell (model)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "stage_ladder.png"))


if __name__ == "__main__":
    main()
