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
  // every placeholder of the arc deck has a value in this set, and no value is spare
  deck::Vars v{{"cell", "C"},   {"related", "A"}, {"output", "Y"},  {"corner", "TT"}, {"slew_ps", "10"},
               {"slew_lo", "0.1"}, {"slew_hi", "0.9"}, {"load_ff", "1"}, {"models", "*"}, {"subckt", "*"},
               {"temp_c", "25"}, {"vdd", "0.7"},  {"related_pwl", "0 0"}, {"ties", ""}, {"ports", "VSS VDD A Y"},
               {"load", "1e-15"}, {"tstep", "1e-12"}, {"tstop", "1e-9"}};
  const std::string d = deck::render_file("comb_arc.sp", v);
  EXPECT_NE(d.find("XDUT VSS VDD A Y C"), std::string::npos);
  EXPECT_NE(d.find(".tran 1e-12 1e-9 uic"), std::string::npos);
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
