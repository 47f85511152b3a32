* a netlist whose subcircuit has other ports
.subckt gec_puf_bit_1 R Q VDD VSS
.ends gec_puf_bit_1
