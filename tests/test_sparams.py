# ---------------------------------------------------------------------------
# tests/test_sparams.py   S-parameter figures against known networks
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dicke import sparams
from dicke.ngspice import SimulationError

FREQUENCIES = np.linspace(125e9, 155e9, 7)


def write_network(path, s):
    """A wrdata file as ngspice writes it: frequency, real, imaginary for each S-parameter."""
    with open(path, "w") as stream:
        for index, f in enumerate(FREQUENCIES):
            words = []
            for value in s[index].reshape(-1):
                words += [f"{f:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
            stream.write(" ".join(words) + "\n")


def switch(through, isolated, common_match, throw_match, selected="a"):
    """A three-port with flat figures: through and isolated gains, and port reflections."""
    s = np.zeros((len(FREQUENCIES), 3, 3), complex)
    on, off = sparams.PATHS[selected]
    s[:, on, 0] = s[:, 0, on] = through
    s[:, off, 0] = s[:, 0, off] = isolated
    s[:, 0, 0] = common_match
    s[:, on, on] = throw_match
    s[:, off, off] = 0.9
    return s


def test_known_figures(tmp_path):
    write_network(tmp_path / "s.txt", switch(0.5, 0.1j, 0.2, -0.3))
    figures = sparams.state_figures(sparams.read_wrdata(tmp_path / "s.txt"), "a")
    assert figures["il_max_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["iso_min_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["rl_common_min_db"] == pytest.approx(13.979, abs=1e-3)
    assert figures["rl_throw_min_db"] == pytest.approx(10.458, abs=1e-3)


def test_selected_throw_swaps_paths(tmp_path):
    write_network(tmp_path / "s.txt", switch(0.9, 0.05, 0.1, 0.1, selected="b"))
    network = sparams.read_wrdata(tmp_path / "s.txt")
    right = sparams.state_figures(network, "b")
    wrong = sparams.state_figures(network, "a")
    assert right["il_max_db"] == pytest.approx(0.915, abs=1e-3)
    assert right["iso_min_db"] == pytest.approx(26.02, abs=1e-2)
    assert wrong["il_max_db"] == pytest.approx(26.02, abs=1e-2)


def test_worst_point_in_band(tmp_path):
    s = switch(0.9, 0.1, 0.1, 0.1)
    s[3, 1, 0] = 0.45
    s[5, 2, 0] = 0.2
    write_network(tmp_path / "s.txt", s)
    figures = sparams.state_figures(sparams.read_wrdata(tmp_path / "s.txt"), "a")
    assert figures["il_max_db"] == pytest.approx(6.936, abs=1e-3)
    assert figures["iso_min_db"] == pytest.approx(13.979, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_states_in_both_orders(order):
    one = {"il_max_db": 2.0, "iso_min_db": 25.0, "rl_common_min_db": 12.0, "rl_throw_min_db": 18.0}
    two = {"il_max_db": 2.5, "iso_min_db": 21.0, "rl_common_min_db": 15.0, "rl_throw_min_db": 11.0}
    states = [one, two] if order == 0 else [two, one]
    assert sparams.worst(states) == {"il_max_db": 2.5, "iso_min_db": 21.0, "rl_common_min_db": 12.0,
                                     "rl_throw_min_db": 11.0}


def test_garbled_file_fails(tmp_path):
    write_network(tmp_path / "s.txt", switch(0.5, 0.1, 0.2, 0.3))
    lines = (tmp_path / "s.txt").read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    (tmp_path / "s.txt").write_text("\n".join(lines))
    with pytest.raises(SimulationError):
        sparams.read_wrdata(tmp_path / "s.txt")


def test_short_row_and_missing_file_fail(tmp_path):
    write_network(tmp_path / "s.txt", switch(0.5, 0.1, 0.2, 0.3))
    text = (tmp_path / "s.txt").read_text().splitlines()
    text[1] = " ".join(text[1].split()[:-3])
    (tmp_path / "cut.txt").write_text("\n".join(text))
    with pytest.raises(SimulationError):
        sparams.read_wrdata(tmp_path / "cut.txt")
    with pytest.raises(FileNotFoundError):
        sparams.read_wrdata(tmp_path / "absent.txt")


def test_band_must_be_covered(tmp_path):
    write_network(tmp_path / "s.txt", switch(0.5, 0.1, 0.2, 0.3))
    network = sparams.read_wrdata(tmp_path / "s.txt")
    with pytest.raises(SimulationError):
        sparams.in_band(network, (110e9, 155e9))
