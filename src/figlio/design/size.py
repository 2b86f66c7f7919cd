# ============================================================================
# size.py   Optimiser of figlio_ldo over the hand model
# ============================================================================
"""figlio size: a scipy differential evolution over a few design values of the
hand model (design review R11, R12 and R21). It minimises the quiescent current
at the worst corner while each binding row keeps 20 % margin to its limit there,
every hand figure scaled by its hand-to-simulation ratio: signoff's worst value
of the row in spec/values.csv over the hand figure of the committed sizing. The
ratios are taken afresh from spec/values.csv on each run, which every signoff
run or sim rewrites. The best candidate that holds every binding row is then
rendered in a copy of the project and checked there by signoff sim at tt and at
the two corners where the hand model puts the row worst; only if every binding
row is met there are the committed sizing and views replaced. The search has a
fixed seed and a budget of evaluations by count."""

import dataclasses
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from figlio import FiglioError, read_toml

MARGIN = 0.20

# the design values the optimiser moves, with their bounds (SI units)
VARIABLES = (("divider_a", 4e-6, 16e-6), ("cc_f", 4e-12, 12e-12), ("cf_f", 1e-12, 8e-12),
             ("cff_f", 0.5e-12, 4e-12))


@dataclass(frozen=True)
class Binding:
    row:    str      # row of the specification
    figure: str      # hand figure
    bench:  str      # signoff bench that measures the row


# the rows of the specification that the hand model predicts; quiescent is
# also the objective
BINDING = (Binding("phase_margin", "loop_pm_deg", "ac"), Binding("undershoot", "droop_enhanced_mv", "load_step"),
           Binding("overshoot", "overshoot_release_mv", "load_step"), Binding("quiescent", "quiescent_ua", "dc"))
OBJECTIVE = "quiescent"
SAMPLE = re.compile(r" sample \d+$")


