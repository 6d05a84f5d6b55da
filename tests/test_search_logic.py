"""Icarus testbench of the offset search logic."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cromag_search.sv"
BENCH = ROOT / "tb" / "tb_cromag_search.sv"


def run_bench(tmp_path, rtl_text=None):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    rtl = RTL
    if rtl_text is not None:
        rtl = tmp_path / "cromag_search.sv"
        rtl.write_text(rtl_text)
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_cromag_search", "-o", str(image), str(rtl), str(BENCH)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=300)
    return done.stdout


def closing_counts(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    assert len(lines) >= 2, "the bench printed too little"
    failures = re.fullmatch(r"failures = (\d+)", lines[-2])
    unknown = re.fullmatch(r"unknown_outputs = (\d+)", lines[-1])
    assert failures and unknown, f"closing lines missing: {lines[-2:]}"
    return int(failures[1]), int(unknown[1])


def test_bench_passes(tmp_path):
    output = run_bench(tmp_path)
    assert closing_counts(output) == (0, 0), "\n".join(line for line in output.splitlines() if line.startswith("MISS"))


# The bench must see a search that keeps a trial bit it should clear.
def test_bench_catches_kept_bit(tmp_path):
    text = RTL.read_text()
    broken = text.replace("if (cmp != use_n) next_code", "if (1'b0) next_code")
    assert broken != text
    failures, _ = closing_counts(run_bench(tmp_path, broken))
    assert failures > 0


# The bench must see a start lost when start_seen is sampled only at the
# falling edges that act, so that the first edge after the reset release,
# which does not act, leaves its reset value in place.
def test_bench_catches_start_lost_after_release(tmp_path):
    text = RTL.read_text()
    broken = text.replace("else start_seen <= start;", "else if (decided != taken) start_seen <= start;")
    assert broken != text
    output = run_bench(tmp_path, broken)
    failures, _ = closing_counts(output)
    assert failures > 0
    assert "MISS start_after_release" in output


def test_closing_lines_required():
    for garbled in ("", "failures = 0\n", "unknown_outputs = 0\nfailures = 0\n"):
        try:
            closing_counts(garbled)
        except AssertionError:
            continue
        raise AssertionError(f"accepted {garbled!r}")
