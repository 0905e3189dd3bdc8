`timescale 1ns / 1ps

module bufv_2 (
    input A,
    output X,
    inout VPWR,
    inout VGND,
    inout GND
);
    buf (X, A);
endmodule
