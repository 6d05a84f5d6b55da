import numpy as np
import pytest

import compmeas
import compstats
from test_measure import write_table

TIME = np.arange(0, 92e-6 + 1e-12, 5e-9)


def searched_state(flip):
    """v(search_state) of benches/comp.sp for a comparator that flips at flip mV."""
    state = np.zeros_like(TIME)
    level = 0.0
    for decision in range(compmeas.DECISIONS):
        step = compmeas.FIRST_MV / 2**decision
        direction = -1.0 if level > flip else 1.0
        start = compmeas.START + (decision + 1) * compmeas.PERIOD + 0.2e-6
        ramp = np.clip((TIME - start) / 0.5e-6, 0, 1)
        state += direction * step * ramp
        level += direction * step
    return state


def step_output(tau=50e-9, gain=8.0):
    """Preamplifier output for the bench's 50 mV steps, each a single pole of tau."""
    output = np.zeros_like(TIME)
    up, down = compmeas.STEPS
    rise = (TIME >= up) & (TIME < down)
    output[rise] = gain * 50e-3 * (1 - np.exp(-(TIME[rise] - up) / tau))
    fall = TIME >= down
    top = gain * 50e-3 * (1 - np.exp(-(down - up) / tau))
    output[fall] = top * np.exp(-(TIME[fall] - down) / tau)
    return output


def kicked(level, edge, height, width=30e-9):
    """A triangular excursion of height (V) starting at edge."""
    shape = np.clip(1 - np.abs(TIME - edge - width) / width, 0, None)
    return level + height * shape


def write_bench(path, flip=0.4, kick_p=0.5e-3, kick_n=0.3e-3, tau=50e-9, drop=()):
    rising = compmeas.START + 5e-6 + 3 * compmeas.PERIOD
    inp = kicked(np.full_like(TIME, 0.75), rising, -kick_p)
    inn = kicked(np.full_like(TIME, 0.75), rising, -kick_n)
    output = step_output(tau)
    columns = {"time": TIME, "v(clk)": np.zeros_like(TIME), "v(inp)": inp, "v(inn)": inn,
               "v(search_state)": searched_state(flip), "v(xpre.prep)": output / 2, "v(xpre.pren)": -output / 2}
    write_table(path, {name: value for name, value in columns.items() if name not in drop})


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# offset search

@pytest.mark.parametrize("flip", [1.234, -0.7, 0.031, -4.9])
def test_flip_known_answer(flip):
    assert compmeas.flip_mv(TIME, searched_state(flip)) == pytest.approx(flip, abs=0.021)


def test_flip_outside_the_range_fails():
    with pytest.raises(ValueError, match="one way"):
        compmeas.flip_mv(TIME, searched_state(6.0))


def test_search_with_a_doubled_step_fails():
    with pytest.raises(ValueError, match="decision 0"):
        compmeas.flip_mv(TIME, 2 * searched_state(0.4))


def test_search_cut_short_fails():
    short = TIME < 80e-6
    with pytest.raises(ValueError, match="ends"):
        compmeas.flip_mv(TIME[short], searched_state(0.4)[short])


# kick

def test_kick_known_answer():
    level = kicked(np.full_like(TIME, 0.75), compmeas.START + 5e-6, -0.8e-3)
    level = kicked(level, compmeas.START + 4 * compmeas.PERIOD, 0.3e-3, width=20e-9)
    assert compmeas.kick_mv(TIME, level) == pytest.approx(0.8, rel=0.02)


def test_kick_ignores_the_search_moves():
    # a move 0.2 us after a falling edge is the search's own, not a kick
    level = kicked(np.full_like(TIME, 0.75), compmeas.START + 2 * compmeas.PERIOD + 0.3e-6, 5e-3)
    assert compmeas.kick_mv(TIME, level) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("kick_p, kick_n", [(0.5e-3, 0.3e-3), (0.3e-3, 0.5e-3)])
def test_kick_takes_the_worse_input(tmp_path, capsys, kick_p, kick_n):
    path = tmp_path / "comp.txt"
    write_bench(path, kick_p=kick_p, kick_n=kick_n)
    assert compmeas.main([str(path), "--gain", "8"]) == 0
    values = figures(capsys)
    assert values["kick_p_mv"] == pytest.approx(kick_p * 1e3, rel=0.02)
    assert values["kick_n_mv"] == pytest.approx(kick_n * 1e3, rel=0.02)
    assert values["kick_mv"] == pytest.approx(0.5, rel=0.02)


# settling

def test_settling_known_answer():
    # 400 mV at the output settles to 0.8 mV (0.1 mV at the input) in tau ln(500)
    settled = compmeas.settle_us(TIME, step_output(tau=50e-9), gain=8.0)
    assert settled == pytest.approx(50e-3 * np.log(500), rel=0.03)


def test_settling_slower_pole_reads_longer():
    assert compmeas.settle_us(TIME, step_output(tau=100e-9), gain=8.0) == pytest.approx(
        100e-3 * np.log(500), rel=0.03)


def test_output_that_never_settles_fails():
    with pytest.raises(ValueError, match="still settling"):
        compmeas.settle_us(TIME, step_output(tau=1.5e-6), gain=8.0)


# the script as the bench runs it

