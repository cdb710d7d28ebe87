"""StrongARM latch sense amplifier built from the primitive library."""

from dataclasses import dataclass

from keisense.cell import Cell
from keisense.primitives import abba_pair, cross_pair, mos_array

PORTS = [("BL", "input"), ("BLB", "input"), ("SAE", "input"), ("Q", "output"), ("QB", "output"),
         ("VDD", "inout"), ("VSS", "inout")]


@dataclass(frozen=True)
class Sizes:
    """Device sizes in um, each w the total over nf fingers, and the bitline precharge level in V."""

    input_w: float = 2.0
    input_l: float = 0.4
    input_nf: int = 4
    latch_n_w: float = 1.0
    latch_n_l: float = 0.3
    latch_n_nf: int = 2
    latch_p_w: float = 0.6
    latch_p_l: float = 0.13
    latch_p_nf: int = 1
    tail_w: float = 2.0
    tail_l: float = 0.13
    tail_nf: int = 2
    precharge_w: float = 0.3
    precharge_l: float = 0.13
    equalise_w: float = 0.3
    inverter_n_w: float = 0.5
    inverter_p_w: float = 1.0
    inverter_l: float = 0.13
    bitline_level: float = 1.2


BASELINE = Sizes()


def sense_amp(sizes=BASELINE, name="sense_amp"):
    """The StrongARM latch with precharge, equaliser and output inverters.

    SAE low precharges the latch nodes LN and LP and the input pair's drains DP and DN to
    VDD and equalises LN with LP. The rising SAE edge turns the tail on, the input pair
    integrates the bitline difference onto DP and DN, and the two cross-coupled pairs
    regenerate it. BL above BLB pulls DP, then LN, down, so Q = not LN goes high.
    """
    cell = Cell(name)
    cache = {}

    def once(primitive):
        return cache.setdefault(primitive.name, primitive)

    tail = once(mos_array("nmos", sizes.tail_w, sizes.tail_l, sizes.tail_nf))
    inputs = once(abba_pair("nmos", sizes.input_w, sizes.input_l, sizes.input_nf))
    latch_n = once(cross_pair("nmos", sizes.latch_n_w, sizes.latch_n_l, sizes.latch_n_nf, shared_source=False))
    latch_p = once(cross_pair("pmos", sizes.latch_p_w, sizes.latch_p_l, sizes.latch_p_nf))
    precharge = once(mos_array("pmos", sizes.precharge_w, sizes.precharge_l))
    equalise = once(mos_array("pmos", sizes.equalise_w, sizes.precharge_l))
    inverter_n = once(mos_array("nmos", sizes.inverter_n_w, sizes.inverter_l))
    inverter_p = once(mos_array("pmos", sizes.inverter_p_w, sizes.inverter_l))

    # core
    cell.place(tail, nets={"D": "T", "G": "SAE", "S": "VSS", "B": "VSS"}, group="core")
    cell.place(inputs, nets={"DA": "DP", "DB": "DN", "GA": "BL", "GB": "BLB", "S": "T", "B": "VSS"}, group="core")
    cell.place(latch_n, nets={"DA": "LN", "DB": "LP", "SA": "DP", "SB": "DN", "B": "VSS"}, group="core")
    cell.place(latch_p, nets={"DA": "LN", "DB": "LP", "S": "VDD", "B": "VDD"}, group="core")

    # precharge and equalise
    for node in ("LN", "LP", "DP", "DN"):
        cell.place(precharge, nets={"D": node, "G": "SAE", "S": "VDD", "B": "VDD"}, group="precharge")
    cell.place(equalise, nets={"D": "LP", "G": "SAE", "S": "LN", "B": "VDD"}, group="precharge")

    # output inverters
    for output, node in (("Q", "LN"), ("QB", "LP")):
        cell.place(inverter_p, nets={"D": output, "G": node, "S": "VDD", "B": "VDD"}, group="outputs")
        cell.place(inverter_n, nets={"D": output, "G": node, "S": "VSS", "B": "VSS"}, group="outputs")

    for port, direction in PORTS:
        cell.add_port(port, None, None, direction=direction)
    return cell


def bench_parameters(sizes=BASELINE):
    """The .param lines that the benches read, written beside the netlist."""
    return f"* written by keisense from the sense amplifier's sizes\n.param bitline_level={sizes.bitline_level:g}\n"

