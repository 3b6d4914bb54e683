#include <gtest/gtest.h>

#include "deck/template.hh"
#include "spice/cache.hh"

using namespace mural;

TEST(Deck, RendersAndRejectsMissingOrUnusedValues) {
  EXPECT_EQ(deck::render("V1 {{a}} 0 DC {{v}}", {{"a", "n1"}, {"v", "0.7"}}), "V1 n1 0 DC 0.7");
  EXPECT_THROW(deck::render("V1 {{a}} 0", {}), deck::TemplateError);
  EXPECT_THROW(deck::render("V1 a 0", {{"a", "x"}}), deck::TemplateError);
  EXPECT_THROW(deck::render("V1 {{a 0", {{"a", "x"}}), deck::TemplateError);
}

TEST(Deck, ShippedTemplatesRender) {
  // every placeholder of the arc circuit and of the edge commands has a value here, none spare
  deck::Vars v{{"cell", "C"},      {"related", "A"}, {"output", "Y"},      {"corner", "TT"},
               {"scenario", "fresh"}, {"models", "*"}, {"subckt", "*"},     {"temp_c", "25"},
               {"options", "reltol=1e-3"}, {"vdd", "0.7"}, {"ties", ""},    {"ports", "VSS VDD A Y"}};
  const std::string d = deck::render_file("comb_arc.sp", v);
  EXPECT_NE(d.find("XDUT VSS VDD A Y C"), std::string::npos);
  EXPECT_NE(d.find(".options reltol=1e-3"), std::string::npos);
  EXPECT_EQ(d.find(".tran"), std::string::npos) << "the analysis belongs to the job's commands";
  deck::Vars e{{"load", "1e-15"},   {"sources", "alter @va[pulse] = [ 0 0.7 1e-11 1e-11 1e-11 1 2 ]"},
               {"settle_pct", "2"}, {"t_settle_from", "4e-11"}, {"output", "Y"}, {"cmp", "<"},
               {"settle_level", "0.014"}, {"tstep", "1e-13"}, {"tstop", "5e-9"}, {"tmax", "1e-12"}};
  const std::string c = deck::render_file("edge.ctl", e);
  EXPECT_NE(c.find("stop when time > 4e-11 when v(Y) < 0.014"), std::string::npos) << c;
  EXPECT_NE(c.find("tran 1e-13 5e-9 0 1e-12"), std::string::npos) << c;
}

TEST(Cache, KeyFollowsEveryCharacter) {
  EXPECT_EQ(spice::deck_key("a\nb"), spice::deck_key("a\nb"));
  EXPECT_NE(spice::deck_key("a\nb"), spice::deck_key("a\nc"));
  EXPECT_EQ(spice::deck_key("x").size(), 16u);
}

TEST(Cache, StoresAndLoadsVectors) {
  const std::string dir = ::testing::TempDir() + "/mural-cache-test";
  spice::Cache c(dir);
  spice::Result r;
  r.vecs["time"] = {0, 1e-12, 2e-12};
  r.vecs["v(y)"] = {0.7, 0.35, 0};
  c.store("k1", r);
  spice::Result back;
  ASSERT_TRUE(c.load("k1", back));
  EXPECT_EQ(back.at("v(y)"), r.at("v(y)"));
  EXPECT_FALSE(c.load("absent", back));
}