def test_main_known_answer(tmp_path, capsys):
    path = tmp_path / "comp.txt"
    write_bench(path, flip=-1.5)
    (tmp_path / "run.log").write_text("current_ua = 1.4\ngain = 8.0\n")
    assert compmeas.main([str(path)]) == 0
    values = figures(capsys)
    assert values["offset_mv"] == pytest.approx(-1.5, abs=0.021)
    assert values["offset_abs_mv"] == pytest.approx(1.5, abs=0.021)
    assert values["settle_us"] == pytest.approx(50e-3 * np.log(500), rel=0.03)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "comp.txt"
    write_bench(path, drop=("v(inn)",))
    assert compmeas.main([str(path), "--gain", "8"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "comp.txt"
    path.write_text("time v(inp)\n0 0.75\n1e-9 garbage\n")
    assert compmeas.main([str(path), "--gain", "8"]) == 1


def test_gain_missing_from_the_log_fails(tmp_path):
    path = tmp_path / "comp.txt"
    write_bench(path)
    (tmp_path / "run.log").write_text("current_ua = 1.4\n")
    assert compmeas.main([str(path)]) == 1


# statistics over samples

def write_samples(folder, corner, offsets):
    for sample, offset in enumerate(offsets, start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"offset_mv = {offset}\noffset_abs_mv = {abs(offset)}\n"
                                      f"kick_mv = {0.5 + sample / 100}\nsettle_us = 0.4\n")


def test_statistics_known_answer(tmp_path, capsys):
    write_samples(tmp_path, "tt", [1.0, -1.0, 2.0, -2.0, 0.5])
    assert compstats.main([f"tt={tmp_path}", "--samples", "5"]) == 0
    line = dict(item.split("=") for item in capsys.readouterr().out.split())
    assert line["failed"] == "none"
    assert float(line["mean_mv"]) == pytest.approx(0.1)
    assert float(line["sigma_mv"]) == pytest.approx(np.std([1.0, -1.0, 2.0, -2.0, 0.5], ddof=1), rel=1e-3)
    assert float(line["worst_abs_mv"]) == pytest.approx(2.0)
    assert float(line["kick_max_mv"]) == pytest.approx(0.55)


def test_statistics_missing_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, "tt", [1.0, -1.0, 2.0, 0.5])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    assert compstats.main([f"tt={tmp_path}", "--samples", "4"]) == 1
    line = dict(item.split("=") for item in capsys.readouterr().out.split())
    assert line["failed"] == "2"
    assert line["samples"] == "3"
    assert float(line["mean_mv"]) == pytest.approx(3.5 / 3, abs=1e-3)


def test_statistics_garbled_log_fails(tmp_path):
    write_samples(tmp_path, "tt", [1.0, -1.0])
    (tmp_path / "tt_sample_2" / "post.log").write_text("offset_mv = 1.0\nkick_mv 0.5\n")
    assert compstats.main([f"tt={tmp_path}", "--samples", "2"]) == 1


# the model bench's comparator block

def write_comparator_block(folder, density=50e-6, gain=8.0, pole=4e6):
    import bench
    write_table(folder / "comparator_stage.txt", {"pair_current": np.array([-0.7e-6])})
    frequency = np.logspace(3, 10, 71)
    response = gain / np.sqrt(1 + (frequency / pole) ** 2)
    output = density / np.sqrt(1 + (frequency / pole) ** 2)
    write_table(folder / "comparator_noise.txt",
                {"frequency": frequency, "inoise_spectrum": output / response, "onoise_spectrum": output})
    edge = bench.COMPARATOR_LAST_DECISION
    time = np.concatenate([np.linspace(0, edge - 1e-6, 50), np.linspace(edge - 1e-6, edge + 2e-6, 3001)[1:],
                           np.linspace(edge + 2e-6, edge + 10e-6, 50)[1:]])
    clock = 1.2 * np.clip((time - edge) / 20e-9, 0, 1)
    drain = 1.2 - 1.2 * np.clip((time - edge - 30e-9) / 20e-9, 0, 1)
    write_table(folder / "comparator_tran.txt", {"time": time, "offset": np.full_like(time, 20e-6),
                                                 "v(clk)": clock, "v(xcomp.xa)": drain,
                                                 "v(xcomp.xb)": np.full_like(time, 1.2)})


def test_comparator_block_noise_is_the_preamplifier_band(tmp_path):
    import bench
    write_comparator_block(tmp_path)
    result = bench.parse_comparator(tmp_path)
    # a flat 50 uV/rtHz at the output under one pole at 4 MHz, over a gain of 8
    assert result["noise_estimate"] == pytest.approx(50e-6 * np.sqrt(np.pi / 2 * 4e6) / 8, rel=0.02)
    assert result["offset"] == pytest.approx(20e-6)
    assert result["pair_current"] == pytest.approx(0.7e-6)
    assert result["decision_time"] == pytest.approx(30e-9, abs=2e-9)


def test_comparator_block_gain_counts_once(tmp_path):
    import bench
    write_comparator_block(tmp_path, gain=4.0)
    result = bench.parse_comparator(tmp_path)
    assert result["noise_estimate"] == pytest.approx(50e-6 * np.sqrt(np.pi / 2 * 4e6) / 4, rel=0.02)


def test_comparator_block_without_output_noise_fails(tmp_path):
    import bench
    import wrdata
    write_comparator_block(tmp_path)
    write_table(tmp_path / "comparator_noise.txt", {"frequency": np.logspace(3, 10, 71),
                                                    "inoise_spectrum": np.full(71, 1e-6)})
    with pytest.raises(wrdata.WrdataError):
        bench.parse_comparator(tmp_path)
