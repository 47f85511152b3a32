module gec_arbiter_latch_1 (input T, input B, output Q, output QN);
    reg state_q, state_qn;
    realtime entered = 0.0;

    // T and B rising together from both low is a race that mismatch decides, so Q and QN go
    // unknown. A one-hot state entered in the same time step counts as part of that race,
    // because a simulator may apply the two rises one delta cycle apart.
    always begin
        case ({T, B})
            2'b00: {state_q, state_qn} = 2'b00;
            2'b10: begin
                {state_q, state_qn} = 2'b10;
                entered = $realtime;
            end
            2'b01: begin
                {state_q, state_qn} = 2'b01;
                entered = $realtime;
            end
            2'b11:
                if (state_q === state_qn || entered == $realtime)
                    {state_q, state_qn} = 2'bxx;
            default: {state_q, state_qn} = 2'bxx;
        endcase
        @(T or B);
    end

    assign Q = state_q;
    assign QN = state_qn;
endmodule
