from ...hdl21 import module, net, rppd

ABOUT = "rppd load pair"


def build(params):
    cell, nets = module(params)
    unit = (params["unit_w_um"], params["unit_l_um"])
    body = nets["VSS"]
    series = params["series"]

    # stages from VDD down, each of parallel units
    for load in params["loads"]:
        k = 0
        for stage in range(1, series + 1):
            upper = nets["VDD"] if stage == 1 else net(cell, nets, f"{load}_{stage - 1}")
            lower = nets[load] if stage == series else net(cell, nets, f"{load}_{stage}")
            for _ in range(params["parallel"]):
                k += 1
                cell.add(rppd(*unit)(p=upper, n=lower, b=body), name=f"R{load}_{k}")

    for k in range(1, params["dummies"] + 1):
        cell.add(rppd(*unit)(p=body, n=body, b=body), name=f"RDUMMY_{k}")
    return cell
