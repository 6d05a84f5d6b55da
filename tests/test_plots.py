import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT

PLOTS = ROOT / "doc" / "plots"
sys.path.insert(0, str(PLOTS))


def script(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(name, argv):
    module = script(name)
    return module.plotting.run_main(module.plot, argv, name)


# run folders as signoff leaves them, with the record that make plots adds

def run_folder(base, bench, corner, data_name, text):
    folder = base / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n.end\n")
    (folder / "cells.spice").write_text("* The cells\n* cromag_core, extracted by Magic\n.subckt cromag_core a b\n.ends\n")
    (base / "record.txt").write_text(f"command: signoff sim {bench}\ncommit: 0000000\n")
    path = folder / data_name
    path.write_text(text)
    return path


def table(names, columns):
    rows = np.column_stack(columns)
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)


def ac_text():
    frequency = np.logspace(0, 8, 161)
    response = 2e5 / (1 + 1j * frequency / 6e5)
    common = response * 1e-4
    names = ["frequency", "vdm", "vdm", "vcm", "vcm"]
    return table(names, [frequency, response.real, response.imag, common.real, common.imag])


def noise_text():
    frequency = np.logspace(0, 3, 151)
    return table(["frequency", "inoise_spectrum"], [frequency, 4e-10 / np.sqrt(frequency)])


def channel_text():
    time = np.linspace(0, 210e-6, 500)
    done = (time > 130e-6).astype(float)
    code = np.where(time > 60e-6, 48.0, 0.0)
    names = ["time", "vdiff", "done_logic", "code_p_word", "code_n_word"]
    return table(names, [time, 0.08 * (time < 60e-6), done, np.zeros_like(time), code])


def transfer_text():
    iin = np.arange(-2, 2.01, 0.25)
    return table(["iin_ua", "vdiff_mv"], [iin, 216 * np.tanh(iin * 198 / 216)])


def model_folder(base):
    folder = base / "model"
    folder.mkdir()
    (folder / "record.txt").write_text("command: make coverage sweep\ncommit: 0000000\n")
    return folder


def sweep_csv(folder, corner="tt"):
    path = folder / f"sweep_{corner}.csv"
    iin = np.linspace(-2, 2, 41)
    path.write_text("iin_ua,vdiff_mv\n" + "".join(f"{x:.3f},{200 * np.tanh(x):.3f}\n" for x in iin))
    return path


def coverage_csv(folder, corner):
    path = folder / f"coverage_{corner}.csv"
    values = np.random.default_rng(1).normal(0, 8, 1000)
    path.write_text("trimmed_na\n" + "".join(f"{value:.3f}\n" for value in values))
    return path


GOOD = {
    "transimpedance": ("ac", "ac.txt", ac_text),
    "noise": ("noise", "noise.txt", noise_text),
    "search": ("channel", "channel.txt", channel_text),
    "transfer": ("transfer", "transfer.txt", transfer_text),
}


# each script writes its figure from good inputs

