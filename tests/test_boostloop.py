import numpy as np
import pytest

import boostmeas


def two_pole(frequency, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def tian_runs(frequency, loop_gain, drive_impedance=100e3, load_impedance=50e3):
    """The four probe readings of a loaded loop whose return ratio is loop_gain.

    A transconductance -g v(y) drives x, x sees drive_impedance to ground and y
    sees load_impedance, so every current term of the probe counts.
    """
    parallel = drive_impedance * load_impedance / (drive_impedance + load_impedance)
    g = loop_gain / parallel
    # run 1: 1 V from x to y
    vy = -(1 / drive_impedance) / (g + 1 / drive_impedance + 1 / load_impedance)
    v1 = vy + 1.0
    i1 = vy / load_impedance
    # run 2: 1 A into x, probe shorted
    v2 = 1.0 / (g + 1 / drive_impedance + 1 / load_impedance)
    i2 = v2 / load_impedance
    return v1, i1, v2, i2


def write_side(path, frequency, loop_gain):
    columns = [frequency]
    for value in tian_runs(frequency, loop_gain):
        columns += [value.real, value.imag]
    with open(path, "w") as handle:
        handle.write("frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


FREQUENCY = np.logspace(3, 9, 301)


def figures(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_loaded_probe_known_answer(tmp_path):
    path = tmp_path / "side.txt"
    write_side(path, FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 2e6))
    crossing, margin = boostmeas.side_margin(path)
    assert crossing == pytest.approx(910.2e3, rel=0.01)
    assert margin == pytest.approx(65.6, abs=0.3)


def test_worse_side_in_both_orders(tmp_path, capsys):
    good = two_pole(FREQUENCY, 1000, 1e3, 2e6)
    poor = two_pole(FREQUENCY, 1000, 1e3, 500e3)
    for first, second in ((good, poor), (poor, good)):
        write_side(tmp_path / "side1.txt", FREQUENCY, first)
        write_side(tmp_path / "side2.txt", FREQUENCY, second)
        assert boostmeas.main([str(tmp_path / "side1.txt"), str(tmp_path / "side2.txt")]) == 0
        result = figures(capsys)
        assert result["phase_margin_deg"] == pytest.approx(38.76, abs=0.3)
        assert result["unity_gain_khz"] == pytest.approx(624.8, rel=0.01)


def test_positive_feedback_side_is_the_worse(tmp_path, capsys):
    write_side(tmp_path / "side1.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 2e6))
    write_side(tmp_path / "side2.txt", FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 2e6))
    assert boostmeas.main([str(tmp_path / "side1.txt"), str(tmp_path / "side2.txt")]) == 0
    assert figures(capsys)["phase_margin_deg"] <= 0


def test_missing_side_fails(tmp_path):
    write_side(tmp_path / "side1.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 2e6))
    assert boostmeas.main([str(tmp_path / "side1.txt"), str(tmp_path / "side2.txt")]) == 1


def test_garbled_side_fails(tmp_path):
    write_side(tmp_path / "side1.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 2e6))
    (tmp_path / "side2.txt").write_text("frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2\n1e3 1 0 oops 0 1 0 1 0\n")
    assert boostmeas.main([str(tmp_path / "side1.txt"), str(tmp_path / "side2.txt")]) == 1


def test_side_without_crossing_fails(tmp_path):
    write_side(tmp_path / "side1.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 2e6))
    write_side(tmp_path / "side2.txt", FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 2e6))
    assert boostmeas.main([str(tmp_path / "side1.txt"), str(tmp_path / "side2.txt")]) == 1
