module gec_arbiter_switch_1 (input C, input TI, input BI, output TO, output BO);
    assign TO = ~(C ? BI : TI);
    assign BO = ~(C ? TI : BI);
endmodule
