  /* A cell the catalogue does not hold, added as a user would: one cell group (README,
     "Adding a cell"). tests/signoff/holdout_cell.sh appends it to a throwaway copy of
     cells/catalogue.lib and runs the chain and the independent reference on it. */
  cell (DFFHQNx2_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_corners : "TT";
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (QN) { direction : output; function : "IQN"; }
  }
