# ---------------------------------------------------------------------------
# tests/test_comparator_bench.py   resolution and noise of the comparator deck
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches/blocks/comparator.sp"
BOLTZMANN = 1.380649e-23
GAIN = 2000.0
VDD = 1.2

# The stand-in comparator decides with no delay and trips at dc_offset at DC,
# while after its first park it needs a further shift (negative: a pass below
# the trip point). ngspice gives B sources the sweep value as time in a DC
# sweep, so the park is remembered on a capacitor instead. The 1 kOhm and
# 1 pF output pole sets the noise band.
STANDIN = """
.subckt comparator inp inm out en isink vdd vss
Bpark   vss  parked  i = 1e-4*(1 - v(en, vss)/{vdd})*(v(parked, vss) < 1)
Cpark   parked  vss  1p
Rpark   parked  vss  1e12
Bdec    raw  vss  v = v(en, vss)/{vdd}*{vdd}*0.5*(1 + tanh({slope}*(v(inp, inm) - {dc_offset}
+                     - {shift}*min(1, v(parked, vss)))))
Rpole   raw  out  1k
Cpole   out  vss  1p
.ends comparator

.subckt sg13g2_buf_1 X A VDD VSS
Bbuf    X    VSS  v = v(VDD, VSS)*0.5*(1 + tanh(1e4*(v(A, VSS) - v(VDD, VSS)/2)))
.ends sg13g2_buf_1

.subckt cparasitic a b c=1f
C1      a    b    {{c}}
.ends cparasitic
"""


def run(tmp_path, dc_offset, shift):
    """The deck, without the kit's cells, on the stand-in comparator."""
    body = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith(".include"))
    title, rest = body.split("\n", 1)
    standin = STANDIN.format(vdd=VDD, slope=GAIN / (0.5 * VDD), dc_offset=dc_offset, shift=shift)
    deck = "\n".join([title, f".param vdd={VDD}", ".temp 27", standin, rest])
    path = tmp_path / "comparator.sp"
    path.write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures


def expected_noise_uv():
    """Thermal noise of both 50 kOhm sources, over 10 kHz to 1 GHz through the 159 MHz pole."""
    density = 4 * BOLTZMANN * 300.15 * 2 * 50e3
    pole = 1 / (2 * math.pi * 1e3 * 1e-12)
    band = pole * (math.atan(1e9 / pole) - math.atan(1e4 / pole))
    return math.sqrt(density * band) * 1e6


def test_pass_side_needs_its_shift(tmp_path):
    code, figures = run(tmp_path, dc_offset=0.3e-3, shift=0.12e-3)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["resolution_pass_mv"] == pytest.approx(0.12, abs=0.003)
    assert figures["resolution_fail_mv"] == 0
    assert figures["resolution_mv"] == pytest.approx(0.12, abs=0.003)


def test_fail_side_is_the_worst_when_it_needs_more(tmp_path):
    code, figures = run(tmp_path, dc_offset=-0.2e-3, shift=-0.25e-3)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-0.2, abs=0.01)
    assert figures["resolution_pass_mv"] == 0
    assert figures["resolution_fail_mv"] == pytest.approx(0.25, abs=0.003)
    assert figures["resolution_mv"] == pytest.approx(0.25, abs=0.003)


def test_gain_and_noise_are_known(tmp_path):
    code, figures = run(tmp_path, dc_offset=0.3e-3, shift=0.12e-3)
    assert code == 0
    assert figures["gain_dc"] == pytest.approx(GAIN, rel=0.01)
    assert figures["pole_khz"] == pytest.approx(159155, rel=0.02)
    assert figures["noise_uv"] == pytest.approx(expected_noise_uv(), rel=0.02)


def test_no_resolution_beyond_the_bracket(tmp_path):
    _, figures = run(tmp_path, dc_offset=0.3e-3, shift=3e-3)
    assert "offset_mv" in figures
    assert not {"resolution_mv", "resolution_pass_mv", "resolution_fail_mv"} & set(figures)
