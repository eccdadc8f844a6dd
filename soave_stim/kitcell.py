"""Reset and wake-up of the kit-cell sequencer"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure, record, report

FLOP = "sg13g2_dfrbpq_1"
INSTANCE = "xdut.xsequencer"

# Storage nodes of the kit flop holding a stored 1: the master's net4 and the
# slave's net5 high (Q follows net5), their complements net6 and net2 low
HIGH_NODES = ("net4", "net5")
LOW_NODES = ("net6", "net2")

# Clocks after the end of reset at which the state is printed
CHECKED_CLOCK = 3
LATE_CLOCK = 70


def flops(netlist):
    """Instance names of the flops in the synthesized sequencer."""
    names = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "Xx" and words[-1] == FLOP:
            names.append(words[0].lower())
    if not names:
        raise SystemExit(f"kitcell: {netlist} holds no {FLOP}")
    return names


def hold_text(netlist):
    """A switch from each storage node to its level, closed while VDDL is below the level on the deck's node hold."""
    lines = [f"* Storage nodes held at a stored 1, written by python3 -m soave_stim.kitcell hold from {Path(netlist).name} (generated)"]
    for name in flops(netlist):
        for node in HIGH_NODES:
            lines.append(f"Shold_{name}_{node} {INSTANCE}.{name}.{node} xdut.VDDL hold xdut.VDDL hold_switch on")
        for node in LOW_NODES:
            lines.append(f"Shold_{name}_{node} {INSTANCE}.{name}.{node} 0 hold xdut.VDDL hold_switch on")
    return "\n".join(lines) + "\n"


class Logic:
    """The sequencer's outputs read on the clocks after the end of reset."""

    def __init__(self, time, vectors, reset_end):
        self.time, self.vectors = time, vectors
        level = report.threshold()
        self.edges = record.edges(time, vectors["phi1"], level, reset_end, rising=True)
        if self.edges.size < 2:
            raise measure.RecordError("the record holds fewer than two phi1 edges after the end of reset")

    def at(self, name, moment):
        return float(np.interp(moment, self.time, self.vectors[name]))

    def moment(self, clock):
        """Half a clock after phi1 edge number clock, when the flops have settled."""
        if clock < 1 or clock > self.edges.size:
            raise measure.RecordError(f"the record holds {self.edges.size} clocks after the end of reset, not {clock}")
        moment = self.edges[clock - 1] + record.CLOCK_PERIOD / 2
        if moment > self.time[-1]:
            raise measure.RecordError(f"the record ends before the middle of clock {clock}")
        return moment

    def bit(self, name, clock):
        moment = self.moment(clock)
        return int(self.at(name, moment) > self.at("vddl", moment) / 2)

    def index(self, clock):
        """The array index, the number of sel lines high, which must be a whole number."""
        moment = self.moment(clock)
        count = self.at("selsum", moment) / self.at("vddl", moment)
        if abs(count - round(count)) > 0.2:
            raise measure.RecordError(f"the sel lines add up to {count:.2f} lines at clock {clock}, not a whole number")
        return int(round(count))

    def clocks(self):
        """Clocks whose middle the record holds."""
        return [clock for clock in range(1, self.edges.size + 1)
                if self.edges[clock - 1] + record.CLOCK_PERIOD / 2 <= self.time[-1]]

    def first(self, test):
        """The first clock at which a test of the state holds, or None if the record ends first."""
        for clock in self.clocks():
            if test(clock):
                return clock
        return None


