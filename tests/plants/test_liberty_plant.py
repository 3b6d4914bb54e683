#!/usr/bin/env python3
"""Each Liberty edit of liberty_plant.py changes exactly what it says, and refuses a text without
what it edits (ctest plants_liberty_edits)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty_plant as lp  # noqa: E402

FLOP = ('library (x) {\n  time_unit : "1ps";\n  capacitive_load_unit (1,ff);\n  cell (c) {\n    pin (D) {\n'
        '      timing () {\n        related_pin : "CLK";\n        timing_type : setup_rising;\n'
        '        rise_constraint (t) { values ("1"); }\n        fall_constraint (t) { values ("2"); }\n      }\n'
        '      timing () {\n        related_pin : "CLK";\n        timing_type : hold_rising;\n'
        '        rise_constraint (t) { values ("3"); }\n        fall_constraint (t) { values ("4"); }\n      }\n'
        '    }\n    pin (QN) {\n      timing () {\n        timing_sense : negative_unate;\n'
        '        cell_rise (t) { values ("5"); }\n        cell_fall (t) { values ("6"); }\n'
        '        rise_transition (t) { values ("7"); }\n        fall_transition (t) { values ("8"); }\n'
        '      }\n    }\n  }\n}\n')
LATCH = ('library (x) {\n  cell (c) {\n    latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }\n'
         '    pin (SE) {\n      capacitance : 1;\n      timing () {\n        timing_type : setup_falling;\n      }\n'
         '      timing () {\n        timing_type : hold_falling;\n      }\n    }\n'
         '    pin (SI) {\n      capacitance : 2;\n    }\n  }\n}\n')


class Edits(unittest.TestCase):
    def test_setup_rise_fall_inside_the_setup_group_only(self):
        out = lp.plant("setup-rise-fall-swapped", FLOP)
        setup, hold = out.find("setup_rising"), out.find("hold_rising")
        self.assertLess(out.find('fall_constraint (t) { values ("1")', setup), hold)
        self.assertLess(out.find('rise_constraint (t) { values ("2")', setup), hold)
        self.assertGreater(out.find('rise_constraint (t) { values ("3")'), hold)  # hold untouched
        self.assertGreater(out.find('fall_constraint (t) { values ("4")'), hold)
        self.assertEqual(len(out), len(FLOP))
        self.assertEqual(lp.plant("setup-rise-fall-swapped", out), FLOP)
        twice = FLOP.replace("hold_rising", "setup_rising")
        self.assertRaises(lp.NotApplied, lp.plant, "setup-rise-fall-swapped", twice)
        self.assertRaises(lp.NotApplied, lp.plant, "setup-rise-fall-swapped", LATCH.replace("setup_falling", "x"))

    def test_rise_fall_and_sense_and_units(self):
        out = lp.plant("rise-fall-swapped", FLOP)
        self.assertIn('cell_fall (t) { values ("5")', out)
        self.assertIn('cell_rise (t) { values ("6")', out)
        self.assertIn('fall_transition (t) { values ("7")', out)
        self.assertIn('rise_transition (t) { values ("8")', out)
        self.assertEqual(lp.plant("rise-fall-swapped", out), FLOP)
        self.assertIn("positive_unate", lp.plant("timing-sense-positive", FLOP))
        self.assertIn('time_unit : "1ns"', lp.plant("time-unit-1ns", FLOP))
        self.assertIn("capacitive_load_unit (1,pf)", lp.plant("cap-unit-1pf", FLOP))
        for name in ("rise-fall-swapped", "timing-sense-positive", "time-unit-1ns", "cap-unit-1pf"):
            self.assertRaises(lp.NotApplied, lp.plant, name, LATCH)

    def test_latch_and_scan_edits(self):
        sh = lp.plant("latch-setup-hold-swapped", LATCH)
        self.assertLess(sh.find("hold_falling"), sh.find("setup_falling"))
        self.assertEqual(lp.plant("latch-setup-hold-swapped", sh), LATCH)
        twice = LATCH.replace("hold_falling", "setup_falling")
        self.assertRaises(lp.NotApplied, lp.plant, "latch-setup-hold-swapped", twice)
        pins = lp.plant("scan-se-si-swapped", LATCH)
        self.assertLess(pins.find("pin (SI)"), pins.find("capacitance : 1"))
        self.assertGreater(pins.find("pin (SE)"), pins.find("timing_type : hold_falling"))
        self.assertEqual(len(pins), len(LATCH))
        self.assertRaises(lp.NotApplied, lp.plant, "scan-se-si-swapped", FLOP)
        en = lp.plant("latch-enable-inverted", LATCH)
        self.assertIn('enable : "!CLK";', en)
        self.assertIn('enable : "!(!CLK)";', lp.plant("latch-enable-inverted", en))
        self.assertRaises(lp.NotApplied, lp.plant, "latch-enable-inverted", FLOP)
        self.assertRaises(lp.NotApplied, lp.plant, "no-such-plant", FLOP)


if __name__ == "__main__":
    unittest.main()
