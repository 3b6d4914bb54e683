// Issue 26: catalogue rows checked when read (roles against the state, pins against the kit's
// netlist, corners against the kit's model cards), the logic report a build needs, the atomic
// write, and the command table (--help, unknown options). Each check with a case just inside
// and one just past.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "app/commands.hh"
#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "kit/kit.hh"
#include "util/files.hh"

namespace cat = mural::catalogue;
namespace app = mural::app;
namespace fs = std::filesystem;

namespace {

std::string write(const std::string& name, const std::string& body) {
  const std::string p = ::testing::TempDir() + "/" + name;
  std::ofstream(p) << body;
  return p;
}

const char* kHead = R"L(library (t) {
  mural_corner (TT) { model_card : "7nm_TT.pm"; nldm : "TT"; mural_scenarios : "fresh"; }
  mural_scenario (fresh) { condition : none; age : "0"; }
)L";

// A row of the kit's flop DFFHQNx1_ASAP7_75t_R (ports CLK, D, QN) with its pin and logic lines.
std::string flop(const std::string& clk_pin, const std::string& clocked_on, const std::string& d_role = "data",
                 const std::string& next = "!D") {
  return "  cell (DFFHQNx1_ASAP7_75t_R) { mural_family : SEQ; mural_corners : \"TT\";\n"
         "    ff (IQN, IQNN) { clocked_on : \"" + clocked_on + "\"; next_state : \"" + next + "\"; }\n"
         "    pin (" + clk_pin + ") { direction : input; clock : true; }\n"
         "    pin (D) { direction : input; nextstate_type : " + d_role + "; }\n"
         "    pin (QN) { direction : output; function : \"IQN\"; }\n  }\n";
}

std::string catalogue_with(const std::string& name, const std::string& rows, const std::string& corners = "") {
  return write(name, std::string(kHead) + corners + rows + "}\n");
}

std::string refusal(const std::string& path) {
  try {
    cat::read(path);
  } catch (const cat::CatalogueError& e) {
    return e.what();
  }
  return "";
}

const mural::kit::Kit& kit() {
  static const mural::kit::Kit k(mural::kit::default_root());  // throws nokit without $PDK_ROOT: a failure
  return k;
}

