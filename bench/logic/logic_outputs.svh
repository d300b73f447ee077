// Outputs of wandl_logic, declared for a testbench

    logic [15:0] rdata;
    logic [9:0]  code;
    logic [14:0] dac_unit;
    logic [5:0]  dac_fine;
    logic [4:0]  band;
    logic [1:0]  range;
    logic [3:0]  p;
    logic        s;
    logic [2:0]  kp;
    logic        bias_en, analog_en, stby, wake, run, div_rst, oe;
