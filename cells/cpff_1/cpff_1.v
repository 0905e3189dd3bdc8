`timescale 1ns / 1ps

module cpff_1 (
    input D,
    input CK,
    input SCB,
    output reg Q,
    inout VPWR,
    inout VGND,
    inout GND
);
    always @(posedge CK)
        if (!SCB)
            Q <= D;
endmodule
