import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the test can't run without it")
    return path


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value or not os.path.isdir(os.path.join(value, KIT)):
        pytest.fail(f"PDK_ROOT={value!r} holds no {KIT} kit")
    return Path(value)


@pytest.fixture
def xschem_netlist(pdk_root, tmp_path_factory):
    """Netlist a schematic with the kit's xschemrc, as make netlist does, and return the text."""
    xschem = require_tool("xschem")

    def run(schematic, cell):
        home = tmp_path_factory.mktemp("home")
        (home / ".xschem").mkdir()
        out = tmp_path_factory.mktemp("netlist")
        env = dict(os.environ, HOME=str(home), PDK=KIT, PDK_ROOT=str(pdk_root))
        command = [
            xschem, "-n", "-s", "-q", "-x",
            "--rcfile", str(pdk_root / KIT / "libs.tech" / "xschem" / "xschemrc"),
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", str(out), "-N", f"{cell}.spice", str(schematic),
        ]
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
        netlist = out / f"{cell}.spice"
        if result.returncode != 0 or not netlist.exists():
            pytest.fail(f"xschem failed on {schematic} (exit {result.returncode}):\n{result.stderr}")
        return netlist.read_text()

    return run
