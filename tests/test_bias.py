# ============================================================================
# tests/test_bias.py   Beta-multiplier bias against hand figures and ngspice
# ============================================================================

import itertools
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, lookup
from figlio import FiglioError, kits, read_toml
from figlio.design import bias, ldo

TARGET_A = 2.5e-6
VIN_TOP  = 3.6

# two fingers of 5/4 um on either side, K = 4
CELL = bias.BiasCell(nfet_finger_um=5.0, nfet_l_um=4.0, nfet_fingers=2, k=4,
                     pfet_finger_um=5.0, pfet_l_um=4.0, pfet_fingers=2)

ENTRIES = {"nfet_finger_um": 5.0, "nfet_l_um": 4.0, "nfet_fingers": 2, "k": 4,
           "pfet_finger_um": 5.0, "pfet_l_um": 4.0, "pfet_fingers": 2}

# kit, resistor body, corners simulated as (corner, VIN)
SIMULATED = {
    "sky130": ("high_po", (("tt", 3.6), ("ss_cold", 3.6), ("ff_hot", 3.6), ("tt", 2.7))),
    "sg13g2": ("rppd",    (("tt", 3.6), ("tt", 2.7))),
}
TOLERANCE = 0.15


class SquareLaw:
    """Square-law devices, id = KP W/(2L) (VGS - VTH)^2 (1 + lambda VDS), with
    no body effect, a leakage floor below VTH and the voltage range of a table."""
    KP     = {"nfet": 100e-6, "pfet": 40e-6}
    LEAK_A = 1e-18
    RANGE  = {"vgs": (0.0, 3.6), "vds": (0.05, 3.6), "vsb": (0.0, 2.0)}

    def __init__(self, clm=0.0, pfet_vth_v=0.8):
        self.clm = clm
        self.vth = {"nfet": 0.7, "pfet": pfet_vth_v}

    def raw(self, device, w, l, vgs, vds, vsb):
        for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            low, high = self.RANGE[name]
            if not low <= value <= high:
                raise FiglioError(f"{name} = {value} lies outside the table's {low:g} to {high:g}")
        beta = self.KP[device] * w / l
        over = max(vgs - self.vth[device], 0.0)
        gain = 1 + self.clm * vds
        return {"id": beta / 2 * over ** 2 * gain + self.LEAK_A, "gm": beta * over * gain,
                "vth": self.vth[device]}


class WeakInversion:
    """Exponential devices, id = I0 W/L exp((VGS - offset) / (n Ut)), with no
    body effect and no channel-length modulation."""
    I0_A = 1e-15

    def __init__(self, n_ut_v=1.5 * 0.025, offset_v=0.0):
        self.n_ut_v   = n_ut_v
        self.offset_v = offset_v

    def raw(self, device, w, l, vgs, vds, vsb):
        current = self.I0_A * w / l * math.exp((vgs - self.offset_v) / self.n_ut_v)
        return {"id": current, "gm": current / self.n_ut_v, "vth": 1.0}


class FakeKit:
    """Sheet resistance of one poly body by passive corner alone."""
    SHEETS = {"low": 250.0, "nom": 300.0, "high": 400.0}

    def sheet_resistance(self, name, corner, temp):
        if name != "poly":
            raise FiglioError(f"no resistor {name}")
        return self.SHEETS[corner]


def square_law_current(cell, rb):
    beta = SquareLaw.KP["nfet"] * cell.nfet_finger_um / cell.nfet_l_um * cell.nfet_fingers
    return 2 / (beta * rb ** 2) * (1 - 1 / math.sqrt(cell.k)) ** 2


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def test_square_law_at_one_point():
    point = bias.solve(SquareLaw(), CELL, 20e3, 3.6)
    # beta = 2 x 100 uA/V2 x 5/4 = 250 uA/V2; I = 2 / (beta Rb^2) (1 - 1/2)^2
    assert point.rb_a == pytest.approx(5e-6, rel=1e-3)
    assert point.mn1_a == pytest.approx(point.rb_a, rel=1e-5)
    assert point.nr_v == pytest.approx(0.1, rel=1e-3)
    assert point.overdrive_mn1_v == pytest.approx(0.2, rel=1e-3)                   # sqrt(2 I / beta)
    assert point.overdrive_mn2_v == pytest.approx(0.1, rel=1e-3)
    assert point.n1_v == pytest.approx(0.9, rel=1e-3)
    assert point.gm_id_mn1 == pytest.approx(10.0, rel=1e-3)                        # 2 / overdrive


