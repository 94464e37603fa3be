#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/function.py   calibrate, check the code, block a 140 GHz burst
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import burst, calibration, decks, ngspice, sparams  # noqa: E402

TONE_HZ = 140e9
STEP = 0.18e-12
STOP = 0.6e-9
WINDOW = (0.35e-9, 0.6e-9)

# The network settles within 0.3 ns of the burst's start (tens of ps for the
# resonators), so 0.35 ns of settling and 35 periods of window are kept. Over
# the twelve runs of one CI run this window read -0.002 to +0.010 dB from the
# window from 0.4 to 0.8 ns of the same bursts (doc/failures/ci_time.rst).

# The first step is a tenth of the print step. At 18 fs it stalls the on
# shunt's first step in some samples, so the print step is 1 ps and the
# maximum step stays at 0.18 ps.
BURST = """
alterparam st_en_a={en_a}
alterparam st_en_b={en_b}
reset
tran 1e-12 {stop:g} 0 {step:g}
wrdata burst_{selected}.txt v(src) v(throw_a) v(throw_b)
"""
BURSTS = "".join(BURST.format(en_a=int(selected == "b"), en_b=int(selected == "a"), selected=selected,
                              stop=STOP, step=STEP) for selected in ("a", "b"))

SOURCE = f"""
Vsrc     src       0        dc 0 sin(0 0.1 {TONE_HZ:g} 0 0)
Rsrc     src       common   50
"""

HELD = f"""
* the held code on each side in turn
alterparam st_rep_en=0
alterparam st_cmp_en=0
alterparam st_rcode=0
alterparam st_done=1
{BURSTS}"""


def isolation(path, selected):
    """Isolation of the throw that selected leaves off, and the through loss, from a wrdata file of v(src),
    v(throw_a), v(throw_b)."""
    rows = np.array(ngspice.columns(path, 6))
    time, source = burst.resample(rows[:, 0], rows[:, 1], STEP)
    throw_a = np.interp(time, rows[:, 0], rows[:, 3])
    throw_b = np.interp(time, rows[:, 0], rows[:, 5])
    isolated, through = (throw_b, throw_a) if selected == "a" else (throw_a, throw_b)
    return (burst.isolation_db(time, source, isolated, TONE_HZ, *WINDOW),
            burst.isolation_db(time, source, through, TONE_HZ, *WINDOW))


def standin_isolation(setting, code, check):
    """Isolation at the tone from .sp of the same held code and sample, the worse of both states. It stands
    in for the burst while ngspice's VBIC transient reads the saturated shunt high."""
    networks = decks.sparameters(setting, code, check, name="standin", sweep=f"lin 1 {TONE_HZ:g} {TONE_HZ:g} 0")
    return min(sparams.at_frequency(network, selected, TONE_HZ)["iso_db"] for selected, network in networks.items())


def main():
    setting = decks.Setting()
    code, failed, check = decks.calibrate(setting)

    found = decks.replica_walk(setting, code, check, sources=SOURCE, after=HELD, save="v(src) v(throw_a) v(throw_b)")
    lowest = calibration.lowest_passing(found)
    figures = [isolation(setting.folder / f"burst_{selected}.txt", selected) for selected in ("a", "b")]

    print(f"code = {code}")
    print(f"cal_fail = {failed}")
    print(f"lowest_passing = {calibration.LAST_CODE if lowest is None else lowest}")
    print(f"code_offset = {calibration.code_offset(code, lowest)}")
    print(f"through_loss_db = {max(loss for _, loss in figures):.4f}")
    print(f"isolation_db = {min(iso for iso, _ in figures):.4f}")
    print(f"sp_isolation_db = {standin_isolation(setting, code, check):.4f}")


if __name__ == "__main__":
    main()
