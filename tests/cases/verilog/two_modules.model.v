module demo_and2 (input A, input B, output Y);
    demo_inner inner (.A(A), .B(B), .Y(Y));
endmodule

module demo_inner (input A, input B, output Y);
    and (Y, A, B);
endmodule
