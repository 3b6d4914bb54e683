// The catalogue as data (cells/catalogue.lib): its rows read and checked, Liberty Boolean
// expressions, arcs derived from pin roles and logic, and bad rows refused naming the row.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "catalogue/catalogue.hh"
#include "catalogue/logic.hh"
#include "cell/library.hh"

namespace cat = mural::catalogue;
namespace cell = mural::cell;

namespace {

std::string write(const std::string& name, const std::string& body) {
  const std::string p = ::testing::TempDir() + "/" + name;
  std::ofstream(p) << body;
  return p;
}

const char* kRows = R"L(library (t) {
  mural_corner (TT) { model_card : "7nm_TT.pm"; nldm : "TT"; mural_scenarios : "fresh wc_1y"; }
  mural_scenario (fresh) { condition : none; age : "0"; }
  mural_scenario (wc_1y) { condition : WC; age : "1 year"; }
  mural_scenario (nom_1y) { condition : Nom; age : "1 year"; mural_use : unseen; }
)L";

std::string lib_with(const std::string& cells) { return std::string(kRows) + cells + "}\n"; }

const char* kInv = R"L(  cell (INV) { mural_family : INVBUF; mural_corners : "TT";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
)L";

void expect_refused(const std::string& name, const std::string& cells, const std::string& what) {
  try {
    cat::read(write(name, lib_with(cells)));
    ADD_FAILURE() << name << ": accepted";
  } catch (const cat::CatalogueError& e) {
    EXPECT_NE(std::string(e.what()).find(what), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("line "), std::string::npos) << "names no line: " << e.what();
  }
}

}  // namespace

TEST(Logic, LibertyOperatorsAndPrecedence) {
  const cat::Expr e("!(A * B) + C");
  EXPECT_EQ(e.variables(), (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_TRUE(e.eval({{"A", 0}, {"B", 1}, {"C", 0}}));
  EXPECT_FALSE(e.eval({{"A", 1}, {"B", 1}, {"C", 0}}));
  EXPECT_TRUE(cat::Expr("A B").eval({{"A", 1}, {"B", 1}}));   // a blank is and
  EXPECT_FALSE(cat::Expr("A'").eval({{"A", 1}}));            // trailing ' is not
  EXPECT_TRUE(cat::Expr("A ^ B").eval({{"A", 1}, {"B", 0}}));
  EXPECT_TRUE(cat::Expr("A | B & 0").eval({{"A", 1}, {"B", 1}}));  // and binds tighter than or
  EXPECT_THROW(cat::Expr("A * (B"), cat::LogicError);
  EXPECT_THROW(cat::Expr("A +"), cat::LogicError);
  EXPECT_THROW(cat::Expr("A").eval({}), cat::LogicError);
  EXPECT_EQ(cat::unateness(cat::Expr("!(A * B)"), "A", {"B"}), "negative_unate");
  EXPECT_EQ(cat::unateness(cat::Expr("A * B"), "A", {"B"}), "positive_unate");
  EXPECT_EQ(cat::unateness(cat::Expr("A ^ B"), "A", {"B"}), "non_unate");
  EXPECT_EQ(cat::unateness(cat::Expr("B"), "A", {"B"}), "");
}

TEST(Catalogue, RowsAndBuilds) {
  const auto c = cat::read(write("rows.lib", lib_with(kInv)));
  ASSERT_EQ(c.cells.size(), 1u);
  EXPECT_EQ(c.scenario("wc_1y").age_s, 365.25 * 86400);
  EXPECT_TRUE(c.scenario("nom_1y").unseen);
  const auto b = c.builds();
  ASSERT_EQ(b.size(), 2u);
  EXPECT_EQ(b[1].cell + b[1].corner + b[1].scenario, "INVTTwc_1y");
}

TEST(Catalogue, TheRepositoryCatalogueHoldsTheBriefsCornersAndAges) {
  const auto& c = cat::get();
  EXPECT_EQ(c.corner_names(), (std::vector<std::string>{"TT", "FF", "SS"}));
  EXPECT_EQ(c.corners.at(0).scenarios, (std::vector<std::string>{"fresh", "wc_1mo", "wc_1y", "wc_10y", "nom_1mo", "nom_1y",
                                                                "nom_10y", "bc_1mo", "bc_1y", "bc_10y"}));
  EXPECT_NEAR(c.scenario("wc_1mo").age_s, 365.25 * 86400 / 12, 1e-6);
  EXPECT_NEAR(c.scenario("wc_10y").age_s, 10 * 365.25 * 86400, 1e-3);
  for (auto& k : c.corners) EXPECT_EQ(k.model_card, "7nm_" + k.name + ".pm");
}

TEST(Catalogue, BadRowsAreRefusedNamingTheRow) {
  expect_refused("dup.lib", std::string(kInv) + kInv, "cell named twice");
  expect_refused("corner.lib", R"L(  cell (X) { mural_family : INVBUF; mural_corners : "XX";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
)L", "corner XX is not a row");
  expect_refused("func.lib", R"L(  cell (X) { mural_family : INVBUF; mural_corners : "TT";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!(A"; } }
)L", "function");
  expect_refused("var.lib", R"L(  cell (X) { mural_family : INVBUF; mural_corners : "TT";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!B"; } }
)L", "names B, not a pin");
  expect_refused("role.lib", R"L(  cell (X) { mural_family : SEQ; mural_corners : "TT";
    pin (A) { direction : input; nextstate_type : enable; } pin (Y) { direction : output; function : "A"; } }
)L", "nextstate_type enable");
  expect_refused("ci.lib", R"L(  cell (X) { mural_family : INVBUF; mural_corners : "TT"; mural_ci : "FF:fresh";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
)L", "mural_ci names FF:fresh");
  expect_refused("st.lib", R"L(  cell (X) { mural_family : SEQ; mural_corners : "TT";
    statetable ("A", "S") { table : "L : - : L"; }
    pin (A) { direction : input; } pin (Y) { direction : output; function : "A"; } }
)L", "statetable");
  EXPECT_THROW(cat::read(write("empty.lib", lib_with(""))), cat::CatalogueError);  // needs cells
}

