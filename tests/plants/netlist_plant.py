#!/usr/bin/env python3
"""Plants a netlist fault of tests/plants/plants.list in a COPY of one cell of the kit's netlist.

    netlist_plant.py NAME CELL PIN KIT_NETLIST OUT

Writes OUT: the subckt of CELL and its parasitic subckts (PM_<CELL>%...) from KIT_NETLIST (read,
never written), with the fault planted. `mural char --netlist OUT` characterises it. The faults:
  l2-output  the length of the output pull-up doubled: the pMOS whose drain the parasitic network
             of output PIN joins (x_PM_<CELL>%<PIN> ... N_M<k>_d ...)
Exits 1 naming what is missing when the cell, the network or a single pMOS drain on it is not
found, or when the transistor line has no L= to double, so a plant that did not apply is never
taken for a catch.
"""
import re
import sys


def joined_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def cell_block(lines, cell):
    keep, block, top = False, [], []
    for line in lines:
        toks = line.split()
        if toks and toks[0].lower() == ".subckt" and len(toks) > 1:
            keep = toks[1] == cell or toks[1].startswith("PM_" + cell + "%")
        if keep:
            block.append(line)
        if keep and toks and toks[0].lower() == ".ends":
            keep = False
    if not any(l.split()[:2] == [".subckt", cell] or l.split()[:2] == [".SUBCKT", cell] for l in block if l.split()):
        sys.exit("netlist_plant.py: cell %s not in the netlist" % cell)
    return block


def l2_output(block, cell, pin):
    head = "x_PM_%s%%%s " % (cell, pin)
    nets = [l for l in block if l.startswith(head)]
    if len(nets) != 1:
        sys.exit("netlist_plant.py: %d parasitic networks of %s/%s, not one" % (len(nets), cell, pin))
    drains = set(re.findall(r"\bN_(M[0-9]+)_d\b", nets[0]))
    pmos = []
    for i, l in enumerate(block):
        toks = l.split()
        if len(toks) > 5 and toks[0] in drains and toks[5].startswith("pmos"):
            pmos.append(i)
    if len(pmos) != 1:
        sys.exit("netlist_plant.py: %d pMOS drains on the %s network of %s, not one" % (len(pmos), pin, cell))
    i = pmos[0]
    m = re.search(r"\bL=([0-9.eE+-]+)", block[i])
    if not m:
        sys.exit("netlist_plant.py: %s has no L= to double" % block[i].split()[0])
    block[i] = block[i][:m.start(1)] + repr(2 * float(m.group(1))) + block[i][m.end(1):]
    return block, "%s L %s -> %s" % (block[i].split()[0], m.group(1), repr(2 * float(m.group(1))))


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__)
    name, cell, pin, kit, out = argv[1:]
    if name != "l2-output":
        sys.exit("netlist_plant.py: no netlist edit named %s (edits: l2-output)" % name)
    with open(kit) as f:
        block = cell_block(joined_lines(f.read()), cell)
    block, what = l2_output(block, cell, pin)
    with open(out, "w") as f:
        f.write("* %s planted on a copy of %s's netlist: %s\n" % (name, cell, what))
        f.write("\n".join(block) + "\n")
    print("planted %s: %s" % (name, what))


if __name__ == "__main__":
    main(sys.argv)
