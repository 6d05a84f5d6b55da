import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import bench
import cromag_model
import records
import wrdata
from conftest import ROOT
from cromag_model import Channel, Mismatch, ParameterError
from test_measure import write_complex, write_table

CASES = ROOT / "tests" / "cases"

FREQUENCY = np.logspace(0, 7, 71)
NOISE_FREQUENCY = np.logspace(0, 6, 61)


def known_channel(load=200e3, gains=(0.98, 0.98), shares=(0.6e-6, 0.6e-6), unit=8e-9, injection="outputs",
                  comparator=0.0, mismatch=None):
    """A channel with round numbers: each output load in parallel with 1 pF, flat gains."""
    impedance = load / (1 + 2j * np.pi * FREQUENCY * load * 1e-12)
    return Channel(
        frequency=FREQUENCY, share=shares, gain1=np.full(71, gains[0], dtype=complex),
        gain2=np.full(71, gains[1], dtype=complex), buffer_admittance=np.zeros(71), output_impedance=impedance,
        dac_weights=unit * 2.0 ** np.arange(7), dac_leakage=0.0, comparator_offset=comparator,
        comparator_noise=0.0, noise_frequency=NOISE_FREQUENCY, core_noise=np.full(61, 1e-12),
        load_noise=np.full(61, 1e-9), vdd=1.2, output_common_mode=0.75, dac_injection=injection,
        mismatch=mismatch)


# 0.98 x 200 kOhm, less the 1 pF pole at 1 kHz
HAND_TRANSIMPEDANCE = 0.98 * 200e3 / np.sqrt(1 + (2 * np.pi * 1e3 * 200e3 * 1e-12) ** 2)


def transimpedance_holds(channel):
    return channel.transimpedance_at() == pytest.approx(HAND_TRANSIMPEDANCE, rel=1e-4)


# transimpedance, bandwidth, noise

def test_known_transimpedance():
    channel = known_channel()
    assert transimpedance_holds(channel)
    assert channel.bandwidth == pytest.approx(1 / (2 * np.pi * 200e3 * 1e-12), rel=1e-4)


def test_load_twice_as_large_fails():
    assert not transimpedance_holds(known_channel(load=400e3))


def test_one_dead_side_halves_the_transimpedance():
    channel = known_channel(gains=(0.0, 0.98), shares=(0.0, 0.6e-6))
    assert channel.transimpedance_at() == pytest.approx(HAND_TRANSIMPEDANCE / 2, rel=1e-4)


def test_known_noise():
    channel = known_channel()
    density = np.hypot(1e-12 / 0.98, 1e-9 / HAND_TRANSIMPEDANCE)
    assert channel.noise_rms() == pytest.approx(density * np.sqrt(999), rel=1e-3)


def test_known_calibration_range():
    assert known_channel().calibration_range == pytest.approx(127 * 8e-9 / 0.98, rel=1e-9)
    assert known_channel(injection="drains").calibration_range == pytest.approx(127 * 8e-9, rel=1e-9)


# DAC polarity: a positive offset (Vdiff > 0) is trimmed by code_n

def trimmed_by_code_n(channel):
    dies = channel.nominal_dies(1, sensor_offset=0.2e-6)
    code_p, code_n = channel.search(dies)
    flip = channel.flip_current(code_p, code_n, dies)[0]
    return code_p[0] == 0 and code_n[0] > 0 and abs(flip) <= 8e-9 / 0.98


@pytest.mark.parametrize("injection", cromag_model.INJECTION_POINTS)
def test_positive_offset_trimmed_by_code_n(injection):
    assert trimmed_by_code_n(known_channel(injection=injection))


@pytest.mark.parametrize("injection", cromag_model.INJECTION_POINTS)
def test_swapped_dac_sign_fails(injection):
    assert not trimmed_by_code_n(known_channel(unit=-8e-9, injection=injection))


def test_unknown_injection_point_fails():
    with pytest.raises(ParameterError):
        known_channel(injection="nokit")


# the search, worked by hand with gain 1, 200 kOhm and 8 nA steps

@pytest.mark.parametrize("offset, codes, flip", [
    # cmp 1 picks code_n; trials 64, 32, 16 overshoot, 8 and 4 stay, 2 and 1 overshoot
    (100e-9, (0, 12), -4e-9),
    # cmp 0 picks code_p; trials 64, 32, 16 and 8 overshoot, 4 stays, 2 and 1 overshoot
    (-37e-9, (4, 0), 5e-9),
])
def test_search_hand_worked(offset, codes, flip):
    channel = known_channel(gains=(1.0, 1.0))
    dies = channel.nominal_dies(1, sensor_offset=offset)
    code_p, code_n = channel.search(dies)
    assert (code_p[0], code_n[0]) == codes
    assert channel.flip_current(code_p, code_n, dies)[0] == pytest.approx(flip, abs=1e-12)


