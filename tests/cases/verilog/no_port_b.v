module and_case (input A, input C, output Y);
  assign Y = A & C;
endmodule
