module gec_puf_bit_1 (input R, output Q, output QN);
    // In silicon the state before the first reset is arbitrary. The model starts with Q low
    // and QN high, the state that the characteriser and the logic check give the transistors.
    reg state_q = 1'b0;
    reg state_qn = 1'b1;

    // release from reset is decided by mismatch
    always begin
        if (R === 1'b1)
            {state_q, state_qn} = 2'b11;
        else if (R !== 1'b0) begin
            if (state_q !== 1'b1)
                state_q = 1'bx;
            if (state_qn !== 1'b1)
                state_qn = 1'bx;
        end else if (state_q === 1'b1 && state_qn === 1'b1)
            {state_q, state_qn} = 2'bxx;
        @(R);
    end

    assign Q = state_q;
    assign QN = state_qn;
endmodule
