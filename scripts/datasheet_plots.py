#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/datasheet_plots.py   datasheet figures from the sign-off run folders
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import sparams  # noqa: E402

SCRIPT      = "scripts/datasheet_plots.py"
SIZE_IN     = (8, 3.2)
DPI         = 90
DRAWN       = ("shunt_pair", "base_dac", "replica")
CODE_BIT    = "v(xdut.rcode{}_b)"
BITS        = 6
LEAD_S      = 1e-6
ZOOM_FROM_S = 0.5e-9
ZOOM_TO_S   = 500e-9


class InputError(RuntimeError):
    """An input that a figure needs is absent or unusable."""


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def existing(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path


def netlist_kind(folder):
    """'extracted core' when the run simulated every drawn block from its extraction, else what it used."""
    text = existing(Path(folder) / "cells.spice").read_text()
    extracted = [cell for cell in DRAWN if f"* {cell}, extracted by the project" in text]
    if len(extracted) == len(DRAWN):
        return "extracted core"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted)


def read_wave(path, names):
    """{name: column} of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = existing(path).read_text().splitlines()
    if not lines:
        raise InputError(f"{path} is empty")
    header = lines[0].split()
    absent = [name for name in names if name not in header]
    if absent:
        raise InputError(f"{path} has no column {', '.join(absent)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise InputError(f"{path} holds a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise InputError(f"{path} does not hold {len(header)} columns of data")
    if not np.isfinite(rows).all():
        raise InputError(f"{path} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def read_ron(path):
    """Rows of model_ron.csv grouped by temperature: {temp_c: (ib_ma, transistor, model)}."""
    names = ("temp_c", "ib_ma", "ron_transistor_ohm", "ron_model_ohm")
    lines = [line for line in existing(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    header = [word.strip() for word in lines[0].split(",")]
    absent = [name for name in names if name not in header]
    if absent:
        raise InputError(f"{path} has no column {', '.join(absent)}")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise InputError(f"{path} holds a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise InputError(f"{path} does not hold {len(header)} columns in every row")
    if not np.isfinite(rows).all():
        raise InputError(f"{path} holds a value that is not finite")
    temp, ib, transistor, model = (rows[:, header.index(name)] for name in names)
    groups = {}
    for value in np.unique(temp):
        inside = temp == value
        order = np.argsort(ib[inside])
        groups[float(value)] = (ib[inside][order], transistor[inside][order], model[inside][order])
    if len(groups) != 3 or any(len(group[0]) < 2 for group in groups.values()):
        raise InputError(f"{path} must hold several ib_ma points at each of three temperatures")
    return groups


# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

def trial_code(wave):
    """Integer code of the replica's buffered bits, bit k from v(xdut.rcodek_b), at half of v(vdd)."""
    half = wave["v(vdd)"] / 2
    code = np.zeros(len(half), dtype=int)
    for k in range(BITS):
        code += (wave[CODE_BIT.format(k)] > half).astype(int) << k
    return code


def toggles(time, level, vdd):
    """Times at which the select line crosses half of vdd, interpolated."""
    above = level > vdd / 2
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        threshold = (vdd[i] + vdd[i + 1]) / 4
        fraction = (threshold - level[i]) / (level[i + 1] - level[i])
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def new_figure(panels=2):
    figure, axes = plt.subplots(1, panels, figsize=SIZE_IN, dpi=DPI)
    return figure, np.atleast_1d(axes)


