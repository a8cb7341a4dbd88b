import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
KLAYOUT_ENV = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")


@pytest.fixture
def run_dir(tmp_path):
    return tmp_path / "run"


def edited_copy(source, folder, old, new):
    """A copy of a text file in folder with the first old replaced by new, which must be there."""
    text = Path(source).read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = Path(folder) / Path(source).name
    path.write_text(text.replace(old, new, 1))
    return path


# HDL21 SCHEMATICS
PYTHON_HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"


def hdl21_netlists(resolved, out):
    """Hdl21 schematics of resolved cells, written by .venv-hdl21 into out, as {cell: text}."""
    import json
    import subprocess

    if not PYTHON_HDL21.is_file():
        pytest.fail(f"{PYTHON_HDL21} is missing: 'make' creates .venv-hdl21 before the tests run")
    out = Path(out)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    files = []
    for params in resolved:
        file = out / "cells" / f"{params['cell']}.json"
        file.write_text(json.dumps({**params, "generator": "hdl21"}))
        files.append(str(file))
    result = subprocess.run([str(PYTHON_HDL21), "-m", "ovate_cells.hdl21", "--out", str(out / "netlist"), *files],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"ovate_cells.hdl21 failed:\n{result.stderr}")
    return {params["cell"]: (out / "netlist" / f"{params['cell']}.spice").read_text() for params in resolved}


# LAYOUT SCRIPTS
def run_layout_script(script, params, folder, name="params.json"):
    """Run one klayout.db generator on a parameter map (or text, or None for a missing file) into folder/out.gds.

    Each run takes a temp folder of its own, because the kit's PCell library writes and deletes files there.
    """
    import json
    import subprocess

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    if params is not None:
        path.write_text(params if isinstance(params, str) else json.dumps(params))
    folder.joinpath("tmp").mkdir(exist_ok=True)
    return subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"params={path}",
                           "-rd", f"out={folder / 'out.gds'}"],
                          env=dict(KLAYOUT_ENV, TMPDIR=str(folder / "tmp")), capture_output=True, text=True)


# PLANTED FAULTS
def patched_tree(folder, patch=None, files=None):
    """A copy of ovate_cells (or of the named files of it) in folder/tree, with one deliberate test bug applied."""
    import shutil
    import subprocess

    tree = folder / "tree"
    if files is None:
        shutil.copytree(ROOT / "ovate_cells", tree / "ovate_cells", ignore=shutil.ignore_patterns("__pycache__"))
    for name in files or ():
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    if patch:
        assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0].lower(), patch
        with open(FAULTS / patch) as handle:
            result = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch"], cwd=tree,
                                    stdin=handle, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch} no longer applies to ovate_cells:\n{result.stdout}{result.stderr}"
    return tree
