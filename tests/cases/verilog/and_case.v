module and_case (input A, input B, output Y);
  assign Y = A & B;
endmodule
