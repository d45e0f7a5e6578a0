`ifndef UDM_INV_1_V
`define UDM_INV_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module udm_inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output Y;
    input  A;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    not not0 (Y, A);

`ifndef FUNCTIONAL
    specify
        (A -=> Y) = (0, 0);
    endspecify
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif
