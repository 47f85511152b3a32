module demo_missing (input A, output Y);
    buf (Y, A);
endmodule
