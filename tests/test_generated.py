import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GENERATED = {
    "scripts/gen_netlists.py": ["cells/tayro_group.sp", "cells/tayro_macro.sp", "cells/tayro_slice.sp", "cells/tayro_probed.sp"],
    "scripts/gen_periphery.py": ["cells/tayro_timing.sp", "cells/tayro_row_decoder.sp"],
    "scripts/gen_stimulus.py": [str(path.relative_to(ROOT)) for path in sorted((ROOT / "tests/cases").glob("*.stim.sp"))]
    + [str(path.relative_to(ROOT)) for path in sorted((ROOT / "tests/cases").glob("*.expect.json"))],
}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_committed_output_matches_its_generator(tmp_path, script):
    (tmp_path / "cells").mkdir()
    (tmp_path / "tests/cases").mkdir(parents=True)
    for cell in ("tayro_bitcell", "tayro_precharge", "tayro_write_mux", "tayro_sense_amp", "tayro_recycler", "tayro_drivers",
                 "tayro_row_decoder", "tayro_timing"):
        shutil.copy(ROOT / f"cells/{cell}.sp", tmp_path / "cells")
    subprocess.run([sys.executable, str(ROOT / script)], cwd=tmp_path, check=True)
    for name in GENERATED[script]:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), f"{name} is stale: run {script}"


def subcircuits(*paths):
    """{name: (ports, device and instance lines without their comments)} of every subcircuit in the files."""
    found = {}
    for path in paths:
        for name, ports, body in re.findall(r"(?ms)^\.subckt (\S+) (.*?)\n(.*?)^\.ends", (ROOT / path).read_text()):
            lines = [re.sub(r"\s+\$.*", "", line).split() for line in body.split("\n")]
            found[name] = (ports.split(), [line for line in lines if line and not line[0].startswith("*")])
    return found


def flat(name, cells, expand):
    """The lines of a subcircuit, with the instances of the named cells replaced by their devices."""
    lines = []
    for line in cells[name][1]:
        if line[0].startswith("x") and line[-1] in expand:
            ports, body = cells[line[-1]]
            nodes = dict(zip(ports, line[1:-1], strict=True))
            lines += [[device[0] + "." + line[0], *(nodes.get(node, f"{line[0]}.{node}") for node in device[1:5]), *device[5:]]
                      for device in body]
        else:
            lines.append(line)
    return lines


def test_probed_core_is_the_core_with_probes():
    cells = subcircuits("cells/tayro_macro.sp", "cells/tayro_drivers.sp", "cells/tayro_probed.sp")
    core = flat("tayro_core", cells, {"tayro_drivers"})
    probed = flat("tayro_core_probed", cells, {"tayro_drivers_probed"})
    probes = {line[2]: line[1] for line in probed if line[0].startswith("vprobe_")}
    assert all(line[3] == "0" for line in probed if line[0].startswith("vprobe_"))
    # a node of its own for each probe, on no other source
    assert len(probes) == len([line for line in probed if line[0].startswith("vprobe_")]) >= 18
    assert cells["tayro_core_probed"][0] == cells["tayro_core"][0]
    unprobed = [[probes.get(node, node) for node in line] for line in probed if not line[0].startswith("vprobe_")]
    unprobed = [line[:-1] + ["tayro_drivers"] if line[-1] == "tayro_drivers_probed" else line for line in unprobed]
    assert sorted(map(tuple, unprobed)) == sorted(map(tuple, core))
    # every block's supply pin is on a probe, and the controller on VDDC
    supplies = {"VDD", "VDDBL", "VDDBP", "VDDBW", "VDDBR"}
    assert not [line for line in probed if not line[0].startswith("vprobe_") and supplies & set(line[1:])]
    assert [line[0] for line in probed if "VDDC" in line] == ["xctrl"]
    wrapper = cells["tayro_macro_probed"]
    assert wrapper[0] == cells["tayro_macro"][0]
    assert wrapper[1] == [cells["tayro_macro"][1][0][:-1] + ["tayro_core_probed"]]


@pytest.mark.parametrize("netlist, cell", [("tayro_macro", "tayro_ctrl"), ("tayro_slice", "tayro_ctrl_slice")])
def test_chain_drives_every_tap_the_controller_uses(netlist, cell):
    text = (ROOT / f"build/ctrl/{cell}.sp").read_text().replace("\n+", " ")
    ports, body = re.search(rf"(?ms)^\.subckt {cell} (.*?)\n(.*?)^\.ends", text).groups()
    assert [port for port in ports.split() if port.startswith("TAP")] == [f"TAP{index}" for index in range(1, 41)]
    used = {node for line in body.split("\n") if line.startswith("x") for node in line.split()[1:-1] if node.startswith("TAP")}
    chain = {port for port in subcircuits("cells/tayro_timing.sp")["tayro_timing"][0] if port.startswith("TAP")}
    assert used == chain

    # every tap input without a device is left open, on a node of its own
    lines = [line for _, body in subcircuits(f"cells/{netlist}.sp").values() for line in body]
    instance = next(line for line in lines if line[0] == "xctrl")
    inputs = dict(zip(ports.split(), instance[1:-1], strict=True))
    for index in range(1, 41):
        tap = f"TAP{index}"
        assert inputs[tap] == (tap if tap in chain else f"{tap}_open")
        if tap not in chain:
            assert sum(inputs[tap] in line for line in lines) == 1
