# ==============================================================================
# test_logic.py     directed logic testbenches in Icarus
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).parent / "logic"
FAULTS  = Path(__file__).parent / "faults"

# LUZRC_RTL_DIR runs the same benches on another copy of the sources.
RTL_DIR = Path(os.environ.get("LUZRC_RTL_DIR", ROOT / "rtl"))

NAMES = ["tb_pass_timeout", "tb_gear_index", "tb_fine_write", "tb_loss_at_end",
         "tb_settled_loss", "tb_b_range", "tb_trim_restart", "tb_gain_bound",
         "tb_gain_collision", "tb_write_with_load", "tb_gain_two_boundaries"]

# Deliberate test bugs in the RTL, each with the bench that must catch it
RTL_FAULTS = [("gain-results-swapped", "tb_gain_two_boundaries")]


def rtl_sources(makefile=ROOT / "rtl" / "rtl.mk", rtl_dir=RTL_DIR):
    """The core sources in the order that rtl.mk lists them."""
    text = makefile.read_text()
    match = re.search(r"^RTL_CORE\s*:=.*?\\\n((?:.*\\\n)*.*\))", text, re.M)
    if not match:
        raise ValueError(f"no RTL_CORE list in {makefile}")
    names = re.findall(r"([\w.]+\.sv)", match.group(1))
    if not names:
        raise ValueError(f"empty RTL_CORE list in {makefile}")
    return [rtl_dir / name for name in names]


def judge(returncode, output):
    """Problems with a bench run, empty when it passed."""
    lines    = output.splitlines()
    passes   = [line for line in lines if line.startswith("PASS: ")]
    failures = [line for line in lines if line.startswith("FAIL")]
    problems = []
    if returncode != 0:
        problems.append(f"simulator returned {returncode}")
    problems.extend(failures)
    if len(passes) != 1:
        problems.append(f"{len(passes)} PASS lines")
    return problems


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_every_bench_is_listed():
    found = sorted(path.stem for path in BENCHES.glob("tb_*.sv"))
    assert found == sorted(NAMES)


def run_bench(tmp_path, name, sources):
    """Return code and output of one bench on the given sources."""
    image = tmp_path / f"{name}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCHES), "-s", name, "-o", str(image),
         *[str(path) for path in sources], str(BENCHES / f"{name}.sv")],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("name", NAMES)
def test_bench(tmp_path, name):
    returncode, output = run_bench(tmp_path, name, rtl_sources())
    print(output)
    assert judge(returncode, output) == [], output


# ------------------------------------------------------------------------------
# Planted bugs
# ------------------------------------------------------------------------------

def test_every_rtl_fault_is_listed():
    patches = [path for path in FAULTS.glob("*.patch") if "\n--- a/rtl/" in path.read_text()]
    assert sorted(path.stem for path in patches) == sorted(fault for fault, _ in RTL_FAULTS)
    for path in patches:
        assert path.read_text().startswith("Deliberate test bug"), path.name


# The patch is applied to a copy of the sources, and the bench must report
# the bug through its own checks rather than through a failed compile.
@pytest.mark.parametrize("fault, name", RTL_FAULTS)
def test_rtl_fault_caught(tmp_path, fault, name):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "rtl"
    shutil.copytree(RTL_DIR, copy)
    applied = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(tmp_path),
         "-i", str(FAULTS / f"{fault}.patch")],
        capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    returncode, output = run_bench(tmp_path, name, rtl_sources(rtl_dir=copy))
    print(output)
    assert any(line.startswith("FAIL") for line in output.splitlines()), output


# ------------------------------------------------------------------------------
# Source list and verdict
# ------------------------------------------------------------------------------

def test_rtl_sources_order():
    sources = rtl_sources()
    assert sources[0].name == "luzrc_p5_pkg.sv"
    assert sources[-1].name == "luzrc_logic.sv"
    assert "luzrc_cosim.sv" not in [path.name for path in sources]
    assert all(path.is_file() for path in sources)


@pytest.mark.parametrize("text", ["", "RTL_CORE := \n", "RTL_COSIM := a.sv\n"])
def test_rtl_sources_garbled(tmp_path, text):
    makefile = tmp_path / "rtl.mk"
    makefile.write_text(text)
    with pytest.raises(ValueError):
        rtl_sources(makefile)


def test_judge_pass():
    assert judge(0, "INFO: healthy\nPASS: pass timeout\n") == []


@pytest.mark.parametrize("returncode, output", [
    (0, ""),
    (0, "INFO: healthy\n"),
    (0, "FAIL: B stuck high\nPASS: pass timeout\n"),
    (0, "PASS: pass timeout\nFAIL: late\n"),
    (0, "PASS: one\nPASS: two\n"),
    (0, "PASSED\n"),
    (1, "PASS: pass timeout\n"),
])
def test_judge_fail(returncode, output):
    assert judge(returncode, output) != []
