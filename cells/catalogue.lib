/* Mural's catalogue: the rows the chain is built from.
 *
 * Liberty syntax, read by Mural's own Liberty parser (src/liberty/parser.cc) and checked by
 * src/catalogue/catalogue.cc. Why Liberty and not a plain table: a cell's logic is written in
 * Liberty's own words (function, ff, latch, statetable), which a table would have to quote
 * anyway, and the pin roles are Liberty's own attributes:
 *   clock : true                       the clock pin
 *   nextstate_type : data              the data pin (also scan_in, scan_enable, preset, clear)
 *   clock_gate_enable_pin : true       a clock gate's enable; clock_gate_test_pin : true, its test
 * An asynchronous control's polarity is its ff/latch's clear or preset expression ("!RESETN").
 * The arcs to characterise are derived from the roles and the logic (src/catalogue/arcs.cc):
 * nothing below lists an arc. Only mural_* attributes are Mural's own.
 *
 * Rows:
 *   mural_corner (NAME)    a process corner: the kit's model card and the token of the shipped
 *                          NLDM files of that corner; VDD, temperature and thresholds are read
 *                          from the shipped SEQ header of that corner, never typed here.
 *                          mural_scenarios: the ageing scenarios characterised at that corner.
 *   mural_scenario (NAME)  an ageing scenario: condition (WC, Nom, BC of Rossi et al.; none for
 *                          fresh) and age. mural_use : unseen marks the ageing points that the
 *                          sensitivity prediction never saw (never written into Liberty);
 *                          mural_ci : true puts one of them in the CI sample.
 *   cell (NAME)            a kit cell: mural_family (the shipped NLDM family holding it),
 *                          mural_corners (where it is characterised), mural_scenarios (the
 *                          scenarios it is characterised at, of its corners'; absent: all),
 *                          pins and logic;
 *                          mural_ci, the CI sample of its builds ("corner:scenario" words,
 *                          "corner:*" for all of a corner's scenarios, "none"; absent: all);
 *                          mural_bench : true puts it in `make bench`'s sample; mural_sens :
 *                          true has its aged values predicted from sensitivities (mural sens).
 *                          CI runs on 2 cores within 60 minutes, so it characterises a fixed
 *                          sample: the pipeline's five cells fresh, at WC 10 years and at
 *                          BC 1 year (two conditions, one age each; the STA lifetime of each
 *                          condition interpolates between fresh and its age), the unseen
 *                          point WC 2 years, and the FF/SS corners on INVx1 and NAND2xp33;
 *                          `make` builds every row.
 * Adding a cell that the kit and its shipped library hold is one cell group here; see README.
 */
