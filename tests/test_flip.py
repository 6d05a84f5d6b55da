import numpy as np
import pytest

import flip
import spice
from conftest import ROOT
from test_measure import write_table

START = 130e-6
FIRST = 32e-9


def search_run(flip_at, polarity=1, step_scale=1.0, start=START, stop=None, codes=(0, 0), done=1.2, unit=None,
               residual=None, transimpedance=200e3, first=FIRST):
    """Waveforms of the bench's search around an ideal clocked comparator."""
    stop = start + 92e-6 if stop is None else stop
    time = np.arange(0, stop, 20e-9)
    state = np.zeros_like(time)
    level = 0.0
    for decision in range(flip.decisions_for(first)):
        above = (level * 1e-6 > flip_at) if polarity > 0 else (level * 1e-6 < flip_at)
        move = (-1 if above else 1) * first * step_scale / 2**decision * 1e6
        edge = start + (decision + 1) * flip.PERIOD
        ramp = np.clip((time - edge - 0.2e-6) / 0.51e-6, 0, 1)
        state += move * ramp
        level += move
    run = {"time": time, "v(flip_state)": state, "v(vdd)": np.full_like(time, 1.2),
           "v(done)": np.where(time > start, done, 0.0)}
    for side, code in zip("pn", codes):
        for bit in range(7):
            run[f"v(code_{side}{bit})"] = np.full_like(time, 1.2 * ((code >> bit) & 1))
    if unit is not None:
        run["dac_unit"] = np.full_like(time, unit)
    if residual is not None:
        run["vdiff"] = transimpedance * (state * 1e-6 + residual)
    return run


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_flip_known_answer():
    run = search_run(37.3e-9)
    found = flip.flip_current(run["time"], run["v(flip_state)"], START, FIRST)
    # 32 + 16 - 8 - 4 + 2 - 1: far from 74.6 or 18.65, and one decision early
    # would read 38
    assert found == pytest.approx(37.0e-9, abs=0.05e-9)


def test_flip_negative_offset():
    run = search_run(-11.6e-9)
    found = flip.flip_current(run["time"], run["v(flip_state)"], START, FIRST)
    # -32 + 16 + 8 - 4 + 2 - 1
    assert found == pytest.approx(-11.0e-9, abs=0.05e-9)


def test_flip_from_16_na_in_five_decisions(tmp_path, capsys):
    run = search_run(-20.6e-9, first=16e-9, stop=START + 51.5e-6)
    path = tmp_path / "offset.txt"
    write_table(path, run)
    assert flip.main(["--first", "16e-9", "--run", "trimmed", str(path), str(START)]) == 0
    # -16 - 8 + 4 - 2 + 1; read at the end of six decisions it would fail
    assert printed(capsys)["trimmed_signed_na"] == pytest.approx(-21.0, abs=0.05)
    assert flip.main(["--run", "trimmed", str(path), str(START)]) == 1


@pytest.mark.parametrize("first, count", [(32e-9, 6), (16e-9, 5), (4e-9, 3)])
def test_decisions_down_to_one_na(first, count):
    assert flip.decisions_for(first) == count


@pytest.mark.parametrize("first", [24e-9, 64e-9, 0.5e-9])
def test_first_step_off_the_halving_fails(first):
    with pytest.raises(ValueError, match="does not halve"):
        flip.decisions_for(first)


def test_flip_swapped_polarity_fails():
    run = search_run(17e-9, polarity=-1)
    with pytest.raises(ValueError, match="one way"):
        flip.flip_current(run["time"], run["v(flip_state)"], START, FIRST)


def test_flip_outside_range_fails():
    run = search_run(200e-9)
    with pytest.raises(ValueError, match="one way"):
        flip.flip_current(run["time"], run["v(flip_state)"], START, FIRST)


def test_flip_wrong_step_fails():
    run = search_run(17e-9, step_scale=2)
    with pytest.raises(ValueError, match="decision 0 moved"):
        flip.flip_current(run["time"], run["v(flip_state)"], START, FIRST)


def test_flip_run_cut_short_fails():
    run = search_run(17e-9, stop=START + 60e-6)
    with pytest.raises(ValueError, match="ends"):
        flip.flip_current(run["time"], run["v(flip_state)"], START, FIRST)


def test_flip_script_missing_and_garbled_input_fail(tmp_path):
    run = search_run(17e-9)
    del run["v(flip_state)"]
    path = tmp_path / "missing.txt"
    write_table(path, run)
    assert flip.main(["--run", "trimmed", str(path), str(START)]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(flip_state)\n0 0\n1e-6 x\n")
    assert flip.main(["--run", "trimmed", str(garbled), str(START)]) == 1
    assert flip.main(["--run", "trimmed", str(tmp_path / "absent.txt"), str(START)]) == 1


def untrimmed_args(path):
    return ["--run", "trimmed", str(path), str(START), "--search", str(path), str(START + 5e-6),
            "--held", "trimmed", "--untrimmed", "trimmed"]


def test_untrimmed_from_codes(tmp_path, capsys):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9, codes=(0, 37), unit=8.1e-9))
    assert flip.main(untrimmed_args(path)) == 0
    figures = printed(capsys)
    assert figures["code_p"] == 0 and figures["code_n"] == 37
    # The 2.3 nA flip is found as 3 nA. Icaln acts as a negative input:
    # 3 - 37 x 8.1 = -296.7 nA
    assert figures["untrimmed_signed_na"] == pytest.approx(-296.7, abs=0.05)
    assert figures["untrimmed_na"] == pytest.approx(296.7, abs=0.05)


