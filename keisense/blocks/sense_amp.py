"""Latch sense amplifiers built from the primitive library: the StrongARM baseline and the
double-tail latch with charge cancellation."""

from dataclasses import dataclass

from keisense.cell import Cell
from keisense.primitives import abba_pair, cross_pair, mos_array

PORTS = [("BL", "input"), ("BLB", "input"), ("SAE", "input"), ("Q", "output"), ("QB", "output"),
         ("VDD", "inout"), ("VSS", "inout")]


@dataclass(frozen=True)
class Sizes:
    """StrongARM sizes in um, each w the total over nf fingers, and the bitline level in V."""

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


@dataclass(frozen=True)
class DoubleTailSizes:
    """Double-tail sizes in um, each w the total over nf fingers, and the bitline level in V."""

    input_w: float = 3.6
    input_l: float = 0.13
    input_nf: int = 12
    # Metal1 space from the input pair's source straps to its gate tracks, None for M1.b
    input_track_space: float = None
    preamp_tail_w: float = 0.3
    preamp_tail_l: float = 0.13
    node_precharge_w: float = 0.15
    # the PMOS between FN and FP that SAE low turns on, drawn by the dense plan
    equaliser_w: float = 0.15
    latch_tail_w: float = 1.5
    latch_p_w: float = 0.6
    latch_p_l: float = 0.15
    latch_p_nf: int = 4
    latch_n_w: float = 0.15
    latch_n_l: float = 0.13
    latch_n_nf: int = 1
    coupling_w: float = 1.2
    coupling_l: float = 0.13
    coupling_nf: int = 4
    # 0.6 um on the schematic; the extracted wiring from BL and BLB to T and X calls for more
    # cancelling charge (doc/studies/layout.md, "Kickback on the mirrored layout")
    cancel_w: float = 0.775
    cancel_l: float = 0.6
    cancel_drive_n_w: float = 0.15
    cancel_drive_p_w: float = 0.3
    # the SAE inverter, whose SAEB drives the latch tail and the X driver; the dense plan
    # draws it at these widths, the first style at the logic widths
    sae_inverter_n_w: float = 0.15
    sae_inverter_p_w: float = 0.15
    logic_n_w: float = 0.15
    logic_p_w: float = 0.15
    output_n_w: float = 0.15
    output_p_w: float = 0.4
    gate_l: float = 0.13
    bitline_level: float = 1.2


@dataclass(frozen=True)
class IsolatedSizes:
    """Sizes of the StrongARM with isolated inputs, in um, and the bitline level in V.

    chain lists the control inverters after SAE as (n w, p w, n l, p l); the switches close
    when the output of inverter switch_tap (ISO, an even stage, so a delayed copy of SAE)
    falls.
    """

    input_w: float = 4.0
    input_l: float = 0.4
    input_nf: int = 4
    latch_n_w: float = 1.0
    latch_n_l: float = 0.3
    latch_n_nf: int = 2
    latch_p_w: float = 0.6
    latch_p_l: float = 0.13
    latch_p_nf: int = 1
    tail_w: float = 1.8
    tail_l: float = 0.13
    tail_nf: int = 2
    tail_precharge_w: float = 0.8
    precharge_w: float = 0.25
    node_precharge_w: float = 0.4
    switch_w: float = 0.25
    gate_cap_w: float = 0.3
    gate_cap_l: float = 0.6
    output_n_w: float = 0.15
    output_p_w: float = 0.6
    chain: tuple = ((0.15, 0.15, 0.13, 0.4), (0.15, 0.3, 0.13, 0.13))
    switch_tap: int = 2
    gate_l: float = 0.13
    bitline_level: float = 1.2


