from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(params):
    """Schematic netlist of one primitive from its resolved parameters."""
    kind = params.get("kind")
    if not (TEMPLATES / f"{kind}.spice.j2").is_file():
        raise ValueError(f"no netlist template for primitive kind '{kind}'")
    return _environment.get_template(f"{kind}.spice.j2").render(**params)
