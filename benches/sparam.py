#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/sparam.py   calibrate, then S-parameters of both states
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import decks, sparams  # noqa: E402

def main():
    setting = decks.Setting()
    code, failed, check = decks.calibrate(setting)

    networks = decks.sparameters(setting, code, check)

    states = {}
    for selected, network in networks.items():
        network.name = f"dicke_switch_{setting.corner}_{selected}"
        network.write_touchstone(dir=str(setting.folder))
        states[selected] = sparams.state_figures(network, selected)
        for name, value in sparams.at_frequency(network, selected, 140e9).items():
            print(f"state_{selected}_{name}_140 = {value:.4f}")

    print(f"code = {code}")
    print(f"cal_fail = {failed}")
    for name, value in sparams.worst(list(states.values())).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