std::string kit_refusal(const std::string& path) {
  const auto c = cat::read(path);
  try {
    app::check_rows_against_kit(c, kit());
  } catch (const cat::CatalogueError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(Rows, RolesAgainstTheState) {
  // Inside: the clock pin is what clocked_on names, the data pin what next_state names.
  EXPECT_EQ(refusal(catalogue_with("roles-ok.lib", flop("CLK", "CLK"))), "");
  // Past: a clock pin clocked_on does not name (clocked_on names another pin: CLKK is no pin).
  std::string m = refusal(catalogue_with("roles-clkk.lib", flop("CLK", "CLKK")));
  EXPECT_NE(m.find("CLKK"), std::string::npos) << m;
  EXPECT_NE(m.find("line 4"), std::string::npos) << m;
  // Past: a data pin next_state does not name.
  m = refusal(catalogue_with("roles-data.lib", flop("CLK", "CLK", "data", "1")));
  EXPECT_NE(m.find("pin D has nextstate_type data"), std::string::npos) << m;
  // Past: a pin clocked_on names that carries no clock : true.
  m = refusal(catalogue_with("roles-noclock.lib",
                             "  cell (X) { mural_family : SEQ; mural_corners : \"TT\";\n"
                             "    ff (IQN, IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; }\n"
                             "    pin (CLK) { direction : input; }\n"
                             "    pin (D) { direction : input; nextstate_type : data; }\n"
                             "    pin (QN) { direction : output; function : \"IQN\"; }\n  }\n"));
  EXPECT_NE(m.find("pin CLK is named by clocked_on"), std::string::npos) << m;
  // Past: a role on an output.
  m = refusal(catalogue_with("roles-out.lib", "  cell (I) { mural_family : INVBUF; mural_corners : \"TT\";\n"
                                              "    pin (A) { direction : input; }\n"
                                              "    pin (Y) { direction : output; function : \"!A\"; clock : true; } }\n"));
  EXPECT_NE(m.find("roles of an input"), std::string::npos) << m;
}

TEST(Rows, GarbledRowNamesTheFileAndLine) {
  const std::string p = catalogue_with("garbled.lib", "  cell (I) { mural_family : INVBUF; mural_corners : \"TT\";\n"
                                                      "    pin (A) { direction input; }\n"
                                                      "    pin (Y) { direction : output; function : \"!A\"; } }\n");
  const std::string m = refusal(p);
  EXPECT_NE(m.find(p), std::string::npos) << m;
  EXPECT_NE(m.find("line 5, in the row cell (I) of line 4"), std::string::npos) << m;
  // A function that does not parse.
  const std::string q = catalogue_with("garbled-fn.lib", "  cell (I) { mural_family : INVBUF; mural_corners : \"TT\";\n"
                                                         "    pin (A) { direction : input; }\n"
                                                         "    pin (Y) { direction : output; function : \"!(A\"; } }\n");
  const std::string n = refusal(q);
  EXPECT_NE(n.find("pin (Y) of cell I"), std::string::npos) << n;
  EXPECT_NE(n.find("function"), std::string::npos) << n;
}

TEST(Rows, PinsAndCellsAgainstTheKit) {
  // Inside: the kit's flop, its ports CLK, D, QN.
  EXPECT_EQ(kit_refusal(catalogue_with("kit-ok.lib", flop("CLK", "CLK"))), "");
  // Past: CLKK in pin and clocked_on, consistent in the row, but no port of the netlist.
  std::string p = catalogue_with("kit-clkk.lib", flop("CLKK", "CLKK"));
  std::string m = kit_refusal(p);
  EXPECT_NE(m.find("pin (CLKK) is not a port of the kit netlist"), std::string::npos) << m;
  EXPECT_NE(m.find(p + " line 4, cell (DFFHQNx1_ASAP7_75t_R)"), std::string::npos) << m;
  // Past: a cell the kit does not hold.
  std::string rows = flop("CLK", "CLK");
  rows.replace(rows.find("DFFHQNx1_ASAP7_75t_R"), 20, "nokitx1");
  m = kit_refusal(catalogue_with("kit-nokit.lib", rows));
  EXPECT_NE(m.find("cell (nokitx1): the kit netlist"), std::string::npos) << m;
  EXPECT_NE(m.find("has no subckt nokitx1"), std::string::npos) << m;
  // Past: a corner whose model card the kit lacks.
  m = kit_refusal(catalogue_with("kit-corner.lib", flop("CLK", "CLK"),
                                 "  mural_corner (XX) { model_card : \"7nm_XX.pm\"; nldm : \"XX\"; mural_scenarios : \"fresh\"; }\n"));
  EXPECT_NE(m.find("mural_corner (XX): the kit has no model card 7nm_XX.pm"), std::string::npos) << m;
  EXPECT_NE(m.find("line 4"), std::string::npos) << m;
}

TEST(Rows, LogicSignatureFollowsTheRow) {
  const auto a = cat::read(catalogue_with("sig-a.lib", flop("CLK", "CLK"))).cell("DFFHQNx1_ASAP7_75t_R");
  const auto b = cat::read(catalogue_with("sig-b.lib", flop("CLK", "CLK"))).cell("DFFHQNx1_ASAP7_75t_R");
  const auto c = cat::read(catalogue_with("sig-c.lib", flop("CLK", "CLK", "data", "D"))).cell("DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(cat::logic_signature(a), cat::logic_signature(b));
  EXPECT_NE(cat::logic_signature(a), cat::logic_signature(c));
  EXPECT_NE(cat::logic_signature(c).find("next_state \"D\""), std::string::npos) << cat::logic_signature(c);
}

TEST(Rows, LogicReportRequiredAndOfThisRow) {
  const auto row = cat::read(catalogue_with("req.lib", flop("CLK", "CLK"))).cell("DFFHQNx1_ASAP7_75t_R");
  const std::string run = ::testing::TempDir() + "/req-run";
  fs::remove_all(run);
  auto refused = [&] {
    try {
      app::require_logic(run, row, "TT", "char");
    } catch (const std::exception& e) {
      return std::string(e.what());
    }
    return std::string();
  };
  // Past: no report; the message names it and the command that makes it.
  std::string m = refused();
  EXPECT_NE(m.find(run + "/logic/DFFHQNx1_ASAP7_75t_R_TT.tsv"), std::string::npos) << m;
  EXPECT_NE(m.find("mural logic --run " + run + " --cell DFFHQNx1_ASAP7_75t_R --corner TT"), std::string::npos) << m;
  // Inside: every window ok, made from this row.
  const std::string base = run + "/logic/DFFHQNx1_ASAP7_75t_R_TT";
  mural::util::write_file(base + ".tsv", "step\tverdict\n0\tok\n1\tok\n");
  mural::util::write_file(base + ".md", std::string("# Logic\n\n") + app::kLogicRowLine + "`" +
                                            cat::logic_signature(row) + "`\n\n| DIFFER: none |\n");
  m = refused();
  EXPECT_NE(m.find("shipped"), std::string::npos) << m;  // a shipped difference still refuses
  mural::util::write_file(base + ".md", std::string("# Logic\n\n") + app::kLogicRowLine + "`" +
                                            cat::logic_signature(row) + "`\n");
  EXPECT_EQ(refused(), "");
  // Past: a window not ok.
  mural::util::write_file(base + ".tsv", "step\tverdict\n0\tok\n1\tMISMATCH\n");
  m = refused();
  EXPECT_NE(m.find("failed (1 of 2"), std::string::npos) << m;
  // Past: a report of another row of the cell.
  mural::util::write_file(base + ".tsv", "step\tverdict\n0\tok\n");
  const auto other = cat::read(catalogue_with("req-d.lib", flop("CLK", "CLK", "data", "D"))).cell("DFFHQNx1_ASAP7_75t_R");
  mural::util::write_file(base + ".md", std::string(app::kLogicRowLine) + "`" + cat::logic_signature(other) + "`\n");
  m = refused();
  EXPECT_NE(m.find("made from another row"), std::string::npos) << m;
}

TEST(Rows, WriteFileNeverLeavesAPart) {
  const std::string p = ::testing::TempDir() + "/atomic.txt";
  mural::util::write_file(p, "good\n");
  // Past: the temporary name beside the target cannot be written (a folder stands there).
  const std::string tmp = p + ".tmp." + std::to_string(::getpid());
  fs::create_directories(tmp);
  EXPECT_THROW(mural::util::write_file(p, "bad\n"), std::runtime_error);
  EXPECT_EQ(mural::util::read_file(p), "good\n");
  fs::remove_all(tmp);
  // Inside: it can, and the whole new text replaces the old.
  mural::util::write_file(p, "new\n");
  EXPECT_EQ(mural::util::read_file(p), "new\n");
  EXPECT_FALSE(fs::exists(tmp));
}

TEST(Commands, HelpListsEveryCommandAndItsOptions) {
  const std::string u = app::usage();
  for (auto& c : app::commands()) {
    EXPECT_NE(u.find(std::string("  ") + c.name + " "), std::string::npos) << c.name;
    const std::string h = app::help(c);
    EXPECT_NE(h.find("options:"), std::string::npos) << c.name;
    EXPECT_NE(h.find("example:\n  mural " + std::string(c.name) + " "), std::string::npos) << h;
  }
  const std::string h = app::help(*app::command("char"));
  for (const char* o : {"--run", "--cell", "--corner", "--scenario", "--netlist", "--scope"})
    EXPECT_NE(h.find(o), std::string::npos) << o;
}

TEST(Commands, AnUnknownOptionNamesTheValidOnes) {
  const auto& logic = *app::command("logic");
  EXPECT_NO_THROW(app::check_options(logic, {{"run", "r"}, {"cell", "c"}, {"corner", "TT"}}));
  try {
    app::check_options(logic, {{"run", "r"}, {"cel", "c"}});
    ADD_FAILURE() << "--cel accepted";
  } catch (const std::invalid_argument& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("unknown option --cel for mural logic"), std::string::npos) << m;
    EXPECT_NE(m.find("--run --kit --cache --cell --corner"), std::string::npos) << m;
  }
  EXPECT_EQ(app::command("nosuchcommand"), nullptr);
  EXPECT_THROW(app::dispatch("nosuchcommand", {}), std::invalid_argument);
}
