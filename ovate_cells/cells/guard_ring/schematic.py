from ...hdl21 import module

ABOUT = "guard ring"


def build(params):
    cell, _ = module(params)
    return cell
