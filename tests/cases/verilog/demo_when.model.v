module demo_when (input A, input B, output Y, output Z, output W);
    assign Y = A;
    assign Z = A;
    assign W = A;
endmodule
