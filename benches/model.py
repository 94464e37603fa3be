#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/model.py   fit the shunt model, compare it with the transistors
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import decks, model, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# base currents of the comparison, mA, within the calibrated codes
COMPARE_MA  = (0.8, 1.6, 2.52)
FULL_SCALE  = 2.52e-3


def main():
    setting = decks.Setting()
    temp = float(os.environ["SIGNOFF_TEMP"])
    pair = model.split_shunt_pair(setting.netlist.read_text())

    # characterisation at the corner's temperature and both ends of the range
    by_side, fits = model.characterise_and_fit(setting.header, setting.folder, pair, temp)

    # transistors and model in the same passive network
    includes = [ROOT / "spice/qwave_line.spice", ROOT / "spice/rf_path.spice"]
    currents = [current * 1e-3 for current in COMPARE_MA]
    text = ngspice.run(model.comparison_deck(setting.header, setting.netlist, includes, pair, fits, temp, currents),
                       setting.folder, "compare")
    rows = model.il_errors(ngspice.values(text), currents)

    # Ron against base current for the datasheet
    with open(setting.folder / "model_ron.csv", "w") as table:
        table.write("temp_c,ib_ma,ron_transistor_ohm,ron_model_ohm\n")
        for each in sorted(by_side["a"]):
            off = by_side["a"][each][0][2]
            for ib, _, admittance in by_side["a"][each][1:]:
                table.write(f"{each:g},{ib * 1e3:.4g},{model.on_resistance(admittance, off):.5f},"
                            f"{fits['a'].ron(ib, each):.5f}\n")

    for side in model.SIDES:
        for name, value in vars(fits[side]).items():
            print(f"fit_{side}_{name} = {value:.6g}")
    for ib, on, transistors, fitted in rows:
        print(f"il_{on}_{ib * 1e6:.0f}ua_transistors_db = {transistors:.4f}")
        print(f"il_{on}_{ib * 1e6:.0f}ua_model_db = {fitted:.4f}")

    print(f"il_error_db = {max(abs(t - m) for _, _, t, m in rows):.4f}")
    print(f"ron_full_scale_ohm = {max(fits[side].ron(FULL_SCALE, temp) for side in model.SIDES):.4f}")
    print(f"roff_ohm = {max(fits[side].roff for side in model.SIDES):.4f}")
    print(f"coff_min_ff = {min(fits[side].coff for side in model.SIDES) * 1e15:.3f}")
    print(f"coff_max_ff = {max(fits[side].coff for side in model.SIDES) * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, KeyError) as failure:
        sys.exit(f"model: {failure}")
