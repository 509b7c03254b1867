# ==============================================================================
# test_dtc.py     known-answer tests of the DTC figures
# ==============================================================================

import math

import numpy as np
import pytest

from bench_loader import load_bench
from luzrc import dtc, dtcdeck
from luzrc.ngspice import SpiceError

STEP = 70e-12
D0   = 6e-9


def straight(step=STEP):
    return D0 + step * np.arange(dtc.CODES)


# ------------------------------------------------------------------------------
# Code transfer
# ------------------------------------------------------------------------------

def test_transfer_of_a_straight_line():
    line = dtc.transfer(straight())
    assert line["step"] == pytest.approx(STEP, rel=1e-9)
    assert line["fullscale"] == pytest.approx(64 * STEP, rel=1e-9)
    assert line["inl"] == pytest.approx(0, abs=1e-9)
    assert line["dnl"] == pytest.approx(0, abs=1e-9)


def test_transfer_finds_a_bow():
    codes = np.arange(dtc.CODES)
    bow = 0.2 * STEP * np.sin(np.pi * codes / 63)
    line = dtc.transfer(straight() + bow)
    assert line["inl"] == pytest.approx(0.2, rel=1e-3)
    assert line["step"] == pytest.approx(STEP, rel=1e-9)


def test_transfer_finds_a_wide_code():
    delays = straight()
    delays[32:] += 0.5 * STEP
    line = dtc.transfer(delays)
    assert line["dnl"] > 0.45
    assert line["inl"] > 0.2


def test_transfer_rejects_a_swapped_code():
    delays = straight()
    delays[[10, 11]] = delays[[11, 10]]
    with pytest.raises(ValueError, match="monotonic"):
        dtc.transfer(delays)


@pytest.mark.parametrize("delays", [straight()[:63], list(straight()[:-1]) + [math.nan], "late", None])
def test_transfer_rejects_garbled_input(delays):
    with pytest.raises(ValueError):
        dtc.transfer(delays)


# ------------------------------------------------------------------------------
# Gain trim
# ------------------------------------------------------------------------------

def test_trim_room_from_either_end():
    assert dtc.trim_room_pct(255.5) == pytest.approx(50)
    assert dtc.trim_room_pct(5) == pytest.approx(5 / 511 * 100)
    assert dtc.trim_room_pct(506) == pytest.approx(5 / 511 * 100)
    assert dtc.trim_room_pct(20) < 4 < dtc.trim_room_pct(21)


def test_trim_room_outside_the_range_is_negative():
    assert dtc.trim_room_pct(-51.1) == pytest.approx(-10)
    assert dtc.trim_room_pct(562.1) == pytest.approx(-10)
    with pytest.raises(ValueError):
        dtc.trim_room_pct("x")


def test_trim_line_extrapolates_both_ways():
    assert dtc.trim_line([0, 127], [4.0e-9, 5.0e-9], 4.5e-9) == pytest.approx(63.5)
    assert dtc.trim_line([0, 127], [4.0e-9, 5.0e-9], 3.9e-9) == pytest.approx(-12.7)
    assert dtc.trim_line([0, 127], [4.0e-9, 5.0e-9], 5.1e-9) == pytest.approx(139.7)
    with pytest.raises(ValueError):
        dtc.trim_line([0, 127], [5.0e-9, 4.0e-9], 4.5e-9)
    with pytest.raises(ValueError):
        dtc.trim_line([0], [4.0e-9], 4.5e-9)


# ------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------

def test_tracking_takes_the_worst_end_in_both_orders():
    assert dtc.tracking_pct({-40.0: 1.002, 27.0: 1.0, 85.0: 0.995}) == pytest.approx(0.5)
    assert dtc.tracking_pct({-40.0: 0.995, 27.0: 1.0, 85.0: 1.002}) == pytest.approx(0.5)


def test_tracking_is_relative_to_the_trim_temperature():
    assert dtc.tracking_pct({-40.0: 1.1, 27.0: 1.1, 85.0: 1.1}) == pytest.approx(0)
    assert dtc.tracking_pct({-40.0: 0.9, 27.0: 0.9, 85.0: 0.9045}) == pytest.approx(0.5)


def test_tracking_without_the_trim_temperature_fails():
    with pytest.raises(ValueError):
        dtc.tracking_pct({-40.0: 1.0, 85.0: 1.0})
    with pytest.raises(ValueError):
        dtc.tracking_pct({27.0: 1.0})
    with pytest.raises(ValueError):
        dtc.tracking_pct({27.0: 1.0, 85.0: "x"})


