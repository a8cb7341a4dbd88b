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


def check_params(params):
    missing = [key for key in ("cell", "ring", "inner_w_um", "inner_h_um", "ports") if key not in params]
    return [f"lacks {', '.join(missing)}"] if missing else []


def main(params_path, out_path):
    params = common.read_params("guard_ring", params_path, check_params)
    layout, top = build(params)
    common.write_layout(layout, top, out_path, f"{params['ring']} ring")


if __name__ == "__main__":
    main(*common.script_arguments("guard_ring", globals()))