@pytest.mark.parametrize("k", [2, 4, 9])
def test_square_law_against_hand_for_each_k(k):
    cell = bias.BiasCell(5.0, 4.0, 2, k, 5.0, 4.0, 2)
    point = bias.solve(SquareLaw(), cell, 20e3, 3.6)
    assert point.rb_a == pytest.approx(square_law_current(cell, 20e3), rel=1e-3)


def test_weak_inversion_at_one_point():
    point = bias.solve(WeakInversion(), CELL, 20e3, 3.6)
    # n Ut ln K / Rb = 37.5 mV x 1.386 / 20 kohm
    assert point.rb_a == pytest.approx(2.599e-6, rel=1e-3)
    assert point.nr_v == pytest.approx(51.99e-3, rel=1e-3)
    assert point.mn1_a == pytest.approx(point.rb_a, rel=1e-5)
    assert point.gm_id_mn1 == pytest.approx(1 / 37.5e-3, rel=1e-3)


@pytest.mark.parametrize("k", [2, 4, 9])
def test_weak_inversion_against_hand_for_each_k(k):
    cell = bias.BiasCell(5.0, 4.0, 2, k, 5.0, 4.0, 2)
    point = bias.solve(WeakInversion(), cell, 50e3, 2.7)
    assert point.rb_a == pytest.approx(1.5 * 0.025 * math.log(k) / 50e3, rel=1e-3)


def test_branches_part_by_channel_length_modulation():
    point = bias.solve(SquareLaw(clm=0.05), CELL, 20e3, 3.6)
    # MP2 sees VIN - VGS1 across it, MP1 only its own VSG
    assert point.mn1_a > point.rb_a * 1.01


# ----------------------------------------------------------------------------
# Worst and least corner and VIN
# ----------------------------------------------------------------------------

CORNERS = [("ff_hot", "ff", 125.0, "low"), ("ss_cold", "ss", -40.0, "high")]
TABLES  = {"ff_hot": SquareLaw(clm=0.05), "ss_cold": SquareLaw(clm=0.05)}


ORDERS = list(itertools.product([CORNERS, CORNERS[::-1]], [(2.7, 3.6), (3.6, 2.7)]))


@pytest.mark.parametrize("corners, vins", ORDERS)
def test_worst_and_least_in_any_order(corners, vins):
    reference = bias.evaluate(FakeKit(), "poly", 80.0, CELL, TABLES, CORNERS, (2.7, 3.6))
    spread = bias.evaluate(FakeKit(), "poly", 80.0, CELL, TABLES, corners, vins)
    assert len(spread.cases) == 4
    assert (spread.worst.corner, spread.worst.point.vin_v) == ("ff_hot", 3.6)
    assert (spread.least.corner, spread.least.point.vin_v) == ("ss_cold", 2.7)
    assert spread.worst.point.rb_a == reference.worst.point.rb_a
    assert spread.least.point.rb_a == reference.least.point.rb_a
    # (32 / 20 kohm)^2 from Rb, and more from VIN through MN2's VDS
    assert spread.spread == pytest.approx(spread.worst.point.rb_a / spread.least.point.rb_a, rel=1e-12)
    assert spread.spread > (32 / 20) ** 2


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]])
def test_tie_goes_by_name_not_order(corners):
    equal = [(name, process, temp, "nom") for name, process, temp, _ in corners]
    spread = bias.evaluate(FakeKit(), "poly", 80.0, CELL, TABLES, equal, (3.6,))
    assert spread.worst.point.rb_a == spread.least.point.rb_a
    assert (spread.worst.corner, spread.least.corner) == ("ss_cold", "ff_hot")


# ----------------------------------------------------------------------------
# Reading and refusing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_proposed_sizes_read_from_a_design_table(kit_name):
    entries = read_toml(CASES / f"bias_{kit_name}.toml", "bias case")
    assert bias.read_cell(entries["bias"]) == CELL


@pytest.mark.parametrize("key, value", [("k", 2), ("nfet_fingers", 1), ("pfet_fingers", 1), ("k", 3.0),
                                        ("nfet_l_um", 1e-3)])
def test_cell_just_inside_each_limit(key, value):
    cell = bias.read_cell(dict(ENTRIES, **{key: value}))
    assert getattr(cell, key) == value


