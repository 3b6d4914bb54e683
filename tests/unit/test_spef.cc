#include <gtest/gtest.h>

#include "deck/netlist.hh"
#include "deck/spef.hh"

using namespace mural;

namespace {
const char* kTop = R"(module top (clk, a, y);
  input clk, a;
  output y;
  wire n1, n2;
  INV u1 (.A(a), .Y(n1));
  INV u2 (.A(n1), .Y(n2));
  DFF r1 (.CLK(clk), .D(n2), .QN(y));
endmodule
)";
std::string dir(const std::string& cell, const std::string& pin) {
  return pin == "Y" || pin == "QN" ? "output" : "input";
}
}  // namespace

TEST(Spef, LumpedCapOnTheDriverAndZeroOhmToEachLoad) {
  const auto s = deck::write_spef(deck::parse_verilog(kTop), dir, {"n*"}, 1.5);
  EXPECT_NE(s.find("*DESIGN \"top\""), std::string::npos);
  EXPECT_NE(s.find("*C_UNIT 1 FF"), std::string::npos);
  EXPECT_NE(s.find("*D_NET n1 1.5\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 1.5\n*RES\n1 u1:Y u2:A 0\n*END\n"),
            std::string::npos);
  EXPECT_NE(s.find("*D_NET n2 1.5\n*CONN\n*I u2:Y O\n*I r1:D I\n"), std::string::npos);
  EXPECT_EQ(s.find("*D_NET y"), std::string::npos);  // only the nets the patterns name
}

TEST(Spef, RefusesWhatItCannotWrite) {
  const auto m = deck::parse_verilog(kTop);
  EXPECT_THROW(deck::write_spef(m, dir, {"x*"}, 1.0), deck::NetlistError);  // matches no net
  // every pin an input: n1 has no driver
  EXPECT_THROW(deck::write_spef(m, [](auto&, auto&) { return std::string("input"); }, {"n1"}, 1.0),
               deck::NetlistError);
  // every pin an output: n1 has two drivers
  EXPECT_THROW(deck::write_spef(m, [](auto&, auto&) { return std::string("output"); }, {"n1"}, 1.0),
               deck::NetlistError);
  EXPECT_THROW(deck::write_spef(m, dir, {"n1"}, -1.0), deck::NetlistError);
}
