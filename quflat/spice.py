"""One ngspice run in a folder of its own, single-threaded, with the kit's start-up file beside the deck."""

import os
import shutil
import subprocess
from pathlib import Path

from . import tech


def run(folder, text):
    """Runs deck text in an emptied folder and returns ngspice's exit code and its printed output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    return result.returncode, output
