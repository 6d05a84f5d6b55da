import pytest

import spice
from conftest import ROOT

DECK = f"""* static.inc codes
.param vdd=1.2
.include {ROOT}/benches/static.inc
.control
dc vcode_n 0 127 0.5
let word = 64*v(code_n6) + 32*v(code_n5) + 16*v(code_n4) + 8*v(code_n3) + 4*v(code_n2) + 2*v(code_n1) + v(code_n0)
let word = word / 1.2
let other = 64*v(code_p6) + 32*v(code_p5) + 16*v(code_p4) + 8*v(code_p3) + 4*v(code_p2) + 2*v(code_p1) + v(code_p0)
let code_37 = word[74]
let code_112 = word[224]
let code_127 = word[254]
let msb_at_63_5 = v(code_n6)[127]
let lsb_at_63_5 = v(code_n0)[127]
let code_p = other[200]
echo "code_37 = $&code_37"
echo "code_112 = $&code_112"
echo "code_127 = $&code_127"
echo "msb_at_63_5 = $&msb_at_63_5"
echo "lsb_at_63_5 = $&lsb_at_63_5"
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
    # halfway from 63 to 64 every bit is halfway between its two levels
    assert values["msb_at_63_5"] == pytest.approx(0.6, abs=1e-6)
    assert values["lsb_at_63_5"] == pytest.approx(0.6, abs=1e-6)
    assert values["code_p"] == pytest.approx(0, abs=1e-9)
