module gec_ring_stage_1 (input A, input EN, output Y, output TAP);
    nand (Y, A, EN);
    and (TAP, A, EN);
endmodule
