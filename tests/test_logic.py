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
         "tb_gain_collision", "tb_write_with_load", "tb_gain_two_boundaries", "tb_gain_drift"]

# Deliberate test bugs in the RTL, each with the bench that must catch it,
# kept beside the other faults or beside the benches
FAULT_DIRS = [FAULTS, BENCHES]
RTL_FAULTS = [("gain-results-swapped", "tb_gain_two_boundaries"),
              ("drift-slope-swapped",  "tb_gain_drift")]


def fault_patch(fault):
    """The patch file of one planted bug, which must exist exactly once."""
    found = [folder / f"{fault}.patch" for folder in FAULT_DIRS
             if (folder / f"{fault}.patch").is_file()]
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} patch files for {fault}")
    return found[0]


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
    patches = [path for folder in FAULT_DIRS for path in folder.glob("*.patch")
               if "\n--- a/rtl/" in path.read_text()]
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
         "-i", str(fault_patch(fault))],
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


def test_fault_patch_missing():
    with pytest.raises(FileNotFoundError):
        fault_patch("no-such-fault")


# ------------------------------------------------------------------------------
# Co-simulation bit lists against the wrapper
# ------------------------------------------------------------------------------

def test_cosim_widths_known_answer():
    from luzrc import loopdeck
    assert loopdeck.cosim_widths() == (86, 107)


def test_cosim_bit_lists_match_the_wrapper():
    from luzrc import loopdeck
    preset = loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004, gain=0b100000011)
    inputs = loopdeck.logic_inputs(preset)
    loopdeck.check_ports(inputs, loopdeck.OUTPUTS)
    # preset_gain[8:0] at d_in 49, MSB first, and dtc_gain[8:0] at d_out 30
    assert inputs[49:58] == ["d_hi"] + ["d_lo"] * 6 + ["d_hi", "d_hi"]
    assert inputs[48] == "d_lo" and inputs[58] == "d_lo"
    assert loopdeck.OUTPUTS[30:39] == [f"dtc_gain{bit}" for bit in range(8, -1, -1)]
    assert loopdeck.OUTPUTS[39] == "locked"


def test_cosim_bit_lists_wrong_length():
    from luzrc import loopdeck
    preset = loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004)
    inputs = loopdeck.logic_inputs(preset)
    with pytest.raises(ValueError):
        loopdeck.check_ports(inputs[:-2], loopdeck.OUTPUTS)
    with pytest.raises(ValueError):
        loopdeck.check_ports(inputs, loopdeck.OUTPUTS + ["spare"])


@pytest.mark.parametrize("text", ["", "RTL_COSIM_INPUTS := \nRTL_COSIM_OUTPUTS := a:3\n",
                                  "RTL_COSIM_INPUTS := a:3\n"])
def test_cosim_widths_garbled(tmp_path, text):
    from luzrc import loopdeck
    makefile = tmp_path / "rtl.mk"
    makefile.write_text(text)
    with pytest.raises(ValueError):
        loopdeck.cosim_widths(makefile)


def test_preset_gain_range():
    from luzrc import dtc, loopdeck
    loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004, gain=dtc.GAINS - 1).check()
    for gain in (-1, dtc.GAINS):
        with pytest.raises(ValueError):
            loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004, gain=gain).check()
