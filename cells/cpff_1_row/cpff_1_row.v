`timescale 1ns / 1ps

module cpff_1_row (
    input D,
    input CK,
    input SCB,
    output reg Q,
    input SC,
    inout VPWR,
    inout GND
);
    // SC only switches the row's VGND, and is low only while SCB holds the state
    always @(posedge CK)
        if (!SCB)
            Q <= D;
endmodule
