// Bench of the sense amplifier's Verilog model (keisense/verify/verilog_check.py runs it with
// Icarus). The first cycles are those of the decision bench (benches/sense_amp/decision.sp):
// BL high at the first rising SAE, BLB high at the second, both outputs low in between. Each
// check prints one line, "check NAME ok" or "check NAME FAIL ...".
`timescale 1ns / 1ps
module sense_amp_tb;
    reg bl, blb, sae, supply, ground;
    wire q, qb;
    // the supplies are inout ports, so wires carry them
    wire vdd = supply;
    wire vss = ground;

    sense_amp dut (.BL(bl), .BLB(blb), .SAE(sae), .Q(q), .QB(qb), .VDD(vdd), .VSS(vss));

    task expect(input [8*40-1:0] name, input want_q, input want_qb);
        begin
            #1;
            if (q === want_q && qb === want_qb)
                $display("check %0s ok", name);
            else
                $display("check %0s FAIL Q=%b QB=%b want %b %b", name, q, qb, want_q, want_qb);
        end
    endtask

    initial begin
        supply = 1'b1; ground = 1'b0; sae = 1'b0; bl = 1'b1; blb = 1'b0;
        expect("low_before_sae", 1'b0, 1'b0);
        sae = 1'b1;
        expect("bl_high_decides_q", 1'b1, 1'b0);
        bl = 1'b0; blb = 1'b1;
        expect("holds_while_sae_high", 1'b1, 1'b0);
        sae = 1'b0;
        expect("low_after_sae_falls", 1'b0, 1'b0);
        sae = 1'b1;
        expect("blb_high_decides_qb", 1'b0, 1'b1);
        sae = 1'b0; bl = 1'b1; blb = 1'b1;
        #1 sae = 1'b1;
        expect("equal_bitlines_give_x", 1'bx, 1'bx);
        sae = 1'b0; bl = 1'bx; blb = 1'b0;
        #1 sae = 1'b1;
        expect("unknown_bl_gives_x", 1'bx, 1'bx);
        sae = 1'b0; bl = 1'b1; blb = 1'bz;
        #1 sae = 1'b1;
        expect("floating_blb_gives_x", 1'bx, 1'bx);
        sae = 1'b0; bl = 1'b1; blb = 1'b0;
        #1 sae = 1'bx;
        expect("unknown_sae_gives_x", 1'bx, 1'bx);
        sae = 1'b0;
        #1 supply = 1'b0;
        expect("unpowered_gives_x", 1'bx, 1'bx);
        $display("checks done");
        $finish;
    end
endmodule
