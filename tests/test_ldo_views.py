# ============================================================================
# tests/test_ldo_views.py   figlio_ldo views from the committed sizing
# ============================================================================

import json
import re
import shutil

import pytest

from conftest import ROOT, run_cli
from figlio import FiglioError, kits
from figlio.ldo_views import DEVICES, read_sizing

NETLIST = ROOT / "designs" / "sky130" / "figlio_ldo.spice"
SIZING  = ROOT / "designs" / "sky130" / "sizing.json"

# the letter's devices and the cell's own, as instance names in the netlist
NAMES = ["XM0C_1", "XM0_1", "XM1_1", "XM2_1", "XM3_1", "XM4_1", "XM5_1", "XM6_1", "XM7_1", "XM8_1", "XM9_1", "XM10_1",
         "XM11_1", "XR1", "XR2", "XRC", "XCC_1", "XRBH_1", "XRBX_1", "XMN1_1", "XMP1_1", "XMP2_1", "XCS_1", "XMS1_1",
         "XMS2_1", "XMS3_1", "XMS4_1", "XMF1_1", "XMF2_1", "XME1_1", "XME2_1", "XME3_1", "XME4_1", "XMPOFF_1",
         "XMDIS_1", "XCD_1", "XMDB_1", "XMDC_1", "XMDF_1", "XMDS_1", "XMFN_1", "XMFP_1", "XMFG_1", "XMFQ_1",
         "XOTAA", "XOTAB", "XM12_1", "XM13_1", "XM14_1", "XM15_1", "XM16_1", "XM17_1", "XM18_1", "XM19_1", "XM20_1",
         "XM21_1", "XM22_1", "XM23_1", "XM24_1", "XM25_1", "XMGPD_1", "XMGPU_1", "XMPU_1", "XMPD_1", "XMB1_1",
         "XMB2_1", "XM17L_1", "XM25L_1", "XMRU_1", "XMRD_1", "XMGPDL_1", "XMGPUL_1", "XMAOFF_1", "XMBOFF_1",
         "XCF_1", "XCFF_1", "XMTR_1", "XMTB_1", "XCX_1", "XMFS_1", "XMNF_1", "XMAT_1", "XMA1_1", "XMA2_1",
         "XMA3_1", "XMA4_1", "XMAO_1", "XCA_1"]


def instances():
    return {line.split()[0] for line in NETLIST.read_text().splitlines() if line[:1] in ("X", "x")}


@pytest.mark.parametrize("name", NAMES)
def test_every_device_in_the_netlist(name):
    assert name in instances()


def subcircuit(name):
    text = NETLIST.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)]


@pytest.mark.parametrize("cell, coupled", [("figlio_ota_a", True), ("figlio_ota_b", False)])
def test_fast_otas_are_core_devices_on_vout(cell, coupled):
    # tails from VOUT, an lvt pair in the tail's well, a core NMOS mirror;
    # only OTA A carries the capacitor from VOUT into its diode
    body = subcircuit(cell)
    assert body.splitlines()[0] == f".subckt {cell} VOUT INW INN PBV OUT VSS"
    devices = [line.split() for line in body.splitlines() if line.startswith("XM")]
    models = {fields[5] for fields in devices}
    assert models == {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"}
    for fields in devices:
        assert "VIN" not in fields[1:5]
    assert ("XCX_1 VOUT X " in body) == coupled


def test_netlist_names_its_generator_and_ports():
    lines = NETLIST.read_text().splitlines()
    assert lines[0].startswith("* figlio_ldo.spice  written by xschem from xschem/sky130/figlio_ldo.sch")
    assert ".subckt figlio_ldo VIN VOUT VSNS VREF EN VSS" in lines


def test_no_multiplier_on_own_subcircuits():
    for line in NETLIST.read_text().splitlines():
        if re.match(r"x\w+ .* figlio_\w+$", line, re.I):
            assert " m=" not in line


def test_pass_device_in_cells_of_the_sizing():
    cells = read_sizing(kits.load("sky130"))["devices"]["M0"]["cells"]
    assert len([name for name in instances() if name.startswith("XM0C_")]) == cells


def test_committed_sizing_holds_every_device():
    assert set(read_sizing(kits.load("sky130"))["devices"]) == set(DEVICES)


def project_copy(tmp_path, change):
    """The files that 'figlio views' reads, with the LDO sizing changed."""
    for folder in ("designs/sky130", "signoff"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "sky130" / "cells.json", tmp_path / "designs" / "sky130")
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    (tmp_path / "designs" / "sky130" / "sizing.json").write_text(json.dumps(sizing))
    return tmp_path


def drop_cc(sizing):
    del sizing["devices"]["CC"]


def garble_m9(sizing):
    sizing["devices"]["M9"]["fingers"] = "four"


def negative_r1(sizing):
    sizing["devices"]["R1"]["l_um"] = -167.5


def half_finger(sizing):
    sizing["devices"]["M5"]["fingers"] = 1.5


@pytest.mark.parametrize("change, message", [
    (drop_cc,     "missing CC"),
    (garble_m9,   "M9.fingers is not a positive number"),
    (negative_r1, "R1.l_um is not a positive number"),
    (half_finger, "M5.fingers is not a whole number"),
])
def test_bad_sizing_is_refused_before_any_view_is_written(tmp_path, change, message):
    folder = project_copy(tmp_path, change)
    result = run_cli(["views", "--kit", "sky130"], folder)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1 and len(lines) == 1, result.stderr
    assert message in lines[0]
    assert not (folder / "xschem").exists()
    assert not (folder / "build").exists()
    assert not (folder / "designs" / "sky130" / "figlio_ldo.spice").exists()


def test_garbled_sizing_file_is_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"devices": {')
    with pytest.raises(FiglioError, match="garbled"):
        read_sizing(kits.load("sky130"), path)


def test_views_rebuild_equal_to_committed(tmp_path):
    folder = project_copy(tmp_path, lambda sizing: None)
    result = run_cli(["views", "--kit", "sky130"], folder)
    assert result.returncode == 0, result.stderr
    for path in ("designs/sky130/figlio_ldo.spice", "benches/sky130/dc.sp", "benches/sky130/ac.sp",
                 "benches/sky130/enable.sp", "xschem/sky130/figlio_ldo.sch", "xschem/sky130/figlio_ea.sym"):
        assert (folder / path).read_text() == (ROOT / path).read_text(), path


def test_enhancement_gates_are_nets_of_the_top_cell():
    # benches probe v(xdut.gpd), v(xdut.pu), v(xdut.gpu) and v(xdut.pd)
    text = NETLIST.read_text()
    top = re.search(r"^\.subckt figlio_ldo .*?^\.ends", text, re.M | re.S).group(0)
    gates = {"XMGPD_1": "GPD", "XMPU_1": "PU", "XMGPU_1": "GPU", "XMPD_1": "PD"}
    for line in top.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in gates:
            assert line.split()[2] == gates.pop(name)
    assert not gates