def finish(figure, axes, title, source):
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, f"Source: {source}. Generated by {SCRIPT}.", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def sparam_figure(root):
    corners = {"tt": "-", "ss_hot": "--"}
    widths  = {"a": 3.0, "b": 1.0}
    alphas  = {"a": 0.45, "b": 1.0}
    colours = {"loss": "C0", "isolation": "C3", "common": "C2", "throw": "C4"}
    # both states at both corners
    figure, axes = new_figure()
    kinds = set()
    for corner, style in corners.items():
        folder = root / "spec" / "sparam" / corner
        for selected, width in widths.items():
            path = existing(folder / f"dicke_switch_{corner}_{selected}.s3p")
            network = skrf.Network(str(path))
            if network.nports != len(sparams.PORTS):
                raise InputError(f"{path} holds {network.nports} ports, expected {len(sparams.PORTS)}")
            try:
                sparams.in_band(network)
            except sparams.SimulationError as error:
                raise InputError(f"{path}: {error}") from None
            inside = (network.f >= sparams.BAND_HZ[0]) & (network.f <= sparams.BAND_HZ[1])
            ghz = network.f[inside] / 1e9
            s = network.s[inside]
            through, isolated = sparams.PATHS[selected]
            traces = {"loss": (0, s[:, through, 0]), "isolation": (0, s[:, isolated, 0]),
                      "common": (1, s[:, 0, 0]), "throw": (1, s[:, through, through])}
            for name, (panel, values) in traces.items():
                axes[panel].plot(ghz, sparams.loss_db(values), style, color=colours[name], linewidth=width,
                                 alpha=alphas[selected])
        kinds.add(netlist_kind(folder))

    # The two states overlap, so the legend gives each colour, style and width once.
    legends = (("loss", "isolation"), ("common", "throw"))
    for axis, names in zip(axes, legends):
        handles = [Line2D([], [], color=colours[name], label=name) for name in names]
        handles += [Line2D([], [], color="0.3", linestyle=style, label=corner) for corner, style in corners.items()]
        handles += [Line2D([], [], color="0.3", linewidth=widths[selected], alpha=alphas[selected],
                           label=f"throw_{selected} selected") for selected in widths]
        axis.legend(handles=handles, fontsize=6, ncol=2)
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(sparams.BAND_HZ[0] / 1e9, sparams.BAND_HZ[1] / 1e9)
    axes[0].set_ylabel("loss and isolation (dB)")
    axes[1].set_ylabel("return loss (dB)")
    return finish(figure, axes, "S-parameters of both states at tt and at the worst corner, ss_hot",
                  f"sparam bench, corners tt and ss_hot, {' and '.join(sorted(kinds))}")


def ron_figure(root):
    corner = "tt"
    folder = root / "spec" / "model" / corner
    groups = read_ron(folder / "model_ron.csv")
    kind = netlist_kind(folder)
    figure, axes = new_figure(1)
    for shade, (temp, (ib, transistor, model)) in enumerate(sorted(groups.items())):
        axes[0].plot(ib, transistor, "o", color=f"C{shade}", markersize=4, label=f"transistors, {temp:g} C")
        axes[0].plot(ib, model, "-", color=f"C{shade}", label=f"model, {temp:g} C")
    axes[0].set_xlabel("base current (mA)")
    axes[0].set_ylabel("on-resistance (ohm)")
    axes[0].legend(fontsize=6, ncol=3)
    return finish(figure, axes, "Shunt on-resistance against base current, model (lines) and transistors (markers)",
                  f"model bench, corner {corner}, side a, {kind} devices and the model fitted to them")


def read_captures(path):
    """(time, margin, answer, band) arrays of the cal bench's captures.txt, one row a capture."""
    lines = existing(path).read_text().split("\n")
    if not lines or lines[0].split() != ["time", "margin_v", "answer_v", "band_v"]:
        raise InputError(f"{path} has no header 'time margin_v answer_v band_v'")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise InputError(f"{path} holds a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 1:
        raise InputError(f"{path} must hold rows of four numbers")
    return rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]


def calibration_figure(root):
    corner = "tt"
    folder = root / "spec" / "cal" / corner
    wave = read_wave(folder / "calibration_wave.txt",
                     ["time", "v(vdd)"] + [CODE_BIT.format(k) for k in range(BITS)])
    time, margin, answer, band = read_captures(folder / "captures.txt")
    kind = netlist_kind(folder)
    us = wave["time"] * 1e6
    code = trial_code(wave)
    passed = answer > wave["v(vdd)"][0] / 2

    # Decisions are made at tenths of a millivolt, so the margin is drawn at
    # each capture, with the band in which the comparator can't decide.
    figure, axes = new_figure()
    axes[0].axhspan(-band[0] * 1e3, band[0] * 1e3, color="0.85", label="undecided band")
    axes[0].axhline(0, color="0.4", linewidth=0.6)
    axes[0].plot(np.arange(1, len(time) + 1)[passed], margin[passed] * 1e3, "o", color="C2", label="read pass")
    axes[0].plot(np.arange(1, len(time) + 1)[~passed], margin[~passed] * 1e3, "s", color="C3", mfc="none",
                 label="read fail")
    axes[0].set_xlabel("capture (steps 1 to 6, then verify)")
    axes[0].set_ylabel("margin at the comparator (mV)")
    axes[0].set_yscale("symlog", linthresh=1)
    axes[0].legend(fontsize=6)
    axes[1].step(us, code, where="post", color="C1")
    for capture in time * 1e6:
        axes[1].axvline(capture, color="0.6", linewidth=0.5, linestyle=":")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("trial code")
    axes[1].set_ylim(-2, 2 ** BITS + 1)
    axes[1].set_xlim(us[0], us[-1])
    return finish(figure, axes, f"Calibration at {corner}, margin and decision at each capture, and the trial code",
                  f"cal bench, corner {corner}, {kind}")