# ------------------------------------------------------------------------------
# Memory of earlier codes
# ------------------------------------------------------------------------------

def test_memory_of_a_known_late_edge():
    after = {31: [7.4010e-9, 7.4012e-9], 32: [7.4700e-9, 7.4699e-9]}
    held = {31: [7.4000e-9, 7.4000e-9], 32: [7.4700e-9, 7.4702e-9]}
    found = dtc.memory(after, held)
    assert found["worst"] == pytest.approx(1.2e-12, rel=1e-6)
    assert found["code"] == 31


def test_memory_in_both_orders_and_both_signs():
    early = dtc.memory({0: [6.0e-9], 63: [10.0e-9 - 6e-12]}, {0: [6.0e-9], 63: [10.0e-9]})
    swapped = dtc.memory({63: [10.0e-9 - 6e-12], 0: [6.0e-9]}, {63: [10.0e-9], 0: [6.0e-9]})
    assert early == swapped
    assert early["worst"] == pytest.approx(6e-12) and early["code"] == 63


def test_memory_of_a_plate_that_remembers_fails_the_limit():
    # code 9 after code 19, with each freshly-off unit loading the ramp
    found = dtc.memory({9: [7.518e-9, 7.519e-9]}, {9: [7.400e-9, 7.400e-9]})
    assert found["worst"] * 1e12 > 5


def test_memory_of_codes_that_never_alternate_is_zero():
    assert dtc.memory({5: [7e-9, 7e-9]}, {5: [7e-9, 7e-9]})["worst"] == 0


def test_memory_counts_the_spread_of_the_static_edges():
    # a static code that wanders 3 ps from cycle to cycle cannot show a 2.5 ps memory as met
    found = dtc.memory({5: [7.0025e-9]}, {5: [6.9985e-9, 7.0015e-9]})
    assert found["worst"] == pytest.approx(2.5e-12 + 3e-12, rel=1e-6)
    assert found["worst"] * 1e12 > 5


@pytest.mark.parametrize("after, held", [({}, {1: [1e-9]}), ({1: [1e-9]}, {}), ({1: []}, {1: [1e-9]}),
                                         ({1: [math.nan]}, {1: [1e-9]}), ({1: ["late"]}, {1: [1e-9]}),
                                         ({1: [-1e-9]}, {1: [1e-9]}), ({1: [1e-9]}, {1: [None]})])
def test_memory_rejects_garbled_input(after, held):
    with pytest.raises(ValueError):
        dtc.memory(after, held)


def test_first_edge_takes_the_worst_code_in_both_orders():
    pairs = {0: [8.1464e-9, 8.1494e-9], 63: [12.3121e-9, 12.3121e-9]}
    held = {0: [8.1494e-9, 8.1494e-9], 63: [12.3121e-9, 12.3121e-9]}
    found = dtc.first_edge(pairs, held)
    assert found["worst"] == pytest.approx(3e-12, rel=1e-6) and found["code"] == 0
    assert dtc.first_edge({code: pairs[code] for code in (63, 0)}, held) == found
    assert dtc.first_edge({0: [8.1494e-9, 8.1464e-9]}, held)["worst"] == pytest.approx(3e-12, rel=1e-6)


def test_first_edge_counts_the_spread_of_later_edges():
    pairs = {5: [7.0e-9, 7.0e-9]}
    found = dtc.first_edge(pairs, {5: [7.0e-9, 7.0004e-9, 6.9998e-9]})
    assert found["worst"] == pytest.approx(0.6e-12, rel=1e-6)


def test_first_edge_of_floating_plates_fails_the_limit():
    # 272 ps late after the operating point
    assert dtc.first_edge({9: [7.672e-9, 7.400e-9]}, {9: [7.400e-9]})["worst"] * 1e12 > 5


@pytest.mark.parametrize("pairs, held", [({}, {}), ({0: [1e-9]}, {0: [1e-9]}),
                                         ({0: [1e-9, 1e-9, 1e-9]}, {0: [1e-9]}),
                                         ({0: [1e-9, math.inf]}, {0: [1e-9]}), ({0: "late"}, {0: [1e-9]}),
                                         ({0: [0.0, 1e-9]}, {0: [1e-9]}), ({0: [1e-9, 1e-9]}, {}),
                                         ({0: [1e-9, 1e-9]}, {0: [math.nan]})])