def test_search_follows_the_comparator_offset():
    # 2 mV of comparator offset is 10 nA at 200 kOhm, and the search nulls the decision
    channel = known_channel(gains=(1.0, 1.0), comparator=2e-3)
    dies = channel.nominal_dies(1, sensor_offset=100e-9)
    code_p, code_n = channel.search(dies)
    assert (code_p[0], code_n[0]) == (0, 11)


# Large signal: a buffer cannot go below zero, and either side can be the one
# that clips. A static error on one side changes the sum that the tail leaves.

@pytest.mark.parametrize("shares, drive, expected", [
    ((0.6e-6, 0.6e-6), (-1e-6, 1e-6), (0.0, 1.2e-6)),
    ((0.6e-6, 0.6e-6), (1e-6, -1e-6), (1.2e-6, 0.0)),
    ((0.2e-6, 0.9e-6), (-0.3e-6, 0.0), (0.0, 0.8e-6)),
    ((0.9e-6, 0.2e-6), (0.0, -0.3e-6), (0.8e-6, 0.0)),
])
def test_buffer_clips_on_either_side(shares, drive, expected):
    channel = known_channel(gains=(1.0, 1.0), shares=shares)
    current1, current2 = channel.buffer_currents(*drive)
    assert (float(current1), float(current2)) == pytest.approx(expected, abs=1e-15)


def test_sweep_clips_where_a_share_runs_out():
    channel = known_channel(gains=(1.0, 1.0))
    # each share of 0.6 uA runs out at 1.2 uA of input
    assert channel.vdiff(1.5e-6) == pytest.approx(200e3 * 1.2e-6, rel=1e-6)
    assert channel.vdiff(-1.5e-6) == pytest.approx(-200e3 * 1.2e-6, rel=1e-6)
    assert channel.vdiff(0.5e-6) == pytest.approx(200e3 * 0.5e-6, rel=1e-6)


def test_sweep_record():
    iin, vdiff, summary = records.sweep(known_channel(gains=(1.0, 1.0)))
    # At 50 steps Vdiff is exactly zero, which the comparator reads as low.
    assert summary["code_n"] == 49 and summary["code_p"] == 0
    # the 0.4 uA offset moves the clips to -1.6 and +0.8 uA
    assert summary["linear_from_ua"] == pytest.approx(-1.6, abs=0.01)
    assert summary["linear_to_ua"] == pytest.approx(0.8, abs=0.01)


# dies and records

def spread():
    return Mismatch(sensor=90e-9, cancellation=1.5e-9, load=6e-9, dac_unit=0.04, comparator=4e-3, instances=200)


def test_coverage_known_spread():
    channel = known_channel(mismatch=spread())
    trimmed, summary = records.coverage(channel, 2000, seed=3)
    assert summary["untrimmed_sigma_na"] == pytest.approx(np.sqrt(90**2 + 2 * 15 * 1.5**2 + 2 * (6 / 0.98) ** 2
                                                                  + (4e-3 / HAND_TRANSIMPEDANCE * 1e9) ** 2),
                                                          rel=0.05)
    assert summary["trimmed_within_30na_pct"] == 100
    assert np.all(np.abs(trimmed) <= 30e-9)


def test_worst_magnitude_either_order():
    first = np.array([3.0, -5.0])
    second = np.array([-4.0, 2.0])
    assert list(records.worst_magnitude(first, second)) == [4.0, 5.0]
    assert list(records.worst_magnitude(second, first)) == [4.0, 5.0]
    assert list(records.worst_magnitude(np.array([1.0, np.nan]))) == [1.0, np.inf]


def test_tracking_of_paired_instances():
    rng = np.random.default_rng(5)
    reference = {name: rng.normal(0, 1, 100) for name in records.CONTRIBUTORS}
    other = {name: 0.8 * values for name, values in reference.items()}
    for slope, residual in records.tracking(reference, other).values():
        assert slope == pytest.approx(0.8) and residual == pytest.approx(0, abs=1e-12)
    with pytest.raises(ParameterError):
        records.tracking(reference, {name: values[:50] for name, values in other.items()})


def test_coverage_needs_a_mismatch_run(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params_json(known_channel())))
    assert records.main(["coverage", str(path), str(tmp_path / "coverage.csv")]) == 1


def params_json(channel):
    def pairs(array):
        return [[value.real, value.imag] for value in np.asarray(array, dtype=complex)]

    return {"vdd": 1.2, "frequency": list(channel.frequency), "share": list(channel.share),
            "gain1": pairs(channel.gain1), "gain2": pairs(channel.gain2),
            "buffer_admittance": pairs(channel.buffer_admittance), "output_impedance": pairs(channel.output_impedance),
            "dac_weights": list(channel.dac_weights), "dac_leakage": 0.0, "comparator_offset": 0.0,
            "comparator_noise": 0.0, "noise_frequency": list(channel.noise_frequency),
            "core_noise": list(channel.core_noise), "load_noise": list(channel.load_noise),
            "output_common_mode": 0.75}


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params_json(known_channel())))
    assert transimpedance_holds(cromag_model.load(path))


