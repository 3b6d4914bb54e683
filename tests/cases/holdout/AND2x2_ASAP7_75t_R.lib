  /* A combinational cell the catalogue does not hold (the CI-size hold-out: seconds of
     ngspice where a flop takes minutes); tests/signoff/holdout_cell.sh. */
  cell (AND2x2_ASAP7_75t_R) {
    mural_family : SIMPLE;
    mural_corners : "TT";
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "(A * B)"; }
  }
