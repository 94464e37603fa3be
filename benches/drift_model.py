#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/drift_model.py   held codes over temperature, Verilog-A shunts
# ---------------------------------------------------------------------------

import copy
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import decks, model, ngspice, sparams  # noqa: E402

VREF_V   = 0.1
ENDS_C   = {"cold": -20.0, "hot": 85.0}
SWEEP_C  = (-20.0, -5.0, 10.0, 25.0, 40.0, 55.0, 70.0, 85.0)


def tag(temp):
    """A temperature as it goes into a name: m20c for -20 C."""
    return f"{temp:g}c".replace("-", "m")


def with_model(netlist_text, model_text):
    """The netlist with its shunt_pair subcircuit replaced by the model's, renamed shunt_pair."""
    lines = netlist_text.splitlines()
    start = next((i for i, line in enumerate(lines) if model.SUBCKT.match(line.strip())), None)
    if start is None:
        raise model.ModelError("no .subckt shunt_pair in the netlist")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise model.ModelError("shunt_pair has no .ends")

    renamed = re.sub(r"\bshunt_pair_model\b", "shunt_pair", model_text).splitlines()
    text = "\n".join(lines[:start] + renamed + lines[end + 1:]) + "\n"
    if sum(1 for line in text.splitlines() if model.SUBCKT.match(line.strip())) != 1:
        raise model.ModelError("the netlist holds more than one shunt_pair")
    return text


def model_setting(setting, pair, fits):
    """A copy of the setting whose netlist, written in the run folder, holds the model's shunt_pair."""
    netlist = setting.folder / "cells_model.spice"
    netlist.write_text(with_model(setting.netlist.read_text(), model.model_pair(pair, fits)))
    shunted = copy.copy(setting)
    shunted.netlist = netlist
    return shunted


def figures(setting, code, check, temp, name):
    """Worst loss and isolation over the band, of both states."""
    networks = decks.sparameters(setting, code, check, temp=temp, name=name)
    return sparams.worst([sparams.state_figures(network, selected) for selected, network in networks.items()])


def errors(rows):
    """{(end, temp): (loss error, isolation error)}, model less transistors, where both were run."""
    by_point = {(end, temp, shunt): (il, iso) for end, _, temp, shunt, il, iso in rows}
    return {(end, temp): (il - by_point[end, temp, "transistors"][0], iso - by_point[end, temp, "transistors"][1])
            for (end, temp, shunt), (il, iso) in by_point.items()
            if shunt == "model" and (end, temp, "transistors") in by_point}


def main():
    setting = decks.Setting()
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    # model fitted at the corner
    pair = model.split_shunt_pair(setting.netlist.read_text())
    _, fits = model.characterise_and_fit(setting.header, setting.folder, pair, corner_temp)
    shunted = model_setting(setting, pair, fits)

    # held codes, calibrated on transistors at each end
    held = {}
    for end, temp in ENDS_C.items():
        held[end] = decks.calibrate(setting, vref=VREF_V, temp=temp, name=f"calibration_{end}")

    # sweep with the model, ends with the transistors
    rows = []
    for end, (code, _, check) in held.items():
        for temp in SWEEP_C:
            found = figures(shunted, code, check, temp, f"model_{end}_{tag(temp)}")
            rows.append((end, code, temp, "model", found["il_max_db"], found["iso_min_db"]))
        for temp in ENDS_C.values():
            found = figures(setting, code, check, temp, f"transistors_{end}_{tag(temp)}")
            rows.append((end, code, temp, "transistors", found["il_max_db"], found["iso_min_db"]))

    with open(setting.folder / "drift_model.csv", "w") as table:
        table.write("end,code,temp_c,shunt,il_max_db,iso_min_db\n")
        for end, code, temp, shunt, il, iso in rows:
            table.write(f"{end},{code},{temp:g},{shunt},{il:.4f},{iso:.4f}\n")

    # figures
    for end, (code, failed, _) in held.items():
        print(f"code_{end} = {code}")
        print(f"cal_fail_{end} = {failed}")
    for end, _, temp, shunt, il, iso in rows:
        source = "" if shunt == "model" else "transistors_"
        print(f"{end}_{tag(temp)}_{source}il_max_db = {il:.4f}")
        print(f"{end}_{tag(temp)}_{source}iso_min_db = {iso:.4f}")
    for end in held:
        swept = [row for row in rows if row[0] == end and row[3] == "model"]
        print(f"{end}_il_max_db = {max(row[4] for row in swept):.4f}")
        print(f"{end}_iso_min_db = {min(row[5] for row in swept):.4f}")

    differences = errors(rows)
    for (end, temp), (il, iso) in differences.items():
        print(f"{end}_{tag(temp)}_il_error_db = {il:.4f}")
        print(f"{end}_{tag(temp)}_iso_error_db = {iso:.4f}")
    print(f"il_error_db = {max(abs(il) for il, _ in differences.values()):.4f}")
    print(f"iso_error_db = {max(abs(iso) for _, iso in differences.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, KeyError) as failure:
        sys.exit(f"drift_model: {failure}")
