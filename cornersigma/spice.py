import hashlib
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

# Bump when a parser changes what it reads from a run folder, so that cached
# results parsed the old way are not reused.
PARSER_VERSION = "1"

DECKS = Path(__file__).with_name("decks")
_ENV = Environment(loader=FileSystemLoader(DECKS), undefined=StrictUndefined,
                   keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|\bmeasure\b.*\bfailed\b|failed to|singular matrix|"
                         r"timestep too small|could not find|unknown (model|subckt|device)|"
                         r"cannot open file|exceeds table limits|not enough (data|numbers)|too many numbers", re.I)


class SpiceError(RuntimeError):
    pass


def render(template, **context):
    return _ENV.get_template(template).render(**context)


def run_key(deck_text):
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    digest.update(b"\0parser " + PARSER_VERSION.encode())
    return digest.hexdigest()[:20]


def stage(deck_text, runs_root):
    folder = Path(runs_root) / run_key(deck_text)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    if not deck.exists() or deck.read_text() != deck_text:
        deck.write_text(deck_text)
        (folder / "rc").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def is_done(folder):
    rc = Path(folder) / "rc"
    return rc.exists() and rc.read_text().strip() == "0"


def run(folder, ngspice="ngspice"):
    folder = Path(folder)
    if is_done(folder):
        return folder
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{ngspice} not found on PATH")
    (folder / "rc").unlink(missing_ok=True)
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    check_log(folder, result.returncode)
    (folder / "seconds").write_text(f"{time.monotonic() - started:.1f}\n")
    (folder / "rc").write_text("0\n")
    return folder


def check_log(folder, returncode):
    folder = Path(folder)
    deck = folder / "deck.sp"
    if returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {returncode} (see {folder / 'ngspice.log'})")
    for number, line in enumerate((folder / "ngspice.log").read_text(errors="replace").splitlines(), 1):
        if _ERROR_LINE.search(line):
            raise SpiceError(f"{deck}: ngspice log line {number}: {line.strip()}")
    if "cornersigma done" not in (folder / "ngspice.log").read_text(errors="replace"):
        raise SpiceError(f"{deck}: run did not reach its end marker")


def _run_one(folder):
    run(folder)
    return str(folder)


def run_all(folders, workers=None, progress=True):
    pending = [Path(f) for f in folders if not is_done(f)]
    if not pending:
        return
    workers = workers or len(os.sched_getaffinity(0))
    from tqdm import tqdm
    errors = []
    with ProcessPoolExecutor(max_workers=min(workers, len(pending))) as pool:
        futures = {pool.submit(_run_one, folder): folder for folder in pending}
        bar = tqdm(total=len(pending), desc="ngspice", unit="deck", disable=not progress)
        for future in as_completed(futures):
            try:
                future.result()
            except Exception as exc:
                errors.append(str(exc))
            bar.update(1)
        bar.close()
    if errors:
        raise SpiceError("; ".join(errors))


def read_wrdata(path, columns):
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: output missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SpiceError(f"{path}: unreadable output: {exc}") from exc
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SpiceError(f"{path}: expected {columns} traces, found {data.shape[1] / 2:g} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: output holds a value that is not finite")
    return data[:, 0], data[:, 1::2]