def test_first_edge_rejects_garbled_input(pairs, held):
    with pytest.raises(ValueError):
        dtc.first_edge(pairs, held)


# ------------------------------------------------------------------------------
# Fixed delay against the supply
# ------------------------------------------------------------------------------

def test_supply_move_of_a_known_shift():
    cases = {27.0: ([7.551e-9, 7.553e-9], [7.530e-9, 7.532e-9])}
    result = dtc.supply_move(cases)
    assert result["worst"] == pytest.approx(21e-12, rel=1e-6)
    assert result["case"] == 27.0


def test_supply_move_picks_the_worse_case_in_either_order():
    small = ([8.000e-9], [8.010e-9])
    large = ([9.050e-9], [9.000e-9])
    assert dtc.supply_move({85.0: small, -40.0: large}) == {"worst": pytest.approx(50e-12), "case": -40.0}
    assert dtc.supply_move({-40.0: large, 85.0: small}) == {"worst": pytest.approx(50e-12), "case": -40.0}
    assert dtc.supply_move({85.0: large[::-1], -40.0: small})["case"] == 85.0


def test_supply_move_of_the_unregulated_dtc_fails_the_limit():
    # 7,551 ps at 1.71 V and 7,046 ps at 1.89 V on the supply itself
    assert dtc.supply_move({27.0: ([7.551e-9], [7.046e-9])})["worst"] * 1e12 > 40


@pytest.mark.parametrize("cases", [{}, {27.0: ([8e-9],)}, {27.0: ([8e-9], [])},
                                   {27.0: ([8e-9], [math.nan])}, {27.0: ([8e-9], [-8e-9])},
                                   {27.0: ([8e-9], "x")}, {27.0: None}])
def test_supply_move_rejects_garbled_input(cases):
    with pytest.raises(ValueError):
        dtc.supply_move(cases)


# ------------------------------------------------------------------------------
# Bias current
# ------------------------------------------------------------------------------

def test_idtc_move_of_a_known_spread():
    assert dtc.idtc_move_pct([10.0e-6, 10.0e-6, 10.01e-6]) == pytest.approx(0.1 / 1.0003333, rel=1e-4)
    assert dtc.idtc_move_pct([10.01e-6, 10.0e-6]) == dtc.idtc_move_pct([10.0e-6, 10.01e-6])


def test_idtc_that_follows_the_fine_code_fails_the_limit():
    # 10.02 uA at fine 404 and 10.52 uA at 876
    assert dtc.idtc_move_pct([10.02e-6, 10.52e-6]) > 0.1


@pytest.mark.parametrize("currents", [[10e-6], [10e-6, math.nan], [10e-6, -10e-6], [10e-6, 0.0], "x", None])
def test_idtc_move_rejects_garbled_input(currents):
    with pytest.raises(ValueError):
        dtc.idtc_move_pct(currents)


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def test_halving_within_a_tenth_of_the_margin():
    assert dtc.halving_ok(0.10, 0.104, high=0.15)
    assert not dtc.halving_ok(0.10, 0.106, high=0.15)
    assert not dtc.halving_ok(0.10, 0.094, high=0.15)
    assert dtc.halving_ok(20.0, 18.5, low=4.0)
    assert not dtc.halving_ok(20.0, 18.3, low=4.0)


def test_halving_of_a_failing_figure_uses_its_distance_to_the_limit():
    assert dtc.halving_ok(0.2, 0.204, high=0.15)
    assert not dtc.halving_ok(0.2, 0.21, high=0.15)
    assert not dtc.halving_ok(3.0, 3.2, low=4.0)
    assert not dtc.halving_ok(0.15, 0.15, high=0.15)


def test_halving_needs_numbers_and_a_limit():
    with pytest.raises(ValueError):
        dtc.halving_ok(0.1, 0.1)
    with pytest.raises(ValueError):
        dtc.halving_ok(None, 0.1, high=0.15)


# ------------------------------------------------------------------------------
# Run window
# ------------------------------------------------------------------------------

def test_window_stretches_the_expected_delay():
    assert dtc.window(10e-9, 17.857e-9, 1.1, 0.5e-9) == pytest.approx(11.5e-9)
    assert dtc.window(10e-9, 17.857e-9, 1.0, 0.0) == pytest.approx(10e-9)


def test_window_never_passes_the_edge_high_time():
    assert dtc.window(16.5e-9, 17.857e-9, 1.1, 0.5e-9) == pytest.approx(17.857e-9)


