#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/sparam_table.py   prints the switch's S-parameters as a table
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import sparams  # noqa: E402


def main(paths):
    if len(paths) != 2:
        sys.exit("usage: sparam_table.py STATE_A.s3p STATE_B.s3p")
    for path, selected in zip(paths, ("a", "b")):
        network = skrf.Network(path)
        through, isolated = sparams.PATHS[selected]
        print(f"\n{Path(path).name}: throw_{selected} selected")
        print(f"{'GHz':>6} {'IL dB':>7} {'ISO dB':>7} {'RLcom dB':>9} {'RLthr dB':>9}")
        for index in np.linspace(0, len(network.f) - 1, 7).astype(int):
            s = network.s[index]
            row = [-20 * np.log10(abs(value)) for value in (s[through, 0], s[isolated, 0], s[0, 0], s[through, through])]
            print(f"{network.f[index] / 1e9:6.1f} " + " ".join(f"{value:{width}.2f}" for value, width in zip(row, (7, 7, 9, 9))))


if __name__ == "__main__":
    main(sys.argv[1:])