@pytest.mark.parametrize("key, value, message", [
    ("k", 1, "bias.k must be 2 or more"),
    ("k", 2.5, "bias.k must be a whole number"),
    ("nfet_fingers", 0, "bias.nfet_fingers must be positive"),
    ("pfet_fingers", 1.5, "bias.pfet_fingers must be a whole number"),
    ("nfet_l_um", 0.0, "bias.nfet_l_um must be positive"),
    ("pfet_finger_um", -5.0, "bias.pfet_finger_um must be positive"),
    ("nfet_finger_um", "five", "bias.nfet_finger_um is not a number"),
    ("k", True, "bias.k is not a number"),
    ("pfet_l_um", float("nan"), "bias.pfet_l_um is not finite"),
])
def test_cell_past_each_limit_is_refused(key, value, message):
    with pytest.raises(FiglioError, match=re.escape(message)) as refused:
        bias.read_cell(dict(ENTRIES, **{key: value}))
    assert "\n" not in str(refused.value)


def test_cell_missing_a_key_is_refused():
    entries = dict(ENTRIES)
    del entries["pfet_fingers"]
    with pytest.raises(FiglioError, match=r"bias lacks bias\.pfet_fingers$"):
        bias.read_cell(entries)


def test_cell_with_an_unknown_key_is_refused():
    with pytest.raises(FiglioError, match=r"bias has unknown bias\.nfet_w_um$"):
        bias.read_cell(dict(ENTRIES, nfet_w_um=5.0))


def test_cell_that_is_not_a_table_is_refused():
    with pytest.raises(FiglioError, match="bias must be a table of sizes"):
        bias.read_cell([5.0, 4.0])


# n Ut of 3.5 mV puts 0.25 uA near VGS 0.5 V with an offset of 0.435 V
@pytest.mark.parametrize("drop_v, kept", [(5.1e-3, True), (4.9e-3, False)])
def test_drop_across_rb_against_the_floor(drop_v, kept):
    table = WeakInversion(n_ut_v=drop_v / math.log(4), offset_v=0.435)
    if kept:
        assert bias.solve(table, CELL, 20e3, 3.6).nr_v == pytest.approx(drop_v, rel=1e-3)
    else:
        # under the 5 mV that any working state puts across Rb
        with pytest.raises(FiglioError, match="zero-current state"):
            bias.solve(table, CELL, 20e3, 3.6)


def test_solve_past_its_call_limit_is_refused(monkeypatch):
    monkeypatch.setattr(bias, "SOLVE_CALLS", 3)
    with pytest.raises(FiglioError, match="did not converge"):
        bias.solve(SquareLaw(clm=0.05), CELL, 20e3, 3.6)


@pytest.mark.parametrize("rb, message", [(500.0, "MN1 up to VGS 3.55 V leaves no working state"),
                                         (2000.0, "MP1 carries less than 721.3 uA at VSG 3.55 V")])
def test_rb_too_small_for_the_table_is_refused(tables, rb, message):
    with pytest.raises(FiglioError, match=message) as refused:
        bias.solve(lookup(tables, "sky130", "tt"), CELL, rb, 3.6)
    assert str(refused.value).endswith("inside the gm/ID table")


def test_working_state_off_the_table_is_refused():
    # VSG of 2.92 V leaves MN2 below the table's least VDS at VIN 3 V
    off = r"found no working state inside the gm/ID table \(v\w+ = .* lies outside"
    with pytest.raises(FiglioError, match=off):
        bias.solve(SquareLaw(pfet_vth_v=2.6), CELL, 20e3, 3.0)


def test_corner_without_a_table_is_refused():
    with pytest.raises(FiglioError, match="no gm/ID table for corner ss_cold"):
        bias.evaluate(FakeKit(), "poly", 80.0, CELL, {"ff_hot": SquareLaw()}, CORNERS)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def test_sized_rb_puts_the_worst_at_the_target():
    spread = bias.size(FakeKit(), "poly", TARGET_A, CELL, {"ff_hot": SquareLaw(), "ss_cold": SquareLaw()},
                       CORNERS, (VIN_TOP,))
    assert spread.worst.point.rb_a == pytest.approx(TARGET_A, rel=1e-5)
    assert spread.worst.corner == "ff_hot"
    # Rb = sqrt(2 (1/2)^2 / (250 uA/V2 x 2.5 uA)) = 28.28 kohm at 250 ohm per square
    assert spread.squares == pytest.approx(113.14, rel=1e-3)


def test_sizing_follows_the_worst_corner_as_it_moves():
    # weak inversion falls as 1/Rb and the square law as 1/Rb^2: at 0.7 uA the
    # square-law corner carries more, though at the first Rb tried the weak one does
    tables = {"ff_hot": SquareLaw(), "ss_cold": WeakInversion()}
    spread = bias.size(FakeKit(), "poly", 0.7e-6, CELL, tables, CORNERS, (VIN_TOP,))
    assert spread.worst.corner == "ff_hot"
    assert spread.worst.point.rb_a == pytest.approx(0.7e-6, rel=1e-5)
    # sqrt(2000 V2/A / 0.7 uA) / 250 ohm per square
    assert spread.squares == pytest.approx(213.81, rel=1e-3)
    assert spread.least.point.rb_a < 0.7e-6


