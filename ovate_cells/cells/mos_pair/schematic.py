from ...hdl21 import module, mos

ABOUT = "LV MOS differential pair"


def build(params):
    cell, nets = module(params)
    unit = (params["model"], params["w_unit_um"], params["l_um"], params["ng_unit"])
    for side in ("1", "2"):
        for k in range(1, params["units"] + 1):
            device = mos(*unit)(d=nets[f"D{side}"], g=nets[f"G{side}"], s=nets["S"], b=nets["B"])
            cell.add(device, name=f"MD{side}_{k}")

    # Dummies sit in the pair's own well, so they are tied to B rather than to a supply. A pmos dummy
    # with its source on VDD in a well held at S would forward-bias that junction.
    for k in range(1, 2 * params["dummies_per_end"] + 1):
        device = mos(*unit)(d=nets["B"], g=nets["B"], s=nets["B"], b=nets["B"])
        cell.add(device, name=f"MDUMMY_{k}")
    return cell
