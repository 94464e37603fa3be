# ---------------------------------------------------------------------------
# tests/test_dac_linearity.py   DNL and INL of the linearity decks, known DACs
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches/lib/dac_linearity.spice"
DECKS = (ROOT / "benches/blocks/dac_linearity.sp", ROOT / "benches/blocks/dac_units.sp")
FIGURES = ("dnl_max_lsb", "inl_max_lsb", "full_scale_ma")


def control_section():
    text = FIXTURE.read_text()
    match = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    assert match, "the fixture has no .control section"
    return match.group(0)


def code_sources():
    """The fixture's own bit levels and bit sources."""
    lines = [line for line in FIXTURE.read_text().splitlines() if re.match(r"(Vb[0-5]|Bd[0-5])\s", line)]
    assert len(lines) == 12, "the fixture lacks a bit level or a bit source"
    return lines


def run(tmp_path, current, feed="Xfeed   dac_out base  rf_inductor"):
    """The fixture's own code sources and measurement on a stand-in DAC whose
    output current is the expression current of the code bits b0 to b5."""
    for bit in range(6):
        current = current.replace(f"b{bit}", f"(v(d{bit}_src)/1.2)")
    deck = "\n".join([
        "* stand-in DAC for the linearity measurement",
        ".param vdd=1.2",
        ".subckt rf_inductor p n",
        "L1 p mid 300p",
        "R1 mid n 17.6",
        ".ends rf_inductor",
        *code_sources(),
        f"Bdac    0  dac_out  i = {current}",
        feed,
        "Vbase   base  0  0.9",
        control_section(),
        ".end",
    ])
    path = tmp_path / "linearity.sp"
    path.write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout):
        figures[name] = float(value)
    return result.returncode, figures


def expected(currents):
    lsb = (currents[63] - currents[0]) / 63
    dnl = [(currents[k] - currents[k - 1]) / lsb - 1 for k in range(1, 64)]
    inl = [(currents[k] - currents[0]) / lsb - k for k in range(64)]
    return max(abs(d) for d in dnl), max(abs(i) for i in inl), currents[63] * 1e3


def test_ideal_dac_has_no_error(tmp_path):
    code, figures = run(tmp_path, "40u*(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)")
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(2.52, rel=1e-6)


def test_code0_current_is_carried_into_every_code(tmp_path):
    code, figures = run(tmp_path, "5u + 40u*(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)")
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["zero_code_ua"] == pytest.approx(5, rel=1e-6)
    assert figures["lsb_ua"] == pytest.approx(40, rel=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(2.525, rel=1e-6)


def test_heavy_msb_gives_known_dnl_and_inl(tmp_path):
    # bit 5 is 12 uA heavy, so the step at code 32 is long and the upper half sits high
    code, figures = run(tmp_path, "40u*(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5) + 12u*b5")
    currents = [40e-6 * k + 12e-6 * (k >= 32) for k in range(64)]
    dnl, inl, full_scale = expected(currents)
    assert code == 0
    assert dnl == pytest.approx(0.2945, abs=1e-3)
    assert figures["dnl_max_lsb"] == pytest.approx(dnl, rel=1e-4)
    assert figures["inl_max_lsb"] == pytest.approx(inl, rel=1e-4)
    assert figures["full_scale_ma"] == pytest.approx(full_scale, rel=1e-6)


def test_light_lsb_is_measured_against_the_average_step(tmp_path):
    code, figures = run(tmp_path, "40u*(0.5*b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)")
    currents = [40e-6 * (k - 0.5 * (k % 2)) for k in range(64)]
    dnl, inl, _ = expected(currents)
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(dnl, rel=1e-4)
    assert figures["inl_max_lsb"] == pytest.approx(inl, rel=1e-4)
    assert figures["dnl_max_lsb"] > 0.45


def test_reversed_current_fails(tmp_path):
    code, figures = run(tmp_path, "-40u*(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)")
    assert code != 0
    assert not set(FIGURES) & set(figures)


def test_missing_feed_inductor_fails(tmp_path):
    code, figures = run(tmp_path, "40u*(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)",
                        feed="Rfeed   dac_out base  1")
    assert code != 0
    assert not set(FIGURES) & set(figures)


def test_both_decks_use_the_fixture_with_steer_to_the_base():
    for deck in DECKS:
        text = deck.read_text()
        assert ".include ../lib/dac_linearity.spice" in text.splitlines()
        dac = [line.split() for line in text.splitlines() if line.startswith("Xdac")]
        assert len(dac) == 1 and dac[0][8:10] == ["en", "steer"]
    assert re.search(r"(?m)^Vst\s+st_src\s+0\s+dc\s+\{vdd\}", FIXTURE.read_text())
