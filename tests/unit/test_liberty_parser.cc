#include <gtest/gtest.h>
#include <zlib.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "liberty/liberty.hh"

namespace lib = mural::liberty;

namespace {

std::string case_path(const std::string& name) {
  return std::string(MURAL_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// Path of a shipped ASAP7 Liberty file; fails the test with "nokit" if absent.
std::string kit_lib(const std::string& name) {
  const char* flow = std::getenv("FLOW_HOME");
  std::string path = flow ? std::string(flow) + "/platforms/asap7/lib/NLDM/" + name : "";
  if (path.empty() || !std::ifstream(path)) ADD_FAILURE() << "nokit";
  return path;
}

std::string error_of(const std::string& path) {
  try {
    lib::parse_file(path);
  } catch (const lib::Error& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(LibertyParser, SyntaxFeatures) {
  lib::Group g = lib::parse_file(case_path("syntax.lib"));
  EXPECT_EQ(g.type, "library");
  ASSERT_EQ(g.args.size(), 1u);
  EXPECT_EQ(g.args[0], "syntax_test");
  EXPECT_EQ(g.line, 4);
  const lib::Attr* def = g.attr("define");
  ASSERT_NE(def, nullptr);
  EXPECT_TRUE(def->complex);
  EXPECT_EQ(def->values, (std::vector<std::string>{"my_attr", "pin", "string"}));
  const lib::Attr* tu = g.attr("time_unit");
  ASSERT_NE(tu, nullptr);
  EXPECT_FALSE(tu->complex);
  EXPECT_EQ(tu->value, "1ps");
  EXPECT_EQ(tu->line, 6);
  EXPECT_EQ(g.attr("capacitive_load_unit")->values, (std::vector<std::string>{"1", "ff"}));

  // ';' left out at the end of a line, as OpenSTA accepts.
  EXPECT_EQ(g.find("cell", "T1")->attr("area")->value, "0.5");
  const lib::Group* y = g.child("cell", "T1", g.file).find("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->attr("my_attr")->value, "a, b");
  EXPECT_EQ(y->attr("function")->value, "!A");
  const lib::Group* cr = y->find("timing")->find("cell_rise");
  ASSERT_NE(cr, nullptr);
  // Continuation lines: values is one attribute with two row strings.
  EXPECT_EQ(cr->attr("values")->values, (std::vector<std::string>{"1, 2, 3", "4, 5, 6"}));
  const lib::Attr* note = g.find("cell", "T1")->find("pin", "A")->attr("note");
  EXPECT_EQ(note->values, (std::vector<std::string>{"x, y", "z"}));
  EXPECT_EQ(g.find("cell", "T2"), nullptr);
  EXPECT_EQ(g.find_all("lu_table_template").size(), 1u);
}

TEST(LibertyParser, ErrorsNameFileAndLine) {
  std::string e = error_of(case_path("syntax_missing_semi.lib"));
  EXPECT_NE(e.find("syntax_missing_semi.lib:3:"), std::string::npos) << e;
  EXPECT_NE(e.find("area"), std::string::npos) << e;
  e = error_of(case_path("syntax_unclosed.lib"));
  EXPECT_NE(e.find("syntax_unclosed.lib:"), std::string::npos) << e;
  EXPECT_NE(e.find("end of file"), std::string::npos) << e;
  e = error_of(case_path("does_not_exist.lib"));
  EXPECT_NE(e.find("cannot open"), std::string::npos) << e;
  EXPECT_THROW(lib::parse_text("library (a) { x : \"open ; }", "t"), lib::Error);
  lib::Group g = lib::parse_text("library (a) { }", "t");
  EXPECT_THROW(g.child("cell", "nope", "t"), lib::Error);
}

TEST(LibertyParser, Gzip) {
  std::string text = read_text(case_path("syntax.lib"));
  std::string path = testing::TempDir() + "mural_syntax.lib.gz";
  gzFile f = gzopen(path.c_str(), "wb");
  ASSERT_NE(f, nullptr);
  ASSERT_EQ(gzwrite(f, text.data(), text.size()), int(text.size()));
  gzclose(f);
  lib::Group g = lib::parse_file(path);
  std::remove(path.c_str());
  EXPECT_EQ(g.args[0], "syntax_test");
  EXPECT_NE(g.find("cell", "T1"), nullptr);
}

TEST(LibertyParser, ShippedKitFilesQuickly) {
  for (const char* name : {"asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
                           "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"}) {
    std::string path = kit_lib(name);
    if (path.empty()) continue;
    auto t0 = std::chrono::steady_clock::now();
    lib::Group g = lib::parse_file(path);
    double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    EXPECT_LT(s, 1.0) << name;
    EXPECT_EQ(g.type, "library");
    EXPECT_GT(g.find_all("cell").size(), 10u) << name;
  }
  std::string seq = kit_lib("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib");
  if (seq.empty()) return;
  lib::Group g = lib::parse_file(seq);
  const lib::Group* qn = g.find("cell", "DFFHQNx1_ASAP7_75t_R")->find("pin", "QN");
  ASSERT_NE(qn, nullptr);
  EXPECT_EQ(qn->attr("direction")->value, "output");
}
