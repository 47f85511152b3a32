module demo_and2 (input A, input B, output Z);
    and (Z, A, B);
endmodule
