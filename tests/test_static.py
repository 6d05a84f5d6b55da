import pytest

import spice
from conftest import ROOT

DECK = f"""* static.inc codes
.param vdd=1.2
.include {ROOT}/benches/static.inc
.control
dc vcode_n 0 127 1
let word = 64*v(code_n6) + 32*v(code_n5) + 16*v(code_n4) + 8*v(code_n3) + 4*v(code_n2) + 2*v(code_n1) + v(code_n0)
let word = word / 1.2
let other = 64*v(code_p6) + 32*v(code_p5) + 16*v(code_p4) + 8*v(code_p3) + 4*v(code_p2) + 2*v(code_p1) + v(code_p0)
let code_37 = word[37]
let code_112 = word[112]
let code_127 = word[127]
let msb_at_64 = v(code_n6)[64]
let lsb_at_64 = v(code_n0)[64]
let code_p = other[100]
echo "code_37 = $&code_37"
echo "code_112 = $&code_112"
echo "code_127 = $&code_127"
echo "msb_at_64 = $&msb_at_64"
echo "lsb_at_64 = $&lsb_at_64"
echo "code_p = $&code_p"
.endc
.end
"""


def test_code_bits_known_answer(tmp_path):
    # static.inc takes clock.inc by its path from the project's root
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/clock.inc").write_text((ROOT / "benches/clock.inc").read_text())
    values = spice.figures(spice.run(tmp_path, DECK))
    assert values["code_37"] == pytest.approx(37, abs=1e-6)
    assert values["code_112"] == pytest.approx(112, abs=1e-6)
    assert values["code_127"] == pytest.approx(127, abs=1e-6)
    # 64 sets the MSB alone, so a bit order swapped end for end would fail
    assert values["msb_at_64"] == pytest.approx(1.2, abs=1e-6)
    assert values["lsb_at_64"] == pytest.approx(0, abs=1e-6)
    assert values["code_p"] == pytest.approx(0, abs=1e-9)
