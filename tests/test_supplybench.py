# ==============================================================================
# test_supplybench.py     supply bench tuning, run graph and deck options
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
# Band and fine code
# ------------------------------------------------------------------------------

def test_band_is_read_between_the_sparse_bands():
    # 28 MHz a quarter of the way from band 8 to band 16
    sweeps = [sweep(f) for f in (14e6, 26e6, 34e6, 42e6, 48e6)]
    assert bench.band_for(sweeps) == 10


def test_band_fails_on_a_falling_or_short_range():
    with pytest.raises(SpiceError, match="rise"):
        bench.band_for([sweep(f) for f in (14e6, 34e6, 26e6, 42e6, 48e6)])
    with pytest.raises(SpiceError, match="outside"):
        bench.band_for([sweep(f) for f in (30e6, 34e6, 38e6, 42e6, 48e6)])


def test_fine_code_within_the_band(tmp_path):
    band, fine, cpu = bench.fine_at(corner_at(tmp_path), 12, [sweep(27e6), sweep(29e6)])
    assert (band, fine, cpu) == (12, 512, 20.0)


def test_fine_code_from_the_band_above_when_the_supply_moved_out(tmp_path, monkeypatch):
    asked = []

    def run(here, points, name, f_low, cycles):
        asked.append([(point.band, point.fine) for point in points])
        return SimpleNamespace(results=[SimpleNamespace(f_hz=27.5e6), SimpleNamespace(f_hz=29.5e6)],
                               cpu_s=30.0)

    monkeypatch.setattr(bench, "dco_run", run)
    band, fine, cpu = bench.fine_at(corner_at(tmp_path), 12, [sweep(25e6), sweep(27e6)])
    assert asked == [[(13, 0), (13, 1023)]]
    assert band == 13 and fine == 256 and cpu == 50.0


def test_fine_code_fails_when_the_neighbour_misses_too(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "dco_run", lambda *args: sweep(29e6, 30e6))
    with pytest.raises(SpiceError, match="band 11"):
        bench.fine_at(corner_at(tmp_path), 12, [sweep(29e6), sweep(31e6)])


# ------------------------------------------------------------------------------
# Run graph
# ------------------------------------------------------------------------------

def test_bench_graph_orders_its_runs(tmp_path):
    at = {vdd: corner_at(tmp_path, vdd) for vdd in bench.SUPPLIES}
    jobs = {job.name: job for job in bench.jobs(corner_at(tmp_path, 1.8), at)}
    check_graph(list(jobs.values()))
    assert jobs["crossing_low"].after == ()
    assert jobs["crossing_high"].after == ("crossing_low",)
    assert jobs["recheck_high"].after == ("crossing_high",)
    assert set(jobs["band"].after) == {f"sparse_{band}" for band in bench.SPARSE}
    for vdd in bench.SUPPLIES:
        assert set(jobs[f"path_half_{vdd:g}"].after) == {f"tuned_{vdd:g}", "crossing_low"}
        assert set(jobs[f"tuned_{vdd:g}"].after) == {"band", f"end_{vdd:g}_0", f"end_{vdd:g}_1023"}
    assert list(jobs)[0] == "crossing_low"


def test_cpu_is_summed_by_kind():
    done = {f"sparse_{band}": sweep(1, cpu=1.0) for band in bench.SPARSE}
    for vdd in bench.SUPPLIES:
        done.update({f"end_{vdd:g}_0": sweep(1, cpu=2.0), f"end_{vdd:g}_1023": sweep(1, cpu=2.0),
                     f"tuned_{vdd:g}": (12, 500, 5.0),
                     f"path_step_{vdd:g}": SimpleNamespace(cpu_s=7.0),
                     f"path_half_{vdd:g}": SimpleNamespace(cpu_s=11.0)})
    done.update(crossing_low=SimpleNamespace(cpu_s=100.0), crossing_high=SimpleNamespace(cpu_s=50.0),
                recheck_low=({}, 13.0), recheck_high=({}, 17.0))
    assert bench.cpu_of(done) == {"tuning": 5 + 8 + 10, "crossing": 150.0, "path_step": 14.0,
                                  "path_half": 22.0, "recheck": 30.0}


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