@pytest.mark.parametrize("arguments", [(0.0, 17.857e-9, 1.1, 0.5e-9), (10e-9, 17.857e-9, 0.9, 0.5e-9),
                                       (10e-9, 17.857e-9, 1.1, -0.5e-9), (10e-9, 0.0, 1.1, 0.5e-9),
                                       (math.nan, 17.857e-9, 1.1, 0.5e-9), ("late", 17.857e-9, 1.1, 0.5e-9)])
def test_window_rejects_a_bad_estimate(arguments):
    with pytest.raises(ValueError):
        dtc.window(*arguments)


# ------------------------------------------------------------------------------
# Deck supplies
# ------------------------------------------------------------------------------

def _bench():
    return load_bench("dtc")


def _unsourced_rails(text):
    sources = {line.split()[1] for line in text.splitlines() if line.startswith("V")}
    rails = set()
    for line in text.splitlines():
        if line.startswith("X") and line.rstrip().endswith("sky130_fd_sc_hd__inv_2"):
            rails.update(line.split()[3:5])
    return rails - sources - {"0"}


def test_every_inverter_rail_of_the_deck_has_a_source():
    from types import SimpleNamespace
    text = dtcdeck.dtc_text(SimpleNamespace(vdd=1.8), 9, 636, (0, 0, 64))
    assert _unsourced_rails(text) == set()


def test_dtc_rail_comes_from_the_regulator_on_the_bias_reference():
    from types import SimpleNamespace
    text = dtcdeck.dtc_text(SimpleNamespace(vdd=1.71), 9, 636, (0, 0, 64))
    regulator = [line.split() for line in text.splitlines() if line.startswith("Xldo")]
    assert regulator == [["Xldo", "vref", "vdtc_ldo", "vdd", "vdd", "0", "luzrc_ldo"]]
    assert "Vdtc vdtc_ldo vdtc 0" in text.splitlines()
    assert not any(line.split()[:3] == ["Vdtc", "vdtc", "0"] for line in text.splitlines())
    dtc_line = next(line for line in text.splitlines() if line.startswith("Xdtc"))
    assert dtc_line.split()[-3:] == ["vdtc", "0", "luzrc_dtc"]
    assert len(dtc_line.split()) == 1 + 8 + dtc.GAIN_BITS + 4 + 1


def test_gain_bits_reach_every_gain_pin():
    bits = dtcdeck.control_bits(5, 1, dtc.GAINS - 2)
    assert [bits[f"g{k}"] for k in range(dtc.GAIN_BITS)] == [0] + [1] * (dtc.GAIN_BITS - 1)
    assert sum(bits[f"c{k}"] << k for k in range(6)) == 5 and bits["cal"] == 1


def test_a_deck_without_the_code_rail_source_is_found():
    from types import SimpleNamespace
    text = dtcdeck.dtc_text(SimpleNamespace(vdd=1.8), 9, 636, (0, 0, 64))
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("Vload"))
    assert _unsourced_rails(broken) == {"vload"}


# ------------------------------------------------------------------------------
# Chains of edges
# ------------------------------------------------------------------------------

def test_sweep_times_every_code_once_after_a_code_half_the_range_away():
    bench = _bench()
    chain = bench.sweep_chain(64)
    read = chain.codes[dtcdeck.LEAD:dtcdeck.LEAD + dtc.CODES]
    assert sorted(code for code, _ in read) == list(range(dtc.CODES))
    assert all(cal == 0 for _, cal in read)
    before = [code for code, _ in chain.codes[dtcdeck.LEAD - 1:dtcdeck.LEAD + dtc.CODES - 1]]
    assert all(abs(code - previous) >= 31 for (code, _), previous in zip(read, before))
    assert chain.codes[dtcdeck.LEAD + dtc.CODES:] == ((0, 0), (dtc.CODES - 1, 1), (0, 0))


def test_codes_change_at_180_degrees_between_edges():
    points = dtcdeck.bit_wave([0.0, 1.8, 1.8, 0.0])
    changes = [t for t, _ in points[1::2]]
    edges = dtcdeck.edge_times(4)
    assert len(changes) == 2
    for change, (before, after) in zip(changes, [(edges[0], edges[1]), (edges[2], edges[3])]):
        assert before < change < after
        assert (change % dtcdeck.CYCLE) == pytest.approx(dtcdeck.CYCLE / 2)


