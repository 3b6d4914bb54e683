#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "kit/kit.hh"

using namespace mural;

namespace {
std::string kit_root() {
  try {
    return kit::default_root();
  } catch (const kit::NoKit& e) {
    ADD_FAILURE() << e.what();  // reports nokit; never a silent pass
    return "/nonexistent";
  }
}
}  // namespace

TEST(Kit, UnknownPathIsNokit) {
  try {
    kit::Kit k("/nonexistent/asap7");
    FAIL() << "no error for a missing kit";
  } catch (const kit::NoKit& e) {
    EXPECT_EQ(std::string(e.what()).rfind("nokit", 0), 0u);
  }
}

TEST(Kit, FolderWithoutAsap7IsNokit) {
  const std::string dir = ::testing::TempDir() + "/mural-empty-kit";
  std::filesystem::create_directories(dir);
  EXPECT_THROW(kit::Kit k(dir), kit::NoKit);
}

TEST(Kit, AdapterWritesNgspiceForm) {
  kit::Kit k(kit_root());
  const auto c = k.cell("INVx1_ASAP7_75t_R");
  EXPECT_EQ(c.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  ASSERT_EQ(c.devices.size(), 2u);
  const std::string t = c.text();
  EXPECT_NE(t.find("NM1 "), std::string::npos);
  EXPECT_NE(t.find("nfin=3"), std::string::npos);
  EXPECT_EQ(t.find("W="), std::string::npos);
  EXPECT_EQ(t.find("$X"), std::string::npos);
  EXPECT_NE(t.find(".subckt PM_INVx1_ASAP7_75t_R%A"), std::string::npos);  // parasitics kept
  EXPECT_THROW(k.cell("ASYNC_DFFHx1_ASAP7_75t_R"), kit::NoKit);  // not a kit name
}

TEST(Kit, EditsShiftEveryPmosGateAndScaleOneLength) {
  kit::Kit k(kit_root());
  const auto c = k.cell("DFFHQNx1_ASAP7_75t_R");
  kit::Edits e;
  int pmos = 0;
  for (auto& d : c.devices)
    if (d.model.rfind("pmos", 0) == 0) {
      e.gate_shift[d.name] = 0.05;
      ++pmos;
    }
  e.l_scale["M23"] = 2.0;
  const std::string t = kit::apply(c, e).text();
  int sources = 0;
  for (size_t p = t.find("VNBTI_"); p != std::string::npos; p = t.find("VNBTI_", p + 1)) ++sources;
  EXPECT_EQ(sources, pmos);
  EXPECT_GT(pmos, 5);
  EXPECT_NE(t.find("NM23 "), std::string::npos);
  EXPECT_NE(t.find("l=4e-08"), std::string::npos);
  kit::Edits bad;
  bad.l_scale["M999"] = 2;
  EXPECT_THROW(kit::apply(c, bad), std::runtime_error);
}

TEST(Kit, ModelCardParameters) {
  kit::Kit k(kit_root());
  EXPECT_DOUBLE_EQ(k.model_param("TT", "pmos_rvt", "eot"), 1e-9);
  EXPECT_DOUBLE_EQ(k.model_param("TT", "pmos_rvt", "hfin"), 3.2e-8);
  EXPECT_THROW(k.model_param("TT", "pmos_rvt", "nosuchparam"), kit::NoKit);
}

// The device of a cell is the netlist's L (20 nm in every transistor of ASAP7's cells), not the
// card's default l (21 nm): Milestone 1 and the ageing threshold read it here.
TEST(Kit, DeviceLengthIsTheOneLOfTheCellNetlist) {
  kit::Kit k(kit_root());
  const auto& len = k.device_length();
  EXPECT_DOUBLE_EQ(len.l, 2e-8);
  EXPECT_GT(len.transistors, 3000);  // 3813 in asap7sc7p5t_28_R.sp
  EXPECT_EQ(len.netlist, k.netlist_path());
  for (const char* cell : {"INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"})
    for (auto& d : k.cell(cell).devices) EXPECT_DOUBLE_EQ(d.l, len.l) << cell << " " << d.name;
  EXPECT_DOUBLE_EQ(k.model_param("TT", "pmos_rvt", "l"), 2.1e-8);  // the card's default, not used
  EXPECT_EQ(&k.device_length(), &len);  // read once
}

TEST(Kit, UniformLengthRefusesMixedOrMissingLengths) {
  const std::string ok =
      "* a comment M9 l=1\n.subckt A a b\nM0 a b 0 0 nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=1\nM1 a b 0 0 pmos_rvt\n"
      "+ L=2e-08 nfin=2\n.ends\n";
  const auto r = kit::uniform_length(ok, "ok.sp");
  EXPECT_DOUBLE_EQ(r.l, 2e-8);
  EXPECT_EQ(r.transistors, 2);
  const std::string mixed = ok + ".subckt B a b\nM7 a b 0 0 nmos_rvt L=2.1e-08 nfin=1\n.ends\n";
  try {
    kit::uniform_length(mixed, "mixed.sp");
    ADD_FAILURE() << "mixed lengths accepted";
  } catch (const kit::NoKit& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("mixed.sp"), std::string::npos) << m;
    EXPECT_NE(m.find("M7 of cell B"), std::string::npos) << m;
    EXPECT_NE(m.find("M0 of cell A"), std::string::npos) << m;
  }
  EXPECT_THROW(kit::uniform_length(".subckt A a\nM0 a a 0 0 nmos_rvt L=20n nfin=1\n.ends\n", "suffix.sp"), kit::NoKit);
  EXPECT_THROW(kit::uniform_length(".subckt A a\nM0 a a 0 0 nmos_rvt nfin=1\n.ends\n", "nol.sp"), kit::NoKit);
  EXPECT_THROW(kit::uniform_length(".subckt A a\nR0 a 0 1\n.ends\n", "none.sp"), kit::NoKit);
}

// What committed files show of a path: $PDK_ROOT/... under the kit root, anything else as given
// (a sibling whose name only begins like the root is not under it).
TEST(Kit, ShownPathNamesPdkRoot) {
  const char* old = std::getenv("PDK_ROOT");
  const std::string keep = old ? old : "";
  setenv("PDK_ROOT", "/x/pdk/", 1);
  EXPECT_EQ(mural::kit::shown_path("/x/pdk/asap7/netlist/a.sp"), "$PDK_ROOT/asap7/netlist/a.sp");
  EXPECT_EQ(mural::kit::shown_path("/x/pdkX/asap7/a.sp"), "/x/pdkX/asap7/a.sp");
  EXPECT_EQ(mural::kit::shown_path("/y/a.sp"), "/y/a.sp");
  unsetenv("PDK_ROOT");
  EXPECT_EQ(mural::kit::shown_path("/x/pdk/asap7/a.sp"), "/x/pdk/asap7/a.sp");
  if (old) setenv("PDK_ROOT", keep.c_str(), 1);
}
