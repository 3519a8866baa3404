module $_DLATCH_P_(input E, input D, output Q);
    sky130_fd_sc_hd__dlxtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_(input E, input D, output Q);
    sky130_fd_sc_hd__dlxtn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .Q(Q));
endmodule

// the library has no asynchronous-load flip-flop, so a register that loads a port
// under reset becomes a set/reset flip-flop steered by the loaded value
module $_ALDFFE_PNP_(input C, input L, input AD, input D, input E, output Q);
    wire set_n, reset_n;
    $_ORNOT_ set_gate (.A(L), .B(AD), .Y(set_n));
    $_OR_ reset_gate (.A(L), .B(AD), .Y(reset_n));
    $_DFFSRE_PNNP_ _TECHMAP_REPLACE_ (.C(C), .S(set_n), .R(reset_n), .D(D), .E(E), .Q(Q));
endmodule

module $_ALDFF_PN_(input C, input L, input AD, input D, output Q);
    wire set_n, reset_n;
    $_ORNOT_ set_gate (.A(L), .B(AD), .Y(set_n));
    $_OR_ reset_gate (.A(L), .B(AD), .Y(reset_n));
    $_DFFSR_PNN_ _TECHMAP_REPLACE_ (.C(C), .S(set_n), .R(reset_n), .D(D), .Q(Q));
endmodule
