`timescale 1ns / 1ps

module ccs_4 (
    input SC,
    inout VPWR,
    inout VGND,
    inout GND
);
endmodule
