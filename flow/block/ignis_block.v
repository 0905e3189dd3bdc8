// routed block of the row cells: the SC and SCB trees of bufv_2, whose leaves are also ports so that
// floorplanning keeps them; insert.tcl adds the ccs_4 of each row on the SC leaves
module ignis_block (SC, SCB, SC_LEAF, SCB_LEAF);
    input SC;
    input SCB;
    output [3:0] SC_LEAF;
    output [3:0] SCB_LEAF;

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
endmodule
