from ...hdl21 import cmim, module

ABOUT = "cap_cmim array"


def build(params):
    cell, nets = module(params)
    top, bottom = nets["TOP"], nets["BOT"]
    unit = (params["unit_w_um"], params["unit_l_um"])
    for k in range(1, params["units"] + 1):
        cell.add(cmim(*unit)(p=top, n=bottom), name=f"CTOP_{k}")
    for k in range(1, params["dummies"] + 1):
        cell.add(cmim(*unit)(p=bottom, n=bottom), name=f"CDUMMY_{k}")
    return cell
