# ============================================================================
# test_cosim_harness.py    d_cosim harness of the trim logic
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

LIBRARY = ROOT / "build" / "rtl" / "pharb_trim_cosim.so"
HOST = ROOT / "tests" / "cosim_host.cpp"
CASES = ["first_timestep", "rejected_rise", "rejected_hold_rise", "rejected_fall", "withdrawn_rise",
         "withdrawn_hold_rise", "two_inputs_one_timestep"]


def ngspice_headers():
    """Folder holding ngspice/cosim.h, installed beside the vlnggen script."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = Path(ngspice).resolve().parent.parent / "share" / "ngspice" / "scripts" / "src"
    assert (folder / "ngspice" / "cosim.h").is_file(), f"no ngspice/cosim.h under {folder}"
    return folder


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; make cosim builds it"
    host = tmp_path_factory.mktemp("cosim") / "cosim_host"
    subprocess.run(["g++", "-std=c++17", "-Wall", "-Werror", f"-I{ngspice_headers()}", str(HOST), "-o", str(host), "-ldl"],
                   check=True)
    run = subprocess.run([str(host), str(LIBRARY)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (pass|fail) \((.*)\)", line)
        assert match, f"unparsed line: {line}"
        found[match.group(1)] = (match.group(2), match.group(3))
    assert sorted(found) == sorted(CASES)
    return found


@pytest.mark.parametrize("case", CASES)
def test_outputs_reach_the_analog_side(results, case):
    verdict, outputs = results[case]
    assert verdict == "pass", outputs
