module demo_and2 (input A, input B, output Y);
    and (Y, A, B);

    specify
        (A => Y) = (0.1, 0.1);
    endspecify
endmodule
