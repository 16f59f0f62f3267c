#!/usr/bin/env python3
"""Stage record plot"""

import argparse
import sys

import stage_record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a stage record and plot its transfer.")
    parser.add_argument("record", help="file written by stage_sine or stage_dc")
    parser.add_argument("image", help="PNG to write")
    arguments = parser.parse_args(argv)

    # Read and print the record
    try:
        rows = stage_record.read_record(arguments.record)
    except stage_record.RecordError as error:
        print(f"stage_plot: error: {error}", file=sys.stderr)
        return 2
    print(f"{'sample':>6} {'held (V)':>10} {'residue (V)':>12} {'code':>5} {'aux':>4} {'rebuilt (V)':>12}")
    for row in rows:
        rebuilt = stage_record.rebuild(row)
        rebuilt_text = f"{rebuilt:12.5f}" if rebuilt is not None else f"{'none':>12}"
        print(f"{int(row['sample']):6d} {row['held']:10.5f} {row['residue']:12.5f} "
              f"{int(round(row['code'])):5d} {int(row['flag'] > 0.5):4d} {rebuilt_text}")

    # Plot the residue against the held input
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for channel, marker, label in ((0, "o", "main channel"), (1, "s", "auxiliary channel")):
        chosen = [row for row in rows if (row["flag"] > 0.5) == channel]
        axes.plot([row["held"] for row in chosen], [row["residue"] for row in chosen],
                  marker, label=label, markersize=5)
    axes.axhline(0.5, color="grey", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linewidth=0.8)
    axes.set_xlabel("held input (V, differential)")
    axes.set_ylabel("residue (V, differential)")
    axes.set_title("Hoksam residue transfer, schematic, tt")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.image)
    print(f"stage_plot: wrote {arguments.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
