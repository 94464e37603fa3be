# ---------------------------------------------------------------------------
# dicke/calibration.py   reading the calibration result and checking it
# ---------------------------------------------------------------------------

from .ngspice import SimulationError

LAST_CODE = 63

# The logic holds the last failing code plus this guard (rtl/sar_cal.sv), so
# the lowest passing code lies about GUARD - 1 codes under the held code.
GUARD = 4


def logic_level(volts, vdd):
    """1 or 0 for a level within 20% of a rail; anything between is an error."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise SimulationError(f"{volts:.3g} V is no logic level on a {vdd:g} V rail")


def code_from_levels(levels, vdd):
    """The code from its bit voltages, least significant bit first."""
    if len(levels) != 6:
        raise SimulationError(f"a code has 6 bits, not {len(levels)}")
    return sum(logic_level(volts, vdd) << bit for bit, volts in enumerate(levels))


def lowest_passing(margins):
    """The lowest code whose static replica margin is positive, from a sweep {code: margin} over consecutive
    codes, or None where no code passes. The margin rises with code (the DAC's DNL is under one LSB), so a
    sweep that starts above code 1 must start with a failing code, and one that ends below the last code
    must end with a passing one."""
    codes = sorted(margins)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)) or codes[0] < 1 or codes[-1] > LAST_CODE:
        raise SimulationError(f"the replica sweep is no run of consecutive codes from 1 to {LAST_CODE}: {codes[:5]}")
    if codes[0] > 1 and margins[codes[0]] > 0:
        raise SimulationError(f"the replica sweep starts at code {codes[0]}, which passes already")
    if codes[-1] < LAST_CODE and margins[codes[-1]] <= 0:
        raise SimulationError(f"the replica sweep ends at code {codes[-1]}, which fails still")
    return next((code for code in codes if margins[code] > 0), None)


def code_offset(held, lowest):
    """How many codes the held code lies above the lowest passing one. Where no code passes, the held code
    must be the last one, so the offset is counted from there."""
    return held - (LAST_CODE if lowest is None else lowest)


def walk_start(held):
    """The code at which a static walk starts, where the lowest passing code is expected below a held code."""
    return max(1, min(LAST_CODE, held - (GUARD - 1)))
