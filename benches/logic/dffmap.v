module \$_DFF_P_ (input C, D, output Q);
  aperture_dff #(.NEGEDGE(0), .RESET(0)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(1'b0), .Q(Q));
endmodule

module \$_DFF_N_ (input C, D, output Q);
  aperture_dff #(.NEGEDGE(1), .RESET(0)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(1'b0), .Q(Q));
endmodule

module \$_DFF_PN0_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(0), .RESET(1), .RESET_LOW(1), .VALUE(0)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_PN1_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(0), .RESET(1), .RESET_LOW(1), .VALUE(1)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_NN0_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(1), .RESET(1), .RESET_LOW(1), .VALUE(0)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_NN1_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(1), .RESET(1), .RESET_LOW(1), .VALUE(1)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_PP0_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(0), .RESET(1), .RESET_LOW(0), .VALUE(0)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_PP1_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(0), .RESET(1), .RESET_LOW(0), .VALUE(1)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_NP0_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(1), .RESET(1), .RESET_LOW(0), .VALUE(0)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule

module \$_DFF_NP1_ (input C, D, R, output Q);
  aperture_dff #(.NEGEDGE(1), .RESET(1), .RESET_LOW(0), .VALUE(1)) _TECHMAP_REPLACE_ (.C(C), .D(D), .R(R), .Q(Q));
endmodule
