// Small modules for the netlist converter tests

`ifdef USE_POWER_PINS
/* case_inv with power pins,
   functional and timing variants */
module case_inv (
    X   ,
    A   ,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output X;
    input  A;
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    not not0 (X, A);
endmodule

module case_inv (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A, VPWR, VGND;
    input VPB, VNB;
    not not0 (X, A);
    specify
    (A -=> X) = (0:0:0,0:0:0);
    endspecify
endmodule
`else
module case_inv (X, A);
    output X;
    input A;
    supply1 VPWR;
    supply0 VGND;
    not not0 (X, A);
endmodule
`endif

module case_vport (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input A, VPWR, VGND, VPB, VNB;
endmodule

module case_listport (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A, VPWR, VGND, VPB, VNB;
endmodule

module case_direction (X, A, VPWR, VGND, VPB, VNB);
    output X, A;
    input VPWR, VGND, VPB, VNB;
endmodule

module case_nocdl (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A, VPWR, VGND, VPB, VNB;
endmodule

module case_pininfo (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A, VPWR, VGND, VPB, VNB;
endmodule

module case_split (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A, VPWR, VGND, VPB, VNB;
endmodule

module case_split (X, A, VPWR, VGND, VPB);
    output X;
    input A, VPWR, VGND, VPB;
endmodule

module case_nopower (X, A);
    output X;
    input A;
endmodule

module case_nodirection (X, A, VPWR, VGND, VPB, VNB);
    input A, VPWR, VGND, VPB, VNB;
endmodule
