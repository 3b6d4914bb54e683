#!/usr/bin/env python3
"""The constraint-search section of make bench (issue 21).

  bench_constraint.py report RUN CORNER BASELINE CELL...   markdown on stdout
  bench_constraint.py summarise CORNER RUN:CELL...          the baseline file on stdout

Reads RUN/char/<cell>_<corner>_fresh.constraint.tsv (one row per search, mural char) and
.cost.tsv (ngspice runs and CPU-s of that mural char). Per constraint table (pin, timing type,
table; min_pulse_width included; all sensitising states and data levels of the table together):
searches, simulations per searched point (mean and largest; a relaxed reference counts at the
search that simulated it), warm searches whose warm bracket held; per cell the ngspice CPU-s of
the scenario. BASELINE (reports/constraint_search_main.tsv) holds the same figures measured on
main before issue 21; they are printed beside. A missing file is an error, never a blank row.
"""
import csv
import os
import sys

TARGET = 4.0  # issue 21: mean simulations per point, every table


def fail(msg):
    sys.stderr.write("bench_constraint: " + msg + "\n")
    sys.exit(1)


def read_tsv(path):
    if not os.path.isfile(path):
        fail("missing " + path + " (characterise the cell first: make bench builds it)")
    with open(path) as f:
        rows = list(csv.DictReader(f, delimiter="\t"))
    if not rows:
        fail("no rows in " + path)
    return rows


def tables(rows):
    out = {}
    for r in rows:
        key = (r["arc"], r["timing_type"], r["table"])
        t = out.setdefault(key, {"sims": [], "warm": 0, "held": 0, "shared": 0})
        t["sims"].append(int(r["simulations"]))
        t["warm"] += r.get("warm") == "1"
        t["held"] += r.get("warm_held") == "1"
        t["shared"] += r.get("shared_reference") == "1"
    return out


def cell_figures(run, corner, cell):
    base = os.path.join(run, "char", "%s_%s_fresh" % (cell, corner))
    t = tables(read_tsv(base + ".constraint.tsv"))
    cost = read_tsv(base + ".cost.tsv")[0]
    return t, int(cost["ngspice_runs"]), float(cost["ngspice_cpu_s"])


def summarise(corner, pairs):
    print("# Constraint searches measured on main before issue 21 (mural char, %s fresh, one build each):" % corner)
    print("# per table: searches, mean and largest simulations per searched point; per cell: ngspice runs, CPU-s.")
    print("kind\tcell\tarc\ttiming_type\ttable\tsearches\tsims_mean\tsims_max\tngspice_runs\tngspice_cpu_s")
    for pair in pairs:
        run, cell = pair.rsplit(":", 1)
        t, runs, cpu = cell_figures(run, corner, cell)
        for (arc, tt, tab), v in sorted(t.items()):
            s = v["sims"]
            print("table\t%s\t%s\t%s\t%s\t%d\t%.3f\t%d\t-\t-" % (cell, arc, tt, tab, len(s), sum(s) / len(s), max(s)))
        print("cost\t%s\t-\t-\t-\t-\t-\t-\t%d\t%.1f" % (cell, runs, cpu))


def read_baseline(path):
    if not os.path.isfile(path):
        fail("missing baseline " + path)
    tab, cost = {}, {}
    with open(path) as f:
        lines = [l for l in f if not l.startswith("#")]
    for r in csv.DictReader(lines, delimiter="\t"):
        if r["kind"] == "table":
            tab[(r["cell"], r["arc"], r["timing_type"], r["table"])] = (
                int(r["searches"]), float(r["sims_mean"]), int(r["sims_max"]))
        elif r["kind"] == "cost":
            cost[r["cell"]] = (int(r["ngspice_runs"]), float(r["ngspice_cpu_s"]))
        else:
            fail("unknown row kind %r in %s" % (r["kind"], path))
    return tab, cost


def report(run, corner, baseline, cells):
    btab, bcost = read_baseline(baseline)
    print("## Constraint searches (issue 21)")
    print()
    print("From `%s/char/<cell>_%s_fresh.constraint.tsv` and `.cost.tsv`: per table (all sensitising states" % (run, corner))
    print("and data levels of it), searches, simulations per searched point (a relaxed reference counts at the")
    print("search that simulated it), warm searches whose warm bracket held; beside them the same figures of main")
    print("before issue 21 (`reports/constraint_search_main.tsv`). Target: mean at most %g per point, every table." % TARGET)
    print()
    print("| cell | table | searches | simulations per point, mean (largest) | before | warm bracket held | mean <= %g |" % TARGET)
    print("|---|---|---|---|---|---|---|")
    costs = []
    unmet = 0
    for cell in cells:
        t, runs, cpu = cell_figures(run, corner, cell)
        costs.append((cell, runs, cpu))
        for (arc, tt, tab), v in sorted(t.items()):
            s = v["sims"]
            mean = sum(s) / len(s)
            b = btab.get((cell, arc, tt, tab))
            before = "%.2f (%d)" % (b[1], b[2]) if b else "not measured"
            ok = mean <= TARGET
            unmet += not ok
            print("| %s | %s %s %s | %d | %.2f (%d) | %s | %d of %d | %s |" % (
                cell, arc, tt, tab, len(s), mean, max(s), before, v["held"], v["warm"], "yes" if ok else "**no**"))
    print()
    print("| cell | ngspice runs | CPU-s per scenario | before: runs | before: CPU-s |")
    print("|---|---|---|---|---|")
    for cell, runs, cpu in costs:
        b = bcost.get(cell)
        print("| %s | %d | %.0f | %s | %s |" % (cell, runs, cpu, b[0] if b else "-", "%.0f" % b[1] if b else "-"))
    print()
    print("%d table(s) above the target." % unmet)


def main(argv):
    if len(argv) >= 3 and argv[1] == "summarise":
        summarise(argv[2], argv[3:])
    elif len(argv) >= 6 and argv[1] == "report":
        report(argv[2], argv[3], argv[4], argv[5:])
    else:
        fail(__doc__)


if __name__ == "__main__":
    main(sys.argv)
