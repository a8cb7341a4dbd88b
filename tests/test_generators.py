import json
import re
import subprocess
import sys

import pytest

from conftest import PYTHON_HDL21, ROOT, hdl21_netlists
from ovate_cells.cells.cases import generator, kinds, load_cases, main, render

CASES = ROOT / "tests" / "cases" / "primitives"
RESOLVED = load_cases(CASES)
BOTH = [params for params in RESOLVED if (ROOT / "ovate_cells" / "cells" / params["kind"] /
                                          "schematic.spice.j2").is_file()]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$")
KIT_DEFAULTS = {"m": 1.0}


# SPICE READER
def value(text):
    match = NUMBER.match(text.strip("'\"").lower())
    if not match:
        raise ValueError(f"unparsed value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def elements(netlist):
    """Subcircuit name, ports and sorted (instance, nets, model, parameters) of one netlist."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower().split()[0] != ".ends":
        raise ValueError("netlist is not one .subckt ... .ends block")

    _, name, *ports = lines[0].split()
    devices = []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            raise ValueError(f"not a subcircuit call: '{line}'")
        words = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        parameters = {key.lower(): value(text) for key, text in parameters.items()}
        for key, default in KIT_DEFAULTS.items():
            if parameters.get(key) == default:
                del parameters[key]
        devices.append((fields[0].lower(), tuple(word.lower() for word in words[:-1]), words[-1].lower(),
                        tuple(sorted(parameters.items()))))
    return name.lower(), [port.lower() for port in ports], sorted(devices)


# ONE SOURCE FOR BOTH GENERATORS
@pytest.fixture(scope="module")
def from_hdl21(tmp_path_factory):
    return hdl21_netlists(BOTH, tmp_path_factory.mktemp("hdl21"))


def test_both_generators_cover_the_central_cells():
    assert sorted({params["kind"] for params in BOTH}) == ["hbt_pair", "tail_mirror"]


@pytest.mark.parametrize("params", BOTH, ids=lambda params: params["cell"])
def test_jinja2_and_hdl21_agree(params, from_hdl21):
    jinja2 = elements(render(params))
    hdl21 = elements(from_hdl21[params["cell"]])
    assert jinja2 == hdl21
    assert len(hdl21[2]) >= 2


def test_comparison_sees_a_swapped_net(from_hdl21):
    params = next(params for params in BOTH if params["kind"] == "hbt_pair")
    swapped = render(params).replace(" C1 B1 E VSS ", " B1 C1 E VSS ")
    assert swapped != render(params)
    assert elements(swapped) != elements(from_hdl21[params["cell"]])


def test_comparison_sees_a_parameter(from_hdl21):
    params = next(params for params in BOTH if params["kind"] == "tail_mirror")
    changed = render(dict(params, l_um=params["l_um"] + 0.01))
    assert elements(changed) != elements(from_hdl21[params["cell"]])


def test_comparison_sees_a_missing_dummy(from_hdl21):
    params = next(params for params in BOTH if params["kind"] == "tail_mirror")
    fewer = render(dict(params, dummies=params["dummies"] - 1))
    assert elements(fewer) != elements(from_hdl21[params["cell"]])


def test_kit_multiplier_other_than_one_is_kept():
    text = ".subckt c A B\nxr1 A B rppd w=1u l=2u m=2\n.ends\n"
    assert elements(text)[2][0][3] == (("l", 2e-6), ("m", 2.0), ("w", 1e-6))


@pytest.mark.parametrize("text", [
    "xq1 a b c npn13G2 Nx=1\n",
    ".subckt c A\nxq1 a b c npn13G2 Nx=1\n",
    ".subckt c A\nxq1 a b c npn13G2 Nx=one\n.ends\n",
    ".subckt c A\nq1 a b c npn13G2\n.ends\n",
    "+ A B\n.subckt c A\n.ends\n",
], ids=["no_subckt", "no_ends", "garbled_value", "bare_device", "stray_continuation"])
def test_reader_refuses_garbled_netlist(text):
    with pytest.raises(ValueError):
        elements(text)


# GENERATOR PER CELL
@pytest.mark.parametrize("kind", kinds())
def test_every_kind_names_its_generator(kind):
    assert generator(kind) in ("hdl21", "jinja2")
    if generator(kind) == "hdl21":
        assert (ROOT / "ovate_cells" / "cells" / kind / "schematic.py").is_file()
    else:
        assert (ROOT / "ovate_cells" / "cells" / kind / "schematic.spice.j2").is_file()


def test_main_venv_writes_no_hdl21_schematic(tmp_path):
    assert main([str(CASES), "--out", str(tmp_path)]) == 0
    written = sorted(path.stem for path in (tmp_path / "netlist").glob("*.spice"))
    assert written == sorted(params["cell"] for params in RESOLVED if generator(params["kind"]) == "jinja2")
    assert len(list((tmp_path / "cells").glob("*.json"))) == len(RESOLVED)


def test_hdl21_missing_is_a_clear_error(tmp_path):
    params = tmp_path / "cell.json"
    params.write_text(json.dumps(dict(RESOLVED[0], generator="hdl21")))
    result = subprocess.run([sys.executable, "-m", "ovate_cells.hdl21", "--out", str(tmp_path / "netlist"),
                             str(params)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "the Hdl21 generators need hdl21" in result.stderr
    assert ".venv-hdl21" in result.stderr
    assert not (tmp_path / "netlist").exists()


def run_hdl21(*arguments):
    return subprocess.run([str(PYTHON_HDL21), "-m", "ovate_cells.hdl21", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_hdl21_refuses_nokit(tmp_path):
    params = tmp_path / "cell.json"
    params.write_text(json.dumps(dict(RESOLVED[0], generator="hdl21")))
    result = run_hdl21("--kit", "nokit", "--out", tmp_path / "netlist", params)
    assert result.returncode != 0
    assert "no Hdl21 devices for kit 'nokit'" in result.stderr
    assert not (tmp_path / "netlist").exists()


def test_hdl21_refuses_garbled_parameters(tmp_path):
    params = tmp_path / "cell.json"
    params.write_text('{"cell": "x", "kind": ')
    result = run_hdl21("--out", tmp_path / "netlist", params)
    assert result.returncode != 0
    assert not list((tmp_path / "netlist").glob("*.spice"))


def test_hdl21_refuses_missing_parameters(tmp_path):
    result = run_hdl21("--out", tmp_path / "netlist", tmp_path / "none.json")
    assert result.returncode != 0


def test_hdl21_skips_jinja2_cells(tmp_path):
    params = tmp_path / "cell.json"
    params.write_text(json.dumps(dict(RESOLVED[0], generator="jinja2")))
    result = run_hdl21("--out", tmp_path / "netlist", params)
    assert result.returncode == 0
    assert not list((tmp_path / "netlist").glob("*.spice"))


def test_hdl21_refuses_unknown_model(tmp_path):
    params = next(params for params in RESOLVED if params["kind"] == "tail_mirror")
    file = tmp_path / "cell.json"
    file.write_text(json.dumps(dict(params, model="nokit_nmos", generator="hdl21")))
    result = run_hdl21("--out", tmp_path / "netlist", file)
    assert result.returncode != 0
    assert "nokit_nmos" in result.stderr
