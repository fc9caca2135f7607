import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GENERATED = {
    "scripts/gen_netlists.py": ["cells/tayro_group.sp", "cells/tayro_macro.sp", "cells/tayro_slice.sp"],
    "scripts/gen_periphery.py": ["cells/tayro_timing.sp", "cells/tayro_row_decoder.sp"],
    "scripts/gen_stimulus.py": [str(path.relative_to(ROOT)) for path in sorted((ROOT / "tests/cases").glob("*.stim.sp"))]
    + [str(path.relative_to(ROOT)) for path in sorted((ROOT / "tests/cases").glob("*.expect.json"))],
}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_committed_output_matches_its_generator(tmp_path, script):
    (tmp_path / "cells").mkdir()
    (tmp_path / "tests/cases").mkdir(parents=True)
    for cell in ("tayro_bitcell", "tayro_precharge", "tayro_write_mux", "tayro_sense_amp", "tayro_recycler"):
        shutil.copy(ROOT / f"cells/{cell}.sp", tmp_path / "cells")
    subprocess.run([sys.executable, str(ROOT / script)], cwd=tmp_path, check=True)
    for name in GENERATED[script]:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), f"{name} is stale: run {script}"
