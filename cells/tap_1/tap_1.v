`timescale 1ns / 1ps

module tap_1 (
    inout VPWR,
    inout VGND,
    inout GND
);
endmodule
