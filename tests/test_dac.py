import pytest

import dacmeas
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
UNIT = 8e-9


def figures(capsys, path):
    assert dacmeas.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def write(path, bits, leakage=0.0, full=None):
    rows = ["code current drain", f"0 {leakage:.9e} 0.5"]
    rows += [f"{2 ** bit} {leakage + step:.9e} 0.5" for bit, step in enumerate(bits)]
    rows.append(f"127 {leakage + sum(bits) if full is None else full:.9e} 0.5")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_ideal_dac_has_no_dnl(capsys):
    result = figures(capsys, CASES / "dac_ideal.txt")
    assert result["lsb_na"] == pytest.approx(8.0, abs=1e-3)
    assert result["zero_code_na"] == pytest.approx(0.2, abs=1e-4)
    for code in dacmeas.MAJOR_CODES:
        assert result[f"dnl_{code}_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert result["superposition_error_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_msb_two_percent_low(capsys):
    # 64 units at 0.98 against 63 at 1: (501.76 - 504) / (1005.76 / 127) - 1
    result = figures(capsys, CASES / "dac_msb_low.txt")
    assert result["dnl_63_lsb"] == pytest.approx(-1.2829, abs=1e-3)
    assert result["dnl_worst_lsb"] == pytest.approx(-1.2829, abs=1e-3)
    assert result["dnl_31_lsb"] == pytest.approx(8.0 / (1005.76 / 127) - 1, abs=1e-4)
    assert result["lsb_na"] == pytest.approx(1005.76 / 127, abs=1e-3)


@pytest.mark.parametrize("low_bit, code", [(3, 7), (6, 63)])
def test_worst_transition_in_either_place(tmp_path, capsys, low_bit, code):
    bits = [UNIT * 2 ** bit for bit in range(7)]
    other = 6 if low_bit == 3 else 3
    bits[low_bit] *= 0.97
    bits[other] *= 0.995
    result = figures(capsys, write(tmp_path / "dac.txt", bits))
    assert result["dnl_worst_lsb"] == result[f"dnl_{code}_lsb"]
    assert result["dnl_worst_lsb"] < -0.2


def test_leakage_is_not_a_step(tmp_path, capsys):
    bits = [UNIT * 2 ** bit for bit in range(7)]
    result = figures(capsys, write(tmp_path / "dac.txt", bits, leakage=40e-9))
    assert result["lsb_na"] == pytest.approx(8.0, abs=1e-3)
    assert result["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_full_code_off_the_sum_shows(tmp_path, capsys):
    bits = [UNIT * 2 ** bit for bit in range(7)]
    result = figures(capsys, write(tmp_path / "dac.txt", bits, full=126 * UNIT))
    assert result["superposition_error_lsb"] == pytest.approx(1 / 126 * 127, abs=1e-3)


def test_sourcing_dac_fails(tmp_path):
    bits = [-UNIT * 2 ** bit for bit in range(7)]
    assert dacmeas.main([str(write(tmp_path / "dac.txt", bits))]) == 1


@pytest.mark.parametrize("name", ["dac_missing_code.txt", "dac_garbled.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    assert dacmeas.main([str(CASES / name)]) == 1


def test_missing_header_fails(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("0 1e-9 0.5\n1 9e-9 0.5\n")
    assert dacmeas.main([str(path)]) == 1


def test_spread_over_samples(tmp_path, capsys):
    paths = []
    for index, factor in enumerate([0.99, 1.01]):
        bits = [UNIT * 2 ** bit for bit in range(7)]
        bits[6] *= factor
        paths.append(str(write(tmp_path / f"dac{index}.txt", bits)))
    assert dacmeas.main(["--spread"] + paths) == 0
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[2:]}
    low = (64 * 0.99 - 63) / ((127 - 0.64) / 127) - 1
    high = (64 * 1.01 - 63) / ((127 + 0.64) / 127) - 1
    mean, sigma, worst = (float(value) for value in rows["63-64"])
    assert worst == pytest.approx(low, abs=1e-3)
    assert sigma == pytest.approx(abs(high - low) / 2 ** 0.5, abs=1e-3)
    assert float(rows["7-8"][1]) < 0.01


def test_spread_needs_two_samples(tmp_path):
    assert dacmeas.main(["--spread", str(CASES / "dac_ideal.txt")]) == 1
