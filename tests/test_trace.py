# ==============================================================================
# test_trace.py     VCD traces of the co-simulated logic
# ==============================================================================

import math

import numpy as np
import pytest

from luzrc import trace

VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " fine0 $end
$var wire 1 # fine1 $end
$enddefinitions $end
$dumpvars
0!
1"
0#
$end
#1000
1!
#1500
0"
1#
#2000
0!
#3000
1!
#3200
x"
"""


@pytest.fixture
def vcd(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    return path


def test_edges_and_bus(vcd):
    signals = trace.read_vcd(vcd)
    edges = trace.rising_edges(signals["clk"])
    assert np.allclose(edges, [1e-9, 3e-9])
    # sampled just before each rising edge: 1 then 2
    assert list(trace.bus_at(signals, "fine", 2, edges)) == [1, 2]


def test_unknown_bit_fails(vcd):
    signals = trace.read_vcd(vcd)
    with pytest.raises(ValueError):
        trace.bus_at(signals, "fine", 2, [3.5e-9])


def test_missing_bit_fails(vcd):
    signals = trace.read_vcd(vcd)
    with pytest.raises(ValueError):
        trace.bus_at(signals, "fine", 3, [1.2e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        trace.read_vcd(tmp_path / "none.vcd")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("$timescale 1 ps $end", ""),
    lambda text: text.replace("$enddefinitions $end", ""),
    lambda text: text.replace("#1500", "#15x0"),
    lambda text: text.replace("1#", "7#"),
])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "bad.vcd"
    path.write_text(damage(VCD))
    with pytest.raises(ValueError):
        trace.read_vcd(path)


HELD = """$timescale 1 ps $end
$var wire 1 ! d_fine0 $end
$var wire 1 " d_fine1 $end
$var wire 1 # d_band0 $end
$enddefinitions $end
#0
0!
0"
0#
#100
1!
0"
1#
#5000
x#
"""


@pytest.fixture
def held(tmp_path):
    path = tmp_path / "held.vcd"
    path.write_text(HELD)
    return trace.read_vcd(path)


def test_codes_match_after_the_logic_puts_them_out(held):
    assert trace.codes_differ(held, {"fine0": 1, "fine1": 0, "band0": 1}, 1e-9) == []


def test_codes_differ_names_each_bit(held):
    # at 50 ps the logic still puts out zeros; later fine1 is 0, not 1
    assert trace.codes_differ(held, {"fine0": 1, "fine1": 0, "band0": 1}, 50e-12) == [
        "band0", "fine0"]
    assert trace.codes_differ(held, {"fine0": 1, "fine1": 1, "band0": 1}, 1e-9) == ["fine1"]


def test_codes_differ_missing_or_unknown_bit_fails(held):
    with pytest.raises(ValueError):
        trace.codes_differ(held, {"fine2": 0}, 1e-9)
    with pytest.raises(ValueError):
        trace.codes_differ(held, {"band0": 1}, 6e-9)


# ------------------------------------------------------------------------------
# Drive-cycle rows
# ------------------------------------------------------------------------------

BUSES = {"d_fine": 10, "d_band": 5, "d_gear": 3, "d_state": 4, "d_theta_a": 14,
         "d_phase_b": 14, "d_sel_st": 5, "d_sel_ph": 3, "d_dtc_code": 6}
BITS = ("d_clk_drv", "d_dec_a", "d_dec_b", "d_parity", "d_locked")


def loop_vcd(path, steps):
    """A VCD of the loop's logic: STEPS is a list of (time in ps, {name: value})."""
    names = [f"{bus}{bit}" for bus, width in BUSES.items() for bit in range(width)] + list(BITS)
    codes = {name: f"s{index}" for index, name in enumerate(names)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines.append("$enddefinitions $end")
    for when, values in steps:
        lines.append(f"#{when}")
        for name, value in values.items():
            if name in BUSES:
                for bit in range(BUSES[name]):
                    lines.append(f"{(value >> bit) & 1}{codes[name + str(bit)]}")
            else:
                lines.append(f"{value}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")


def test_drive_rows_known_answer(tmp_path):
    start = {"d_fine": 600, "d_band": 12, "d_gear": 5, "d_state": 8, "d_theta_a": 2000,
             "d_phase_b": 2100, "d_sel_st": 3, "d_sel_ph": 7, "d_dtc_code": 16,
             "d_clk_drv": 0, "d_dec_a": 1, "d_dec_b": 0, "d_parity": 0, "d_locked": 0}
    steps = [(0, start)]
    for edge in range(1, 5):
        when = edge * 1_000_000
        steps.append((when, {"d_clk_drv": 1}))
        steps.append((when + 100, {"d_parity": edge % 2, "d_fine": 600 + edge % 2}))
        steps.append((when + 500_000, {"d_clk_drv": 0}))
    loop_vcd(tmp_path / "loop.vcd", steps)
    rows = trace.drive_rows(trace.read_vcd(tmp_path / "loop.vcd"), stop=4.01e-6)
    # the fourth edge lies within SAMPLE_AFTER of the end and is dropped
    assert np.allclose(rows["time"], [1e-6, 2e-6, 3e-6])
    assert list(rows["fine_before"]) == [600, 601, 600]
    assert list(rows["fine"]) == [601, 600, 601]
    assert list(rows["parity"]) == [1, 0, 1]
    assert list(rows["gear"]) == [1, 1, 1]
    assert list(rows["code"]) == [(3 << 9) | (7 << 6) | 16] * 3
    assert list(rows["dec_a"]) == [1, 1, 1]


def test_drive_rows_no_clock(tmp_path):
    loop_vcd(tmp_path / "loop.vcd", [(0, {"d_clk_drv": 0, "d_fine": 3})])
    with pytest.raises(ValueError):
        trace.drive_rows(trace.read_vcd(tmp_path / "loop.vcd"), stop=1e-6)


# ------------------------------------------------------------------------------
# Halving check of the target path
# ------------------------------------------------------------------------------

def test_timing_check_within_quarter_step():
    assert trace.timing_check(2.0e-12, 0.3e-12, 14.4e-12)


def test_timing_check_move_too_large():
    assert not trace.timing_check(20.3e-12, 0.3e-12, 14.4e-12)


def test_timing_check_counts_scatter():
    assert not trace.timing_check(3.4e-12, 0.3e-12, 14.4e-12)
    assert trace.timing_check(3.4e-12, 0.0, 14.4e-12)


@pytest.mark.parametrize("move, scatter, step", [(math.nan, 0.3e-12, 14.4e-12),
                                                 (-1e-12, 0.3e-12, 14.4e-12),
                                                 (1e-12, 0.3e-12, 0.0)])
def test_timing_check_garbled(move, scatter, step):
    with pytest.raises(ValueError):
        trace.timing_check(move, scatter, step)
