import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def base(tie_x=17.0):
    """An N+ strip from x = 0 to 5 with a tie at tie_x, a well, and a wide Metal1, Metal2 and Metal3 line."""
    return [
        ("Activ", (0, 0, 5, 1)),
        ("Activ", (tie_x, 0, tie_x + 1, 1)), ("pSD", (tie_x - 0.1, -0.1, tie_x + 1.1, 1.1)),
        ("NWell", (40, 0, 45, 5)), ("Activ", (41, 1, 42, 2)),
        ("Metal1", (0, 10, 5, 11)), ("Metal1", (0, 11.3, 5, 11.5)),
        ("Metal2", (0, 20, 5, 20.5)), ("Metal2", (0, 20.8, 5, 21.0)),
        ("Metal3", (0, 30, 5, 30.5)), ("Metal3", (0, 30.9, 5, 31.1)),
    ]


def margins(path):
    lub, measured = rules.measure(path)
    return lub, {name: value[0] for name, value in measured.items()}


def test_clean_layout_gives_the_tie_distance_and_the_least_margin(tmp_path):
    lub, margin = margins(write(tmp_path / "clean.gds", base()))
    assert lub == pytest.approx(17.0, abs=0.02)
    assert margin["Metal1"] == pytest.approx(0.30 - 0.22, abs=1e-3)
    assert margin["Metal2"] == pytest.approx(0.30 - 0.24, abs=1e-3)
    assert margin["Metal3"] == pytest.approx(0.40 - 0.24, abs=1e-3)


def test_the_bench_prints_both_figures(tmp_path):
    path = write(tmp_path / "clean.gds", base())
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "lub_max_um = 17.0" in done.stdout
    assert "wide_space_margin_um = 0.060" in done.stdout


def test_far_tie_breaks_lub(tmp_path):
    lub, _ = margins(write(tmp_path / "far.gds", base(tie_x=26.0)))
    assert lub == pytest.approx(26.0, abs=0.02)
    assert lub > 20


def test_tie_diagonal_distance_is_euclidean(tmp_path):
    shapes = [s for s in base() if s[0] != "Activ" and s[0] != "pSD"]
    shapes += [("Activ", (0, 0, 1, 1)), ("Activ", (13, 13, 14, 14)), ("pSD", (13, 13, 14, 14))]
    lub, _ = margins(write(tmp_path / "diagonal.gds", shapes))
    assert lub == pytest.approx(13 * 2 ** 0.5, abs=0.03)


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    shapes = base() + [("NWell", (60, 0, 70, 5)), ("Activ", (61, 1, 69, 2))]
    lub, _ = margins(write(tmp_path / "well.gds", shapes))
    assert lub == pytest.approx(17.0, abs=0.02)


def test_no_tie_fails(tmp_path):
    shapes = [s for s in base() if s[0] != "pSD"] + [("pSD", (50, 50, 51, 51))]
    with pytest.raises(rules.RuleError):
        rules.measure(write(tmp_path / "untied.gds", shapes))


def test_metal1_space_beside_a_wide_line(tmp_path):
    shapes = base() + [("Metal1", (10, 10, 15, 10.31)), ("Metal1", (10, 10.52, 15, 10.7))]
    _, margin = margins(write(tmp_path / "m1.gds", shapes))
    assert margin["Metal1"] == pytest.approx(0.21 - 0.22, abs=1e-3)


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    shapes = base() + [("Metal1", (10, 10, 15, 10.3)), ("Metal1", (10, 10.5, 15, 10.7))]
    _, margin = margins(write(tmp_path / "m1narrow.gds", shapes))
    assert margin["Metal1"] == pytest.approx(0.08, abs=1e-3)


def test_metal2_space_beside_a_wide_line(tmp_path):
    shapes = base() + [("Metal2", (10, 20, 15, 20.4)), ("Metal2", (10, 20.63, 15, 20.9))]
    _, margin = margins(write(tmp_path / "m2.gds", shapes))
    assert margin["Metal2"] == pytest.approx(0.23 - 0.24, abs=1e-3)


def test_metal2_narrow_line_needs_no_wide_space(tmp_path):
    shapes = base() + [("Metal2", (10, 20, 15, 20.39)), ("Metal2", (10, 20.62, 15, 20.9))]
    _, margin = margins(write(tmp_path / "m2narrow.gds", shapes))
    assert margin["Metal2"] == pytest.approx(0.06, abs=1e-3)


def test_short_run_is_not_judged(tmp_path):
    shapes = base() + [("Metal2", (10, 20, 15, 21)), ("Metal2", (12, 21.22, 12.9, 21.5))]
    _, margin = margins(write(tmp_path / "short.gds", shapes))
    assert margin["Metal2"] == pytest.approx(0.06, abs=1e-3)


def test_very_wide_line_needs_the_larger_space(tmp_path):
    shapes = base() + [("Metal3", (10, 40, 30, 52)), ("Metal3", (10, 52.5, 25, 53))]
    _, margin = margins(write(tmp_path / "m3.gds", shapes))
    assert margin["Metal3"] == pytest.approx(0.5 - 0.6, abs=1e-3)


def test_very_wide_line_with_a_short_run_takes_the_ordinary_space(tmp_path):
    shapes = base() + [("Metal3", (10, 40, 30, 52)), ("Metal3", (10, 52.5, 18, 53))]
    _, margin = margins(write(tmp_path / "m3short.gds", shapes))
    assert margin["Metal3"] == pytest.approx(0.16, abs=1e-3)
    shapes = base() + [("Metal3", (10, 40, 30, 52)), ("Metal3", (10, 52.3, 18, 53))]
    _, margin = margins(write(tmp_path / "m3shortclose.gds", shapes))
    assert margin["Metal3"] == pytest.approx(0.3 - 0.24, abs=1e-3)


def test_top_metal2_space(tmp_path):
    shapes = base() + [("TopMetal2", (0, 100, 60, 106)), ("TopMetal2", (0, 110.9, 60, 112))]
    _, margin = margins(write(tmp_path / "tm2.gds", shapes))
    assert margin["TopMetal2"] == pytest.approx(4.9 - 5.0, abs=1e-3)
    shapes = base() + [("TopMetal2", (0, 100, 60, 106)), ("TopMetal2", (0, 110.9, 40, 112))]
    _, margin = margins(write(tmp_path / "tm2short.gds", shapes))
    assert "TopMetal2" not in margin or margin["TopMetal2"] >= 0


def test_missing_file_fails():
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), "/nonexistent/core.gds"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lub_max_um" not in done.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_missing_layer_fails(tmp_path):
    path = write(tmp_path / "nometal3.gds", [s for s in base() if s[0] != "Metal3"])
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "Metal3" in done.stderr


def test_netlist_must_hold_the_drawn_cell(tmp_path):
    path = write(tmp_path / "clean.gds", base())
    good = tmp_path / "good.spice"
    good.write_text(".subckt top A B\n.ends top\n")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt other A B\n.ends other\n")
    script = str(ROOT / "layout" / "rules.py")
    done = subprocess.run([sys.executable, script, str(path), "--netlist", str(good)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for netlist in (wrong, tmp_path / "absent.spice"):
        done = subprocess.run([sys.executable, script, str(path), "--netlist", str(netlist)],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "lub_max_um" not in done.stdout
