import importlib.util
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_netlist.py"

spec = importlib.util.spec_from_file_location("ctrl_netlist", SCRIPT)
ctrl_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_netlist)

KIT = """\
* two cells in the kit's style
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
.subckt cell_dff CLK D VGND VNB
+ VPB VPWR Q
X0 a_1# CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
X1 Q a_1# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt cell_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""


def design(cells=None, ports=None):
    return {
        "modules": {
            "top": {
                "ports": ports or {
                    "CK": {"direction": "input", "bits": [2]},
                    "Q": {"direction": "output", "bits": [4, 5],
                          "offset": 1},
                },
                "cells": cells or {
                    "$abc$1": {
                        "hide_name": 1, "type": "cell_inv",
                        "connections": {"A": [2], "Y": [3]},
                    },
                    "stage": {
                        "hide_name": 0, "type": "cell_dff",
                        "connections": {"CLK": [3], "D": [4], "Q": [5]},
                    },
                    "$abc$2": {
                        "hide_name": 1, "type": "cell_dff",
                        "connections": {"CLK": [2], "D": [5], "Q": [4]},
                    },
                },
                "netnames": {
                    "clock.inverted": {"hide_name": 0, "bits": [3]},
                },
            },
        },
    }


def run(tmp_path, data, ports="CK Q1 Q2", extra=()):
    source = tmp_path / "top.json"
    if isinstance(data, str):
        source.write_text(data)
    elif data is not None:
        source.write_text(json.dumps(data))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    output = tmp_path / "top.sp"
    code = ctrl_netlist.main([str(source), str(kit), str(output),
                              "--top", "top", "--ports", ports, *extra])
    return code, output


def test_known_netlist(tmp_path):
    code, output = run(tmp_path, design())
    assert code == 0
    assert output.read_text().splitlines()[1:] == [
        ".subckt top CK Q1 Q2 VDDC VSS",
        "x0 CK VSS VSS VDDC VDDC clock_inverted cell_inv",
        "xstage clock_inverted Q1 VSS VSS VDDC VDDC Q2 cell_dff",
        "x2 CK Q2 VSS VSS VDDC VDDC Q1 cell_dff",
        ".ends top",
    ]


def test_transistor_count(tmp_path, capsys):
    code, _ = run(tmp_path, design())
    assert code == 0
    assert "3 cells, 8 transistors" in capsys.readouterr().out


def test_open_output_pin(tmp_path):
    cells = {"tie": {"hide_name": 0, "type": "cell_tie",
                     "connections": {"HI": [4]}},
             "$abc$2": {"hide_name": 1, "type": "cell_inv",
                        "connections": {"A": [2], "Y": [5]}}}
    code, output = run(tmp_path, design(cells=cells),
                       extra=("--open", "cell_tie:LO"))
    assert code == 0
    assert "xtie VSS VSS VDDC VDDC Q1 xtie_LO_open cell_tie" in \
        output.read_text()


@pytest.mark.parametrize("change, message", [
    ({"type": "cell_nand"}, "unknown type cell_nand"),
    ({"connections": {"A": [2]}}, "misses pin Y"),
    ({"connections": {"A": [2], "Y": [3], "Z": [4]}}, "not in the kit"),
    ({"connections": {"A": ["1"], "Y": [3]}}, "tied to constant"),
    ({"connections": {"A": [2, 4], "Y": [3]}}, "not one bit"),
    ({"connections": "A=2"}, "no type or connections"),
])
def test_bad_cell_fails(tmp_path, capsys, change, message):
    data = design()
    data["modules"]["top"]["cells"]["$abc$1"].update(change)
    code, output = run(tmp_path, data)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_open_pin_needs_option(tmp_path, capsys):
    cells = {"tie": {"hide_name": 0, "type": "cell_tie",
                     "connections": {"HI": [4]}}}
    code, _ = run(tmp_path, design(cells=cells))
    assert code == 1
    assert "misses pin LO" in capsys.readouterr().err


def test_port_list_must_match(tmp_path, capsys):
    code, _ = run(tmp_path, design(), ports="CK Q0 Q1")
    assert code == 1
    assert "port list differs" in capsys.readouterr().err


def test_shared_port_net_fails(tmp_path, capsys):
    ports = {"CK": {"direction": "input", "bits": [2]},
             "Q": {"direction": "output", "bits": [2, 5], "offset": 1}}
    code, _ = run(tmp_path, design(ports=ports))
    assert code == 1
    assert "share one net" in capsys.readouterr().err


@pytest.mark.parametrize("text", ['{"modules": {"top": {"ports"', "[]", ""])
def test_garbled_json_fails(tmp_path, capsys, text):
    code, _ = run(tmp_path, text)
    assert code == 1
    assert "ctrl_netlist: error" in capsys.readouterr().err


def test_missing_files_fail(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "none.json"),
         str(tmp_path / "none.spice"), str(tmp_path / "out.sp"),
         "--ports", "CK"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.sp").exists()


def register_design():
    """An inverted clock into two registers, with a port pair for each."""
    directions = {"cell_inv": {"A": "input", "Y": "output"},
                  "cell_dff": {"CLK": "input", "D": "input", "Q": "output"}}

    def cell(kind, hidden, **connections):
        return {"hide_name": hidden, "type": kind, "port_directions": directions[kind],
                "connections": {pin: [bit] for pin, bit in connections.items()}}

    return {"modules": {"top": {
        "ports": {"CK": {"direction": "input", "bits": [2]},
                  "D": {"direction": "input", "bits": [6, 7]},
                  "Q": {"direction": "output", "bits": [4, 5]}},
        "cells": {"$abc$1": cell("cell_inv", 1, A=2, Y=3),
                  "low": cell("cell_dff", 0, CLK=3, D=6, Q=4),
                  "high": cell("cell_dff", 0, CLK=3, D=7, Q=5)},
        "netnames": {"clock.inverted": {"hide_name": 0, "bits": [3]}}}}}


def test_drop_leaves_out_the_cells_of_dropped_ports(tmp_path, capsys):
    code, output = run(tmp_path, register_design(), ports="CK D0 Q0",
                       extra=("--drop", "D1 Q1", "--name", "top_part"))
    assert code == 0
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt top_part CK D0 Q0 VDDC VSS"
    assert "xlow clock_inverted D0 VSS VSS VDDC VDDC Q0 cell_dff" in lines
    assert not any(line.startswith("xhigh") for line in lines)
    # the removed register's clock stage stays as a load on the inverted clock
    assert "xload0_X0 load0_a_1_ clock_inverted VSS VSS sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u" in lines
    assert lines[-1] == ".ends top_part"
    assert "3 cells, 6 transistors" in capsys.readouterr().out


def test_drop_merges_the_loads_of_equal_cells(tmp_path):
    data = register_design()
    data["modules"]["top"]["ports"]["Q"] = {"direction": "output", "bits": [4, 5, 8], "offset": 0}
    data["modules"]["top"]["cells"]["third"] = {
        "hide_name": 0, "type": "cell_dff", "port_directions": {"CLK": "input", "D": "input", "Q": "output"},
        "connections": {"CLK": [3], "D": [7], "Q": [8]}}
    code, output = run(tmp_path, data, ports="CK D0 Q0", extra=("--drop", "D1 Q1 Q2"))
    assert code == 0
    loads = [line for line in output.read_text().splitlines() if line.startswith("xload")]
    assert loads == ["xload0_X0 load0_a_1_ clock_inverted VSS VSS sky130_fd_pr__special_nfet_01v8 w=840000u l=150000u"]


@pytest.mark.parametrize("drop, message", [
    ("D0 Q1", "reads the dropped port D0"),
    ("Q7", "not in the JSON"),
])
def test_bad_drop_fails(tmp_path, capsys, drop, message):
    kept = [port for port in ("CK", "D0", "D1", "Q0", "Q1") if port not in drop.split()]
    code, output = run(tmp_path, register_design(), ports=" ".join(kept), extra=("--drop", drop))
    assert code == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_drop_needs_port_directions(tmp_path, capsys):
    code, _ = run(tmp_path, design(), ports="CK Q1", extra=("--drop", "Q2"))
    assert code == 1
    assert "no port directions" in capsys.readouterr().err


def test_every_kit_cell_simulates_from_its_layout():
    config = tomllib.loads((ROOT / "signoff/tayro.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    used = set()
    for path in ("build/ctrl/tayro_ctrl.sp", "build/ctrl/tayro_ctrl_slice.sp", "benches/pins.sp"):
        used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", (ROOT / path).read_text()))
    assert used, "no kit cell found in the netlists"
    assert sorted(used - extracted) == [], "kit cells that would simulate from their schematic netlists"
    assert sorted(extracted - used) == [], "listed kit cells that no netlist uses"
