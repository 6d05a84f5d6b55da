import subprocess
import sys

import numpy as np
import pytest

import acmeas
import cmmeas
import loopgain
import noisemeas
import settle
import wrdata
from conftest import ROOT


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, frequency, vectors):
    names = ["frequency"]
    columns = [frequency]
    for name, value in vectors.items():
        names += [name, name]
        columns += [value.real, value.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# AC: one pole at 500 kHz, 180 kOhm

def ac_response(rt=180e3, pole=500e3, sign=1, common_ratio=1e-3):
    frequency = np.logspace(0, 8, 161)
    differential = sign * rt / (1 + 1j * frequency / pole)
    common = common_ratio * rt / (1 + 1j * frequency / pole)
    return frequency, differential, common


def test_ac_known_answer(tmp_path, capsys):
    frequency, differential, common = ac_response()
    path = tmp_path / "ac.txt"
    write_complex(path, frequency, {"vdm": differential, "vcm": common})
    assert acmeas.main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["transimpedance_kohm"]) == pytest.approx(180, rel=1e-3)
    assert float(figures["bandwidth_khz"]) == pytest.approx(500, rel=0.01)
    assert float(figures["cmrr_db"]) == pytest.approx(60, abs=0.05)


def test_ac_swapped_polarity_reads_negative():
    frequency, differential, _ = ac_response(sign=-1)
    assert acmeas.transimpedance(frequency, differential) < 0


def test_ac_no_corner_in_sweep_fails():
    frequency, differential, _ = ac_response(pole=1e9)
    with pytest.raises(ValueError):
        acmeas.bandwidth(frequency, differential)


def test_ac_garbled_file_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency vdm vdm vcm vcm\n1.0 2.0 oops 3.0 4.0\n")
    assert acmeas.main([str(path)]) == 1


# Tian probe

def test_loopgain_two_pole_known_answer():
    frequency = np.logspace(0, 9, 451)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 2e6))
    crossing, margin = loopgain.phase_margin(frequency, gain)
    assert crossing == pytest.approx(910.2e3, rel=0.01)
    assert margin == pytest.approx(65.6, abs=0.3)


def test_loopgain_positive_feedback_has_no_margin():
    frequency = np.logspace(0, 9, 451)
    gain = -1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 2e6))
    _, margin = loopgain.phase_margin(frequency, gain)
    assert margin <= 0


def test_loopgain_without_crossing_fails():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(ValueError):
        loopgain.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_tian_probe_in_ngspice(tmp_path):
    """The deck's probe and the script together give the hand-computed margin of a loaded loop.

    The 1 MOhm driver into 1 MOhm and 2 pF makes the current terms count: with
    the cross term dropped the script would read 45.8 deg at 210 kHz.
    """
    out = tmp_path / "tian.txt"
    deck = (ROOT / "tests/cases/tian_two_pole.sp").read_text().replace("$outfile", str(out))
    (tmp_path / "tian.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "tian.sp"], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/loopgain.py"), str(out)], capture_output=True, text=True, check=True
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(24.37, abs=0.3)
    assert float(figures["unity_gain_khz"]) == pytest.approx(259.35, rel=0.01)


# noise integration

def test_noise_white_known_answer():
    frequency = np.logspace(0, 3, 61)
    density = np.full_like(frequency, 1e-12)
    assert noisemeas.band_rms(frequency, density, 1, 1e3) == pytest.approx(1e-12 * np.sqrt(999), rel=0.01)


def test_noise_flicker_known_answer():
    frequency = np.logspace(-1, 4, 101)
    density = np.sqrt(1e-18 / frequency)
    assert noisemeas.band_rms(frequency, density, 1, 1e3) == pytest.approx(np.sqrt(1e-18 * np.log(1e3)), rel=1e-3)


def test_noise_band_not_covered_fails():
    frequency = np.logspace(1, 3, 41)
    with pytest.raises(ValueError):
        noisemeas.band_rms(frequency, np.ones_like(frequency), 1, 1e3)


