"""One ngspice run in a folder of its own, single-threaded, with the kit's start-up file beside the deck."""

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

from ..layout import tech

TIMES = "times.json"               # wall and processor seconds of the run, beside its deck


def run(folder, text):
    """Runs deck text in an emptied folder and returns ngspice's exit code and its printed output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    start = time.monotonic()
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                   env=dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1"),
                                   stdin=subprocess.DEVNULL)
        # wait4 rather than wait, for the processor time of this child alone
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    output = (folder / "ngspice.out").read_text() + (folder / "ngspice.err").read_text()
    (folder / "ngspice.out").write_text(output)
    (folder / "ngspice.err").unlink()
    (folder / TIMES).write_text(json.dumps({"wall_s": round(wall, 3),
                                            "cpu_s": round(usage.ru_utime + usage.ru_stime, 3)}) + "\n")
    return process.returncode, output
