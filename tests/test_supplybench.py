# ==============================================================================
# test_supplybench.py     supply bench run graph, checks and deck options
# ==============================================================================

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from luzrc import dco, supply, targetpath
from luzrc.ngspice import Corner, SpiceError
from luzrc.rungraph import check_graph

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("supply_bench", ROOT / "benches" / "supply.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def sweep(*freqs, cpu=10.0):
    results = [SimpleNamespace(f_hz=f_hz) for f_hz in freqs]
    return SimpleNamespace(results=results, cpu_s=cpu)


def corner_at(tmp_path, vdd=1.71):
    return Corner("tt", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, vdd, 27, "tt")


# ------------------------------------------------------------------------------
# Run graph and CPU
# ------------------------------------------------------------------------------

def test_bench_graph_orders_its_runs(tmp_path):
    at = {vdd: corner_at(tmp_path, vdd) for vdd in bench.SUPPLIES}
    jobs = {job.name: job for job in bench.jobs(corner_at(tmp_path, 1.8), at)}
    check_graph(list(jobs.values()))
    assert jobs["crossing_low"].after == () and jobs["trim"].after == ()
    assert jobs["crossing_high"].after == ("crossing_low",)
    assert jobs["recheck_high"].after == ("crossing_high",)
    assert set(jobs["code"].after) == {"crossing_low", "trim"}
    for vdd in bench.SUPPLIES:
        assert jobs[f"tuned_{vdd:g}"].after == ()
        for tag in ("step", "half"):
            assert set(jobs[f"path_{tag}_{vdd:g}"].after) == {f"tuned_{vdd:g}", "code", "trim"}
    assert list(jobs)[0] == "crossing_low"


def test_cpu_is_summed_by_kind():
    done = {"trim": {"cpu_s": 3.0},
            "crossing_low": SimpleNamespace(cpu_s=100.0),
            "crossing_high": SimpleNamespace(cpu_s=50.0),
            "recheck_low": SimpleNamespace(cpu_s=13.0),
            "recheck_high": SimpleNamespace(cpu_s=17.0)}
    for vdd in bench.SUPPLIES:
        done.update({f"tuned_{vdd:g}": SimpleNamespace(cpu_s=5.0),
                     f"path_step_{vdd:g}": SimpleNamespace(cpu_s=7.0),
                     f"path_half_{vdd:g}": SimpleNamespace(cpu_s=11.0)})
    assert bench.cpu_of(done) == {"tuning": 10.0, "dtc_trim": 3.0, "crossing": 150.0,
                                  "recheck": 30.0, "path_step": 14.0, "path_half": 22.0}


# ------------------------------------------------------------------------------
# Target code
# ------------------------------------------------------------------------------

def test_path_code_drops_the_selector_state():
    first = SimpleNamespace(t_a=0.16e-6)
    trim = {"delay": lambda code: 7.5e-9 + code * 32 / 28e6 / 16384}
    code = supply.place_code(first.t_a, trim["delay"], bench.SEL_OFFSET)
    assert bench.path_code(first, trim) == code % 512
    assert code >= 512


# ------------------------------------------------------------------------------
# Deck options and file names
# ------------------------------------------------------------------------------

def test_dco_deck_takes_trtol_only_when_asked():
    assert ".option method=trap trtol=1\n" in dco.bench_text(12, 512, 1.71, trtol=1)
    assert ".option method=trap\n" in dco.bench_text(12, 512, 1.71)


def test_target_path_deck_runs_at_trtol_1():
    text = targetpath.deck(12, 512, 9000, 1.6e-6, 0.18e-9, "path_step_1.71.txt", 1.71)
    assert ".option method=trap klu trtol=1" in text
    assert "wrdata path_step_1.71.txt" in text


def test_crossing_deck_writes_its_own_file():
    search = supply.Search(supply.Window(-1e-9, 1e-9), supply.Window(-1e-9, 1e-9), 2, 0.18e-9,
                           settle=2, slope_cycles=0)
    text = supply.crossing_deck(32 / 28e6, search, "crossing_1.89.txt")
    assert "wrdata crossing_1.89.txt " in text and "crossing.txt" not in text


def test_steady_deck_runs_at_the_loop_setting():
    text = targetpath.steady_deck(12, 512, 300, 256, 2, 0.09e-9, "path_step_1.71.txt", 1.71,
                                  7, 1e-4)
    assert ".option method=trap klu trtol=7 xtrtol=7 reltol=0.0001" in text
    assert "kit_inv2_merged" in text and "sky130_fd_sc_hd__inv_2" not in text
    assert "when time gt 6e-07" in text and "tran 0.2n 2.500000e-06 0 9e-11" in text
    # the target swings to the DTC's rail, so the stop must lie well below VDD
    assert "stop when v(xana.target) gt 1.026 " in text
    assert "wrdata path_step_1.71.txt " in text
    once = targetpath.steady_deck(12, 512, 300, 256, 1, 0.045e-9, "p.txt", 1.71, 7, 1e-4)
    assert "when time" not in once
    with pytest.raises(ValueError):
        targetpath.steady_deck(12, 512, 300, 256, 3, 0.09e-9, "p.txt", 1.71, 7, 1e-4)
