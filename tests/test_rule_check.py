#-------------------------------------------------------------------------------
# test_rule_check.py  Tests of the wide-line and latch-up rule check
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rule_check  # noqa: E402

M1, M2, TM2 = (8, 0), (10, 0), (134, 0)
ACTIV, PSD = (1, 0), (14, 0)
TIE = {ACTIV: [(-2, 0, -1, 10)], PSD: [(-2.2, -0.2, -0.8, 10.2)]}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def with_tie(active):
    return {ACTIV: TIE[ACTIV] + [active], PSD: TIE[PSD]}


# case, shapes, the rule that it breaks (None: clean)
CASES = [
    ("wide_m1_0_20_apart",      {M1: [(0, 0, 40, 0.63), (0, 0.83, 40, 1.19)]},  "M1.e"),
    ("wide_m1_0_22_apart",      {M1: [(0, 0, 40, 0.63), (0, 0.85, 40, 1.21)]},  None),
    ("narrow_m1_0_20_apart",    {M1: [(0, 0, 40, 0.3), (0, 0.5, 40, 0.8)]},     None),
    ("short_run_by_wide_m1",    {M1: [(0, 0, 40, 0.63), (5, 0.83, 5.9, 1.19)]}, None),
    ("wide_m2_0_23_apart",      {M2: [(0, 0, 40, 0.4), (0, 0.63, 40, 1.13)]},   "M2.e"),
    ("wide_tm2_2_um_apart",     {TM2: [(0, 0, 60, 10), (0, 12, 60, 22)]},       "TM2.bR"),
    ("wide_tm2_5_um_apart",     {TM2: [(0, 0, 60, 10), (0, 15, 60, 25)]},       None),
    ("n_active_past_tie_reach", with_tie((0, 0, 60, 10)),                      "LU.b"),
    ("n_active_in_tie_reach",   with_tie((0, 0, 15, 10)),                      None),
    ("n_active_with_no_tie",    {ACTIV: [(0, 0, 5, 5)]},                       "LU.b"),
]


@pytest.mark.parametrize("case, shapes, rule", CASES, ids=[c[0] for c in CASES])
def test_case_breaks_only_its_rule(tmp_path, capsys, case, shapes, rule):
    misses = rule_check.check(write(tmp_path / f"{case}.gds", shapes), "case")
    out = capsys.readouterr().out
    assert misses == (1 if rule else 0)
    if rule:
        assert f"case:drc:case/{rule}: 1 of" in out
    else:
        assert "0 missed" in out


def test_break_is_placed_at_the_centre_of_the_gap(tmp_path, capsys):
    rule_check.check(write(tmp_path / "gap.gds", CASES[0][1]), "case")
    assert "at (20, 0.73)" in capsys.readouterr().out
