// the module was left out
`define DEMO_AND2
