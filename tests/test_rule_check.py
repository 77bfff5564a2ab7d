#-------------------------------------------------------------------------------
# test_rule_check.py  Tests of the wide-line and latch-up rule check
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rule_check  # noqa: E402

M1, M2, TM2 = (8, 0), (10, 0), (134, 0)
ACTIV, PSD = (1, 0), (14, 0)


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


def run(tmp_path, capsys, shapes):
    misses = rule_check.check(write(tmp_path / "case.gds", shapes), "case")
    return misses, capsys.readouterr().out


# --- Wide-line spacing -----------------------------------------------------------
def test_wide_metal1_lines_0_20_apart_fail_m1_e(tmp_path, capsys):
    misses, out = run(tmp_path, capsys, {M1: [(0, 0, 40, 0.63), (0, 0.83, 40, 1.19)]})
    assert misses == 1
    assert "case:drc:case/M1.e: 1 of" in out
    assert "(20, 0.73)" in out


def test_wide_metal1_lines_0_22_apart_pass(tmp_path, capsys):
    misses, out = run(tmp_path, capsys, {M1: [(0, 0, 40, 0.63), (0, 0.85, 40, 1.21)]})
    assert misses == 0
    assert "0 missed" in out


def test_narrow_metal1_lines_0_20_apart_pass(tmp_path, capsys):
    misses, _ = run(tmp_path, capsys, {M1: [(0, 0, 40, 0.3), (0, 0.5, 40, 0.8)]})
    assert misses == 0


def test_short_run_beside_a_wide_line_passes(tmp_path, capsys):
    misses, _ = run(tmp_path, capsys, {M1: [(0, 0, 40, 0.63), (5, 0.83, 5.9, 1.19)]})
    assert misses == 0


def test_wide_metal2_lines_0_23_apart_fail_m2_e(tmp_path, capsys):
    misses, out = run(tmp_path, capsys, {M2: [(0, 0, 40, 0.4), (0, 0.63, 40, 1.13)]})
    assert misses == 1
    assert "case:drc:case/M2.e: 1 of" in out


def test_wide_topmetal2_lines_2_um_apart_fail_tm2_br(tmp_path, capsys):
    misses, out = run(tmp_path, capsys, {TM2: [(0, 0, 60, 10), (0, 12, 60, 22)]})
    assert misses == 1
    assert "case:drc:case/TM2.bR: 1 of" in out


def test_wide_topmetal2_lines_5_um_apart_pass(tmp_path, capsys):
    misses, _ = run(tmp_path, capsys, {TM2: [(0, 0, 60, 10), (0, 15, 60, 25)]})
    assert misses == 0


# --- Latch-up ------------------------------------------------------------------
def test_n_active_whose_far_end_is_past_the_tie_reach_fails_lu_b(tmp_path, capsys):
    misses, out = run(tmp_path, capsys, {ACTIV: [(0, 0, 60, 10), (-2, 0, -1, 10)], PSD: [(-2.2, -0.2, -0.8, 10.2)]})
    assert misses == 1
    assert "case:drc:case/LU.b: 1 of" in out


def test_n_active_within_the_tie_reach_passes(tmp_path, capsys):
    misses, _ = run(tmp_path, capsys, {ACTIV: [(0, 0, 15, 10), (-2, 0, -1, 10)], PSD: [(-2.2, -0.2, -0.8, 10.2)]})
    assert misses == 0


def test_n_active_with_no_tie_fails_lu_b(tmp_path, capsys):
    misses, out = run(tmp_path, capsys, {ACTIV: [(0, 0, 5, 5)]})
    assert misses == 1
    assert "case:drc:case/LU.b: 1 of" in out
