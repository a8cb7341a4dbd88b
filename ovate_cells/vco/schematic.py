import importlib

from ..hdl21 import module, mos, net, npn, rppd

ABOUT = ("VCO core, four CML stages with latch pairs and the output buffer from the primitives, and a replica "
         "reference on each tail line")
TAIL_ROLES = ("main_tails", "latch_tails", "buffer_tail")
REPLICA_PORTS = ["VDD", "VSS", "ENB", "NBIAS", "IREF", "LINE", "REF"]


def _part(params):
    return importlib.import_module(f"ovate_cells.cells.{params['kind']}.schematic").build(params)


def _device(spec):
    return mos(spec["model"], spec["w_um"], spec["l_um"], spec["ng"])


def split_tails(part):
    """A tail group with its reference drain split from the gate line, for a replica reference: the
    primitive's own units and dummies, with ports LINE, REF, OUT1 to OUTn and VSS."""
    outputs = [port for port in part["ports"] if port.startswith("OUT")]
    cell, nets = module({"cell": f"{part['cell']}_split", "ports": ["LINE", "REF", *outputs, "VSS"]})
    unit = (part["model"], part["w_unit_um"], part["l_um"], part["ng_unit"])
    vss = nets["VSS"]
    for drain, count in part["units"].items():
        for k in range(1, count + 1):
            d = nets["REF"] if drain == "IREF" else nets[drain]
            cell.add(mos(*unit)(d=d, g=nets["LINE"], s=vss, b=vss), name=f"M{drain}_{k}")
    for k in range(1, part["dummies"] + 1):
        cell.add(mos(*unit)(d=vss, g=vss, s=vss, b=vss), name=f"MDUMMY_{k}")
    return cell


def _resistor(cell, nets, name, spec, top, bottom):
    """An rppd of spec's units in series from top to bottom, its body on VSS."""
    nodes = [top] + [net(cell, nets, f"{name}_{k}") for k in range(1, spec["units"])] + [bottom]
    for k in range(spec["units"]):
        cell.add(rppd(spec["w_um"], spec["l_um"])(p=nodes[k], n=nodes[k + 1], b=nets["VSS"]),
                 name=f"R{name}_{k + 1}")


def replica(line, params):
    """The replica reference of one tail line: an npn13G2 over the reference drain (REF), its base offset
    chain, and an OTA that drives the line until the reference device carries the collector's current."""
    devices, resistors = params["devices"], params["lines"][line]
    cell, nets = module({"cell": f"replica_{line}", "ports": REPLICA_PORTS})
    vdd, vss, enb, nbias = nets["VDD"], nets["VSS"], nets["ENB"], nets["NBIAS"]

    def node(name):
        return net(cell, nets, name)

    def add(name, role, d, g, s, b):
        cell.add(_device(devices[role])(d=d, g=g, s=s, b=b), name=name)

    # REPLICA AND OFFSET CHAIN
    cell.add(npn(params["nx"])(c=nets["IREF"], b=node("BASE"), e=nets["REF"], bn=vss), name="QREP")
    add("MCHAIN_HEADER", "chain_header", node("CHAIN_TOP"), enb, vdd, vdd)
    _resistor(cell, nets, "OFFSET", resistors["offset"], nets["CHAIN_TOP"], nets["BASE"])
    _resistor(cell, nets, "CHAIN", resistors["chain"], nets["BASE"], node("VC"))
    add("MCHAIN_SINK", "chain_sink", nets["VC"], nbias, vss, vss)
    add("MBASE_OFF", "base_pulldown", nets["BASE"], enb, vss, vss)
    _resistor(cell, nets, "COLLECTOR", resistors["collector"], nets["IREF"], nets["VC"])

    # LINE AMPLIFIER
    # A collector above the tap means too little reference current, so the collector's side of the pair
    # raises the line.
    supply, tail = node("OTA_SUPPLY"), node("OTA_TAIL")
    side_a, side_b, sink = node("OTA_A"), node("OTA_B"), node("OTA_SINK")
    add("MOTA_HEADER", "ota_header", supply, enb, vdd, vdd)
    add("MOTA_TAIL", "ota_tail", tail, nbias, vss, vss)
    add("MOTA_IN1", "ota_pair", side_a, nets["IREF"], tail, vss)
    add("MOTA_IN2", "ota_pair", side_b, nets["VC"], tail, vss)
    add("MOTA_LOAD1", "ota_load", side_a, side_a, supply, vdd)
    add("MOTA_LOAD2", "ota_load", side_b, side_b, supply, vdd)
    add("MOTA_OUT1", "ota_load", nets["LINE"], side_a, supply, vdd)
    add("MOTA_OUT2", "ota_load", sink, side_b, supply, vdd)
    add("MOTA_SINK1", "ota_mirror", sink, sink, vss, vss)
    add("MOTA_SINK2", "ota_mirror", nets["LINE"], sink, vss, vss)
    add("MLINE_OFF", "line_pulldown", nets["LINE"], enb, vss, vss)
    return cell