def test_noise_script_missing_vector_fails(tmp_path):
    path = tmp_path / "noise.txt"
    write_table(path, {"frequency": np.logspace(0, 3, 31), "onoise_spectrum": np.ones(31)})
    assert noisemeas.main([str(path)]) == 1


# each device's noise

PARTS = ROOT / "tests/cases/noise_parts.txt"


def test_noise_parts_known_answer():
    total, devices = noisemeas.device_parts(PARTS)
    assert total == pytest.approx(1.0106433e-9)
    # the repeated flicker part and the resistor's parts with spaces are not devices
    assert sorted(devices) == sorted([
        "n.xdut.xbias.xmvbdacn.nsg13_lv_nmos", "n.xdut.xload.xrdegp.nr1", "n.xsensor.xhalf1.nsg13_lv_nmos",
        "n.xsensor.xhalf2.nsg13_lv_nmos", "r.xcoutp.r1", "rclk"])
    grouped = noisemeas.groups(devices)
    assert grouped["xsensor.xhalf1"] == pytest.approx(0.72e-9)
    assert grouped["xdut.xbias"] == pytest.approx(0.11e-9)
    assert grouped["xcoutp"] == pytest.approx(3.5498290814e-18)
    assert grouped["rclk"] == pytest.approx(1e-20)


def noise_band(path, rms):
    """Flicker noise of rms from 1 Hz to 1 kHz, which the integration over ln f takes exactly."""
    frequency = np.logspace(0, 3, 61)
    write_table(path, {"frequency": frequency, "inoise_spectrum": rms * np.sqrt(1 / (frequency * np.log(1e3)))})


def test_noise_script_prints_parts(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    noise_band(path, 1.0106433e-9)
    assert noisemeas.main([str(path), "--parts", str(PARTS)]) == 0
    out = capsys.readouterr().out
    assert "part xsensor.xhalf1: 0.7200 nA rms, 50.8% of the power" in out
    assert "in_rms_na = 1.0106" in out


def test_noise_parts_against_another_band_fail(tmp_path):
    path = tmp_path / "noise.txt"
    noise_band(path, 2 * 1.0106433e-9)
    assert noisemeas.main([str(path), "--parts", str(PARTS)]) == 1


def test_noise_parts_missing_or_garbled_fail(tmp_path):
    lines = PARTS.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if "xhalf2" not in line) + "\n")
    with pytest.raises(ValueError, match="add up"):
        noisemeas.device_parts(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines).replace("7.2000000000e-10", "7.2O00e-10") + "\n")
    with pytest.raises(ValueError, match="unparsed"):
        noisemeas.device_parts(garbled)
    untotalled = tmp_path / "untotalled.txt"
    untotalled.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError, match="no inoise_total"):
        noisemeas.device_parts(untotalled)
    with pytest.raises(ValueError, match="cannot read"):
        noisemeas.device_parts(tmp_path / "absent.txt")


# settling

def test_settle_known_answer():
    time = np.linspace(0, 60e-6, 6001)
    level = 0.75 + 0.45 * np.exp(-time / 4e-6)
    expected = 4e-6 * np.log(0.45 / 0.03)
    assert settle.settle_time(time, level, 0.75, 0.03, 5e-6) == pytest.approx(expected, abs=2e-8)


def test_settle_never_fails():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(ValueError):
        settle.settle_time(time, np.full_like(time, 1.0), 0.75, 0.03, 5e-6)


# common-mode runs: the largest deviation over the settled window, worst of two starts

def write_cm_run(path, time, common, share1, share2):
    write_table(path, {"time": time, "v(outp)": common + 0.01, "v(outn)": common - 0.01,
                       "share1": share1, "share2": share2})


