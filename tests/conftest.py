import os
import re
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


# LOG RECORDS
def value_of(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)$", text, re.M)
    assert match, f"{name} is not in the log"
    return float(match[1])


def replaced(text, name, new):
    edited, count = re.subn(rf"^{name}\s.*$", new, text, flags=re.M)
    assert count == 1, f"{name} is not in the log exactly once"
    return edited


def wrapped_netlist(folder, wrapper):
    """A wrapper case's text beside the committed cell, which it instances renamed to strongarm_core."""
    folder.mkdir(parents=True, exist_ok=True)
    core = (ROOT / "designs" / "strongarm" / "strongarm.spice").read_text()
    assert core.count("\n.subckt strongarm clk inp inn ") == 1
    (folder / "strongarm_core.spice").write_text(core.replace("\n.subckt strongarm ", "\n.subckt strongarm_core "))
    netlist = folder / "strongarm.spice"
    netlist.write_text(wrapper)
    return netlist


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value or not os.path.isdir(os.path.join(value, KIT)):
        pytest.fail(f"PDK_ROOT={value!r} holds no {KIT} kit")
    return Path(value)


@pytest.fixture(scope="session")
def extracted(pdk_root):
    """The netlist signoff extracts from the layout that make test has just built."""
    signoff = require_tool("signoff")
    require_tool("ngspice")
    layout = ROOT / "build" / "gds" / "strongarm.gds"
    netlist = ROOT / "build" / "extracted" / "strongarm.spice"
    if not layout.is_file():
        pytest.fail(f"{layout.relative_to(ROOT)} is not built; run make layout first")
    done = subprocess.run([signoff, "extract", "signoff/strongarm.toml"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract failed:\n{done.stdout}\n{done.stderr}")
    return netlist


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
