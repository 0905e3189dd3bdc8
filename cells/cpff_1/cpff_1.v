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
    // delays from lib/ignis__tt_025C_1v80.lib at slew 0.15 ns and the cell's load index 2, setup and hold at clock and pin slew 0.15 ns (make lib)
    specify
        (posedge CK => (Q : D)) = (0.243, 0.259);
        $setuphold(posedge CK, posedge D, 0.037, 0.180);
        $setuphold(posedge CK, negedge D, 0.102, 0.180);
        $setuphold(posedge CK, posedge SCB, -0.064, 0.090);
        $setuphold(posedge CK, negedge SCB, 0.162, -0.037);
    endspecify
endmodule
