module demo_reset (input R, output Q, output QN);
    assign Q = R;
    assign QN = !R;
endmodule
