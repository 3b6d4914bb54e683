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