def test_sized_rb_on_sky130_tables(tables):
    kit = kits.load("sky130")
    corners = [c for c in ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml").corners
               if c[0] in ("tt", "ss_cold", "ff_hot")]
    found = {name: lookup(tables, "sky130", name) for name, *_ in corners}
    spread = bias.size(kit, "high_po", TARGET_A, CELL, found, corners)
    assert spread.worst.point.rb_a == pytest.approx(TARGET_A, rel=1e-5)
    assert (spread.worst.corner, spread.worst.point.vin_v) == ("ff_hot", 3.6)
    tt = next(case.point for case in spread.cases if case.corner == "tt" and case.point.vin_v == 3.6)
    assert 11 < tt.gm_id_mn1 < 23 and 11 < tt.gm_id_mn2 < 23


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def deck_lines(kit, cell, tag, point):
    """One beta multiplier at one VIN, a finger to a line, with 0 V sources
    that read the Rb branch and the MN1 branch."""
    vin, n1, nr, p1, d2, rx = (f"{node}_{tag}" for node in ("vin", "n1", "nr", "p1", "d2", "rx"))
    nfet = (cell.nfet_finger_um, cell.nfet_l_um)
    pfet = (cell.pfet_finger_um, cell.pfet_l_um)
    lines = [f"vin_{tag} {vin} 0 {point.vin_v:g}"]
    for i in range(cell.nfet_fingers):
        lines.append(kit.instance("nfet", f"xmn1_{tag}_{i}", n1, n1, "0", "0", *nfet))
    for i in range(cell.k * cell.nfet_fingers):
        lines.append(kit.instance("nfet", f"xmn2_{tag}_{i}", p1, n1, nr, "0", *nfet))
    for i in range(cell.pfet_fingers):
        lines.append(kit.instance("pfet", f"xmp1_{tag}_{i}", p1, p1, vin, vin, *pfet))
        lines.append(kit.instance("pfet", f"xmp2_{tag}_{i}", d2, p1, vin, vin, *pfet))
    lines += [f"rb_{tag} {nr} {rx} {point.rb_ohm:.6g}", f"vrb_{tag} {rx} 0 0", f"vmn1_{tag} {d2} {n1} 0",
              # keep ngspice off the zero-current state
              f".nodeset v({n1})={point.n1_v:.4f} v({nr})={point.nr_v:.4f} v({p1})={point.p1_v:.4f}"]
    return lines


