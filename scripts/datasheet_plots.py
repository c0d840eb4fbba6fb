#!/usr/bin/env python3
"""Make the datasheet's plots from the out folder of one sign-off run, and print its results table."""

import argparse
import io
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bronze_spot import datasheet  # noqa: E402
from bronze_spot.measure import MeasureError  # noqa: E402

SIZE = (6.4, 4.0)  # inches at 100 dpi
DPI = 100
CORNER_STYLES = {"tt": ("tab:blue", "o"), "slow_cold": ("tab:purple", "v"), "fast_hot": ("tab:red", "^")}
CODE_COLOURS = {2: "tab:purple", 3: "tab:blue", 4: "tab:orange", 16: "tab:green", 31: "tab:red"}
CONFIGURATIONS = ("signoff/bronze_spot.limits.toml", "signoff/bronze_spot.toml")
PENDING = "signoff/pending"
# Words that follow a row's description in the results table. The one-sigma threshold error at 2.2 V is the
# model bench's figure at the three corners, as in the datasheet's Model section.
ROW_NOTES = {
    "winner_resolution": "between pixels that both pass the filter. With mismatch a pixel 60 mV above seven equal "
                         "pixels can fail to pass, since epsilon at the calibrated code plus the filter's threshold "
                         "error (one sigma 24 to 29 mV at 2.2 V in the model) can exceed its 52.5 mV lead over "
                         "their average.",
}


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    return figure, axes[0]


def save(figure, path, run, source):
    figure.text(0.01, 0.01, f"{run}. Source: {source}.", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A palette of 256 colours keeps the antialiased lines and a plot under 60 kB.
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"datasheet_plots: wrote {path} ({path.stat().st_size} bytes)")


# EPSILON
def plot_epsilon(curves, path, run, source):
    figure, axes = new_figure(len(curves))
    for axis, (corner, codes) in zip(axes, curves.items()):
        for code, points in codes.items():
            backgrounds, values = zip(*points)
            axis.plot(backgrounds, values, marker="o", color=CODE_COLOURS.get(code), label=f"code {code}")
        axis.set_title(corner, fontsize=9)
        axis.set_yscale("log")
        axis.set_ylim(3, 500)
        axis.set_yticks([5, 10, 20, 50, 100, 200], ["5", "10", "20", "50", "100", "200"])
        axis.set_xticks([1.3, 1.5, 2.2])
        axis.set_xlabel("background (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("epsilon over the row average (mV)")
    # Above the highest code's curve, which the upper limit leaves free
    axes[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle("Epsilon against background at each trim code", fontsize=10)
    save(figure, path, run, source)


# WINNER LEAD
def plot_leads(curves, path, run, source):
    figure, (axis,) = new_figure()
    for corner, levels in curves.items():
        colour, marker = CORNER_STYLES.get(corner, (None, "o"))
        axis.plot(list(levels), [level[0] for level in levels.values()], marker=marker, color=colour, label=corner)
    axis.axhline(60, color="0.2", linestyle="--", linewidth=1, label="limit, 60 mV")
    axis.axhline(40, color="0.5", linestyle=":", linewidth=1, label="stretch, 40 mV")
    axis.set_ylim(0, 70)
    axis.set_xlabel("winner input (V)")
    axis.set_ylabel("lead needed (mV)")
    axis.set_title("Winner lead needed over seven equal runner-ups,\n"
                   "worst over samples, positions and enabled cells", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, path, run, source)


# DECISION DELAY
def change_label(name):
    """A row change's name, wrapped to fit under its group of bars."""
    words = name.replace("2p2", "2.2_V").replace("_to_", " to_").replace("_", " ")
    before, after = words.split(" to ")
    return "\n".join(textwrap.wrap(before, 11) + textwrap.wrap("to " + after, 11))


def plot_delays(changes, path, run, source):
    figure, (axis,) = new_figure()
    names = list(next(iter(changes.values())))
    width = 0.8 / len(changes)
    for index, (corner, delays) in enumerate(changes.items()):
        colour, _ = CORNER_STYLES.get(corner, (None, "o"))
        positions = [step + (index - (len(changes) - 1) / 2) * width for step in range(len(names))]
        axis.bar(positions, [delays[name] for name in names], width, color=colour, label=corner)
    axis.axhline(500, color="0.2", linestyle="--", linewidth=1, label="limit, 500 ns")
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels([change_label(name) for name in names], fontsize=7)
    axis.set_ylim(0, 550)
    axis.set_ylabel("input step to valid winner (ns)")
    axis.set_title("Decision delay at each row change", fontsize=10)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path, run, source)


# MODEL
def plot_model(curves, path, run, source):
    figure, (axis,) = new_figure()
    every = [point[name] for points in curves.values() for point in points for name in ("model_mv", "transistor_mv")]
    low, high = min(every) - 5, max(every) + 5
    axis.fill_between([low, high], [low - 10, high - 10], [low + 10, high + 10], color="0.9", label="limit, 10 mV")
    axis.plot([low, high], [low, high], color="0.2", linewidth=1, label="model = transistors")
    for corner, points in curves.items():
        colour, marker = CORNER_STYLES.get(corner, (None, "o"))
        axis.scatter([point["transistor_mv"] for point in points], [point["model_mv"] for point in points],
                     color=colour, marker=marker, s=24, zorder=3, label=corner)
    axis.set_xlim(low, high)
    axis.set_xlabel("switching point above the background, transistors (mV)")
    axis.set_ylabel("switching point above the background, model (mV)")
    axis.set_title("Filter switching point, model against transistors", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path, run, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="out folder of a sign-off run (holds spec/values.csv)")
    parser.add_argument("--run", required=True, help='name of the run for the plots, e.g. "CI run on 82e6836"')
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--table", action="store_true", help="print the results table in markdown")
    args = parser.parse_args(argv)
    out, plots = Path(args.out), Path(args.plots)

    try:
        plot_epsilon(datasheet.epsilon_curves(out), plots / "epsilon.png", args.run,
                     datasheet.bench_source(out, "epsilon"))
        plot_leads(datasheet.lead_curves(out), plots / "winner_lead.png", args.run,
                   datasheet.bench_source(out, "wta"))
        plot_delays(datasheet.delay_changes(out), plots / "decision_delay.png", args.run,
                    datasheet.bench_source(out, "delay"))
        model = datasheet.model_curves(out)
        if model is None:
            print(f"datasheet_plots: {out} has no model bench, so model_switch_point.png is not made")
        else:
            plot_model(model, plots / "model_switch_point.png", args.run, "model against transistors")
        if args.table:
            print()
            print(datasheet.results_table(out, CONFIGURATIONS, PENDING, ROW_NOTES), end="")
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
