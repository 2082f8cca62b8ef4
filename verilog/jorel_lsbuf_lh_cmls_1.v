// jorel_lsbuf_lh_cmls_1: written by jorel characterise from the cell's function table; delays from the typical corner's Liberty
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module jorel_lsbuf_lh_cmls_1 (
    X,
    A
`ifdef USE_POWER_PINS
    ,VDDL,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    input  VDDL;
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

    wire X_value;

`ifdef USE_POWER_PINS
    wire A_valid   = (VDDL === 1'b1) ? A : 1'bx;
    wire powered   = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X_value = !powered ? 1'bx : (A_valid);
`else
    assign X_value = A;
`endif
    buf (X, X_value);

    specify
        (A => X) = (0.275407, 0.830629);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
