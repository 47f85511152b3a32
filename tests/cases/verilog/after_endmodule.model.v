module demo_and2 (input A, input B, output Y);
    and (Y, A, B);
endmodule
assign stray = 1'b0;
