from ...hdl21 import module, npn

ABOUT = "npn13G2 differential pair"


def build(params):
    cell, nets = module(params)
    for side in ("1", "2"):
        device = npn(params["nx"])(c=nets[f"C{side}"], b=nets[f"B{side}"], e=nets["E"], bn=nets["VSS"])
        cell.add(device, name=f"Q{side}")
    return cell
