#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/sparam_plot.py   plots both states' S-parameters from Touchstone
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import sparams  # noqa: E402


def main(args):
    if len(args) != 4:
        sys.exit("usage: sparam_plot.py STATE_A.s3p STATE_B.s3p TITLE OUT.png")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for path, selected, style in zip(args[:2], ("a", "b"), ("-", "--")):
        network = skrf.Network(path)
        through, isolated = sparams.PATHS[selected]
        ghz = network.f / 1e9
        db = lambda value: -20 * np.log10(np.abs(value))  # noqa: E731
        axes[0].plot(ghz, db(network.s[:, through, 0]), style, color="C0", label=f"loss, throw_{selected}")
        axes[0].plot(ghz, db(network.s[:, isolated, 0]), style, color="C1", label=f"isolation, throw_{selected}")
        axes[1].plot(ghz, db(network.s[:, 0, 0]), style, color="C2", label=f"common, throw_{selected}")
        axes[1].plot(ghz, db(network.s[:, through, through]), style, color="C3", label=f"throw_{selected}")
    axes[0].set_ylabel("dB")
    axes[1].set_ylabel("return loss (dB)")
    for axis in axes:
        axis.set_xlabel("GHz")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(args[2], fontsize=9)
    figure.tight_layout()
    figure.savefig(args[3])


if __name__ == "__main__":
    main(sys.argv[1:])
