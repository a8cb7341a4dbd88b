import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .kit import kit_root, spiceinit


class SimulationError(RuntimeError):
    pass


def run_deck(deck_text, run_dir, kit="ihp-sg13g2", timeout=300):
    """Run one ngspice deck in batch mode in its own folder and return the folder."""
    root = kit_root(kit)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(kit), run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck_text)

    env = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out in {run_dir}") from error
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {run_dir}, see ngspice.log")
    return run_dir


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as (x, y1, y2, ...) columns, failing on anything unparsed."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise SimulationError(f"{path.name}:{number}: unparsed line '{line.strip()[:60]}'") from error
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds {len(rows)} rows")

    # wrdata repeats the sweep column before every vector
    width = 2 * columns
    if any(len(row) != width for row in rows):
        raise SimulationError(f"{path.name}: expected {width} fields on every line")
    data = np.array(rows)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