def cm_figures(capsys, paths):
    assert cmmeas.main([str(path) for path in paths]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_cm_worst_in_both_orders():
    high = (0.012, 0.61e-6)
    low = (-0.019, 0.58e-6)
    for runs in ([high, low], [low, high]):
        deviation, share = cmmeas.worst(runs)
        assert deviation == pytest.approx(-0.019)
        assert share == pytest.approx(0.58e-6)


def test_cm_script_known_answer(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 601)
    paths = []
    for name, common, share in (("high", 0.745, 0.6e-6), ("low", 0.770, 0.5e-6)):
        paths.append(tmp_path / f"{name}.txt")
        write_cm_run(paths[-1], time, np.full_like(time, common), np.full_like(time, share),
                     np.full_like(time, share + 1e-7))
    figures = cm_figures(capsys, paths)
    assert figures["vcm_error_mv"] == pytest.approx(20, abs=0.01)
    assert figures["vcm_deviation_mv"] == pytest.approx(20, abs=0.01)
    assert figures["share_min_ua"] == pytest.approx(0.5, abs=1e-3)


def test_cm_ripple_is_not_averaged_away(tmp_path, capsys):
    """4 mV of offset with 60 mV of ripple at 200 kHz reads 64 mV; its mean would be 4 mV."""
    time = np.linspace(0, 60e-6, 3001)
    common = 0.75 + 0.004 + 0.060 * np.sin(2 * np.pi * 200e3 * time)
    path = tmp_path / "ripple.txt"
    write_cm_run(path, time, common, np.full_like(time, 0.6e-6), np.full_like(time, 0.6e-6))
    assert cm_figures(capsys, [path])["vcm_error_mv"] == pytest.approx(64, abs=0.01)


def test_cm_negative_worst(tmp_path, capsys):
    """A common mode 21 mV low with 3 mV of ripple is 24 mV off, below 0.75 V, in either order."""
    time = np.linspace(0, 60e-6, 3001)
    low = tmp_path / "low.txt"
    write_cm_run(low, time, 0.75 - 0.021 + 0.003 * np.sin(2 * np.pi * 200e3 * time),
                 np.full_like(time, 0.6e-6), np.full_like(time, 0.6e-6))
    high = tmp_path / "high.txt"
    write_cm_run(high, time, np.full_like(time, 0.762), np.full_like(time, 0.6e-6), np.full_like(time, 0.6e-6))
    for paths in ([low, high], [high, low]):
        figures = cm_figures(capsys, paths)
        assert figures["vcm_error_mv"] == pytest.approx(24, abs=0.01)
        assert figures["vcm_deviation_mv"] == pytest.approx(-24, abs=0.01)


def test_cm_smaller_share2(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 601)
    path = tmp_path / "run.txt"
    write_cm_run(path, time, np.full_like(time, 0.75), np.full_like(time, 0.61e-6), np.full_like(time, 0.43e-6))
    assert cm_figures(capsys, [path])["share_min_ua"] == pytest.approx(0.43, abs=1e-4)


def test_cm_settling_judged_from_the_start_of_the_window(tmp_path, capsys):
    """0.45 V decaying with 10 us is 0.45 exp(-4) = 8.24 mV off at 40 us, where the 20 us window starts."""
    time = np.linspace(0, 60e-6, 3001)
    common = 0.75 + 0.45 * np.exp(-time / 10e-6)
    path = tmp_path / "settling.txt"
    write_cm_run(path, time, common, np.full_like(time, 0.6e-6), np.full_like(time, 0.6e-6))
    assert cm_figures(capsys, [path])["vcm_error_mv"] == pytest.approx(8.242, rel=2e-3)


def test_cm_short_or_garbled_run_fails(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    short = tmp_path / "short.txt"
    write_cm_run(short, time, np.full_like(time, 0.75), np.full_like(time, 0.6e-6), np.full_like(time, 0.6e-6))
    assert cmmeas.main([str(short)]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp) v(outn) share1 share2\n0 0.76 0.74 1e-7 x\n")
    assert cmmeas.main([str(garbled)]) == 1
    missing = tmp_path / "missing.txt"
    write_table(missing, {"time": time, "v(outp)": np.full_like(time, 0.75), "v(outn)": np.full_like(time, 0.75)})
    assert cmmeas.main([str(missing)]) == 1


# reader

def test_wrdata_garbled_and_empty(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-6\n")
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(empty)
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(tmp_path / "absent.txt")
