// sense_amp: behavioural model, written by keisense (python -m keisense sense_amp, keisense/views/verilog.py).
// Do not edit: `make` writes it again, and signoff's rebuilt check compares the committed copy.
//
// Q follows the sign of BL - BLB at the rising edge of SAE and holds while SAE is high; both
// outputs are low while SAE is low. The bitlines are logic levels, the higher one 1: equal or
// unknown bitlines, an unknown SAE or unpowered supplies give x. No delay is modelled.
`timescale 1ns / 1ps
module sense_amp (BL, BLB, SAE, Q, QB, VDD, VSS);
    input BL, BLB, SAE;
    output Q, QB;
    inout VDD, VSS;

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
