// behavioural model of udm_tffpc_1, not generated; the specify delays come with its Liberty tables
`ifndef UDM_TFFPC_1_V
`define UDM_TFFPC_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module udm_tffpc_1 (
    Q,
    Q_N,
    CLK,
    PRE_B,
    CLR_B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output Q;
    output Q_N;
    input  CLK;
    input  PRE_B;
    input  CLR_B;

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

    reg state;
    reg [1:0] seen;  // an event with PRE_B and CLR_B as last seen is a rising CLK

    // With PRE_B and CLR_B both low, preset dominates (Q = 1, Q_N = 0), the static state that ngspice
    // gives on the cell at tt and ss. Releasing PRE_B first leaves the clear in force.
    always @(posedge CLK or negedge PRE_B or posedge PRE_B or negedge CLR_B or posedge CLR_B) begin
        if (!PRE_B)
            state <= 1'b1;
        else if (!CLR_B)
            state <= 1'b0;
        else if ({PRE_B, CLR_B} === seen)
            state <= ~state;
        seen <= {PRE_B, CLR_B};
    end

    assign Q = state;
    assign Q_N = ~state;

endmodule
`endcelldefine

`default_nettype wire
`endif
