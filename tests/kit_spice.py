"""ngspice runs on the kit models for the tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_deck(deck, folder, name="deck.sp"):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.exists(), f"kit library {LIBRARY} not found"
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert figures, f"ngspice printed no figure:\n{result.stdout}"
    return {name: float(value) for name, value in figures.items()}
