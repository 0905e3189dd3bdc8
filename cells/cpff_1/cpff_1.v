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
    // delays from lib/ignis__tt_025C_1v80.lib at slew 0.15 ns and the cell's load index 2, setup and hold at clock and pin slew 0.15 ns, $width from min_pulse_width_high (make lib)
    specify
        (posedge CK => (Q : D)) = (0.226, 0.239);
        $setuphold(posedge CK, posedge D, 0.100, 0.066);
        $setuphold(posedge CK, negedge D, 0.105, 0.025);
        $setuphold(posedge CK, posedge SCB, -0.029, 0.080);
        $setuphold(posedge CK, negedge SCB, 0.199, -0.131);
        $width(posedge CK, 0.175);
    endspecify
endmodule