def state_figure(root):
    corner = "tt"
    folder = root / "spec" / "state" / corner
    feeds = ("l.xdut.xlfa.l1#branch", "l.xdut.xlfb.l1#branch")
    wave = read_wave(folder / "state_wave.txt", ["time", "v(vdd)", "v(sel)", *feeds])
    kind = netlist_kind(folder)
    time = wave["time"]
    edges = toggles(time, wave["v(sel)"], wave["v(vdd)"])
    if not edges:
        raise InputError(f"{folder / 'state_wave.txt'} holds no toggle of sel")

    # Base current flows against the sense of the feed inductor's branch current.
    currents = {side: -wave[feed] * 1e3 for side, feed in zip("ab", feeds)}

    # window from before the first edge
    figure, axes = new_figure()
    start = max(time[0], edges[0] - LEAD_S)
    shown = time >= start
    for shade, (side, current) in enumerate(currents.items()):
        axes[0].plot(time[shown] * 1e6, current[shown], color=f"C{shade}", label=f"base_{side}")
    for edge in edges:
        axes[0].axvline(edge * 1e6, color="0.5", linestyle=":", linewidth=0.8)
    axes[0].set_xlabel("time (us)")
    axes[0].set_xlim(start * 1e6, time[-1] * 1e6)

    # zoom after each edge
    for number, edge in enumerate(edges):
        if time[-1] < edge + ZOOM_TO_S:
            raise InputError(f"{folder / 'state_wave.txt'} ends within {ZOOM_TO_S * 1e9:g} ns of a sel edge")
        near = (time > edge) & (time <= edge + ZOOM_TO_S)
        rising = wave["v(sel)"][near][-1] > wave["v(vdd)"][near][-1] / 2
        for shade, (side, current) in enumerate(currents.items()):
            axes[1].plot((time[near] - edge) * 1e9, current[near], "-" if number % 2 == 0 else "--",
                         color=f"C{shade}", label=f"base_{side}, sel {'rises' if rising else 'falls'}")
    axes[1].set_xscale("log")
    axes[1].set_xlabel("time after the sel edge (ns)")
    axes[1].set_xlim(ZOOM_FROM_S * 1e9, ZOOM_TO_S * 1e9)
    for axis in axes:
        axis.set_ylabel("base current (mA)")
        axis.legend(fontsize=6)
    return finish(figure, axes, f"Base currents at the state changes, {corner}",
                  f"state bench, corner {corner}, {kind}")


FIGURES = {
    "sparam_corners.png": sparam_figure,
    "ron_model.png":      ron_figure,
    "calibration.png":    calibration_figure,
    "base_currents.png":  state_figure,
}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's figures from a sign-off run.")
    parser.add_argument("root", nargs="?", default="build/signoff/dicke_switch", type=Path)
    parser.add_argument("out", nargs="?", default="doc", type=Path)
    args = parser.parse_args(argv)

    # Every figure is drawn before any is written, so a missing input leaves
    # the folder as it was rather than half updated.
    figures, failed = {}, []
    for name, draw in FIGURES.items():
        try:
            figures[name] = draw(args.root)
        except (InputError, sparams.SimulationError) as error:
            failed.append(str(error))
            print(f"{SCRIPT}: {error}", file=sys.stderr)
    if failed:
        for figure in figures.values():
            plt.close(figure)
        return 1

    # all figures
    args.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        path = args.out / name
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
