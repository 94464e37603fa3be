#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/held_code.py   calibrate, then place the held code by a walk
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dicke import calibration, decks  # noqa: E402


def main():
    setting = decks.Setting()
    code, failed, check = decks.calibrate(setting)

    lowest = calibration.lowest_passing(decks.replica_walk(setting, code, check))

    print(f"code = {code}")
    print(f"cal_fail = {failed}")
    print(f"lowest_passing = {calibration.LAST_CODE if lowest is None else lowest}")
    print(f"code_offset = {calibration.code_offset(code, lowest)}")


if __name__ == "__main__":
    main()