// Arcs come from the roles and the logic of the repository's rows, never a list.
TEST(Catalogue, ArcsDerivedFromRolesAndLogic) {
  const auto& nand = cell::spec("NAND2xp33_ASAP7_75t_R");
  ASSERT_EQ(nand.arcs.size(), 2u);
  EXPECT_EQ(nand.arcs[0].timing_sense, "negative_unate");
  EXPECT_EQ(nand.arcs[0].ties.at("B"), 1);  // non-controlling
  EXPECT_EQ(cell::spec("NOR2xp33_ASAP7_75t_R").arcs[1].ties.at("A"), 0);
  EXPECT_EQ(cell::spec("BUFx2_ASAP7_75t_R").arcs[0].timing_sense, "positive_unate");
  const auto& dff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  ASSERT_EQ(dff.arcs.size(), 1u);
  EXPECT_EQ(dff.arcs[0].kind, cell::Kind::ClockEdge);
  EXPECT_EQ(dff.arcs[0].timing_type, "rising_edge");
  ASSERT_EQ(dff.constraints.size(), 2u);
  EXPECT_EQ(dff.constraints[0].kind, cell::Kind::SetupHold);
  EXPECT_EQ(dff.constraints[0].data, "D");
  EXPECT_EQ(dff.constraints[1].kind, cell::Kind::MinPulseWidth);
  const auto& neg = cell::spec("DFFLQNx2_ASAP7_75t_R");
  EXPECT_EQ(neg.arcs[0].timing_type, "falling_edge");
  EXPECT_EQ(neg.arcs[0].active, cell::Edge::Fall);
  EXPECT_EQ(neg.constraints[0].timing_type, "setup_falling");
}