@pytest.fixture(scope="module", params=list(SIMULATED))
def simulated(request, tables, tmp_path_factory):
    """Model and ngspice currents of each simulated corner and VIN of one kit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit_name = request.param
    resistor, checks = SIMULATED[kit_name]
    kit = kits.load(kit_name)
    cell = bias.read_cell(read_toml(CASES / f"bias_{kit_name}.toml", "bias case")["bias"])
    limits = ldo.limits(kit, ROOT / "signoff" / f"ldo_{kit_name}.limits.toml")
    names = sorted({name for name, _ in checks})
    corners = [c for c in limits.corners if c[0] in names]
    found = {name: lookup(tables, kit_name, name) for name in names}
    squares = bias.size(kit, resistor, TARGET_A, cell, found, corners).squares

    # one ngspice process a corner, each in its own folder, run side by side
    model, runs = {}, []
    for name, process, temp, res in corners:
        folder = tmp_path_factory.mktemp(f"bias_{kit_name}_{name}")
        env = kit.prepare(folder)
        rb = squares * kit.sheet_resistance(resistor, res, temp)
        deck = [f"* beta multiplier on {kit_name} at {name} against its gm/ID model", *kit.model_lines(process),
                f".temp {temp:g}"]
        control = [".control", "set num_threads=1", "op"]
        for corner, vin in checks:
            if corner == name:
                tag = f"{name}_{vin * 10:.0f}"
                model[tag] = bias.solve(found[name], cell, rb, vin)
                deck += deck_lines(kit, cell, tag, model[tag])
                control += [f"let rb_{tag} = i(vrb_{tag})", f'echo "rb_a {tag} = $&rb_{tag}"',
                            f"let mn1_{tag} = i(vmn1_{tag})", f'echo "mn1_a {tag} = $&mn1_{tag}"']
        (folder / "bias.sp").write_text("\n".join(deck + control + [".endc", ".end", ""]))
        runs.append(subprocess.Popen(["ngspice", "-b", "bias.sp"], cwd=folder, stdout=subprocess.PIPE,
                                     stderr=subprocess.PIPE, text=True, env=dict(os.environ, **env)))
    stdout, stderr = "", ""
    for run in runs:
        out, err = run.communicate(timeout=600)
        stdout, stderr = stdout + out, stderr + err

    currents = {}
    for tag, point in model.items():
        for branch in ("rb_a", "mn1_a"):
            values = re.findall(rf"^{branch} {tag} = ([-+0-9.eE]+)$", stdout, re.M)
            if len(values) != 1:
                pytest.fail(f"ngspice printed {len(values)} lines of {branch} {tag}, not one:\n"
                            f"{stdout[-3000:]}{stderr[-3000:]}")
            currents[tag, branch] = (getattr(point, branch), float(values[0]))
    return kit_name, currents


def test_model_current_within_tolerance_of_ngspice(simulated):
    kit_name, currents = simulated
    _, checks = SIMULATED[kit_name]
    assert len(currents) == 2 * len(checks)
    for (tag, branch), (model, simulation) in sorted(currents.items()):
        print(f"{kit_name} {tag} {branch}: model over ngspice {model / simulation:.4f}")
    misses = [f"{tag} {branch}: model {model * 1e6:.4g} uA, ngspice {simulation * 1e6:.4g} uA"
              for (tag, branch), (model, simulation) in currents.items()
              if simulation <= 0 or abs(model / simulation - 1) > TOLERANCE]
    assert not misses, f"{kit_name}: " + "; ".join(misses)


# ----------------------------------------------------------------------------
# VREF over a resistor mix
# ----------------------------------------------------------------------------

REFERENCE_ENTRIES = {"nfet_finger_um": 5.0, "nfet_l_um": 4.0, "nfet_fingers": 2, "pfet_finger_um": 5.0,
                     "pfet_l_um": 4.0, "pfet_fingers": 2, "second_resistor": "xpoly", "second_share": 0.25,
                     "spread_max": 1.45}
REFERENCE = bias.read_reference(REFERENCE_ENTRIES)


class MixKit:
    """Two bodies: poly by passive corner with +1e-3/K, xpoly by passive
    corner with -4e-3/K, both from 27 C."""
    PASSIVES = ("nom", "low", "high")
    SHEETS   = {"poly": {"nom": 300.0, "low": 250.0, "high": 350.0},
                "xpoly": {"nom": 2000.0, "low": 1700.0, "high": 2300.0}}
    TC1      = {"poly": 1e-3, "xpoly": -4e-3}

    def sheet_resistance(self, name, corner, temp):
        if name not in self.SHEETS:
            raise FiglioError(f"no resistor {name}")
        return self.SHEETS[name][corner] * (1 + self.TC1[name] * (temp - 27.0))


def mix_ohm_per_nominal(corner, temp, share=0.25):
    """Hand figure: the mix's resistance per ohm of it at nom and 27 C."""
    return ((1 - share) * MixKit.SHEETS["poly"][corner] / 300.0 * (1 + 1e-3 * (temp - 27))
            + share * MixKit.SHEETS["xpoly"][corner] / 2000.0 * (1 - 4e-3 * (temp - 27)))


def test_reference_puts_its_greatest_current_at_the_target():
    corners = [("ss_cold", "ss", -40.0, "high"), ("ff_hot", "ff", 125.0, "low")]
    spread = bias.reference_size(MixKit(), "poly", TARGET_A, REFERENCE, TABLES, corners, (3.6,))

    # ff_hot: 0.75 x 250/300 x 1.098 + 0.25 x 0.85 x 0.608 = 0.8154 per nominal ohm
    assert mix_ohm_per_nominal("low", 125.0) == pytest.approx(0.81540, rel=1e-4)
    nominal = 0.9 / TARGET_A / mix_ohm_per_nominal("low", 125.0)
    assert spread.worst.corner == "ff_hot"
    assert spread.worst.point.rb_a == pytest.approx(TARGET_A, rel=1e-9)
    assert spread.squares == pytest.approx(0.75 * nominal / 300.0, rel=1e-9)
    assert spread.second_squares == pytest.approx(0.25 * nominal / 2000.0, rel=1e-9)

    # ss_cold: 0.75 x 350/300 x 0.933 + 0.25 x 1.15 x 1.268 = 1.1811, so 1.4485 times less current
    assert spread.least.corner == "ss_cold"
    assert spread.spread == pytest.approx(mix_ohm_per_nominal("high", -40.0) / mix_ohm_per_nominal("low", 125.0),
                                          rel=1e-9)
    assert spread.spread == pytest.approx(1.4485, rel=1e-3)