def _number(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiglioError(f"size: {what} is not a number: {value!r}")
    return float(value)


def bounds(spec_path):
    """{row: (sense, limit)} of each binding row: 'max' or 'min' and the
    specification's limit, from a limits file. A missing or garbled row fails."""
    spec = read_toml(spec_path, "specification")
    rows = {row.get("name"): row for row in spec.get("spec", []) if isinstance(row, dict)}
    found = {}
    for binding in BINDING:
        row = rows.get(binding.row)
        if row is None:
            raise FiglioError(f"size: specification {spec_path} has no row {binding.row}")
        senses = [key for key in ("max", "min") if key in row]
        if len(senses) != 1:
            raise FiglioError(f"size: specification {spec_path}: row {binding.row} needs one of max or min")
        found[binding.row] = (senses[0], _number(f"the {senses[0]} of row {binding.row}", row[senses[0]]))
    return found


def target(sense, limit):
    """The limit less the margin: 80 % of a max, 120 % of a min."""
    return limit * (1 - MARGIN) if sense == "max" else limit * (1 + MARGIN)


def simulated_worst(values_path, limits):
    """{row: signoff's worst value over the corners} of each binding row, from a
    values.csv; mismatch samples are left out. A missing file or row fails."""
    from figlio.values import read_values

    path = Path(values_path)
    values = {}
    for row, where, value in read_values(path, "size", f"no signoff figures {path} (run signoff run or sim first)"):
        if row in limits and not SAMPLE.search(where):
            values.setdefault(row, []).append((where, value))
    worst = {}
    for row, (sense, _) in limits.items():
        if row not in values:
            raise FiglioError(f"size: {path} holds no value of row {row}")
        pick = max if sense == "max" else min
        worst[row] = pick(sorted(values[row]), key=lambda item: item[1])[1]
    return worst


def hand_worst_corners(figures, name, sense, count=2):
    """The corners where the hand model puts a figure worst, worst first, count
    of them; figures are the ldo.Figure values of one evaluation."""
    by_corner = {}
    keep = max if sense == "max" else min
    for figure in figures:
        if figure.name == name:
            by_corner[figure.corner] = keep(by_corner.get(figure.corner, figure.value), figure.value)
    if not by_corner:
        raise FiglioError(f"size: the hand model gives no value of {name}")
    order = sorted(by_corner, key=lambda corner: (-by_corner[corner] if sense == "max" else by_corner[corner],
                                                   corner))
    return order[:count]


def at_corner(figures, name, sense, corner):
    """The hand model's worst value of a figure over the cases of one corner."""
    found = [figure.value for figure in figures if figure.name == name and figure.corner == corner]
    if not found:
        raise FiglioError(f"size: the hand model gives no value of {name} at {corner}")
    return max(found) if sense == "max" else min(found)


def ratios(worst, hand):
    """{row: simulated worst / hand figure}: the factor each hand figure is
    scaled by (R21). hand holds the committed sizing's hand figures by name."""
    found = {}
    for binding in BINDING:
        if binding.figure not in hand:
            raise FiglioError(f"size: the committed sizing holds no hand figure {binding.figure}")
        model = _number(f"hand figure {binding.figure}", float(hand[binding.figure]))
        if model <= 0:
            raise FiglioError(f"size: hand figure {binding.figure} is not positive: {model}")
        found[binding.row] = worst[binding.row] / model
    return found


def scaled(figures, scale):
    """{row: hand figure x ratio} of one candidate; figures holds the hand
    model's worst value of each figure by name."""
    return {binding.row: figures[binding.figure] * scale[binding.row] for binding in BINDING}


def shortfall(values, limits):
    """How far a candidate's scaled figures stand outside their targets, as a
    sum of fractions of each target; zero when every row holds its margin."""
    total = 0.0
    for row, (sense, limit) in limits.items():
        goal = target(sense, limit)
        excess = values[row] - goal if sense == "max" else goal - values[row]
        total += max(0.0, excess) / abs(goal)
    return total


class _Spent(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    x:        tuple      # values of VARIABLES
    values:   dict       # scaled figure of each binding row
    short:    float      # shortfall, 0 when feasible


@dataclass(frozen=True)
class Search:
    evaluations: int
    best:        Candidate      # least objective among feasible, else least shortfall
    feasible:    bool


def search(evaluate, limits, scale, seed, budget, start=None, progress=None):
    """Differential evolution over VARIABLES with a fixed seed, stopped after
    budget evaluations. evaluate(x) gives the hand model's worst figures by
    name for one candidate. The objective is the scaled quiescent current over
    its target, plus a large penalty for any shortfall."""
    from scipy.optimize import differential_evolution

    if isinstance(budget, bool) or not isinstance(budget, int) or budget < 1:
        raise FiglioError(f"size: the evaluation budget must be a whole number of at least 1, not {budget!r}")
    seen = []
    sense, limit = limits[OBJECTIVE]
    goal = target(sense, limit)

    def objective(x):
        if len(seen) >= budget:
            raise _Spent
        values = scaled(evaluate(tuple(float(v) for v in x)), scale)
        candidate = Candidate(tuple(float(v) for v in x), values, shortfall(values, limits))
        seen.append(candidate)
        if progress is not None:
            progress(len(seen), budget, candidate)
        return values[OBJECTIVE] / goal + 1000.0 * candidate.short

    box = [(low, high) for _, low, high in VARIABLES]
    try:
        differential_evolution(objective, box, seed=seed, popsize=4, maxiter=1000, tol=0, polish=False,
                               init="latinhypercube", x0=start, updating="immediate")
    except _Spent:
        pass
    feasible = [c for c in seen if c.short == 0.0]
    if feasible:
        best = min(feasible, key=lambda c: (c.values[OBJECTIVE], c.x))
    else:
        best = min(seen, key=lambda c: (c.short, c.x))
    return Search(len(seen), best, bool(feasible))


def describe(candidate, limits):
    """One line of a candidate: each variable, and each row against its target."""
    names = ", ".join(f"{name} {value:.4g}" for (name, *_), value in zip(VARIABLES, candidate.x))
    rows = ", ".join(f"{row} {candidate.values[row]:.4g} against {target(*limits[row]):.4g}" for row in limits)
    return f"{names}; {rows}"


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

def _hand_model(kit):
    """The committed design, its bias cell, devices and the corner tables."""
    from figlio.design import ldo
    from figlio.gmid.lookup import Lookup
    from figlio.views import read_cells

    source = Path("designs") / kit.NAME / "hand.toml"
    design, cell = ldo.read_design(source)
    spec = Path("signoff") / f"ldo_{kit.NAME}.limits.toml"
    corners = ldo.limits(kit, spec)
    devices = ldo.read_devices(source)
    cells = read_cells(kit)
    unit = int(cells["figlio_pass"]["fingers"])
    given = ldo.given_devices(devices, cell)
    pair = ldo.input_pair(cells)
    tables = {name: Lookup.load(kit, name) for name, *_ in corners.corners}

    def evaluate_design(candidate):
        return ldo.evaluate(kit, tables, candidate, cell, corners, unit_fingers=unit, devices=given, pair=pair)

    return design, cell, devices, unit, source, evaluate_design


def _figures(evaluation):
    from figlio.design import ldo

    return {binding.figure: ldo.worst(evaluation.figures, binding.figure).value for binding in BINDING}


def _progress(count, budget, candidate):
    width = 30
    done = int(width * count / budget)
    print(f"\rsize: [{'#' * done}{'.' * (width - done)}] candidate {count} of {budget}, "
          f"shortfall {candidate.short:.3g}", end="" if count < budget else "\n", file=sys.stderr, flush=True)


def run(kit, budget, seed, values_path, check=True, check_best=False, out=print):
    """figlio size: search, then check the best candidate with signoff sim and
    replace the committed sizing only if every binding row is met."""
    from figlio.ldo_views import read_sizing

    if isinstance(budget, bool) or not isinstance(budget, int) or budget < 1:
        raise FiglioError(f"size: the evaluation budget must be a whole number of at least 1, not {budget!r}")
    limits = bounds(Path("signoff") / f"ldo_{kit.NAME}.limits.toml")
    committed = read_sizing(kit)
    scale = ratios(simulated_worst(values_path, limits), committed.get("hand", {}))
    for row, factor in scale.items():
        out(f"ratio {row} = {factor:.4g}")
    try:
        design, cell, devices, unit, source, evaluate_design = _hand_model(kit)
    except KeyboardInterrupt:
        raise FiglioError("size: interrupted; the committed sizing is unchanged") from None
    names = [name for name, *_ in VARIABLES]
    # the committed values, held inside the search's bounds
    start = [min(max(getattr(design, name), low), high) for name, low, high in VARIABLES]

    def evaluate(x):
        return _figures(evaluate_design(dataclasses.replace(design, **dict(zip(names, x)))))

    try:
        return _search_and_check(kit, design, cell, devices, unit, source, names, limits, scale, seed, budget,
                                 start, evaluate, evaluate_design, check, check_best, out)
    except KeyboardInterrupt:
        # the progress bar's line is left open
        print(file=sys.stderr)
        raise FiglioError("size: interrupted; the committed sizing is unchanged") from None


def _search_and_check(kit, design, cell, devices, unit, source, names, limits, scale, seed, budget, start,
                      evaluate, evaluate_design, check, check_best, out):
    found = search(evaluate, limits, scale, seed, budget, start=start, progress=_progress)
    out(f"evaluations = {found.evaluations}")
    out(f"best = {describe(found.best, limits)}")
    if not found.feasible and check_best:
        # the least-shortfall candidate through signoff sim, to compare its
        # scaled hand figures with signoff's; nothing is replaced
        _check_and_replace(kit, design, cell, devices, unit, source, names, found.best, limits, scale,
                           evaluate_design, out, replace=False)
    if not found.feasible:
        worst_row = max(limits, key=lambda row: _excess(found.best.values[row], *limits[row]))
        sense, limit = limits[worst_row]
        raise FiglioError(f"size: infeasible: no candidate of {found.evaluations} holds every binding row with "
                          f"{MARGIN:.0%} margin; its best is furthest out in {worst_row}, {found.best.values[worst_row]:.4g} "
                          f"against {target(sense, limit):.4g}; the committed sizing is unchanged")
    if check:
        _check_and_replace(kit, design, cell, devices, unit, source, names, found.best, limits, scale,
                           evaluate_design, out)
    return found


def _excess(value, sense, limit):
    goal = target(sense, limit)
    return (value - goal if sense == "max" else goal - value) / abs(goal)


VERDICT = re.compile(r"^row (\w+), (met|missed) on the schematic: ([-+0-9.eE]+) ")


def verdicts(text):
    """{row: (met, worst value)} from signoff sim's row lines; a binding row
    with no line is left out, and the caller fails on it."""
    return {match.group(1): (match.group(2) == "met", float(match.group(3)))
            for match in (VERDICT.match(line) for line in text.splitlines()) if match}


def stretch_rows(spec_path):
    """The names of the stretch rows of a limits file, which gate nothing."""
    spec = read_toml(spec_path, "specification")
    return {row.get("name") for row in spec.get("spec", []) if isinstance(row, dict) and row.get("stretch") is True}


def judged(rows, met, returncode, stretch=()):
    """The rows that a signoff sim run missed, stretch rows left out, or None
    when the run failed: a binding row without a line, a non-zero exit with no
    row missed, or a zero exit with one missed (signoff sim exits 1 when a
    row other than a stretch row is missed)."""
    if any(row not in met for row in rows):
        return None
    missed = [row for row, (passed, _) in met.items() if not passed and row not in stretch]
    if returncode != 0 and not missed:
        return None
    if returncode == 0 and missed:
        return None
    return missed


def _check_and_replace(kit, design, cell, devices, unit, source, names, best, limits, scale,
                       evaluate_design, out, replace=True):
    """Render the candidate in a copy of the project, run signoff sim of each
    binding row's bench at tt and its two worst corners, print each binding
    row's figure beside the candidate's scaled hand figure, and, with replace,
    copy the sizing and views back only when every binding row is met in every
    run."""
    import json
    import shutil
    import subprocess
    import tempfile

    from figlio.design import ldo

    candidate = dataclasses.replace(design, **dict(zip(names, best.x)))
    evaluation = evaluate_design(candidate)
    figures = dict(line.split(" = ", 1) for line in ldo.report(evaluation))
    sizing = {"generated": f"figlio size --kit {kit.NAME} from {source}",
              "design": dict(zip(names, best.x)),
              "devices": ldo.device_sizing(kit, candidate, cell, devices, evaluation, unit),
              "hand": figures,
              "hand_at_least_margin": dict(line.split(" = ", 1)
                                           for line in ldo.report(evaluation, figures["loop_pm_deg_at"].split()[0]))}
    stretch = stretch_rows(Path("signoff") / f"ldo_{kit.NAME}.limits.toml")
    runs = []
    for binding in BINDING:
        # the figure's own sense: loop_pm_deg is worst at its least
        sense = limits[binding.row][0]
        for corner in ["tt", *hand_worst_corners(evaluation.figures, binding.figure, sense)]:
            if (binding.bench, corner) not in runs:
                runs.append((binding.bench, corner))
    with tempfile.TemporaryDirectory(prefix="figlio_size_") as folder:
        copy = Path(folder) / "project"
        listed = subprocess.run(["git", "ls-files"], capture_output=True, text=True, check=True).stdout.split()
        for name in listed:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(name, copy / name)
        (copy / "designs" / kit.NAME / "sizing.json").write_text(json.dumps(sizing, indent=1) + "\n")
        views = subprocess.run([sys.executable, "-m", "figlio", "views", "--kit", kit.NAME], cwd=copy,
                               capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "src"})
        if views.returncode != 0:
            raise FiglioError(f"size: the candidate's views failed: {views.stderr.strip().splitlines()[-1:]}; "
                              f"the committed sizing is unchanged")
        for count, (bench, corner) in enumerate(runs, 1):
            out(f"signoff sim {count} of {len(runs)}: {bench} at {corner}")
            result = subprocess.run(["signoff", "sim", f"signoff/ldo_{kit.NAME}.toml", bench, "--schematic",
                                     "--corner", corner], cwd=copy, capture_output=True, text=True)
            met = verdicts(result.stdout)
            rows = [b.row for b in BINDING if b.bench == bench]
            missed = judged(rows, met, result.returncode, stretch)
            if missed is None:
                raise FiglioError(f"size: signoff sim of {bench} at {corner} failed; the committed sizing is "
                                  f"unchanged")
            for row in rows:
                binding, = [b for b in BINDING if b.row == row]
                model = at_corner(evaluation.figures, binding.figure, limits[row][0], corner) * scale[row]
                out(f"{row} at {corner}: signoff {met[row][1]:.4g} ({'met' if met[row][0] else 'missed'}), "
                    f"scaled hand figure there {model:.4g}")
            if not replace:
                continue
            if missed:
                raise FiglioError(f"size: the candidate misses {', '.join(missed)} at {corner} in signoff sim; "
                                  f"the committed sizing is unchanged")
        if not replace:
            return
        for name in [f"designs/{kit.NAME}/sizing.json", f"designs/{kit.NAME}/figlio_ldo.spice"]:
            shutil.copy2(copy / name, name)
        for folder_name in (f"xschem/{kit.NAME}", f"benches/{kit.NAME}"):
            shutil.copytree(copy / folder_name, folder_name, dirs_exist_ok=True)
    out(f"wrote {Path('designs') / kit.NAME / 'sizing.json'} and the views of the candidate")

