module and_case (input A, input B, output Y);
  assign Y = A & B;
endmodule
module other (input A, output Y);
  assign Y = A;
endmodule
