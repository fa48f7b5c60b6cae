// Flop map for sg13g2_stdcell

// Map a reset flop one to one
module $_DFF_PN0_ (input D, input C, input R, output Q);
  sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

// Take a set flop from the inverted output of a reset flop
// The kit's one flop with a set input is a dont_use scan cell, and Yosys would otherwise follow a
// reset flop with an inverter, a gate between the flop and a switch-control port.
module $_DFF_PN1_ (input D, input C, input R, output Q);
  wire inverted;
  $_NOT_ invert (.A(D), .Y(inverted));
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(inverted), .RESET_B(R), .Q(), .Q_N(Q));
endmodule
