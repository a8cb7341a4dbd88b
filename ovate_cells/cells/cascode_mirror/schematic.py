from ...hdl21 import module, mos, net

ABOUT = "cascoded sg13_lv mirror"


def build(params):
    cell, nets = module(params)
    model, rail = params["model"], nets[params["rail"]]
    unit = mos(model, params["w_unit_um"], params["l_um"], params["ng_unit"])
    cascode = mos(model, params["w_cascode_um"], params["l_cascode_um"], params["ng_cascode"])

    # gate lines
    if params["bias"] == "stacked_diode":
        mirror_gate = net(cell, nets, "MID_IREF")
        cascode_gate = nets["IREF"]
    else:
        mirror_gate = nets["IREF"]
        cascode_gate = nets["ICASC"]
        diode = mos(model, params["w_bias_um"], params["l_cascode_um"], params["ng_bias"])
        cell.add(diode(d=cascode_gate, g=cascode_gate, s=rail, b=rail), name="MICASC_1")

    # mirror units under their cascode units
    for drain, count in params["units"].items():
        middle = net(cell, nets, f"MID_{drain}")
        for k in range(1, count + 1):
            cell.add(unit(d=middle, g=mirror_gate, s=rail, b=rail), name=f"MMID_{drain}_{k}")
            cell.add(cascode(d=nets[drain], g=cascode_gate, s=middle, b=rail), name=f"M{drain}_{k}")

    # dummies of both unit sizes
    count = 2 * params["dummies_per_end"]
    for k, device in enumerate([unit] * count + [cascode] * count, 1):
        cell.add(device(d=rail, g=rail, s=rail, b=rail), name=f"MDUMMY_{k}")
    return cell
