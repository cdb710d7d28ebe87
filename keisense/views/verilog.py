"""Behavioural Verilog model of the sense amplifier."""

from keisense.blocks.sense_amp import PORTS

HEADER = """\
// {name}: behavioural model, written by keisense (python -m keisense sense_amp, keisense/views/verilog.py).
// Do not edit: `make` writes it again, and signoff's rebuilt check compares the committed copy.
//
// Q follows the sign of BL - BLB at the rising edge of SAE and holds while SAE is high; both
// outputs are low while SAE is low. The bitlines are logic levels, the higher one 1: equal or
// unknown bitlines, an unknown SAE or unpowered supplies give x. No delay is modelled.
"""

BODY = """\
`timescale 1ns / 1ps
module {name} ({ports});
    input {inputs};
    output {outputs};
    inout {supplies};

    reg q, qb, last;
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);

    assign Q = powered ? q : 1'bx;
    assign QB = powered ? qb : 1'bx;

    initial begin
        q = 1'bx;
        qb = 1'bx;
        last = 1'bx;
    end

    always @(SAE) begin
        if (SAE === 1'b0) begin
            q = 1'b0;
            qb = 1'b0;
        end else if (SAE === 1'b1 && last === 1'b0 &&
                     ((BL === 1'b1 && BLB === 1'b0) || (BL === 1'b0 && BLB === 1'b1))) begin
            q = BL;
            qb = BLB;
        end else begin
            q = 1'bx;
            qb = 1'bx;
        end
        last = SAE;
    end
endmodule
"""


class ModelError(ValueError):
    pass


def verilog_model(name="sense_amp", ports=PORTS):
    """The model's text for a block with the sense amplifier's ports, in their order."""
    directions = dict(ports)
    wanted = {"BL": "input", "BLB": "input", "SAE": "input", "Q": "output", "QB": "output", "VDD": "inout",
              "VSS": "inout"}
    if set(directions) != set(wanted):
        raise ModelError(f"{name}: the model needs the ports {sorted(wanted)}, not {sorted(directions)}")
    order = [port for port, _ in ports]

    def of(kind):
        return ", ".join(port for port in order if wanted[port] == kind)

    return HEADER.format(name=name) + BODY.format(name=name, ports=", ".join(order), inputs=of("input"),
                                                 outputs=of("output"), supplies=of("inout"))
