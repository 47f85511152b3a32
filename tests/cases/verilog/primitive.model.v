primitive demo_udp (Y, A, B);
    output Y;
    input A, B;
    table
        1 1 : 1;
        0 ? : 0;
        ? 0 : 0;
    endtable
endprimitive

module demo_and2 (input A, input B, output Y);
    demo_udp gate (Y, A, B);
endmodule