@dataclass(frozen=True)
class IsolatedDoubleTailSizes:
    """Sizes of the double-tail whose input gates G and GB sit behind PMOS switches, in um,
    and the bitline level in V.

    Each side has two switches in series: switch_w on the bitline, gated by SAE, and
    gate_switch_w on the gate, gated by GC or GCB, SAEB inverted by an inverter of that side
    (gate_control_n_w, gate_control_p_w). switch_dummy_w is a PMOS with source and drain on the
    bitline and its gate on SAEB, which takes back part of the charge that the bitline switch
    leaves on the line as it opens. gate_cap_w and gate_cap_l size an NMOS capacitor from
    each gate to VSS, which holds the gate up while the input channel forms. The SAE inverter
    and the latch tail are drawn in halves, one a side.
    """

    input_w: float = 7.2
    input_l: float = 0.13
    preamp_tail_w: float = 0.3
    preamp_tail_l: float = 0.13
    node_precharge_w: float = 0.15
    equaliser_w: float = 0.15
    switch_w: float = 0.6
    gate_switch_w: float = 0.6
    switch_dummy_w: float = 0.15
    gate_cap_w: float = 2.0
    gate_cap_l: float = 0.6
    latch_tail_w: float = 3.0
    latch_p_w: float = 1.8
    latch_p_l: float = 0.15
    latch_p_nf: int = 4
    latch_n_w: float = 0.6
    latch_n_l: float = 0.13
    latch_n_nf: int = 1
    coupling_w: float = 3.6
    coupling_l: float = 0.13
    coupling_nf: int = 4
    sae_inverter_n_w: float = 0.9
    sae_inverter_p_w: float = 0.3
    gate_control_n_w: float = 0.3
    gate_control_p_w: float = 0.6
    logic_n_w: float = 0.3
    logic_p_w: float = 0.15
    output_n_w: float = 0.3
    output_p_w: float = 0.8
    gate_l: float = 0.13
    bitline_level: float = 1.2


BASELINE = Sizes()
DOUBLE_TAIL = DoubleTailSizes()
# Offset-first sizes of the dense plan: twice the input pair and its cancelling devices, three
# times the coupling pair and the latch PMOS, and a faster latch (its NMOS pair, its tail and
# the SAE inverter wider), with an X driver fast enough to time the cancelling charge
# (doc/studies/layout.md, "Offset-first sizes on the dense plan")
DENSE = DoubleTailSizes(input_w=7.2, coupling_w=3.6, latch_p_w=1.8, latch_n_w=0.3, latch_tail_w=3.0,
                        cancel_w=1.55, sae_inverter_n_w=0.3, cancel_drive_n_w=0.3, cancel_drive_p_w=0.6)
ISOLATED = IsolatedSizes()
# The offset-first sizes of DENSE with the input gates isolated from the bitlines instead of
# the cancelling devices, a faster latch NMOS pair and a stronger SAE inverter and output stage,
# drawn in the dense mirrored plan; the block's default since 2026-12-24 (doc/studies/layout.md,
# "Isolated inputs, the default")
DENSE_ISOLATED = IsolatedDoubleTailSizes()
# the sizes that sense_amp(), the shelf and mirrored plans and the schematic studies take
DEFAULT = DOUBLE_TAIL
DESIGNS = {"baseline": BASELINE, "isolated": ISOLATED, "double_tail": DOUBLE_TAIL}


def sense_amp(sizes=DEFAULT, name="sense_amp"):
    """The sense amplifier of the design that sizes belongs to."""
    if isinstance(sizes, DoubleTailSizes):
        return double_tail(sizes, name)
    if isinstance(sizes, IsolatedSizes):
        return isolated(sizes, name)
    if isinstance(sizes, Sizes):
        return strongarm(sizes, name)
    raise TypeError(f"no sense amplifier design takes {type(sizes).__name__}")


def strongarm(sizes=BASELINE, name="sense_amp"):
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


