# ==============================================================================
# test_trace.py     VCD traces of the co-simulated logic
# ==============================================================================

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