def test_garbled_params_fail(tmp_path):
    data = params_json(known_channel())
    path = tmp_path / "params.json"
    del data["gain2"]
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        cromag_model.load(path)
    path.write_text(json.dumps(params_json(known_channel()))[:-20])
    with pytest.raises(ParameterError):
        cromag_model.load(path)
    data = params_json(known_channel())
    data["gain1"][3] = [float("nan"), 0.0]
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        cromag_model.load(path)


# block results as the bench reads them

def test_dac_block_known_answer():
    dac = bench.parse_dac(CASES / "model_dac")
    assert dac["weights"][0] == pytest.approx(8.2e-9, rel=0.01)
    assert dac["weights"][6] / dac["weights"][0] == pytest.approx(64, rel=0.01)


def test_dac_block_garbled_fails():
    with pytest.raises(wrdata.WrdataError):
        bench.parse_dac(CASES / "model_dac_garbled")


def test_dac_block_missing_bit_fails(tmp_path):
    shutil.copytree(CASES / "model_dac", tmp_path / "dac")
    (tmp_path / "dac" / "dac_bit5.txt").unlink()
    with pytest.raises(wrdata.WrdataError):
        bench.parse_dac(tmp_path / "dac")


def write_op(path, names, values):
    write_table(path, {"vdd": np.array([1.2]), **{name: np.array([value]) for name, value in zip(names, values)}})


def core_results(folder, gain=0.98, share=0.54e-6):
    op = [share, share, 0.5, 0.5, 0.3, 0.6, 0.88, 0.46, 0.33, 0.63, 0.66, 0.93, 0.93]
    write_op(folder / "core_op.txt", bench.CORE_OP, op)
    write_op(folder / "core_check.txt", bench.CORE_OP[:4], op[:4])
    # 1 A of Iin: half of it into d1 (MBUF1's meter reads +), half out of d2 (MBUF2's reads -)
    ones = np.ones(len(FREQUENCY))
    write_complex(folder / "core_gain.txt", FREQUENCY, {"i(vsharen)": 0.5 * gain * ones,
                                                        "i(vsharep)": -0.5 * gain * ones})
    write_complex(folder / "core_admittance.txt", FREQUENCY, {"i(vsharen)": -1e-9 * ones,
                                                              "i(vsharep)": 1e-9 * ones})
    write_table(folder / "core_noise.txt", {"frequency": NOISE_FREQUENCY, "onoise_spectrum": NOISE_FREQUENCY * 0 + 1e-12,
                                            "inoise_spectrum": NOISE_FREQUENCY * 0 + 1e-12 / gain})
    return op


def test_core_block_known_answer(tmp_path):
    core_results(tmp_path)
    core = bench.parse_core(tmp_path)
    assert core["gain1"][10] == pytest.approx(0.98) and core["gain2"][10] == pytest.approx(0.98)
    assert core["buffer_admittance"][10] == pytest.approx(1e-9)


def test_core_block_swapped_meter_reads_negative(tmp_path):
    core_results(tmp_path, gain=-0.98)
    core = bench.parse_core(tmp_path)
    assert core["gain1"][10].real < 0


@pytest.mark.parametrize("missing", ["core_op.txt", "core_check.txt", "core_gain.txt", "core_admittance.txt",
                                     "core_noise.txt"])