@pytest.mark.parametrize("corners, vins", ORDERS)
def test_reference_worst_and_least_in_any_order(corners, vins):
    spread = bias.reference_size(MixKit(), "poly", TARGET_A, REFERENCE, TABLES, corners, vins)
    assert len(spread.cases) == 4
    assert spread.worst.corner == "ff_hot" and spread.least.corner == "ss_cold"
    # VIN does not move the forced current; a tie goes to the higher VIN
    assert spread.worst.point.vin_v == 3.6 and spread.least.point.vin_v == 2.7


@pytest.mark.parametrize("bound, kept", [(1.449, True), (1.448, False)])
def test_reference_spread_just_past_its_bound_is_refused(bound, kept):
    cell = bias.read_reference(dict(REFERENCE_ENTRIES, spread_max=bound))
    if kept:
        assert bias.reference_size(MixKit(), "poly", TARGET_A, cell, TABLES, CORNERS, (3.6,)).spread < bound
    else:
        with pytest.raises(FiglioError) as refused:
            bias.reference_size(MixKit(), "poly", TARGET_A, cell, TABLES, CORNERS, (3.6,))
        message = str(refused.value)
        assert "\n" not in message
        assert message == ("bias of 75 % poly and 25 % xpoly spreads 1.448 times from ss_cold to ff_hot, "
                           "above its bound of 1.448")


def test_reference_of_poly_alone_spreads_more_than_the_mix():
    # poly alone: (350 x 0.933) / (250 x 1.098) = 1.190; the mix cancels part of the temperature term
    alone = bias.read_reference(dict(REFERENCE_ENTRIES, second_share=0.0))
    spread = bias.reference_size(MixKit(), "poly", TARGET_A, alone, TABLES, CORNERS, (3.6,))
    assert spread.spread == pytest.approx(350 * 0.933 / (250 * 1.098), rel=1e-3)
    assert spread.least.corner == "ss_cold"


def test_reference_diodes_carry_the_forced_current():
    point = bias.reference_point(SquareLaw(), REFERENCE, 360e3, 3.6, 0.9)
    assert point.rb_a == pytest.approx(2.5e-6, rel=1e-12)
    # square law: VGS = VTH + sqrt(2 I L / (KP W n)) with 2 fingers of 5/4 um
    assert point.n1_v == pytest.approx(0.7 + math.sqrt(2 * 2.5e-6 * 4 / (100e-6 * 10)), abs=2e-4)
    assert 3.6 - point.p1_v == pytest.approx(0.8 + math.sqrt(2 * 2.5e-6 * 4 / (40e-6 * 10)), abs=2e-4)


@pytest.mark.parametrize("key, value, message", [
    ("second_share", 1.0, "reference.second_share must lie from 0 up to 1"),
    ("second_share", -0.1, "reference.second_share must lie from 0 up to 1"),
    ("spread_max", 0.9, "reference.spread_max must be 1 or more"),
    ("second_resistor", "", "reference.second_resistor is not a resistor name"),
    ("nfet_fingers", 1.5, "reference.nfet_fingers must be a whole number"),
    ("pfet_l_um", "four", "reference.pfet_l_um is not a number"),
    ("spread_max", float("nan"), "reference.spread_max is not finite"),
])
def test_garbled_reference_is_refused(key, value, message):
    with pytest.raises(FiglioError, match=re.escape(message)):
        bias.read_reference(dict(REFERENCE_ENTRIES, **{key: value}))


def test_reference_missing_or_unknown_key_is_refused():
    entries = dict(REFERENCE_ENTRIES)
    del entries["spread_max"]
    with pytest.raises(FiglioError, match=r"reference lacks reference\.spread_max$"):
        bias.read_reference(entries)
    with pytest.raises(FiglioError, match=r"reference has unknown reference\.k$"):
        bias.read_reference(dict(REFERENCE_ENTRIES, k=4))


def test_reference_with_an_unknown_body_is_refused():
    cell = bias.read_reference(dict(REFERENCE_ENTRIES, second_resistor="nopoly"))
    with pytest.raises(FiglioError, match="no resistor nopoly"):
        bias.reference_size(MixKit(), "poly", TARGET_A, cell, TABLES, CORNERS, (3.6,))


