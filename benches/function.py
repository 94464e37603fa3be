#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/function.py   calibrate, check the code, block a 140 GHz burst
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import burst, calibration, decks, ngspice  # noqa: E402

TONE_HZ = 140e9
STEP = 0.18e-12
STOP = 3e-9
WINDOW = (1.5e-9, 3e-9)
CODES = " ".join(str(code) for code in range(1, 64))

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

RUNS = f"""
Vsel     sel_s     0        0
Vsrc     src       0        dc 0 sin(0 0.1 {TONE_HZ:g} 0 0)
Rsrc     src       common   50
Rta      throw_a   0        50
Rtb      throw_b   0        50

.control
set num_threads=1
save v(vdrive) v(xdut.vbp) v(xdut.cmp_p) v(xdut.cmp_m) v(src) v(throw_a) v(throw_b)
op
let check = v(vdrive) - v(xdut.vbp)
echo "static_check = $&check"

* static replica sweep, main DACs off as during the search
foreach code {CODES}
  alterparam st_rcode=$code
  reset
  op
  let margin = v(xdut.cmp_p) - v(xdut.cmp_m)
  echo "margin $code $&margin"
end

* the held code on each side in turn
alterparam st_rep_en=0
alterparam st_cmp_en=0
alterparam st_rcode=0
alterparam st_done=1
{BURSTS}.endc
"""


def margins(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "margin":
            found[int(words[1])] = float(words[2])
    return found


def isolation(path, selected):
    """Isolation of the throw that selected leaves off, from a wrdata file of v(src), v(throw_a), v(throw_b)."""
    rows = np.array(ngspice.columns(path, 6))
    time, source = burst.resample(rows[:, 0], rows[:, 1], STEP)
    _, throw_a = burst.resample(rows[:, 0], rows[:, 3], STEP)
    _, throw_b = burst.resample(rows[:, 0], rows[:, 5], STEP)
    isolated = throw_b if selected == "a" else throw_a
    through = throw_a if selected == "a" else throw_b
    loss = -20 * np.log10(burst.tone_amplitude(time, through, TONE_HZ, *WINDOW) /
                          (burst.tone_amplitude(time, source, TONE_HZ, *WINDOW) / 2))
    return burst.isolation_db(time, source, isolated, TONE_HZ, *WINDOW), loss


def main():
    setting = decks.Setting()
    code, failed, check = decks.calibrate(setting)

    params = f"st_code={code} st_rcode=1 st_rep_en=1 st_cmp_en=1 st_en_a=0 st_en_b=0 st_done=0 st_fail=0"
    text = ngspice.run(decks.deck(setting, f"function at {setting.corner}", RUNS, logic="static", params=params),
                       setting.folder, "static")
    decks.same_sample(ngspice.values(text, ["static_check"])["static_check"], check)

    lowest = calibration.lowest_passing(margins(text))
    figures = [isolation(setting.folder / f"burst_{selected}.txt", selected) for selected in ("a", "b")]

    print(f"code = {code}")
    print(f"cal_fail = {failed}")
    print(f"lowest_passing = {63 if lowest is None else lowest}")
    print(f"code_offset = {calibration.code_offset(code, lowest)}")
    print(f"through_loss_db = {max(loss for _, loss in figures):.4f}")
    print(f"isolation_db = {min(iso for iso, _ in figures):.4f}")


if __name__ == "__main__":
    main()