def test_untrimmed_other_dac_has_other_sign(tmp_path, capsys):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9, codes=(37, 0), unit=8.1e-9))
    assert flip.main(untrimmed_args(path)) == 0
    assert printed(capsys)["untrimmed_signed_na"] == pytest.approx(302.7, abs=0.05)


def test_search_not_done_fails(tmp_path):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9, codes=(0, 37), unit=8.1e-9, done=0.0))
    assert flip.main(untrimmed_args(path)) == 1


def test_untrimmed_without_unit_fails(tmp_path):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9, codes=(0, 37)))
    assert flip.main(untrimmed_args(path)) == 1


def test_held_codes_must_match(tmp_path, capsys):
    searched = tmp_path / "search.txt"
    held = tmp_path / "held.txt"
    write_table(searched, search_run(2.3e-9, codes=(0, 37)))
    arguments = ["--search", str(searched), str(START + 5e-6), "--run", "cold", str(held), "30e-6", "--held", "cold"]
    write_table(held, search_run(5e-9, codes=(0, 37), start=30e-6))
    assert flip.main(arguments) == 0
    assert printed(capsys)["cold_signed_na"] == pytest.approx(5, abs=0.25)
    write_table(held, search_run(5e-9, codes=(0, 36), start=30e-6))
    assert flip.main(arguments) == 1


def test_codes_that_move_during_the_flip_search_fail(tmp_path):
    path = tmp_path / "offset.txt"
    run = search_run(2.3e-9, codes=(0, 37), unit=8.1e-9)
    run["v(code_n6)"] = np.where(run["time"] > START + 50e-6, 1.2, 0.0)
    write_table(path, run)
    assert flip.main(untrimmed_args(path)) == 1


# the searches end at 5, -13, 13 and -5 nA
@pytest.mark.parametrize("cold, hot", [(5.3e-9, -12.3e-9), (-12.3e-9, 5.3e-9), (12.3e-9, -5.3e-9)])
def test_worst_in_both_orders(tmp_path, capsys, cold, hot):
    paths = {}
    for name, flip_at in (("cold", cold), ("hot", hot)):
        paths[name] = tmp_path / f"{name}.txt"
        write_table(paths[name], search_run(flip_at, start=30e-6))
    assert flip.main(["--run", "cold", str(paths["cold"]), "30e-6", "--run", "hot", str(paths["hot"]), "30e-6",
                      "--worst", "offset_na", "cold", "hot"]) == 0
    assert printed(capsys)["offset_na"] == pytest.approx(13, abs=0.05)


# the bench's own stimulus in ngspice, around an ideal latched comparator

def ideal_deck(flip_at, polarity):
    deck = (ROOT / "tests/cases/flip_ideal.sp").read_text()
    deck = deck.replace("FLIP_INC", str(ROOT / "benches/flip.inc"))
    return deck.replace("flip_at=0 polarity=1", f"flip_at={flip_at} polarity={polarity}")


def test_flip_stimulus_in_ngspice(tmp_path, capsys):
    spice.run(tmp_path, ideal_deck("-23.4n", 1))
    assert flip.main(["--run", "trimmed", str(tmp_path / "flip.txt"), "120e-6"]) == 0
    # -32 + 16 - 8 + 4 - 2 - 1
    assert printed(capsys)["trimmed_signed_na"] == pytest.approx(-23.0, abs=0.1)


def test_flip_stimulus_swapped_comparator_fails(tmp_path):
    spice.run(tmp_path, ideal_deck("17n", -1))
    assert flip.main(["--run", "trimmed", str(tmp_path / "flip.txt"), "120e-6"]) == 1


# output after the search, referred to the input by the flip steps

def output_args(path):
    return ["--run", "trimmed", str(path), str(START), "--output", "trimmed"]


@pytest.mark.parametrize("residual", [12.5e-9, -12.5e-9])
def test_output_after_search_known_answer(tmp_path, capsys, residual):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9, residual=residual, transimpedance=185e3))
    assert flip.main(output_args(path)) == 0
    figures = printed(capsys)
    # 12.5 nA at 185 kOhm is 2.3125 mV after done
    assert figures["output_after_search_signed_na"] == pytest.approx(residual * 1e9, abs=0.05)
    assert figures["output_after_search_na"] == pytest.approx(12.5, abs=0.05)
    assert figures["flip_step_kohm"] == pytest.approx(185, rel=1e-3)


def test_output_after_search_vdiff_against_the_input_fails(tmp_path):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9, residual=12.5e-9, transimpedance=-185e3))
    assert flip.main(output_args(path)) == 1


def test_output_after_search_unequal_steps_fail(tmp_path):
    path = tmp_path / "offset.txt"
    run = search_run(2.3e-9, residual=12.5e-9)
    # the second step reads half the first step's transimpedance
    late = run["time"] > START + 2 * flip.PERIOD + 0.5e-6
    run["vdiff"][late] -= 0.5 * 200e3 * 16e-9 * np.sign(run["v(flip_state)"][late] - 32e-3)
    write_table(path, run)
    assert flip.main(output_args(path)) == 1


def test_output_after_search_needs_vdiff_and_done(tmp_path):
    path = tmp_path / "offset.txt"
    write_table(path, search_run(2.3e-9))
    assert flip.main(output_args(path)) == 1
    write_table(path, search_run(2.3e-9, residual=12.5e-9, done=0.0))
    assert flip.main(output_args(path)) == 1
    assert flip.main(["--run", "trimmed", str(path), str(START), "--output", "other"]) == 1