def wake_figures(time, vectors, reset_end):
    """The wake-up order after the end of reset, clock by clock."""
    logic = Logic(time, vectors, reset_end)
    figures = {}
    for clock in (1, CHECKED_CLOCK):
        figures[f"index_clock{clock}"] = logic.index(clock)
        figures[f"park_clock{clock}"] = logic.bit("park", clock)
        figures[f"drive_clock{clock}"] = logic.bit("drive", clock)

    # Count the clocks to each step of the wake-up order that the record holds
    last = logic.clocks()[-1]
    figures["last_clock"] = last
    figures["index_last"] = logic.index(last)
    figures["index_before_drive"] = max(logic.index(clock) for clock in range(1, last + 1) if not logic.bit("drive", clock))
    steps = {
        "drive_clock": lambda clock: logic.bit("drive", clock),
        "index32_clock": lambda clock: logic.index(clock) >= 32,
        "park_open_clock": lambda clock: not logic.bit("park", clock),
    }
    for name, test in steps.items():
        clock = logic.first(test)
        if clock is None:
            print(f"kitcell: the record ends at clock {last} after reset, before {name}", flush=True)
        else:
            figures[name] = clock
    if "park_open_clock" in figures:
        figures["index_at_park_open"] = logic.index(figures["park_open_clock"])
        figures["index_late"] = logic.index(min(LATE_CLOCK, last))
        figures["park_end_us"] = record.falling_edge(time, vectors["park"], report.threshold(), after=reset_end) * 1e6
    return figures


def preset(path):
    """Storage preset to 1 through PD release, then the reset and the wake-up."""
    time, vectors = record.read(path, ["out", "park", "pd", "vddl", "rstb", "drive", "phi1", "selsum"])
    level = report.threshold()
    release = record.falling_edge(time, vectors["pd"], level)

    # Read the held state at the last point before VDDL passes the hold level
    released = record.rising_edge(time, vectors["vddl"], level, after=release)
    rising = np.flatnonzero((time > release) & (time < released) & (vectors["vddl"] > level / 2))
    if not rising.size:
        raise measure.RecordError("the record holds no point with VDDL between a quarter and half the supply")
    last = rising[-1]
    vddl = vectors["vddl"][last]
    figures = {
        "held_index": vectors["selsum"][last] / vddl,
        "held_park": vectors["park"][last] / vddl,
        "held_drive": vectors["drive"][last] / vddl,
        "vddl_rise_ns": (released - release) * 1e9,
    }

    # Time the end of reset from the release
    reset_end = record.rising_edge(time, vectors["rstb"], level, after=release)
    figures["reset_end_clocks"] = (reset_end - release) / record.CLOCK_PERIOD
    figures |= wake_figures(time, vectors, reset_end)

    # Judge OUT from release to the end of park, or of the record, as the wakeup bench does
    park_end = figures["park_end_us"] * 1e-6 if "park_end_us" in figures else time[-1]
    figures["excursion_mv"] = record.largest_distance(time, vectors["out"], report.TARGET_MEAN, release, park_end) * 1e3
    return figures


def ramp(path):
    """Supply ramp with PD low: the power-on reset, then the wake-up."""
    time, vectors = record.read(path, ["out", "park", "pd", "vddl", "rstb", "drive", "phi1", "selsum"])
    level = report.threshold()
    if np.max(vectors["pd"]) > level:
        raise measure.RecordError("PD rises above half the supply, so the run is not a ramp with PD low")

    # Time the end of the power-on reset
    reset_end = record.rising_edge(time, vectors["rstb"], level)
    figures = {"reset_end_us": reset_end * 1e6,
               "vddl_at_reset_end": float(np.interp(reset_end, time, vectors["vddl"]))}
    figures |= wake_figures(time, vectors, reset_end)

    # Judge OUT from the end of reset, since the load charges from 0 V through the first microseconds
    park_end = figures["park_end_us"] * 1e-6 if "park_end_us" in figures else time[-1]
    figures["out_at_reset_end_mv"] = (float(np.interp(reset_end, time, vectors["out"])) - report.TARGET_MEAN) * 1e3
    figures["excursion_mv"] = record.largest_distance(time, vectors["out"], report.TARGET_MEAN, reset_end, park_end) * 1e3
    return figures


RUNS = {"preset": preset, "ramp": ramp}


def main():
    command = sys.argv[1] if len(sys.argv) > 1 else ""

    # Write the hold switches from the synthesized netlist
    if command == "hold":
        if len(sys.argv) != 4:
            sys.exit("kitcell: hold NETLIST OUTPUT")
        text = hold_text(sys.argv[2])
        Path(sys.argv[3]).write_text(text)
        print(f"kitcell: wrote {sys.argv[3]} with {len(re.findall('(?m)^S', text)) // 4} flops held")
        return

    # Print the figures of a run's record
    report.print_figures("kitcell", RUNS, command)


if __name__ == "__main__":
    main()
