// Map Yosys $_NOT_ onto the ASAP7 inverter (used by yosys/map.tcl, see there why).
module \$_NOT_ (input A, output Y);
  INVx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
