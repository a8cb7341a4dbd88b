import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.layout import common, rings  # noqa: E402


def build(params):
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    width = params.get("width_um")
    outer = rings.ring(top, params["ring"], [(0, 0, params["inner_w_um"], params["inner_h_um"])], width)
    width = width or rings.rules()["width_min"]
    common.label(top, "Metal1", params["ports"][0], outer[0] + width / 2, outer[1] + width / 2)
    return layout, top


def main(params_path, out_path):
    try:
        with open(params_path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        common.fail(f"guard_ring: cannot read {params_path}: {error}")
    missing = [key for key in ("cell", "ring", "inner_w_um", "inner_h_um", "ports") if key not in params]
    if missing:
        common.fail(f"guard_ring: {params_path} lacks {', '.join(missing)}")
    layout, top = build(params)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    box = top.dbbox()
    print(f"guard_ring: wrote {out_path}, {top.name}, {box.width():.3f} um x {box.height():.3f} um")


if __name__ == "__main__":
    if "params" not in globals() or "out" not in globals():
        sys.stderr.write("ERROR: guard_ring: give -rd params=CELL.json -rd out=CELL.gds\n")
        sys.exit(1)
    main(params, out)  # noqa: F821 (set by -rd)