def test_core_block_missing_result_fails(tmp_path, missing):
    core_results(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(wrdata.WrdataError):
        bench.parse_core(tmp_path)


def test_core_block_second_run_elsewhere_fails(tmp_path):
    op = core_results(tmp_path)
    write_op(tmp_path / "core_check.txt", bench.CORE_OP[:4], [op[0] * 1.01, *op[1:4]])
    with pytest.raises(bench.BenchError):
        bench.parse_core(tmp_path)


def test_channel_block_known_answer(tmp_path):
    shutil.copy(CASES / "model_channel_ac.txt", tmp_path / "channel_ac.txt")
    state = [0.5416e-6, 0.5416e-6, 0.7495, 0.7495]
    names = (*bench.METERS, "v(outp)", "v(outn)")
    write_op(tmp_path / "channel_op.txt", names, state)
    write_op(tmp_path / "channel_check.txt", names, state)
    core = {"op": {"i(vsharen)": 0.5416e-6, "i(vsharep)": 0.5416e-6}}
    assert bench.parse_channel(tmp_path, core) == pytest.approx(198.12e3, rel=1e-4)

    # a channel whose share on d1 is not the core block's is in another state
    core = {"op": {"i(vsharen)": 0.45e-6, "i(vsharep)": 0.5416e-6}}
    with pytest.raises(bench.BenchError):
        bench.parse_channel(tmp_path, core)


def test_channel_block_garbled_fails(tmp_path):
    (tmp_path / "channel_ac.txt").write_text(" frequency vdm vdm\n 1e3 1.98e5\n")
    names = (*bench.METERS, "v(outp)", "v(outn)")
    write_op(tmp_path / "channel_op.txt", names, [0.54e-6, 0.54e-6, 0.75, 0.75])
    write_op(tmp_path / "channel_check.txt", names, [0.54e-6, 0.54e-6, 0.75, 0.75])
    core = {"op": {"i(vsharen)": 0.54e-6, "i(vsharep)": 0.54e-6}}
    with pytest.raises(wrdata.WrdataError):
        bench.parse_channel(tmp_path, core)


def test_zero_channel_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(known_channel(), 0.0)


def test_figures_known_answer():
    values = bench.figures(known_channel(), HAND_TRANSIMPEDANCE * 1.02)
    assert values["transimpedance_kohm"] == pytest.approx(HAND_TRANSIMPEDANCE / 1e3, rel=1e-4)
    assert values["transimpedance_error_pct"] == pytest.approx(100 * 0.02 / 1.02, rel=1e-3)


# the decision time takes whichever drain falls first

def drains(first_a):
    time = np.linspace(94e-6, 96e-6, 20001)
    clock = np.where(time > 95e-6, 1.2, 0.0)
    early = np.where(time > 95.004e-6, 0.0, 1.2)
    late = np.where(time > 95.009e-6, 0.0, 1.2)
    return (time, clock, early, late) if first_a else (time, clock, late, early)


@pytest.mark.parametrize("first_a", [True, False])
def test_decision_time_first_drain(first_a):
    time, clock, drain_a, drain_b = drains(first_a)
    assert bench.decision_time(time, clock, drain_a, drain_b, 95e-6, 0.6) == pytest.approx(4e-9, abs=0.2e-9)


def test_no_decision_fails():
    time, clock, drain_a, _ = drains(True)
    still = np.full_like(time, 1.2)
    with pytest.raises(bench.BenchError):
        bench.decision_time(time, clock, still, still, 95e-6, 0.6)


# ngspice logs and the run folder

def test_log_with_timestep_too_small_fails():
    assert "Timestep too small" in bench.check_log((CASES / "model_timestep.log").read_text())


def test_clean_log_passes():
    assert bench.check_log((CASES / "model_clean.log").read_text()) is None


def test_empty_nodeset_fails(tmp_path):
    (tmp_path / "nodes.ic").write_text("* Intermediate Transient Solution\n")
    with pytest.raises(bench.BenchError):
        bench.nodeset(tmp_path / "nodes.ic", tmp_path / "nodeset.inc")


def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 reltol=1e-4\n.temp 27\n")
    text = bench.mismatch_header(header, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "dio_tt\n" in text
    assert "seed=7 " in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(".temp 27\n", 7)


def test_mismatch_results_known_answer(tmp_path):
    count = 60
    rng = np.random.default_rng(2)
    truth = {"sensor": 90e-9, "load": 6e-9, "unit": 1.5e-9, "dac": 0.04 * 8e-9, "pair": 4e-3}
    for group, name, vectors in bench.mismatch_files(count):
        centre = {"sensor": 10e-6, "load": 1.6e-6, "unit": 0.6e-6, "dac": 8e-9, "pair": 0.5}[group]
        columns = {vector: np.array([centre + rng.normal(0, truth[group] / np.sqrt(2 if group in ("sensor", "pair")
                                                                                    else 1))])
                   for vector in vectors}
        write_table(tmp_path / name, {"vdd": np.array([1.2]), **columns})
    spread, instances = bench.parse_mismatch(tmp_path, count)
    assert spread["sensor"] == pytest.approx(90e-9, rel=0.3)
    assert spread["dac_unit"] == pytest.approx(0.04, rel=0.3)
    assert len(instances["load"]) == 2 * count
    (tmp_path / "mismatch_pair_1.txt").unlink()
    with pytest.raises(wrdata.WrdataError):
        bench.parse_mismatch(tmp_path, count)


def test_bench_outside_signoff_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_failed_ngspice_run_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* no cells\n")
    template = tmp_path / "broken.sp"
    template.write_text("* broken deck\nr1 a 0 nokit\n.control\nop\n.endc\n.end\n")
    runner = bench.Runner(tmp_path, header, netlist)
    with pytest.raises(bench.BenchError):
        runner.run(runner.deck(template))
