// mural: one chain from a shifted fin to a failing STA path.
//   mural list   --what cells|corners|scenarios|builds|libsets|cellcorners|arcs|make|sta|bench
//                [--corner C] [--sample all|ci] [--cell C]   the catalogue's rows (cells/catalogue.lib)
//   mural logic  --run DIR --cell C --corner K  the cell's logic from its netlist by simulation
//   mural stress --run DIR --cell C --corner K [--seed N] [--hold PIN=0|1]   each pMOS's stressed
//                                               fraction from a seeded workload transient
//   mural verify-build --run DIR --cell C --corner K --scenario S --points N   one build's figures
//   mural regress --before RUN --after RUN     every Liberty value of two runs, max(0.1 ps, 0.2 %)
//   mural device --run DIR                      Id-Vgs, Vth, the 50 mV proof, NBTI shifts per scenario;
//                                               DIR/device/vth.tsv: |Vth| of every pMOS at the cells' L, per corner
//   mural kit    --run DIR                      ngspice-ready cell netlists into DIR/kit
//   mural char   --run DIR --cell C --corner K --scenario S [--netlist FILE] [--scope all|delay]
//                                               FILE: the cell's subckt from that netlist, not the kit's
//   mural merge  --run DIR --corner K --scenario S [--sample all|ci]   DIR/lib/mural_K_S.lib
//   mural path   --run DIR --paths RUN/sta/paths.txt --wire-ff F [--netlist V] [--sdc S]
//                                               stage 1 of the pipeline (r1/CLK -> r2/D) at
//                                               transistor level against OpenSTA; the deck is
//                                               built from V (tests/cases/pipeline.v) and the
//                                               set_load nets of S (pipeline.sdc beside --paths)
//   mural period --run DIR --paths RUN/sta/paths.txt --wire-ff F [--netlist V] [--sdc S]
//                                               the failing clock period of stage 1 by search at
//                                               transistor level, both data edges, fresh and
//                                               wc_10y, against OpenSTA's arrival + setup at r2/D
//   mural spef   --wire-ff F --out FILE [--netlist V] [--nets 'n1_* n2_*']
//                                               SPEF of the lumped wires on the set_load nets
//   mural judge  --run DIR --cell C --scenario S (--lib FILE [--ref REF] | --constraint FILE) --out OUT
//                                               one Liberty file against the independent reference
//   mural faults --run DIR [--sample all|ci]    the chain's own fresh libraries judged so (the controls)
//   mural verify --run DIR --unmet UNMET.md --faults LIST --report FILE   every figure; exit 1 on a miss
//   mural report (as verify)                    the same report, exit 0 once written (make's main job)
//   mural accuracy --run DIR --cell C [--points N|all]   fast decks against reference numerics
//   mural bench  --run DIR --cell C [--points N|all]     CPU-s per point, three ways (make bench)
//   mural check  --run DIR --cell C --corner K --scenario S --points N [--seed X]
//                                               independent reference: DIR/check/<cell>_<K>_<S>.tsv
//   mural sweep  --run DIR --corner TT|FF|SS [--devices nmos_rvt,...]   Id-Vgs/Id-Vds of the six
//                                               devices at one corner: DIR/device/sweep_<C>.tsv
//   mural ionoff --run DIR                      Ion/Ioff/SwE from the sweeps, .op check, orderings
//   mural fit    --run DIR --corner C [--devices L]   extraction and compact-model fit: DIR/device/fit_<C>.tsv
//   mural playback --run DIR --corner C [--points N]   the fit as a B source vs BSIM-CMG
//   mural constraint --run DIR --cell C --scenario S --points N|all   setup_rising/hold_rising of the flop,
//                                               rise and fall, at N points of the shipped constraint
//                                               index: DIR/constraint/<cell>_TT_<S>.tsv and .report.txt
//   mural shift  --run DIR --corner C [--devices L] [--shift-mv 37]   gate-series shift (a) and card change (b)
//   mural ageing --run DIR [--sample all|ci]      per cell and condition: Delta_wc, setup/hold, dVth per
//                                               pMOS class, lifetime per condition: DIR/ageing/report.md
//   mural sens   --run DIR --cell C --points N  aged CK->Q, setup, hold predicted from sensitivities at
//                                               10/20 mV against direct runs at the unseen ageing points:
//                                               DIR/sens/<cell>_TT.tsv and .report.md
#include <cstdio>
#include <exception>
#include <map>
#include <string>

#include "app/commands.hh"

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: mural list|logic|stress|verify-build|regress|device|kit|char|merge|path|period|spef|judge|faults|verify|report|accuracy|bench|check|check-constraint|sweep|ionoff|fit|playback|shift|constraint|sens|ageing --run DIR [options]\n");
    return 2;
  }
  std::map<std::string, std::string> opt;
  for (int i = 2; i < argc; ++i) {
    std::string a = argv[i];
    if (a.rfind("--", 0) != 0 || i + 1 >= argc) {
      std::fprintf(stderr, "mural: bad argument %s\n", a.c_str());
      return 2;
    }
    opt[a.substr(2)] = argv[++i];
  }
  try {
    return mural::app::dispatch(argv[1], opt);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mural %s: error: %s\n", argv[1], e.what());
    return 1;
  }
}
