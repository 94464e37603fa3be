# ---------------------------------------------------------------------------
# dicke/calibration.py   reading the calibration result and checking it
# ---------------------------------------------------------------------------

from .ngspice import SimulationError

LAST_CODE = 63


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
    """The lowest code whose static replica margin is positive, from a sweep {code: margin}, or None where no
    code passes. The sweep must hold every code from 1 to the last."""
    missing = [code for code in range(1, LAST_CODE + 1) if code not in margins]
    if missing:
        raise SimulationError(f"the replica sweep lacks codes {missing[:5]}")
    return next((code for code in range(1, LAST_CODE + 1) if margins[code] > 0), None)


def code_offset(held, lowest):
    """How many codes the held code lies above the lowest passing one. Where no code passes, the held code
    must be the last one, so the offset is counted from there."""
    return held - (LAST_CODE if lowest is None else lowest)
