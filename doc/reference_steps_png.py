"""Plot of the four reference steps at one corner, from the wrdata output of
benches/steps.sp:

    python3 doc/reference_steps_png.py build/signoff/sa_col4_sky130.sim.steps/spec/steps/tt/steps.txt doc/reference_steps.png
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# wrdata columns come in time and value pairs, in the order of the deck's wrdata line
NAMES = ["wl", "sae", "bl_bare", "bl_closed", "sa_open", "sa_closed", "sa_core"]
LABELS = {
    "bl_bare": "step 1: bare bitline",
    "bl_closed": "step 2: bitline with the latch",
    "sa_open": "step 3: latch node, switch opened at sae",
    "sa_closed": "step 4: latch node, switch left closed",
    "sa_core": "sa of the extracted sa_latch",
}
WORDLINE_HALF = 1.025e-9


def read(path):
    columns = {name: [] for name in NAMES}
    times = []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(NAMES):
                raise SystemExit(f"{path}:{number}: {len(fields)} fields, {2 * len(NAMES)} expected")
            values = [float(field) for field in fields]
            times.append((values[0] - WORDLINE_HALF) * 1e12)
            for index, name in enumerate(NAMES):
                columns[name].append(values[2 * index + 1])
    if not times:
        raise SystemExit(f"{path}: no samples")
    return times, columns


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: reference_steps_png.py STEPS_TXT PNG")
    times, columns = read(sys.argv[1])
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    axes.plot(times, columns["wl"], color="0.6", linestyle=":", label="wordline")
    axes.plot(times, columns["sae"], color="0.3", linestyle=":", label="sae")
    for name, style in [("bl_bare", "-"), ("bl_closed", "-"), ("sa_open", "-"), ("sa_closed", "--"), ("sa_core", "-.")]:
        axes.plot(times, columns[name], linestyle=style, label=LABELS[name])
    axes.axhline(0.9, color="0.8", linewidth=0.8)
    axes.set_xlim(-50, 700)
    axes.set_ylim(-0.05, 1.95)
    axes.set_xlabel("time from the wordline at 50 % (ps)")
    axes.set_ylabel("V")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
