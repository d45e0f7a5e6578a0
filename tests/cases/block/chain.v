// two inverters and a NAND2, with a bus port and a block comment
module chain (a, b, y);
    input a;
    input [1:0] b;
    output y;

    wire n1, n2;
    /* the first stage */
    udm_inv_1 first (.A(a), .Y(n1));
    udm_nand2_1 second (.A(n1),
                        .B(b[1]), .Y(n2));
    udm_inv_1 third (.A(n2), .Y(y));
endmodule
