# ----------------------------------------------------------------------------
# plot.py  gm/ID design charts of the typical tables
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from domgm.gmid import build, lookup

COMMAND = "python3 -m domgm.gmid.plot"
CORNER, TEMPERATURE, VDS, VSB = "mos_tt", 27, 0.6, 0.0


def chart(table, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

    figure, axes = plt.subplots(1, 3, figsize=(13, 4.6), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.92, len(table.lengths)))
    for length, colour in zip(table.lengths, colours):
        curves = table.curves(length, VDS, VSB)
        values = dict(zip(table.names, curves))
        ratio = values["gm_id"]
        # drop the leakage floor below the gm/ID peak, where the curve folds back
        keep = np.arange(len(ratio)) >= int(np.argmax(ratio))
        label = f"L {length:g} um"
        axes[0].semilogx(values["id_w"][keep], ratio[keep], color=colour, label=label)
        axes[1].semilogx(ratio[keep] / values["gds_id"][keep], ratio[keep], color=colour)
        axes[2].semilogx(values["ft"][keep], ratio[keep], color=colour)

    axes[1].xaxis.set_major_locator(FixedLocator([1, 3, 10, 30, 100, 300, 1000, 3000]))
    axes[1].xaxis.set_major_formatter(ScalarFormatter())
    axes[1].xaxis.set_minor_formatter(NullFormatter())
    axes[0].set_xlabel("ID/W (A/um)")
    axes[1].set_xlabel("gm/gds")
    axes[2].set_xlabel("fT (Hz)")
    axes[0].set_ylabel("gm/ID (1/V)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"{table.device}, {CORNER} {TEMPERATURE} C, VDS {VDS:g} V, VSB {VSB:g} V, "
                    f"W 10 um in two 5 um fingers")
    figure.text(0.99, 0.01, f"{COMMAND}  (tables {table.key[:12]})", ha="right", fontsize=7,
                color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=110, metadata={"Software": COMMAND})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    arguments = parser.parse_args(argv)
    try:
        result = build.build_tables()
    except build.BuildError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in build.FULL_GRID.devices:
        table = lookup.Table(result.folder, device, CORNER, TEMPERATURE)
        target = folder / f"gmid_{device}.png"
        chart(table, target)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
