"""Tests of the kit-cell run reports"""

import numpy as np
import pytest

from soave_stim import kitcell, measure, record


def test_hold_switches_for_every_flop(tmp_path):
    print("kitcell: four hold switches for each of two flops")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 d clk rb q VDDL VSS sg13g2_dfrbpq_1\n"
                       "X2 a y VDDL VSS sg13g2_inv_1\n"
                       "X3 d clk rb q2 VDDL VSS sg13g2_dfrbpq_1\n")
    text = kitcell.hold_text(netlist)
    switches = [line for line in text.splitlines() if line.startswith("S")]
    assert len(switches) == 8
    assert all(" x2." not in line for line in switches)
    assert "xdut.xsequencer.x1.net5 xdut.VDDL" in text
    assert "xdut.xsequencer.x3.net6 0" in text


def test_netlist_without_flops_is_rejected(tmp_path):
    print("kitcell: a netlist without flops")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X2 a y VDDL VSS sg13g2_inv_1\n")
    with pytest.raises(SystemExit, match="no sg13g2_dfrbpq_1"):
        kitcell.flops(netlist)


def test_rising_edges_interpolated_after_a_moment():
    print("record: rising edges of a square wave after 1 us")
    time = np.linspace(0, 4e-6, 4001)
    signal = np.where((time * 1e6) % 1 < 0.5, 0.0, 1.2)
    edges = record.edges(time, signal, 0.6, after=1e-6, rising=True)
    assert edges == pytest.approx([1.5e-6, 2.5e-6, 3.5e-6], abs=2e-9)
    with pytest.raises(measure.RecordError, match="never rises"):
        record.rising_edge(time, np.zeros_like(time), 0.6)
