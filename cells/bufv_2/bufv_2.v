`timescale 1ns / 1ps

module bufv_2 (
    input A,
    output X,
    inout VPWR,
    inout VGND,
    inout GND
);
    buf (X, A);
    // delays from lib/ignis__tt_025C_1v80.lib at slew 0.15 ns and the cell's load index 2 (make lib)
    specify
        (A => X) = (0.165, 0.181);
    endspecify
endmodule
