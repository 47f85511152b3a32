`timescale 1ns/1ps
module gec_puf_bit_1_tb;
    reg R = 1'b0;
    wire Q, QN;
    integer faults = 0;

    gec_puf_bit_1 dut (.R(R), .Q(Q), .QN(QN));

    // an undriven reset may have set Q, while QN is high in both cases
    wire Q_undriven, QN_undriven;
    gec_puf_bit_1 undriven (.R(1'bz), .Q(Q_undriven), .QN(QN_undriven));

    task check(input [1:0] wanted, input string step);
        begin
            #5;
            if ({Q, QN} !== wanted) begin
                $display("FAIL %0s: Q QN are %b, not %b", step, {Q, QN}, wanted);
                faults = faults + 1;
            end
        end
    endtask

    initial begin
        check(2'b01, "start state");
        check(2'b01, "start state held");
        R = 1'b1;
        check(2'b11, "R rises");
        R = 1'b0;
        check(2'bxx, "R falls");
        check(2'bxx, "R held low");
        R = 1'b1;
        check(2'b11, "R rises again");
        R = 1'b0;
        check(2'bxx, "R falls again");
        R = 1'b1;
        check(2'b11, "reset before an unknown R");
        R = 1'bx;
        check(2'b11, "unknown R from reset");
        R = 1'b0;
        check(2'bxx, "R falls from unknown");
        if ({Q_undriven, QN_undriven} !== 2'bx1) begin
            $display("FAIL undriven R at power-up: Q QN are %b, not x1", {Q_undriven, QN_undriven});
            faults = faults + 1;
        end
        if (faults == 0)
            $display("PASS");
        $finish;
    end
endmodule
