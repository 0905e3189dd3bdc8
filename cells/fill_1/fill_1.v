`timescale 1ns / 1ps

module fill_1 (
    inout VPWR,
    inout VGND,
    inout GND
);
endmodule
