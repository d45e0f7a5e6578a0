module ring (en, out);
    input en;
    output out;

    wire r_0, r_1, r_2;
    udm_nand2_1 gate (.A(en), .B(r_2), .Y(r_0));
    udm_inv_1 first (.A(r_0), .Y(r_1));
    udm_inv_1 second (.A(r_1), .Y(r_2));
    udm_inv_1 tap (.A(r_2), .Y(out));
endmodule
