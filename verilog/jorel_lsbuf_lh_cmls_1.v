// jorel_lsbuf_lh_cmls_1: written by the JOREL retargeter from the cell's function table
`timescale 1ns / 1ps
`default_nettype none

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

`ifdef USE_POWER_PINS
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X = powered ? (A) : 1'bx;
`else
    assign X = A;
`endif

endmodule

`default_nettype wire