def double_tail(sizes=DOUBLE_TAIL, name="sense_amp"):
    """A double-tail latch whose input pair gives its channel charge back to the bitlines.

    The preamplifier's tail turns on with SAE and the input pair pulls FN (BL side) and FP
    down from VDD. The latch's PMOS tail turns on with SAEB and lifts OA and OB, each held
    low by a coupling device on FN or FP until that node falls, so OA rises first when BL is
    high. LN = not OA falls and Q = not LN rises. Each bitline also drives a cancelling
    device whose source and drain sit on X, a slowed copy of SAE: X rises as the input
    channels form and returns their charge to the bitlines.
    """
    cell = Cell(name)
    cache = {}

    def once(primitive):
        return cache.setdefault(primitive.name, primitive)

    logic_n = once(mos_array("nmos", sizes.logic_n_w, sizes.gate_l))
    logic_p = once(mos_array("pmos", sizes.logic_p_w, sizes.gate_l))

    def inverter(output, node, group, n=logic_n, p=logic_p):
        cell.place(p, nets={"D": output, "G": node, "S": "VDD", "B": "VDD"}, group=group)
        cell.place(n, nets={"D": output, "G": node, "S": "VSS", "B": "VSS"}, group=group)

    # preamplifier
    preamp_tail = once(mos_array("nmos", sizes.preamp_tail_w, sizes.preamp_tail_l))
    inputs = once(abba_pair("nmos", sizes.input_w, sizes.input_l, sizes.input_nf,
                            track_space=sizes.input_track_space))
    node_precharge = once(mos_array("pmos", sizes.node_precharge_w, sizes.gate_l))
    cell.place(preamp_tail, nets={"D": "T", "G": "SAE", "S": "VSS", "B": "VSS"}, group="preamp")
    cell.place(inputs, nets={"DA": "FN", "DB": "FP", "GA": "BL", "GB": "BLB", "S": "T", "B": "VSS"},
               group="preamp")
    for node in ("FN", "FP"):
        cell.place(node_precharge, nets={"D": node, "G": "SAE", "S": "VDD", "B": "VDD"}, group="preamp")

    # latch
    inverter("SAEB", "SAE", "control")
    latch_tail = once(mos_array("pmos", sizes.latch_tail_w, sizes.gate_l))
    latch_p = once(cross_pair("pmos", sizes.latch_p_w, sizes.latch_p_l, sizes.latch_p_nf))
    latch_n = once(cross_pair("nmos", sizes.latch_n_w, sizes.latch_n_l, sizes.latch_n_nf))
    coupling = once(abba_pair("nmos", sizes.coupling_w, sizes.coupling_l, sizes.coupling_nf))
    cell.place(latch_tail, nets={"D": "TL", "G": "SAEB", "S": "VDD", "B": "VDD"}, group="latch")
    cell.place(latch_p, nets={"DA": "OA", "DB": "OB", "S": "TL", "B": "VDD"}, group="latch")
    cell.place(latch_n, nets={"DA": "OA", "DB": "OB", "S": "VSS", "B": "VSS"}, group="latch")
    cell.place(coupling, nets={"DA": "OA", "DB": "OB", "GA": "FN", "GB": "FP", "S": "VSS", "B": "VSS"},
               group="latch")

    # charge cancellation
    inverter("X", "SAEB", "cancel", once(mos_array("nmos", sizes.cancel_drive_n_w, sizes.gate_l)),
             once(mos_array("pmos", sizes.cancel_drive_p_w, sizes.gate_l)))
    cancel = once(mos_array("nmos", sizes.cancel_w, sizes.cancel_l))
    for line in ("BL", "BLB"):
        cell.place(cancel, nets={"D": "X", "G": line, "S": "X", "B": "VSS"}, group="cancel")

    # outputs
    output_n = once(mos_array("nmos", sizes.output_n_w, sizes.gate_l))
    output_p = once(mos_array("pmos", sizes.output_p_w, sizes.gate_l))
    inverter("LN", "OA", "outputs")
    inverter("LP", "OB", "outputs")
    inverter("Q", "LN", "outputs", output_n, output_p)
    inverter("QB", "LP", "outputs", output_n, output_p)

    for port, direction in PORTS:
        cell.add_port(port, None, None, direction=direction)
    return cell