def line(name, part, params):
    """One tail line: its tail group with the reference drain split from the gate, and its replica reference.
    The amplifier's output (DRIVE) and the tails' gates (LINE) are two ports, which the core ties together
    and the line bench breaks for its loop-gain measure."""
    outputs = [port for port in part["ports"] if port.startswith("OUT")]
    cell, nets = module({"cell": f"line_{name}", "ports": ["VDD", "VSS", "ENB", "NBIAS", "IREF", "DRIVE", "LINE",
                                                          "REF", *outputs]})
    vss = nets["VSS"]
    cell.add(split_tails(part)(LINE=nets["LINE"], REF=nets["REF"], VSS=vss, **{port: nets[port] for port in outputs}),
             name="TAILS")
    cell.add(replica(name, params)(VDD=nets["VDD"], VSS=vss, ENB=nets["ENB"], NBIAS=nets["NBIAS"], IREF=nets["IREF"],
                                   LINE=nets["DRIVE"], REF=nets["REF"]), name="REPLICA")
    return cell


def build(params):
    cell, nets = module(params)
    # one module for each drawn cell, which two roles may share
    modules = {}
    for role, part in params["parts"].items():
        if role in TAIL_ROLES:
            continue
        if part["cell"] not in modules:
            modules[part["cell"]] = _part(part)
    parts = {role: modules[part["cell"]] for role, part in params["parts"].items() if role not in TAIL_ROLES}
    vdd, vss = nets["VDD"], nets["VSS"]
    stages = params["stages"]

    def node(name):
        return net(cell, nets, name)

    # BIAS AND ENABLE
    # IBIAS enters a diode whose gate line NBIAS sets the offset chains' and the OTAs' currents.
    devices = params["replica"]["devices"]
    nbias, enb = nets["IBIAS"], node("ENB")
    cell.add(_device(devices["bias_ref"])(d=nbias, g=nbias, s=vss, b=vss), name="MBIAS")
    cell.add(_device(devices["inverter_n"])(d=enb, g=nets["EN"], s=vss, b=vss), name="MEN_N")
    cell.add(_device(devices["inverter_p"])(d=enb, g=nets["EN"], s=vdd, b=vdd), name="MEN_P")

    # TAIL GROUPS AND THEIR REPLICA REFERENCES
    lines = {"main": ("main_tails", "IMAIN", [node(f"EMAIN{k}") for k in range(1, stages + 1)]),
             "latch": ("latch_tails", "ILATCH", [node(f"ELATCH{k}") for k in range(1, stages + 1)]),
             "buffer": ("buffer_tail", "IBUF", [node("EBUF")])}
    for name, (role, port, drains) in lines.items():
        gate, reference = node(f"LINE_{name.upper()}"), node(f"REF_{name.upper()}")
        outputs = {f"OUT{k}": drain for k, drain in enumerate(drains, 1)}
        cell.add(line(name, params["parts"][role], params["replica"])(
            VDD=vdd, VSS=vss, ENB=enb, NBIAS=nbias, IREF=nets[port], DRIVE=gate, LINE=gate, REF=reference, **outputs),
            name=f"{name.upper()}_LINE")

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

