`timescale 1ns/1ps
module gec_ring_stage_1_tb;
    reg A = 1'b0;
    reg EN = 1'b0;
    wire Y, TAP;
    integer faults = 0;

    gec_ring_stage_1 dut (.A(A), .EN(EN), .Y(Y), .TAP(TAP));

    task check(input [1:0] wanted, input string step);
        begin
            #5;
            if ({Y, TAP} !== wanted) begin
                $display("FAIL %0s: Y TAP are %b, not %b", step, {Y, TAP}, wanted);
                faults = faults + 1;
            end
        end
    endtask

    initial begin
        check(2'b10, "A=0 EN=0");
        A = 1'b1;
        check(2'b10, "A=1 EN=0");
        EN = 1'b1;
        check(2'b01, "A=1 EN=1");
        A = 1'b0;
        check(2'b10, "A=0 EN=1");
        A = 1'b1;
        check(2'b01, "A=1 EN=1 again");
        EN = 1'b0;
        check(2'b10, "EN falls");
        if (faults == 0)
            $display("PASS");
        $finish;
    end
endmodule