def test_fine_marks_hold_the_step_over_each_window():
    ends = [10e-9, 12e-9]
    points = dtcdeck.fine_marks(ends, dtcdeck.STEP)
    times = np.array([t for t, _ in points[1:]])
    for at, end in zip(dtcdeck.edge_times(2), ends):
        inside = times[(times >= at - dtcdeck.BEFORE_EDGE) & (times <= at + end)]
        assert inside[0] <= at and inside[-1] + dtcdeck.STEP >= at + end
        assert np.max(np.diff(inside)) <= dtcdeck.STEP * (1 + 1e-9)


def _figures(delays):
    return {f"delay_0_{k}": value for k, value in enumerate(delays)}


def test_edge_delays_read_a_whole_chain():
    chain = dtcdeck.pair_chain(27.0, 64, 0, 63)
    delays = [8.1e-9, 12.3e-9, 8.1e-9, 12.3e-9]
    assert dtcdeck.edge_delays(_figures(delays), 0, chain) == delays


@pytest.mark.parametrize("broken", ["missing", "late", "swapped", "garbled"])
def test_edge_delays_refuse_a_missed_or_swapped_target_edge(broken):
    chain = dtcdeck.pair_chain(27.0, 64, 0, 63)
    figures = _figures([8.1e-9, 12.3e-9, 8.1e-9, 12.3e-9])
    if broken == "missing":
        del figures["delay_0_3"]
    elif broken == "late":
        # the target of edge 2 missed, so edge 3 is paired with the next one's target
        figures["delay_0_2"] = dtcdeck.CYCLE + 12.3e-9
    elif broken == "swapped":
        figures["delay_0_1"] = -5e-9
    else:
        figures["delay_0_0"] = [8.1e-9]
    with pytest.raises(SpiceError):
        dtcdeck.edge_delays(figures, 0, chain)


def test_supply_chains_hold_code_zero_and_read_from_the_third_edge():
    bench = _bench()
    chain = bench.supply_chain(-40.0, 83)
    assert chain.codes == ((0, 0),) * (dtcdeck.LEAD + 2) and chain.gain == 83
    assert dtcdeck.LEAD == 2
    assert bench.SUPPLIES == (1.71, 1.89)


def test_supply_delay_is_judged_in_the_halving_check():
    bench = _bench()
    assert bench.LIMITS["supply_delay_ps"] == (None, 40.0)
    assert dtc.halving_ok(22.0, 22.5, *bench.LIMITS["supply_delay_ps"])
    assert not dtc.halving_ok(22.0, 24.0, *bench.LIMITS["supply_delay_ps"])


def test_trim_line_ends_keep_the_ss_delay_inside_the_edge():
    assert dtcdeck.TRIM_ENDS == (0, 192)
    points = {(27.0, code, 0, gain): 8e-9 + gain * 20e-12 + code * (60e-12 + gain * 0.1e-12)
              for gain in dtcdeck.TRIM_ENDS for code in (0, dtcdeck.HALF)}
    needed, scales = dtcdeck.trim_needed(points, 64 * (60e-12 + 100 * 0.1e-12))
    assert needed == pytest.approx(100)
    assert scales[1] > scales[0]
    delay = dtcdeck.expected(points)
    assert delay(0, 96) == pytest.approx(8e-9 + 96 * 20e-12)
    assert delay(dtcdeck.HALF, 384) == pytest.approx(8e-9 + 384 * 20e-12 + 31 * (60e-12 + 38.4e-12))


def test_memory_reads_only_edges_after_the_lead():
    bench = _bench()
    alternating = dtcdeck.pair_chain(27.0, 64, 31, 32, 3)
    static = [dtcdeck.Chain(27.0, 64, ((code, 0),) * 4) for code in (31, 32)]
    found = {alternating: [9e-9, 9.1e-9, 7.0e-9, 7.07e-9, 7.0e-9, 7.07e-9],
             static[0]: [8e-9, 7.0e-9, 7.0e-9, 7.0e-9],
             static[1]: [7.07e-9, 7.07e-9, 7.07e-9, 7.07e-9]}
    after, held, first = bench.read_memory([alternating], static, found)
    assert after == {31: [7.0e-9, 7.0e-9], 32: [7.07e-9, 7.07e-9]}
    assert dtc.memory(after, held)["worst"] == pytest.approx(0, abs=1e-18)
    assert dtc.first_edge(first, held)["worst"] == pytest.approx(1e-9)
