# ============================================================================
# tests/test_size.py   The optimiser figlio size
# ============================================================================

import pytest

from conftest import BUILT, CASES, ROOT, run_cli
from figlio import FiglioError
from figlio.design import size
from figlio.design.ldo import Figure

SPEC = ROOT / "signoff" / "ldo_sky130.limits.toml"
BUILT_SKY130 = {corner for kit_name, corner in BUILT if kit_name == "sky130"}
LIMITS = {"phase_margin": ("min", 45.0), "undershoot": ("max", 100.0), "overshoot": ("max", 100.0),
          "quiescent": ("max", 60.0)}
UNIT = {binding.row: 1.0 for binding in size.BINDING}


def test_bounds_of_the_specification():
    assert size.bounds(SPEC) == LIMITS


def test_targets_and_a_case_just_past_each():
    assert size.target("max", 100.0) == pytest.approx(80.0)
    assert size.target("min", 45.0) == pytest.approx(54.0)
    inside = {"phase_margin": 54.0, "undershoot": 80.0, "overshoot": 80.0, "quiescent": 48.0}
    assert size.shortfall(inside, LIMITS) == 0.0
    for row, step in (("phase_margin", -0.01), ("undershoot", 0.01), ("overshoot", 0.01), ("quiescent", 0.01)):
        past = dict(inside, **{row: inside[row] + step})
        assert size.shortfall(past, LIMITS) > 0.0, row


# a cheap stand-in for the hand model: quiescent current grows with the first
# variable and undershoot falls with it, so the feasible least current sits
# where the undershoot target binds
def toy(x):
    divider_ua = x[0] * 1e6
    return {"loop_pm_deg": 60.0, "droop_enhanced_mv": 800.0 / divider_ua, "overshoot_release_mv": 50.0,
            "quiescent_ua": 30.0 + divider_ua}


def test_same_seed_gives_the_same_candidate_twice():
    first = size.search(toy, LIMITS, UNIT, seed=7, budget=30)
    second = size.search(toy, LIMITS, UNIT, seed=7, budget=30)
    assert first == second
    assert first.evaluations == 30 and first.feasible
    # undershoot 800 / divider at most 80 mV needs at least 10 uA of divider
    assert first.best.values["undershoot"] <= 80.0
    assert 10.0 <= first.best.x[0] * 1e6 < 16.0


def test_least_current_and_least_shortfall_are_picked_whatever_the_order():
    found = size.search(toy, LIMITS, UNIT, seed=3, budget=40)
    feasible = [found.best]
    assert found.best.short == 0.0 and feasible
    # an infeasible bound: 1 uA of quiescent current; the least shortfall wins
    tight = dict(LIMITS, quiescent=("max", 1.0))
    stuck = size.search(toy, tight, UNIT, seed=3, budget=20)
    assert not stuck.feasible
    assert stuck.best.short > 0.0


@pytest.mark.parametrize("budget", [0, -1, 2.5, True])
def test_budget_below_one_evaluation_is_refused(budget):
    with pytest.raises(FiglioError, match="the evaluation budget must be a whole number of at least 1"):
        size.search(toy, LIMITS, UNIT, seed=1, budget=budget)


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},x,schematic\n" for r, w, v in rows))
    return path


BASE = [("phase_margin", "tt", 60.0), ("phase_margin", "ff_hot", 53.3), ("undershoot", "tt", 150.0),
        ("undershoot", "fs_hot", 233.7), ("overshoot", "sf_cold", 156.6), ("quiescent", "ff_cold", 57.1),
        ("quiescent_mismatch", "tt sample 1", 99.0), ("quiescent", "tt sample 2", 99.0)]


@pytest.mark.parametrize("rows", [BASE, BASE[::-1]])
def test_simulated_worst_and_ratios_in_both_orders(tmp_path, rows):
    worst = size.simulated_worst(values_csv(tmp_path, rows), LIMITS)
    # least phase margin, greatest of the rest, mismatch samples left out
    assert worst == {"phase_margin": 53.3, "undershoot": 233.7, "overshoot": 156.6, "quiescent": 57.1}
    hand = {"loop_pm_deg": "48.02", "droop_enhanced_mv": "203", "overshoot_release_mv": "204.7",
            "quiescent_ua": "36.29"}
    found = size.ratios(worst, hand)
    assert found["undershoot"] == pytest.approx(233.7 / 203)
    assert found["phase_margin"] == pytest.approx(53.3 / 48.02)


