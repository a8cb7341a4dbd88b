import importlib

from ..hdl21 import module, net

ABOUT = "VCO core, four CML stages with latch pairs and the output buffer, from the primitives"


def _part(params):
    return importlib.import_module(f"ovate_cells.cells.{params['kind']}.schematic").build(params)


def build(params):
    cell, nets = module(params)
    # one module for each drawn cell, which two roles may share
    modules = {}
    for part in params["parts"].values():
        if part["cell"] not in modules:
            modules[part["cell"]] = _part(part)
    parts = {role: modules[part["cell"]] for role, part in params["parts"].items()}
    vdd, vss = nets["VDD"], nets["VSS"]
    stages = params["stages"]

    def node(name):
        return net(cell, nets, name)

    # TAIL GROUPS
    main = {"IREF": nets["IMAIN"], "VSS": vss}
    latch = {"IREF": nets["ILATCH"], "VSS": vss}
    for k in range(1, stages + 1):
        main[f"OUT{k}"] = node(f"EMAIN{k}")
        latch[f"OUT{k}"] = node(f"ELATCH{k}")
    cell.add(parts["main_tails"](**main), name="MAIN_TAILS")
    cell.add(parts["latch_tails"](**latch), name="LATCH_TAILS")
    cell.add(parts["buffer_tail"](IREF=nets["IBUF"], OUT1=node("EBUF"), VSS=vss), name="BUFFER_TAIL")

    # STAGES
    # A stage's P output follows its P input; stage 1 takes stage 4 crossed, which makes the ring odd.
    for k in range(1, stages + 1):
        out_p, out_n = node(f"S{k}P"), node(f"S{k}N")
        if k == 1:
            in_p, in_n = node(f"S{stages}N"), node(f"S{stages}P")
        else:
            in_p, in_n = node(f"S{k - 1}P"), node(f"S{k - 1}N")
        cell.add(parts["main_pair"](C1=out_n, C2=out_p, B1=in_p, B2=in_n, E=node(f"EMAIN{k}"), VSS=vss),
                 name=f"MAIN{k}")
        cell.add(parts["latch_pair"](C1=out_n, C2=out_p, B1=out_p, B2=out_n, E=node(f"ELATCH{k}"), VSS=vss),
                 name=f"LATCH{k}")
        cell.add(parts["ring_load"](VDD=vdd, OUT1=out_n, OUT2=out_p, VSS=vss), name=f"LOAD{k}")
        cell.add(parts["node_cap"](TOP=out_p, BOT=vss), name=f"CAP{k}P")
        cell.add(parts["node_cap"](TOP=out_n, BOT=vss), name=f"CAP{k}N")

    # OUTPUT BUFFER
    last_p, last_n = node(f"S{stages}P"), node(f"S{stages}N")
    cell.add(parts["buffer_pair"](C1=nets["OUTN"], C2=nets["OUTP"], B1=last_p, B2=last_n, E=node("EBUF"), VSS=vss),
             name="BUFFER")
    cell.add(parts["buffer_load"](VDD=vdd, OUT1=nets["OUTN"], OUT2=nets["OUTP"], VSS=vss), name="BUFFER_LOAD")
    return cell