def isolated(sizes=ISOLATED, name="sense_amp"):
    """The StrongARM with its input pair's gates G and GB behind PMOS switches.

    Each switch is two PMOS in series: the one on the gate side opens as SAE rises, before the
    tail conducts, and the one on the bitline side stays open until a delayed copy of SAE has
    fallen, after T, DP and DN are precharged again. The charge on the floating gates is kept,
    so once their sources and drains are back the gates return to the level they sampled and
    need no restore. MOS capacitors on G and GB limit their droop during evaluation.
    """
    cell = Cell(name)
    cache = {}

    def once(primitive):
        return cache.setdefault(primitive.name, primitive)

    # control chain, S1 = not SAE, S2 = not S1, ..., and the switch_tap output named ISO
    previous = "SAE"
    for index, (n_w, p_w, n_l, p_l) in enumerate(sizes.chain, start=1):
        node = "ISO" if index == sizes.switch_tap else f"S{index}"
        cell.place(once(mos_array("pmos", p_w, p_l)), nets={"D": node, "G": previous, "S": "VDD", "B": "VDD"},
                   group="control")
        cell.place(once(mos_array("nmos", n_w, n_l)), nets={"D": node, "G": previous, "S": "VSS", "B": "VSS"},
                   group="control")
        previous = node
    if not 1 <= sizes.switch_tap <= len(sizes.chain) or sizes.switch_tap % 2:
        raise ValueError(f"switch_tap {sizes.switch_tap} must name an even stage of the chain")

    # isolation
    switch = once(mos_array("pmos", sizes.switch_w, sizes.gate_l))
    gate_cap = once(mos_array("nmos", sizes.gate_cap_w, sizes.gate_cap_l))
    for line, gate in (("BL", "G"), ("BLB", "GB")):
        middle = f"M{gate}"
        cell.place(switch, nets={"D": gate, "G": "SAE", "S": middle, "B": "VDD"}, group="isolation")
        cell.place(switch, nets={"D": middle, "G": "ISO", "S": line, "B": "VDD"}, group="isolation")
        cell.place(gate_cap, nets={"D": "VSS", "G": gate, "S": "VSS", "B": "VSS"}, group="isolation")

    # core
    tail = once(mos_array("nmos", sizes.tail_w, sizes.tail_l, sizes.tail_nf))
    inputs = once(abba_pair("nmos", sizes.input_w, sizes.input_l, sizes.input_nf))
    latch_n = once(cross_pair("nmos", sizes.latch_n_w, sizes.latch_n_l, sizes.latch_n_nf, shared_source=False))
    latch_p = once(cross_pair("pmos", sizes.latch_p_w, sizes.latch_p_l, sizes.latch_p_nf))
    cell.place(tail, nets={"D": "T", "G": "SAE", "S": "VSS", "B": "VSS"}, group="core")
    cell.place(inputs, nets={"DA": "DP", "DB": "DN", "GA": "G", "GB": "GB", "S": "T", "B": "VSS"}, group="core")
    cell.place(latch_n, nets={"DA": "LN", "DB": "LP", "SA": "DP", "SB": "DN", "B": "VSS"}, group="core")
    cell.place(latch_p, nets={"DA": "LN", "DB": "LP", "S": "VDD", "B": "VDD"}, group="core")

    # precharge
    precharge = once(mos_array("pmos", sizes.precharge_w, sizes.gate_l))
    node_precharge = once(mos_array("pmos", sizes.node_precharge_w, sizes.gate_l))
    tail_precharge = once(mos_array("pmos", sizes.tail_precharge_w, sizes.gate_l))
    for node in ("LN", "LP"):
        cell.place(precharge, nets={"D": node, "G": "SAE", "S": "VDD", "B": "VDD"}, group="precharge")
    for node in ("DP", "DN"):
        cell.place(node_precharge, nets={"D": node, "G": "SAE", "S": "VDD", "B": "VDD"}, group="precharge")
    cell.place(tail_precharge, nets={"D": "T", "G": "SAE", "S": "VDD", "B": "VDD"}, group="precharge")

    # outputs
    output_n = once(mos_array("nmos", sizes.output_n_w, sizes.gate_l))
    output_p = once(mos_array("pmos", sizes.output_p_w, sizes.gate_l))
    for output, node in (("Q", "LN"), ("QB", "LP")):
        cell.place(output_p, nets={"D": output, "G": node, "S": "VDD", "B": "VDD"}, group="outputs")
        cell.place(output_n, nets={"D": output, "G": node, "S": "VSS", "B": "VSS"}, group="outputs")

    for port, direction in PORTS:
        cell.add_port(port, None, None, direction=direction)
    return cell


def bench_parameters(sizes=DEFAULT):
    """The .param lines that the benches read, written beside the netlist."""
    return f"* written by keisense from the sense amplifier's sizes\n.param bitline_level={sizes.bitline_level:g}\n"

