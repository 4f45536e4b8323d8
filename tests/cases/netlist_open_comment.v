module case_inv (X, A, VPWR, VGND, VPB, VNB);
    output X;
    /* this comment is never closed
    input A, VPWR, VGND, VPB, VNB;
endmodule
