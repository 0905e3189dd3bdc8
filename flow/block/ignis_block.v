// routed block of the row cells: the SC and SCB trees of bufv_2, whose leaves are also ports so that
// floorplanning keeps them, and two cpff_1 in a chain; insert.tcl adds the ccs_4 of each row on the SC leaves
module ignis_block (SC, SCB, SC_LEAF, SCB_LEAF, CK, D, Q);
    input SC;
    input SCB;
    output [3:0] SC_LEAF;
    output [3:0] SCB_LEAF;
    input CK;
    input D;
    output [1:0] Q;

    wire sc_trunk;
    wire scb_trunk;

    bufv_2 sc_root (.A(SC), .X(sc_trunk));
    bufv_2 scb_root (.A(SCB), .X(scb_trunk));
    bufv_2 sc_leaf_0 (.A(sc_trunk), .X(SC_LEAF[0]));
    bufv_2 sc_leaf_1 (.A(sc_trunk), .X(SC_LEAF[1]));
    bufv_2 sc_leaf_2 (.A(sc_trunk), .X(SC_LEAF[2]));
    bufv_2 sc_leaf_3 (.A(sc_trunk), .X(SC_LEAF[3]));
    bufv_2 scb_leaf_0 (.A(scb_trunk), .X(SCB_LEAF[0]));
    bufv_2 scb_leaf_1 (.A(scb_trunk), .X(SCB_LEAF[1]));
    bufv_2 scb_leaf_2 (.A(scb_trunk), .X(SCB_LEAF[2]));
    bufv_2 scb_leaf_3 (.A(scb_trunk), .X(SCB_LEAF[3]));

    // two retention flip-flops in a chain
    cpff_1 reg_0 (.D(D), .CK(CK), .SCB(SCB_LEAF[0]), .Q(Q[0]));
    cpff_1 reg_1 (.D(Q[0]), .CK(CK), .SCB(SCB_LEAF[1]), .Q(Q[1]));
endmodule