// A scan flop's row (not yet in the catalogue): SE and SI are tied where next_state follows D,
// and each data-like pin gets its own setup/hold arc sensitised by the others.
TEST(Catalogue, ScanFlopTiesFoundFromItsLogic) {
  const auto c = cat::read(write("scan.lib", lib_with(R"L(  cell (SDF) { mural_family : SEQ; mural_corners : "TT";
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!((SE * SI) + (!SE * D))"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (SE) { direction : input; nextstate_type : scan_enable; }
    pin (SI) { direction : input; nextstate_type : scan_in; }
    pin (QN) { direction : output; function : "IQN"; } }
)L")));
  const auto s = cell::derive(c.cells.at(0));
  ASSERT_EQ(s.arcs.size(), 1u);
  EXPECT_EQ(s.arcs[0].ties.at("SE"), 0);  // functional mode
  ASSERT_EQ(s.constraints.size(), 4u);    // D, SE, SI setup/hold and the clock's pulse widths
  EXPECT_EQ(s.constraints[2].data, "SI");
  EXPECT_EQ(s.constraints[2].ties.at("SE"), 1);  // SI matters in scan mode only
}

TEST(Catalogue, AnArcNoVectorSensitisesIsRefused) {
  const auto c = cat::read(write("dead.lib", lib_with(R"L(  cell (X) { mural_family : SIMPLE; mural_corners : "TT";
    pin (A) { direction : input; } pin (B) { direction : input; }
    pin (Y) { direction : output; function : "A"; } }
)L")));
  try {
    cell::derive(c.cells.at(0));
    ADD_FAILURE() << "accepted";
  } catch (const cat::CatalogueError& e) {
    EXPECT_NE(std::string(e.what()).find("no input vector sensitises B -> Y"), std::string::npos) << e.what();
  }
}

// Latches (issue 15): CLK->Q on the opening edge, D->Q with the enable tied open, setup and
// hold against the closing edge, the opening pulse's width; the repository's rows.
TEST(Catalogue, LatchArcsFromTheLatchGroup) {
  for (const char* name : {"DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const bool pos = std::string(name).rfind("DHL", 0) == 0;
    const auto& s = cell::spec(name);
    ASSERT_TRUE(s.latch.has_value()) << name;
    EXPECT_FALSE(s.ff.has_value());
    EXPECT_EQ(s.latch->enable, pos ? "CLK" : "!CLK");
    ASSERT_EQ(s.arcs.size(), 2u);
    EXPECT_EQ(s.arcs[0].kind, cell::Kind::ClockEdge);
    EXPECT_EQ(s.arcs[0].timing_type, pos ? "rising_edge" : "falling_edge");
    EXPECT_EQ(s.arcs[0].active, pos ? cell::Edge::Rise : cell::Edge::Fall);
    EXPECT_TRUE(s.arcs[0].latch);
    EXPECT_EQ(s.arcs[1].kind, cell::Kind::Combinational);
    EXPECT_EQ(s.arcs[1].related, "D");
    EXPECT_EQ(s.arcs[1].timing_sense, "positive_unate");
    EXPECT_EQ(s.arcs[1].ties.at("CLK"), pos ? 1 : 0);  // held open
    ASSERT_EQ(s.constraints.size(), 2u);
    EXPECT_EQ(s.constraints[0].kind, cell::Kind::LatchSetupHold);
    EXPECT_EQ(s.constraints[0].timing_type, pos ? "setup_falling" : "setup_rising");  // the closing edge
    EXPECT_EQ(s.constraints[1].kind, cell::Kind::MinPulseWidth);
    EXPECT_TRUE(s.constraints[1].latch);
  }
  // A latch whose data_in is not its data pin, or with another input, is refused naming the row.
  const char* bad = R"L(  cell (L) { mural_family : SEQ; mural_corners : "TT";
    latch (IQ, IQN) { enable : "CLK"; data_in : "!D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; nextstate_type : data; }
    pin (Q) { direction : output; function : "IQ"; } }
)L";
  try {
    cell::derive(cat::read(write("badlatch.lib", lib_with(bad))).cells.at(0));
    ADD_FAILURE() << "accepted";
  } catch (const cat::CatalogueError& e) {
    EXPECT_NE(std::string(e.what()).find("data_in \"!D\" is not the data pin D"), std::string::npos) << e.what();
  }
}

// The scan flop's row: every sensitising state of the other two inputs, per constrained pin.
TEST(Catalogue, ScanFlopStatesAreEveryVectorThatSensitises) {
  const auto& s = cell::spec("SDFHx2_ASAP7_75t_R");
  ASSERT_EQ(s.constraints.size(), 4u);
  using St = std::vector<std::map<std::string, int>>;
  EXPECT_EQ(s.constraints[0].data, "D");
  EXPECT_EQ(s.constraints[0].states, (St{{{"SE", 0}, {"SI", 0}}, {{"SE", 0}, {"SI", 1}}}));
  EXPECT_EQ(s.constraints[1].data, "SE");
  EXPECT_EQ(s.constraints[1].states, (St{{{"D", 1}, {"SI", 0}}, {{"D", 0}, {"SI", 1}}}));
  EXPECT_EQ(s.constraints[2].data, "SI");
  EXPECT_EQ(s.constraints[2].states, (St{{{"D", 0}, {"SE", 1}}, {{"D", 1}, {"SE", 1}}}));
  EXPECT_EQ(s.constraints[0].ties, s.constraints[0].states.front());
  EXPECT_EQ(s.arcs.at(0).ties.at("SE"), 0);  // CLK->QN in functional mode
}

// mural_scenarios on a cell: only those of its corners' scenarios are built; a scenario of
// none of its corners is refused.
TEST(Catalogue, CellScenariosSubsetTheCornersScenarios) {
  const auto c = cat::read(write("cellscen.lib", lib_with(R"L(  cell (INV) { mural_family : INVBUF; mural_corners : "TT"; mural_scenarios : "fresh";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
)L")));
  ASSERT_EQ(c.builds().size(), 1u);
  EXPECT_EQ(c.builds()[0].scenario, "fresh");
  expect_refused("cellscen_bad.lib", R"L(  cell (INV) { mural_family : INVBUF; mural_corners : "TT"; mural_scenarios : "nom_1y";
    pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
)L", "mural_scenarios names nom_1y");
}
