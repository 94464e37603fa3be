# ---------------------------------------------------------------------------
# tests/test_datasheet_plots.py   wave reading and code conversion of the plots
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import datasheet_plots as plots

BITS   = [f"v(xdut.rcode{k}_b)" for k in range(6)]
MARGIN = 0.05                                      # logic levels this far inside the rails


def write_wave(path, columns):
    """A wrdata file as ngspice writes it with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def code_wave(codes, vdd=1.2, order=BITS):
    """Columns for a run of codes, one row each, with the bit columns in the given order."""
    codes = np.asarray(codes)
    columns = {"time": np.arange(len(codes)) * 1e-7, "v(vdd)": np.full(len(codes), vdd), "diff": np.zeros(len(codes))}
    for name in order:
        k = BITS.index(name)
        columns[name] = np.where((codes >> k) & 1, vdd - MARGIN, MARGIN)
    return columns


# ---------------------------------------------------------------------------
# Bits to code
# ---------------------------------------------------------------------------

def test_known_codes(tmp_path):
    codes = [0, 32, 16, 24, 20, 22, 21, 63]
    write_wave(tmp_path / "wave.txt", code_wave(codes))
    wave = plots.read_wave(tmp_path / "wave.txt", ["v(vdd)", *BITS])
    assert list(plots.trial_code(wave)) == codes


@pytest.mark.parametrize("k", range(6))
def test_single_bit_has_its_own_weight(tmp_path, k):
    write_wave(tmp_path / "wave.txt", code_wave([1 << k, 0]))
    wave = plots.read_wave(tmp_path / "wave.txt", ["v(vdd)", *BITS])
    assert list(plots.trial_code(wave)) == [1 << k, 0]


def test_columns_are_taken_by_name(tmp_path):
    write_wave(tmp_path / "wave.txt", code_wave([1, 21, 42], order=BITS[::-1]))
    wave = plots.read_wave(tmp_path / "wave.txt", ["v(vdd)", *BITS])
    assert list(plots.trial_code(wave)) == [1, 21, 42]


def test_wrong_bit_order_is_caught(tmp_path):
    codes = [1, 21, 48]
    columns = code_wave(codes)
    mirrored = {**columns, **{BITS[k]: columns[BITS[5 - k]] for k in range(6)}}
    write_wave(tmp_path / "wave.txt", mirrored)
    wave = plots.read_wave(tmp_path / "wave.txt", ["v(vdd)", *BITS])
    assert list(plots.trial_code(wave)) == [32, 42, 3]
    assert list(plots.trial_code(wave)) != codes


def test_threshold_is_half_of_vdd(tmp_path):
    columns = code_wave([0, 0, 0])
    columns["v(vdd)"] = np.array([1.2, 1.2, 1.0])
    columns[BITS[0]] = np.array([0.55, 0.65, 0.55])
    write_wave(tmp_path / "wave.txt", columns)
    wave = plots.read_wave(tmp_path / "wave.txt", ["v(vdd)", *BITS])
    assert list(plots.trial_code(wave)) == [0, 1, 1]


# ---------------------------------------------------------------------------
# Select edges
# ---------------------------------------------------------------------------

def test_toggles_interpolate_mid_rail():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    vdd = np.full(5, 1.2)
    assert plots.toggles(time, level, vdd) == pytest.approx([1.5, 3.5])


# ---------------------------------------------------------------------------
# Inputs that fail
# ---------------------------------------------------------------------------

def test_missing_column_is_named(tmp_path):
    columns = code_wave([1, 2])
    del columns[BITS[3]]
    write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(plots.InputError, match=r"v\(xdut\.rcode3_b\)"):
        plots.read_wave(tmp_path / "wave.txt", ["v(vdd)", *BITS])


def test_missing_file_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main([str(tmp_path / "run"), str(out)]) == 1
    error = capsys.readouterr().err
    for name in ("dicke_switch_tt_a.s3p", "model_ron.csv", "calibration_wave.txt", "state_wave.txt"):
        assert name in error
    assert not out.exists()


def test_ron_needs_three_temperatures(tmp_path):
    rows = ["temp_c,ib_ma,ron_transistor_ohm,ron_model_ohm"]
    rows += [f"{temp},{ib},{3 / ib:.3f},{3.1 / ib:.3f}" for temp in (-20, 85) for ib in (0.5, 1.0)]
    (tmp_path / "model_ron.csv").write_text("\n".join(rows) + "\n")
    with pytest.raises(plots.InputError, match="three temperatures"):
        plots.read_ron(tmp_path / "model_ron.csv")


def test_ron_groups_by_temperature(tmp_path):
    rows = ["temp_c,ib_ma,ron_transistor_ohm,ron_model_ohm"]
    rows += [f"{temp},{ib},{temp + ib},{temp - ib}" for temp in (85, -20, 27) for ib in (1.0, 0.5)]
    (tmp_path / "model_ron.csv").write_text("\n".join(rows) + "\n")
    groups = plots.read_ron(tmp_path / "model_ron.csv")
    assert sorted(groups) == [-20.0, 27.0, 85.0]
    ib, transistor, model = groups[27.0]
    assert list(ib) == [0.5, 1.0]
    assert list(transistor) == [27.5, 28.0]
    assert list(model) == [26.5, 26.0]


# ---------------------------------------------------------------------------
# Captures of the calibration
# ---------------------------------------------------------------------------

def test_captures_keep_their_order_and_sign(tmp_path):
    path = tmp_path / "captures.txt"
    path.write_text("time margin_v answer_v band_v\n1.345e-6 -0.0021 0.01 0.0005\n2.045e-6 0.0003 1.19 0.0005\n")
    time, margin, answer, band = plots.read_captures(path)
    assert list(time) == [1.345e-6, 2.045e-6]
    assert list(margin) == [-0.0021, 0.0003]
    assert list(answer) == [0.01, 1.19]
    assert band[0] == 0.0005


@pytest.mark.parametrize("text", [
    "1.345e-6 -0.0021 0.01 0.0005\n",                                  # no header
    "time margin_v answer_v band_v\n1.345e-6 -0.0021 0.01\n",          # a column short
    "time margin_v answer_v band_v\n1.345e-6 nope 0.01 0.0005\n",      # not a number
    "time margin_v answer_v band_v\n",                                 # no capture
])
def test_garbled_captures_fail(tmp_path, text):
    path = tmp_path / "captures.txt"
    path.write_text(text)
    with pytest.raises(plots.InputError):
        plots.read_captures(path)
