import json
import math
import re
import sys
from pathlib import Path

from ovate_cells import kit

RULE_DECKS = ("libs.tech", "klayout", "tech", "drc", "rule_decks")
LAYER_MAP = "layers_def.drc"
LAYER_DEFINITION = re.compile(r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.MULTILINE)


class CheckError(Exception):
    """A check that cannot run."""


# REPORT
def report(tool, results, failure):
    """Print one line per result; exit status 1 with an error line naming the failures, else 0."""
    for result in results:
        print(result.line())
    failed = [result for result in results if not result.ok]
    if failed:
        sys.stderr.write(f"ERROR: {tool}: {len(failed)} of {len(results)} {failure}\n")
        return 1
    return 0


# PARAMETERS
def whole(params, key, least=1, default=None):
    """A whole-number parameter of the cell; missing, text, a bool or under least cannot be checked."""
    if key not in params and default is None:
        raise CheckError(f"the parameters of {params.get('cell')} give no '{key}'")
    value = params.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CheckError(f"{key} = {value!r} in the parameters of {params.get('cell')} is not a whole number "
                         f"of at least {least}")
    return value


def size_nm(params, key):
    """A length parameter in um, as whole nm."""
    if key not in params:
        raise CheckError(f"the parameters of {params.get('cell')} give no '{key}'")
    value = params[key]
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or round(value * 1000) < 1):
        raise CheckError(f"{key} = {value!r} in the parameters of {params.get('cell')} is not a positive length "
                         f"in um")
    return round(value * 1000)


# KIT RULE VALUES
def rule_length(name, value, path):
    """A length (um) from the kit's rule table, as a float.

    The type is tested before any conversion, because JSON true is a Python int and float() takes a quoted
    number.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckError(f"{name} = {json.dumps(value)} in {path} is not a number")
    if not math.isfinite(value):
        raise CheckError(f"{name} = {json.dumps(value)} in {path} is not a finite number")
    if not value > 0:
        raise CheckError(f"{name} = {json.dumps(value)} in {path} is not a positive length")
    return float(value)


# GDS
def read_gds(gds_path, cell=None):
    """The layout and its top cell, or the named cell."""
    import klayout.db as db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CheckError(f"GDS file {gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the GDS file {gds_path}: {error}") from error
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{gds_path} holds no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"{gds_path} holds {len(tops)} top cells ({names}), expected 1")
    return layout, tops[0]


# KIT DRC TABLES
def rule_decks(kit_name):
    try:
        root = kit.kit_root(kit_name)
    except kit.KitError as error:
        raise CheckError(f"no layer map for --layers {kit_name}: {error}") from error
    return root.joinpath(*RULE_DECKS)


def drc_layers(kit_name, names):
    """Layer and datatype of each named layer, from the kit's own DRC layer map."""
    path = rule_decks(kit_name) / LAYER_MAP
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read the kit's layer map {path}: {error}") from error
    found = {name: (int(number), int(datatype)) for name, number, datatype in LAYER_DEFINITION.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"the kit's layer map {path} defines no {', '.join(missing)}")
    return {name: found[name] for name in names}
