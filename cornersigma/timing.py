import json
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from . import spice


def time_deck(deck_text, cores="0,1", copies=1, out=None):
    """Wall time of a deck run from scratch under taskset, alone or with copies sharing the cores."""
    if shutil.which("taskset") is None:
        raise spice.SpiceError("taskset not found on PATH")
    folders = []
    root = Path(tempfile.mkdtemp(prefix="cornersigma-time-"))
    for k in range(copies):
        folder = root / f"copy{k}"
        folder.mkdir()
        (folder / "deck.sp").write_text(deck_text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        folders.append(folder)
    started = time.monotonic()
    processes = [subprocess.Popen(["taskset", "-c", cores, "ngspice", "-b", "deck.sp"], cwd=folder,
                                  stdout=open(folder / "ngspice.log", "w"), stderr=subprocess.STDOUT)
                 for folder in folders]
    codes = [p.wait() for p in processes]
    elapsed = time.monotonic() - started
    for folder, code in zip(folders, codes):
        spice.check_log(folder, code)
    shutil.rmtree(root)
    result = {"cores": cores, "copies": copies, "wall_s": round(elapsed, 1)}
    if out:
        Path(out).write_text(json.dumps(result) + "\n")
    return result
