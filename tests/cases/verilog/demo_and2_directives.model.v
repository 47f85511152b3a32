`default_nettype none
/* a module with
   input X; in a comment */
module demo_and2 (A, B, Y);
    input wire A;
    input wire B;
    output wire Y;
    wire both;

    // input C; in a line comment
    function automatic conjunction(input left, input right);
        conjunction = left & right;
    endfunction

    assign both = conjunction(A, B);
    assign Y = both;
endmodule
`default_nettype wire
