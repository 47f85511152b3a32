module gec_arbiter_latch_1 (input T, input B, output Q, output QN);
    // a wrong model for the bench: T and B rising together give whichever the simulator applies first
    assign Q = T & (!B | Q);
    assign QN = B & (!T | QN);
endmodule
