#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/drift.py   calibrate cold with vref high, measure isolation hot
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import decks, sparams  # noqa: E402

VREF_HIGH = 0.103
COLD_C = -20
HOT_C = 85


def main():
    setting = decks.Setting()
    code, failed, check = decks.calibrate(setting, vref=VREF_HIGH, temp=COLD_C)
    networks = decks.sparameters(setting, code, check, temp=HOT_C)
    figures = sparams.worst([sparams.state_figures(network, selected) for selected, network in networks.items()])
    print(f"code = {code}")
    print(f"cal_fail = {failed}")
    print(f"iso_min_db = {figures['iso_min_db']:.4f}")
    print(f"il_max_db = {figures['il_max_db']:.4f}")


if __name__ == "__main__":
    main()
