module gec_puf_bit_1 (input R, output Q, output QN);
    // a wrong model for the bench: release keeps both outputs high
    reg state_q = 1'b0;
    reg state_qn = 1'b1;

    always @(posedge R)
        {state_q, state_qn} = 2'b11;

    assign Q = state_q;
    assign QN = state_qn;
endmodule
