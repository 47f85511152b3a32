module demo_and2 (A, B, Y);
    input A, B;

    and (Y, A, B);
endmodule