@pytest.mark.parametrize("rows, message", [
    (BASE[1:], None),
    ([r for r in BASE if r[0] != "overshoot"], "holds no value of row overshoot"),
    (BASE + [("undershoot", "ss_hot", "4x")], "not a number"),
])
def test_bad_signoff_figures_are_refused(tmp_path, rows, message):
    path = values_csv(tmp_path, rows)
    if message is None:
        assert size.simulated_worst(path, LIMITS)["phase_margin"] == 53.3
        return
    with pytest.raises(FiglioError, match=message):
        size.simulated_worst(path, LIMITS)


def test_missing_figures_and_hand_figure_are_refused(tmp_path):
    with pytest.raises(FiglioError, match="no signoff figures"):
        size.simulated_worst(tmp_path / "none.csv", LIMITS)
    with pytest.raises(FiglioError, match="holds no hand figure droop_enhanced_mv"):
        size.ratios({row: 1.0 for row in LIMITS}, {"loop_pm_deg": "48"})


def test_garbled_or_missing_specification_is_refused(tmp_path):
    with pytest.raises(FiglioError, match="garbled"):
        size.bounds(CASES / "spec_garbled.toml")
    with pytest.raises(FiglioError, match="is missing"):
        size.bounds(tmp_path / "none.toml")
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace('name   = "overshoot"', 'name   = "overshoot_gone"'))
    with pytest.raises(FiglioError, match="has no row overshoot"):
        size.bounds(spec)


FIGURES = [Figure("loop_pm_deg", 60.0, "tt", "a"), Figure("loop_pm_deg", 50.0, "ff_hot", "a"),
           Figure("loop_pm_deg", 52.0, "ss_hot", "a"), Figure("loop_pm_deg", 70.0, "ss_hot", "b"),
           Figure("droop_enhanced_mv", 150.0, "tt", "a"), Figure("droop_enhanced_mv", 203.0, "fs_hot", "a"),
           Figure("droop_enhanced_mv", 190.0, "ss_hot", "a"), Figure("droop_enhanced_mv", 10.0, "fs_hot", "b")]


@pytest.mark.parametrize("figures", [FIGURES, FIGURES[::-1]])
def test_corners_the_hand_model_ranks_worst_in_both_orders(figures):
    assert size.hand_worst_corners(figures, "droop_enhanced_mv", "max") == ["fs_hot", "ss_hot"]
    assert size.hand_worst_corners(figures, "loop_pm_deg", "min") == ["ff_hot", "ss_hot"]
    with pytest.raises(FiglioError, match="gives no value of quiescent_ua"):
        size.hand_worst_corners(figures, "quiescent_ua", "max")
    assert size.at_corner(figures, "loop_pm_deg", "min", "ss_hot") == 52.0
    assert size.at_corner(figures, "droop_enhanced_mv", "max", "fs_hot") == 203.0
    with pytest.raises(FiglioError, match="no value of loop_pm_deg at sf_cold"):
        size.at_corner(figures, "loop_pm_deg", "min", "sf_cold")


def test_verdict_lines_of_signoff_sim():
    text = ("load_step tt: undershoot_mv=1..2\n"
            "row undershoot, missed on the schematic: 233.7 mV (at most 100) at fs_hot\n"
            "row settled_ripple, met on the schematic: 0.4 mV (at most 10) at ss_hot\n")
    assert size.verdicts(text) == {"undershoot": (False, 233.7), "settled_ripple": (True, 0.4)}


@pytest.mark.parametrize("rows, met, returncode, expected", [
    (["undershoot"], {"undershoot": (False, 233.7), "settled_ripple": (True, 0.4)}, 1, ["undershoot"]),
    (["undershoot"], {"undershoot": (True, 90.0), "settled_ripple": (True, 0.4)}, 0, []),
    (["undershoot"], {"undershoot": (True, 90.0), "vout_peak_load_step": (False, 1.96)}, 1, ["vout_peak_load_step"]),
    (["undershoot", "overshoot"], {"undershoot": (True, 90.0)}, 0, None),
    (["undershoot"], {"undershoot": (True, 90.0)}, 1, None),
    (["undershoot"], {"undershoot": (False, 233.7)}, 0, None),
])
def test_runs_of_signoff_sim_are_judged_by_their_lines_and_exit(rows, met, returncode, expected):
    assert size.judged(rows, met, returncode) == expected