library (mural_catalogue) {
  define (mural_family, cell, string);
  define (mural_corners, cell, string);
  define (mural_scenarios, cell, string);
  define (mural_ci, cell, string);
  define (mural_bench, cell, boolean);
  define (mural_sens, cell, boolean);
  define (mural_ci, mural_scenario, boolean);

  mural_corner (TT) { model_card : "7nm_TT.pm"; nldm : "TT"; mural_scenarios : "fresh wc_1mo wc_1y wc_10y nom_1mo nom_1y nom_10y bc_1mo bc_1y bc_10y"; }
  mural_corner (FF) { model_card : "7nm_FF.pm"; nldm : "FF"; mural_scenarios : "fresh"; }
  mural_corner (SS) { model_card : "7nm_SS.pm"; nldm : "SS"; mural_scenarios : "fresh"; }

  /* Rossi et al.'s three conditions (WC 100 C alpha 0.75, Nom 75 C 0.5, BC 50 C 0.25) at the
   * brief's three ages; each pMOS shifted by its own stress ratio (mural stress). */
  mural_scenario (fresh)   { condition : none; age : "0"; }
  mural_scenario (wc_1mo)  { condition : WC; age : "1 month"; }
  mural_scenario (wc_1y)   { condition : WC; age : "1 year"; }
  mural_scenario (wc_10y)  { condition : WC; age : "10 years"; }
  mural_scenario (nom_1mo) { condition : Nom; age : "1 month"; }
  mural_scenario (nom_1y)  { condition : Nom; age : "1 year"; }
  mural_scenario (nom_10y) { condition : Nom; age : "10 years"; }
  mural_scenario (bc_1mo)  { condition : BC; age : "1 month"; }
  mural_scenario (bc_1y)   { condition : BC; age : "1 year"; }
  mural_scenario (bc_10y)  { condition : BC; age : "10 years"; }
  /* Ageing points the sensitivity prediction never saw (never a Liberty file). */
  mural_scenario (wc_2y)   { condition : WC; age : "2 years"; mural_use : unseen; mural_ci : true; }
  mural_scenario (nom_3y)  { condition : Nom; age : "3 years"; mural_use : unseen; }
  mural_scenario (bc_5y)   { condition : BC; age : "5 years"; mural_use : unseen; }

  cell (INVx1_ASAP7_75t_R) {
    mural_family : INVBUF;
    mural_bench : true;
    mural_corners : "TT FF SS";
    mural_ci : "TT:fresh TT:wc_10y TT:bc_1y FF:fresh SS:fresh";
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  /* A buffer: ABC's mappers want one (its genlib reader warns without it, and &nf, the last
     step of Yosys's default abc -liberty script, cannot run). */
  cell (BUFx2_ASAP7_75t_R) {
    mural_family : INVBUF;
    mural_corners : "TT FF SS";
    mural_ci : "TT:fresh TT:wc_10y TT:bc_1y FF:fresh SS:fresh";
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A"; }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    mural_family : SIMPLE;
    mural_corners : "TT FF SS";
    mural_ci : "TT:fresh TT:wc_10y TT:bc_1y FF:fresh SS:fresh";
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A * B)"; }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    mural_family : SIMPLE;
    mural_corners : "TT FF SS";
    mural_ci : "TT:fresh TT:wc_10y TT:bc_1y FF:fresh SS:fresh";
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A + B)"; }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_bench : true;
    mural_sens : true;
    mural_corners : "TT FF SS";
    mural_ci : "TT:fresh TT:wc_10y TT:bc_1y FF:fresh SS:fresh";
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (QN) { direction : output; function : "IQN"; }
  }
  cell (DFFHQNx3_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_corners : "TT FF SS";
    mural_ci : "none";
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (QN) { direction : output; function : "IQN"; }
  }
  cell (DFFLQNx2_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_corners : "TT FF SS";
    mural_ci : "TT:fresh";
    ff (IQN, IQNN) { clocked_on : "!CLK"; next_state : "!D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (QN) { direction : output; function : "IQN"; }
  }
  /* The latches: a positive (DHL, open while CLK is high) and a negative one (DLL). Their
   * arcs: CLK->Q on the opening edge, D->Q while open, setup and hold of D against the
   * closing edge, the opening pulse's width (src/cell/library.cc, derive_latch). */
  cell (DHLx1_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_corners : "TT";
    mural_ci : "TT:fresh";
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (DLLx1_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_corners : "TT";
    mural_ci : "TT:fresh";
    latch (IQ, IQN) { enable : "!CLK"; data_in : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  /* The scan flop: next_state is the scan mux (SE selects SI), inverted on QN. Setup and hold of
   * D, SE and SI, each the worst over the states of the other two that sensitise it. */
  cell (SDFHx2_ASAP7_75t_R) {
    mural_family : SEQ;
    mural_corners : "TT";
    mural_scenarios : "fresh wc_1mo wc_1y wc_10y";
    mural_ci : "none";
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "(!D * !SE) + (!D * !SI) + (SE * !SI)"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (SE) { direction : input; nextstate_type : scan_enable; }
    pin (SI) { direction : input; nextstate_type : scan_in; }
    pin (QN) { direction : output; function : "IQN"; }
  }
}
