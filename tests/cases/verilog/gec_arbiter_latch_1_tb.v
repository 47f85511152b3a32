`timescale 1ns/1ps
module gec_arbiter_latch_1_tb;
    reg T = 1'b0;
    reg B = 1'b0;
    wire Q, QN;
    integer faults = 0;

    gec_arbiter_latch_1 dut (.T(T), .B(B), .Q(Q), .QN(QN));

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
        check(2'b00, "T=0 B=0");
        T = 1'b1;
        check(2'b10, "T rises first");
        B = 1'b1;
        check(2'b10, "then B rises");
        T = 1'b0;
        check(2'b01, "T falls");
        B = 1'b0;
        check(2'b00, "B falls");
        B = 1'b1;
        check(2'b01, "B rises first");
        T = 1'b1;
        check(2'b01, "then T rises");
        B = 1'b0;
        check(2'b10, "B falls");
        T = 1'b0;
        check(2'b00, "T falls");

        // rising in one step, at once and one delta cycle apart in both orders
        T = 1'b1;
        B = 1'b1;
        check(2'bxx, "T and B rise together");
        {T, B} = 2'b00;
        check(2'b00, "both fall after the race");
        T = 1'b1;
        #0 B = 1'b1;
        check(2'bxx, "B rises a delta after T");
        {T, B} = 2'b00;
        check(2'b00, "both fall again");
        B = 1'b1;
        #0 T = 1'b1;
        check(2'bxx, "T rises a delta after B");
        {T, B} = 2'b00;
        check(2'b00, "both fall at the end");
        if (faults == 0)
            $display("PASS");
        $finish;
    end
endmodule
