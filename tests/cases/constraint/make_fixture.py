#!/usr/bin/env python3
"""A Liberty fixture of DFFHQNx1_ASAP7_75t_R's setup_rising and hold_rising tables, for the
independent constraint check (mural check-constraint) before `mural char` writes them.

    make_fixture.py <7x7 tsv> <shipped SEQ Liberty> <out.lib> [--mpw <tsv of table, clock slew ps, value ps>]

The values are the project's own: the 196 fresh values of `mural constraint --points all`
(reports/constraint/DFFHQNx1_ASAP7_75t_R_TT_fresh_7x7.tsv). The library header (units,
thresholds, derate, PVT) is read from the shipped Liberty at run time, as `mural char` reads it,
and nothing else of it is used. The layout is the one COMMON.md fixes: pin (D), two timing groups
(setup_rising, hold_rising) related to CLK, each with rise_constraint (data rising) and
fall_constraint (data falling), index_1 = D slew, index_2 = CLK slew. (tests/signoff/constraint_planted.sh plants its fault
on a copy of the fixture with tests/plants/liberty_plant.py.)
--mpw adds pin (CLK)'s min_pulse_width group (rise_constraint = high pulse, fall_constraint = low
pulse, 1-D on the clock slew) from a file of values, for trying the whole check before `mural
char` writes them.
"""
import sys


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    mpw = sys.argv[sys.argv.index("--mpw") + 1] if "--mpw" in sys.argv else None
    if mpw:
        args.remove(mpw)
    if len(args) != 3:
        sys.exit(__doc__)
    tsv, shipped, out = args
    vals = {}
    d_slews, c_slews = set(), set()
    with open(tsv) as f:
        cols = f.readline().rstrip("\n").split("\t")
        for line in f:
            r = dict(zip(cols, line.rstrip("\n").split("\t")))
            d, c = float(r["constrained_slew_ps"]), float(r["related_slew_ps"])
            d_slews.add(d)
            c_slews.add(c)
            vals[(r["kind"], r["edge"], d, c)] = r["value_ps"]
    d_slews, c_slews = sorted(d_slews), sorted(c_slews)
    if len(vals) != 4 * len(d_slews) * len(c_slews):
        sys.exit(f"{tsv}: {len(vals)} values, not a whole 7x7 per table")
    header = []
    with open(shipped) as f:
        for line in f:
            if line.lstrip().startswith("cell ("):
                break
            if line.lstrip().startswith("comment"):
                continue
            header.append(line)
    # The header ends with the library's templates; keep them (constraint_template_7x7).
    lib = next(i for i, l in enumerate(header) if l.lstrip().startswith("library"))
    fmt = lambda xs: ", ".join(f"{x:g}" for x in xs)
    o = ["library (mural_constraint_fixture) {\n"]
    o.append(f'  comment : "mural: cell=DFFHQNx1_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0 '
             f'fixture from {tsv.split("/")[-1]}";\n')
    o += header[lib + 1:]
    o.append("  cell (DFFHQNx1_ASAP7_75t_R) {\n    pin (D) {\n      direction : input;\n")
    for kind in ("setup", "hold"):
        o.append(f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {kind}_rising;\n')
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            o.append(f"        {table} (constraint_template_7x7) {{\n")
            o.append(f'          index_1 ("{fmt(d_slews)}");\n          index_2 ("{fmt(c_slews)}");\n')
            rows = [", ".join(vals[(kind, edge, d, c)] for c in c_slews) for d in d_slews]
            o.append("          values ( \\\n" + ", \\\n".join(f'            "{r}"' for r in rows) + " \\\n          );\n")
            o.append("        }\n")
        o.append("      }\n")
    o.append("    }\n    pin (CLK) {\n      direction : input;\n      clock : true;\n")
    if mpw:
        m = {}
        for line in open(mpw):
            t, slew, v = line.split()
            m.setdefault(t, []).append((float(slew), v))
        o.append('      timing () {\n        related_pin : "CLK";\n        timing_type : min_pulse_width;\n')
        for t in ("rise_constraint", "fall_constraint"):
            pts = sorted(m[t])
            o.append(f"        {t} (mpw_constraint_template_7x7) {{\n          index_1 (\"{fmt([p for p, _ in pts])}\");\n")
            o.append(f'          values ("{", ".join(v for _, v in pts)}");\n        }}\n')
        o.append("      }\n")
    o.append("    }\n  }\n}\n")
    with open(out, "w") as f:
        f.write("".join(o))


main()