@pytest.mark.parametrize("name", sorted(GOOD))
def test_simulation_figure_written(tmp_path, capsys, name):
    bench, data_name, text = GOOD[name]
    path = run_folder(tmp_path / "run", bench, "tt", data_name, text())
    out = tmp_path / "figure.png"
    assert run(name, [str(path), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 100_000
    printed = capsys.readouterr().out
    assert "cromag_core extracted" in printed
    assert "commit 0000000" in printed


def test_transfer_with_model_written(tmp_path, capsys):
    path = run_folder(tmp_path / "run", "transfer", "tt", "transfer.txt", transfer_text())
    model = sweep_csv(model_folder(tmp_path))
    out = tmp_path / "transfer.png"
    assert run("transfer", [str(path), "--model", str(model), "--out", str(out)]) == 0
    assert out.stat().st_size > 0
    assert "sweep_tt.csv: model at tt" in capsys.readouterr().out


def test_coverage_written(tmp_path, capsys):
    folder = model_folder(tmp_path)
    paths = [str(coverage_csv(folder, corner)) for corner in ("tt", "ss_cold", "ff_hot")]
    out = tmp_path / "coverage.png"
    assert run("coverage", paths + ["--out", str(out)]) == 0
    assert out.stat().st_size > 0


# missing inputs

@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_data_fails(tmp_path, capsys, name):
    out = tmp_path / "figure.png"
    assert run(name, [str(tmp_path / "absent.txt"), "--out", str(out)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_record_fails(tmp_path, capsys, name):
    bench, data_name, text = GOOD[name]
    path = run_folder(tmp_path / "run", bench, "tt", data_name, text())
    (tmp_path / "run" / "record.txt").unlink()
    out = tmp_path / "figure.png"
    assert run(name, [str(path), "--out", str(out)]) == 1
    assert "record.txt" in capsys.readouterr().err
    assert not out.exists()


def test_missing_model_sweep_fails(tmp_path, capsys):
    path = run_folder(tmp_path / "run", "transfer", "tt", "transfer.txt", transfer_text())
    model = model_folder(tmp_path) / "sweep_tt.csv"
    out = tmp_path / "transfer.png"
    assert run("transfer", [str(path), "--model", str(model), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_coverage_fails(tmp_path):
    folder = model_folder(tmp_path)
    paths = [str(coverage_csv(folder, "tt")), str(folder / "coverage_ff_hot.csv")]
    assert run("coverage", paths + ["--out", str(tmp_path / "coverage.png")]) == 1
    assert not (tmp_path / "coverage.png").exists()


# empty and garbled inputs

@pytest.mark.parametrize("name", sorted(GOOD))
@pytest.mark.parametrize("garble", ["empty", "header only", "word in a row", "short row", "nan"])
def test_garbled_data_fails(tmp_path, capsys, name, garble):
    bench, data_name, text = GOOD[name]
    lines = text().splitlines(keepends=True)
    if garble == "empty":
        broken = ""
    elif garble == "header only":
        broken = lines[0]
    elif garble == "word in a row":
        broken = "".join(lines[:3]) + lines[3].replace(lines[3].split()[1], "fail", 1) + "".join(lines[4:])
    elif garble == "short row":
        broken = "".join(lines[:3]) + " ".join(lines[3].split()[:-1]) + "\n" + "".join(lines[4:])
    else:
        broken = "".join(lines[:3]) + lines[3].replace(lines[3].split()[1], "nan", 1) + "".join(lines[4:])
    path = run_folder(tmp_path / "run", bench, "tt", data_name, broken)
    out = tmp_path / "figure.png"
    assert run(name, [str(path), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith(f"{name}: ")
    assert not out.exists()


def test_wrong_vectors_fail(tmp_path, capsys):
    path = run_folder(tmp_path / "run", "ac", "tt", "ac.txt", noise_text())
    assert run("transimpedance", [str(path), "--out", str(tmp_path / "figure.png")]) == 1
    assert "missing vectors" in capsys.readouterr().err


def test_code_out_of_range_fails(tmp_path, capsys):
    text = channel_text().replace("4.800000000e+01", "1.280000000e+02")
    path = run_folder(tmp_path / "run", "channel", "tt", "channel.txt", text)
    assert run("search", [str(path), "--out", str(tmp_path / "figure.png")]) == 1
    assert "7-bit" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text",
    [
        "",
        "trimmed_na\n",
        "offset_na\n1.0\n2.0\n",
        "trimmed_na\n1.0\nabc\n",
        "trimmed_na\n1.0\n2.0,3.0\n",
        "trimmed_na\n1.0\ninf\n",
    ],
    ids=["empty", "header only", "wrong header", "word in a row", "long row", "inf"],
)
def test_garbled_coverage_fails(tmp_path, capsys, text):
    folder = model_folder(tmp_path)
    path = folder / "coverage_tt.csv"
    path.write_text(text)
    assert run("coverage", [str(path), "--out", str(tmp_path / "coverage.png")]) == 1
    assert capsys.readouterr().err.startswith("coverage: ")
    assert not (tmp_path / "coverage.png").exists()


@pytest.mark.parametrize(
    "text",
    ["", "iin_ua,vdiff_mv\n", "vdiff_mv,iin_ua\n0,0\n1,200\n", "iin_ua,vdiff_mv\n0,0\n1\n", "iin_ua,vdiff_mv\n0,x\n"],
    ids=["empty", "header only", "swapped header", "short row", "word in a row"],
)
def test_garbled_model_sweep_fails(tmp_path, capsys, text):
    path = run_folder(tmp_path / "run", "transfer", "tt", "transfer.txt", transfer_text())
    model = model_folder(tmp_path) / "sweep_tt.csv"
    model.write_text(text)
    assert run("transfer", [str(path), "--model", str(model), "--out", str(tmp_path / "transfer.png")]) == 1
    assert capsys.readouterr().err.startswith("transfer: ")


def test_model_at_another_corner_fails(tmp_path, capsys):
    path = run_folder(tmp_path / "run", "transfer", "tt", "transfer.txt", transfer_text())
    model = sweep_csv(model_folder(tmp_path), corner="ff_hot")
    assert run("transfer", [str(path), "--model", str(model), "--out", str(tmp_path / "transfer.png")]) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_same_corner_twice_fails(tmp_path, capsys):
    first = run_folder(tmp_path / "first", "ac", "tt", "ac.txt", ac_text())
    second = run_folder(tmp_path / "second", "ac", "tt", "ac.txt", ac_text())
    assert run("transimpedance", [str(first), str(second), "--out", str(tmp_path / "figure.png")]) == 1
    assert "more than one input at tt" in capsys.readouterr().err
