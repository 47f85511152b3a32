`timescale 1ns/1ps
module demo_and2 (input A, input B, output Y);
    and (Y, A, B);
endmodule
