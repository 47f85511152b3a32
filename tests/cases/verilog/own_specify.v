module and_case (input A, input B, output Y);
  assign Y = A & B;
  specify
    (A => Y) = (1, 1);
  endspecify
endmodule
