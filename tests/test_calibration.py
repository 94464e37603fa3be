# ---------------------------------------------------------------------------
# tests/test_calibration.py   code reading and the static check of it
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from dicke import calibration
from dicke.ngspice import SimulationError


def test_code_from_levels_lsb_first():
    assert calibration.code_from_levels([1.2, 0, 0, 0, 0, 0.01], 1.2) == 1
    assert calibration.code_from_levels([0, 0, 0, 0, 0, 1.19], 1.2) == 32
    assert calibration.code_from_levels([1.2, 1.2, 0, 1.2, 0, 1.2], 1.2) == 43


def test_half_level_fails():
    with pytest.raises(SimulationError):
        calibration.code_from_levels([0.6, 0, 0, 0, 0, 0], 1.2)
    with pytest.raises(SimulationError):
        calibration.code_from_levels([0, 0, 0], 1.2)


@pytest.mark.parametrize("threshold", [1, 2, 23, 32, 33, 62, 63])
def test_sweep_finds_threshold(threshold):
    margins = {code: (code - threshold + 0.5) * 1e-3 for code in range(1, 64)}
    assert calibration.lowest_passing(margins) == threshold


def test_window_around_the_threshold():
    margins = {code: (code - 23 + 0.5) * 1e-3 for code in range(17, 30)}
    assert calibration.lowest_passing(margins) == 23


def test_lowest_pass_wins_over_a_later_dip():
    margins = {code: -1e-3 for code in range(1, 64)}
    margins.update({code: 2e-3 for code in range(40, 64)})
    margins[45] = -1e-4
    assert calibration.lowest_passing(margins) == 40


def test_no_code_passes():
    assert calibration.lowest_passing({code: -1.0 for code in range(50, 64)}) is None


@pytest.mark.parametrize("margins", [
    {code: 1.0 for code in range(20, 30)},                      # first code passes, lower ones unknown
    {code: -1.0 for code in range(20, 30)},                     # last code fails, higher ones unknown
    {code: 1.0 for code in (1, 2, 4)},                          # a gap
    {},
])
def test_unsettled_sweep_fails(margins):
    with pytest.raises(SimulationError):
        calibration.lowest_passing(margins)


def test_offsets_in_both_directions():
    assert calibration.code_offset(27, 23) == 4
    assert calibration.code_offset(23, 27) == -4
    assert calibration.code_offset(63, None) == 0
    assert calibration.code_offset(40, None) == -23


def test_walk_starts_a_guard_less_one_under_the_held_code():
    assert calibration.walk_start(24) == 24 - (calibration.GUARD - 1)
    assert calibration.walk_start(2) == 1
    assert calibration.walk_start(63) == 63 - (calibration.GUARD - 1)


def test_guard_matches_the_logic():
    text = (Path(__file__).resolve().parents[1] / "rtl/sar_cal.sv").read_text()
    assert re.search(rf"localparam int\s+GUARD\s*=\s*{calibration.GUARD};", text)