def test_design_with_both_bias_cells_is_refused(tmp_path):
    text = (ROOT / "designs" / "sky130" / "hand.toml").read_text()
    (tmp_path / "hand.toml").write_text(text + "\n[bias]\n" + "\n".join(f"{k} = {v}" for k, v in ENTRIES.items()))
    with pytest.raises(FiglioError, match="both bias and reference"):
        ldo.read_design(tmp_path / "hand.toml")


# the committed bias cell of figlio_ldo at three corners, its current read
# by a 0 V source spliced between MFS, at the mix's foot, and VSS
REFERENCE_CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
REFERENCE_TOLERANCE = 0.10

# ngspice drops the card's temperature terms of res_xhigh_po's body, whose
# resistance is an expression of its own voltage, while the hand figure keeps
# them; at 125 C the hand current stands about 9 % above ngspice for that reason.


def committed_bias(kit):
    """The committed figlio_bias as a probe cell, the specification's corners
    and the squares of RBH and RBX of the committed sizing."""
    from figlio import ldo_views
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    sizing = ldo_views.read_sizing(kit, ROOT / "designs" / "sky130" / "sizing.json")["devices"]
    cell = probe_cell((ROOT / "designs" / "sky130" / "figlio_ldo.spice").read_text())
    corners = {c[0]: c for c in ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml").corners}
    squares = {name: sizing[name]["l_um"] / sizing[name]["w_um"] * sizing[name]["fingers"]
               for name in ("RBH", "RBX")}
    return cell, corners, squares


def hand_bias_a(kit, squares, res, temp):
    """VREF over the mix at a passive corner and temperature."""
    return 0.9 / (squares["RBH"] * kit.sheet_resistance("high_po", res, temp)
                  + squares["RBX"] * kit.sheet_resistance("xhigh_po", res, temp))


def probe_cell(netlist_text):
    """figlio_bias of the committed netlist as figlio_bias_probe, whose MFS
    has its source on the extra port RZ instead of VSS."""
    found = re.search(r"^\.subckt figlio_bias (.*?)^\.ends", netlist_text, re.M | re.S)
    if not found:
        pytest.fail("the committed netlist holds no figlio_bias")
    text = found.group(0).replace(".subckt figlio_bias VIN EN_HV ENB VREF NB PB VSS",
                                  ".subckt figlio_bias_probe VIN EN_HV ENB VREF NB PB VSS RZ")
    spliced, count = re.subn(r"^(XMFS_1 RL EN_HV) VSS ", r"\1 RZ ", text, flags=re.M)
    if count != 1 or "figlio_bias_probe" not in spliced:
        pytest.fail(f"MFS of the committed figlio_bias does not stand once between RL and VSS ({count})")
    return spliced


# The operating point starts from VR at VREF, where the loop holds it: without
# that guess ngspice's operating point at sf_cold lands on a state with the mix's
# nodes down to -1184 V and 1.555 mA through MFS (tests/misses.md, the case below).
REFERENCE_GUESS = (".nodeset v(xb.vr)=0.9",)


def test_committed_reference_against_ngspice(kit, tmp_path):
    committed_reference_against_ngspice(kit, tmp_path, REFERENCE_CORNERS, REFERENCE_GUESS)


@pytest.mark.xfail(strict=True, reason="listed miss: without a guess, ngspice's operating point of the committed "
                                       "bias at sf_cold has the mix's nodes down to -1184 V and 1.555 mA")
def test_committed_reference_without_a_guess_at_sf_cold(kit, tmp_path):
    committed_reference_against_ngspice(kit, tmp_path, ("sf_cold",), ())


def committed_reference_against_ngspice(kit, tmp_path, names, guess):
    cell, corners, squares = committed_bias(kit)

    runs = {}
    for name in names:
        _, process, temp, res = corners[name]
        folder = tmp_path / name
        folder.mkdir()
        deck = [f"* figlio_bias at {name}", *kit.model_lines(process, res, res), f".temp {temp:g}", cell,
                "vin vin 0 2.7", "ven en_hv 0 2.7", "venb enb 0 0", "vref vref 0 0.9", "vrz rz 0 0",
                "xb vin en_hv enb vref nb pb 0 rz figlio_bias_probe", *guess,
                ".control", "set num_threads=1", "op", "let ir = i(vrz)", 'echo "bias_a = $&ir"', ".endc", ".end"]
        (folder / "bias.sp").write_text("\n".join(deck) + "\n")
        runs[name] = subprocess.Popen(["ngspice", "-b", "bias.sp"], cwd=folder, stdout=subprocess.PIPE,
                                      stderr=subprocess.PIPE, text=True)

    misses = []
    for name, run in runs.items():
        out, err = run.communicate(timeout=300)
        values = re.findall(r"^bias_a = ([-+0-9.eE]+)$", out, re.M)
        assert run.returncode == 0 and len(values) == 1, out[-3000:] + err[-3000:]
        _, _, temp, res = corners[name]
        hand = hand_bias_a(kit, squares, res, temp)
        simulated = float(values[0])
        print(f"{name}: hand {hand * 1e6:.4g} uA, ngspice {simulated * 1e6:.4g} uA, ratio {hand / simulated:.4f}")
        if simulated <= 0 or abs(hand / simulated - 1) > REFERENCE_TOLERANCE:
            misses.append(f"{name}: hand {hand * 1e6:.4g} uA, ngspice {simulated * 1e6:.4g} uA")
    assert not misses, "; ".join(misses)


# The start-up pull-up MS3 must lift X whenever the bias sits at zero current
# with EN high, and lose to MS2 once the bias runs. A transient begun at the
# zero state (PB at VIN; NB, X, A and VR at VSS) with EN held high, so without
# the kick of CS, must therefore end in the working state at every corner and
# at both VIN, with X near VSS. An MS3 that outdraws MS2 (one finger of
# 0.5/20 um, tried before the eight in series) leaves X near 2 V at VIN 3.6 V
# and fails here at seven corners. The cell with MS3 mirroring PB, as at
# commit 4f8a2bb, also leaves this zero state, so the test does not show the
# zero state that the ac bench of the whole cell settled on at sf_cold.
STARTUP_VINS   = (2.7, 3.6)
STARTUP_X_MAX_V = 0.2
STARTUP_SHARE  = 0.7     # least bias current against VREF over the mix, hand figure
STARTUP_TIME_S = 100e-6


def zero_state_runs(kit, cell_text, folder_root, corners):
    runs = {}
    for name in REFERENCE_CORNERS:
        _, process, temp, res = corners[name]
        for vin in STARTUP_VINS:
            folder = folder_root / f"{name}_{vin:g}"
            folder.mkdir()
            deck = [f"* figlio_bias at {name} from its zero state", *kit.model_lines(process, res, res),
                    f".temp {temp:g}", cell_text, f"vin vin 0 {vin:g}", f"ven en_hv 0 {vin:g}", "venb enb 0 0",
                    "vref vref 0 0.9", "vrz rz 0 0", "xb vin en_hv enb vref nb pb 0 rz figlio_bias_probe",
                    f".ic v(pb)={vin:g} v(nb)=0 v(xb.x)=0 v(xb.a)=0 v(xb.vr)=0",
                    ".control", "set num_threads=1", f"tran 10n {STARTUP_TIME_S:g} uic",
                    f"meas tran ir find i(vrz) at={STARTUP_TIME_S:g}", f"meas tran vx find v(xb.x) at={STARTUP_TIME_S:g}",
                    'echo "bias_a = $&ir"', 'echo "x_v = $&vx"', ".endc", ".end"]
            (folder / "bias.sp").write_text("\n".join(deck) + "\n")
            runs[name, vin] = subprocess.Popen(["ngspice", "-b", "bias.sp"], cwd=folder, stdout=subprocess.PIPE,
                                               stderr=subprocess.PIPE, text=True)
    return runs


def zero_state_misses(kit, runs, corners, squares):
    misses = []
    for (name, vin), run in runs.items():
        out, err = run.communicate(timeout=300)
        current = re.findall(r"^bias_a = ([-+0-9.eE]+)$", out, re.M)
        x = re.findall(r"^x_v = ([-+0-9.eE]+)$", out, re.M)
        assert run.returncode == 0 and len(current) == 1 and len(x) == 1, out[-3000:] + err[-3000:]
        _, _, temp, res = corners[name]
        hand = hand_bias_a(kit, squares, res, temp)
        simulated, x_v = float(current[0]), float(x[0])
        print(f"{name}, {vin:g} V: bias {simulated * 1e6:.4g} uA (hand {hand * 1e6:.4g} uA), X {x_v * 1e3:.1f} mV")
        if not simulated >= STARTUP_SHARE * hand or not x_v <= STARTUP_X_MAX_V:
            misses.append(f"{name} at {vin:g} V: bias {simulated * 1e6:.4g} uA, X {x_v:.3g} V")
    return misses


def test_committed_bias_leaves_its_zero_state(kit, tmp_path):
    cell, corners, squares = committed_bias(kit)
    misses = zero_state_misses(kit, zero_state_runs(kit, cell, tmp_path, corners), corners, squares)
    assert not misses, "; ".join(misses)
