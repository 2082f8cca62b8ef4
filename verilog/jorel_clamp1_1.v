// jorel_clamp1_1: written by jorel characterise from the cell's function table; delays from the typical corner's Liberty
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module jorel_clamp1_1 (
    X,
    A,
    ISO
`ifdef USE_POWER_PINS
    ,VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    output X;
    input  A;
    input  ISO;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

    wire X_value;

`ifdef USE_POWER_PINS
    wire powered   = (VPWR === 1'b1) && (VGND === 1'b0);
    wire isolated  = (ISO === 1'b1);
    assign X_value = !powered ? 1'bx : isolated ? 1'b1 : (A|ISO);
`else
    assign X_value = A|ISO;
`endif
    buf (X, X_value);

    specify
        (A => X) = (0.119594, 0.27353);
        (ISO => X) = (0.124329, 0.286908);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