def test_a_missed_stretch_row_leaves_the_run_met():
    stretch = size.stretch_rows(SPEC)
    assert stretch == {"psr_100k", "shutdown_current", "area", "vout_offset"}
    met = {"phase_margin": (True, 57.1), "psr_100k": (False, -11.7)}
    assert size.judged(["phase_margin"], met, 0, stretch) == []
    assert size.judged(["phase_margin"], met, 0) is None


def copy_project(tmp_path, tables=None):
    """The inputs of figlio size in a folder; with tables, the specification
    keeps only the corners whose gm/ID tables the session built, whose build
    folder stands in for the project's."""
    import re
    import shutil
    for name in ("signoff", "designs"):
        shutil.copytree(ROOT / name, tmp_path / name)
    if tables is not None:
        spec = tmp_path / "signoff" / "ldo_sky130.limits.toml"
        blocks = re.split(r"(?=^\[\[)", spec.read_text(), flags=re.M)
        kept = [block for block in blocks if not block.startswith("[[corner]]")
                or re.search(r'^name\s*=\s*"(\w+)"', block, re.M).group(1) in BUILT_SKY130]
        spec.write_text("".join(kept))
        (tmp_path / "build").symlink_to(tables / "build")
    return tmp_path


@pytest.mark.parametrize("arguments, message", [
    (["--budget", "0"], "size: the evaluation budget must be a whole number of at least 1, not 0"),
    (["--values", "none.csv"], "size: no signoff figures none.csv (run signoff run or sim first)"),
])
def test_size_command_stops_with_one_line(tmp_path, arguments, message):
    project = copy_project(tmp_path)
    result = run_cli(["size", "--kit", "sky130", *arguments], project)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"figlio: error: {message}"]


def test_size_command_on_the_committed_design_is_infeasible_and_writes_nothing(tmp_path, tables):
    # one evaluation, the committed design, at the corners of the session's
    # tables: its scaled undershoot leaves no 20 % margin
    project = copy_project(tmp_path, tables)
    values = values_csv(tmp_path, BASE)
    sizing = (project / "designs" / "sky130" / "sizing.json").read_text()
    result = run_cli(["size", "--kit", "sky130", "--budget", "1", "--values", str(values)], project)
    assert result.returncode == 1, result.stdout + result.stderr
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("figlio: error: size: infeasible: no candidate of 1 holds every binding row with 20% "
                           "margin; its best is furthest out in undershoot, ")
    assert last.endswith("the committed sizing is unchanged")
    assert "best = divider_a 7.75e-06, cc_f 8e-12, cf_f 4e-12, cff_f 2e-12" in result.stdout
    assert (project / "designs" / "sky130" / "sizing.json").read_text() == sizing


def test_interrupted_size_command_ends_with_one_line_and_writes_nothing(tmp_path, tables):
    import os
    import signal
    import subprocess
    import sys

    project = copy_project(tmp_path, tables)
    values = values_csv(tmp_path, BASE)
    sizing = (project / "designs" / "sky130" / "sizing.json").read_text()
    # A shell without job control starts its background jobs with SIGINT
    # ignored, and Python then installs no handler for it, so the child's
    # SIGINT is set back to the default as a terminal's Ctrl-C would find it.
    run = subprocess.Popen([sys.executable, "-m", "figlio", "size", "--kit", "sky130", "--budget", "5", "--values",
                            str(values)], cwd=project, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    seen = ""
    while "candidate 1 of 5" not in seen:
        char = run.stderr.read(1)
        assert char, seen
        seen += char
    run.send_signal(signal.SIGINT)
    out, err = run.communicate(timeout=300)
    assert run.returncode == 1
    assert (seen + err).strip().splitlines()[-1] == "figlio: error: size: interrupted; the committed sizing is unchanged"
    assert (project / "designs" / "sky130" / "sizing.json").read_text() == sizing
