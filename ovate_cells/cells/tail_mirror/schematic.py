from ...hdl21 import module, mos

ABOUT = "sg13_lv_nmos mirror"


def build(params):
    cell, nets = module(params)
    unit = (params["model"], params["w_unit_um"], params["l_um"], params["ng_unit"])
    for drain, count in params["units"].items():
        for k in range(1, count + 1):
            device = mos(*unit)(d=nets[drain], g=nets["IREF"], s=nets["VSS"], b=nets["VSS"])
            cell.add(device, name=f"M{drain}_{k}")
    for k in range(1, params["dummies"] + 1):
        device = mos(*unit)(d=nets["VSS"], g=nets["VSS"], s=nets["VSS"], b=nets["VSS"])
        cell.add(device, name=f"MDUMMY_{k}")
    return cell
