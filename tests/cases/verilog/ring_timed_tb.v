`timescale 1ns/1ps
module ring_timed_tb;
    reg A = 1'b0;
    reg EN = 1'b0;
    wire Y, TAP;
    integer faults = 0;

    gec_ring_stage_1 dut (.A(A), .EN(EN), .Y(Y), .TAP(TAP));

    task level(input actual, input wanted, input string step);
        if (actual !== wanted) begin
            $display("FAIL %0s: %b, not %b", step, actual, wanted);
            faults = faults + 1;
        end
    endtask

    // A to Y 0.3 rise and 0.7 fall, EN to Y 0.4 and 0.8, A to TAP 0.5 and 0.9, EN to TAP 0.6 and 1.1
    initial begin
        #5 EN = 1'b1;
        #5 A = 1'b1;
        #0.45 level(TAP, 1'b0, "TAP 0.45 ns after A rises");
        #0.1 level(TAP, 1'b1, "TAP 0.55 ns after A rises");
        #0.1 level(Y, 1'b1, "Y 0.65 ns after A rises");
        #0.1 level(Y, 1'b0, "Y 0.75 ns after A rises");
        #5 A = 1'b0;
        #0.25 level(Y, 1'b0, "Y 0.25 ns after A falls");
        #0.1 level(Y, 1'b1, "Y 0.35 ns after A falls");
        #0.5 level(TAP, 1'b1, "TAP 0.85 ns after A falls");
        #0.1 level(TAP, 1'b0, "TAP 0.95 ns after A falls");
        #5 A = 1'b1;
        EN = 1'b0;
        #5 EN = 1'b1;
        #0.55 level(TAP, 1'b0, "TAP 0.55 ns after EN rises");
        #0.1 level(TAP, 1'b1, "TAP 0.65 ns after EN rises");
        #0.1 level(Y, 1'b1, "Y 0.75 ns after EN rises");
        #0.1 level(Y, 1'b0, "Y 0.85 ns after EN rises");
        #5 EN = 1'b0;
        #0.35 level(Y, 1'b0, "Y 0.35 ns after EN falls");
        #0.1 level(Y, 1'b1, "Y 0.45 ns after EN falls");
        #0.6 level(TAP, 1'b1, "TAP 1.05 ns after EN falls");
        #0.1 level(TAP, 1'b0, "TAP 1.15 ns after EN falls");
        if (faults == 0)
            $display("PASS");
        $finish;
    end
endmodule
