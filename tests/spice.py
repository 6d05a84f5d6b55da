"""Running ngspice on the kit's models from the tests."""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

HEADER = f"""
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
"""


def run(folder, deck):
    """Run a deck in folder with the kit's OSDI models loaded; return its output."""
    folder = Path(folder)
    lines = [f"osdi {OSDI}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("set ng_nomodcheck\n" + "\n".join(lines) + "\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                continue
    return values
