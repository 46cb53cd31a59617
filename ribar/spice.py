"""Stand-alone ngspice runs (outside signoff), with the kit's settings for SKY130."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


class SpiceError(RuntimeError):
    pass


def run(deck_text, folder):
    """Run one deck in its own folder; returns ngspice's output, or raises on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} in {folder}")
    for line in output.splitlines():
        low = line.strip().lower()
        if low.startswith(("error", "fatal")) or "timestep too small" in low:
            raise SpiceError(f"ngspice in {folder}: {line.strip()}")
    return output
