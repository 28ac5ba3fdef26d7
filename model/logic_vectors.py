#!/usr/bin/env python3
"""Vectors for the logic testbench, from the loop model and the documented wake-up sequence."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402

# wake-up, counted in clk_cmp rising edges after pd falls
SYNC_EDGES = 2
EN_EDGE = SYNC_EDGES + 1
BANK_EDGE = EN_EDGE + 1
SETTLE_EDGES = 2
KICK_EDGE = BANK_EDGE + SETTLE_EDGES + 1
START_EDGE = KICK_EDGE + 5
ALL_UNITS = 31

INPUTS = ("ref_clk", "rst_n", "pd", "dec", "coarse", "tail", "kp", "ki")
OUTPUTS = ("clk_cmp", "kick", "en", "bs", "ready", "settle", "freq", "coarse_q", "tail_q", "counts", "dsm")
WIDTHS = {"ref_clk": 1, "rst_n": 1, "pd": 1, "dec": 1, "coarse": 5, "tail": 8, "kp": 4, "ki": 4,
          "clk_cmp": 1, "kick": 1, "en": 1, "bs": 1, "ready": 1, "settle": 1, "freq": 7, "coarse_q": 5,
          "tail_q": 8, "counts": loop_model.INTEGRATOR_BITS, "dsm": loop_model.DSM_BITS}
PINS = ("coarse", "tail", "kp", "ki")
HEADER = "# teatouchlock_logic vectors"
DONT_CARE = "x"
FINE_STEP_HZ = 240e3
SEED = 5


class Logic:
    """teatouchlock_logic at the level of reference edges.

    The divider and the wake-up sequence follow the documented behaviour in
    counts of clk_cmp edges, and the filter and delta-sigma are the loop
    model's. A filter of None stands for the cleared loop.
    """

    def __init__(self):
        self.inputs = {"ref_clk": 0, "rst_n": 0, "pd": 1, "dec": 0, "coarse": 0, "tail": 0, "kp": 0, "ki": 0}
        self.cmp_free = 0
        self.dlf_free = 0
        self.latched = dict.fromkeys(PINS, 0)
        self.bank = ALL_UNITS
        self.sleep()

    def sleep(self):
        self.edges = 0
        self.en = 0
        self.kick = 0
        self.cmp_open = False
        self.filter = None

    def awake(self):
        return self.inputs["rst_n"] == 1 and self.inputs["pd"] == 0

    def apply(self, changes):
        """One tick. Returns the delta-sigma word read at a loop edge, else None."""
        for name, value in changes.items():
            if name not in INPUTS:
                raise ValueError(f"no input {name}")
            if not 0 <= value < 1 << WIDTHS[name]:
                raise ValueError(f"{name} = {value} does not fit {WIDTHS[name]} bits")
        edge = changes.get("ref_clk", self.inputs["ref_clk"]) - self.inputs["ref_clk"]
        if edge and ({"rst_n", "pd"} & set(changes)):
            raise ValueError("a reference edge and a rst_n or pd change in one tick")
        self.inputs.update(changes)

        if not self.inputs["rst_n"]:
            self.cmp_free = 0
            self.dlf_free = 0
            self.latched = dict.fromkeys(PINS, 0)
            self.bank = ALL_UNITS
        if not self.awake():
            self.sleep()
        if not self.inputs["rst_n"]:
            return None
        if edge > 0:
            self.rise()
        elif edge < 0:
            return self.fall()
        return None

    def rise(self):
        self.cmp_free ^= 1
        if not self.awake():
            return
        if self.cmp_free:
            self.edges = min(self.edges + 1, START_EDGE)
            if self.edges == EN_EDGE:
                self.en = 1
                self.latched = {name: self.inputs[name] for name in PINS}
            if self.edges == BANK_EDGE:
                self.bank = self.latched["coarse"]
            if self.edges == KICK_EDGE:
                self.kick = 1
        elif self.edges >= START_EDGE - 1:
            # the gate opens while clk_cmp is low, ahead of its START_EDGE-th rise
            self.cmp_open = True

    def fall(self):
        rose = self.cmp_free and not self.dlf_free
        fell = self.dlf_free and not self.cmp_free
        self.dlf_free = self.cmp_free
        if rose and self.filter is not None:
            word, _ = self.filter.clock(np.array([bool(self.inputs["dec"])]))
            return int(word[0])
        if fell and self.cmp_open and self.filter is None:
            self.filter = loop_model.Filter(1, kp=self.latched["kp"], ki=self.latched["ki"])
        return None

    def loop_edge_next(self):
        """The next falling reference edge clocks the filter."""
        return self.filter is not None and self.cmp_free == 1 and self.dlf_free == 0

    def gear(self):
        return None if self.filter is None else int(self.filter.gear[0])

    def counts(self):
        return loop_model.MID_SCALE if self.filter is None else int(self.filter.counts[0])

    def outputs(self):
        counts = self.counts()
        return {
            "clk_cmp": int(self.cmp_free and self.cmp_open),
            "kick": self.kick,
            "en": self.en,
            "bs": 0 if self.filter is None else int(self.filter.bs[0]),
            "ready": int(self.gear() == loop_model.TRACK),
            "settle": int(self.en == 1 and BANK_EDGE <= self.edges < BANK_EDGE + SETTLE_EDGES),
            "freq": counts >> loop_model.WORD_SHIFT,
            "coarse_q": self.bank,
            "tail_q": self.latched["tail"],
            "counts": counts,
        }


class Vectors:
    """Tick-by-tick writer of the vector file around a Logic model."""

    def __init__(self, seed=SEED):
        self.logic = Logic()
        self.random = np.random.default_rng(seed)
        self.rows = []
        self.decisions = []
        self.pending = None
        self.history = []
        self.name = None

    def case(self, name):
        self.name = name
        self.rows.append(f"case {name}")
        self.history = []

    def require(self, condition, what):
        if not condition:
            raise RuntimeError(f"case {self.name} does not reach its aim: {what}")

    def tick(self, **changes):
        word = self.logic.apply(changes)
        outputs = self.logic.outputs()
        row = ["v"] + [format(self.logic.inputs[name], "x") for name in INPUTS]
        row += [format(outputs[name], "x") for name in OUTPUTS[:-1]] + [DONT_CARE]
        self.rows.append(row)
        if word is not None:
            # dsm_word is combinational, so it is checked at the tick that set the decision
            self.rows[self.pending][-1] = format(word, "x")
            self.pending = None
            self.history.append((self.logic.gear(), self.logic.counts(), word))

    def change(self, **changes):
        self.tick(**changes)

    def cycle(self, stall_high=0, stall_low=0):
        """One reference period, optionally stopped high after the rise or low after the fall."""
        self.tick(ref_clk=1)
        if self.logic.loop_edge_next():
            if not self.decisions:
                raise RuntimeError(f"case {self.name} ran out of decisions")
            self.tick(dec=self.decisions.pop(0))
            self.pending = len(self.rows) - 1
        else:
            self.tick()
        for _ in range(stall_high):
            self.tick()
        self.tick(ref_clk=0)

        # dec is scrambled between loop edges, where the filter must not read it
        self.tick(dec=int(self.random.integers(2)))
        for _ in range(stall_low):
            self.tick(dec=int(self.random.integers(2)))

    def cycles(self, count):
        for _ in range(count):
            self.cycle()

    def until(self, condition, limit=400):
        for _ in range(limit):
            if condition():
                return
            self.cycle()
        raise RuntimeError(f"case {self.name} waited {limit} reference periods in vain")

    def run(self, decisions):
        self.decisions += list(decisions)
        while self.decisions:
            self.cycle()

    def wake(self, decisions):
        self.change(pd=0)
        self.run(decisions)

    def power_down(self, periods):
        self.change(pd=1)
        self.cycles(periods)

    def gears(self):
        return [gear for gear, _, _ in self.history]

    def text(self):
        count = sum(1 for row in self.rows if not isinstance(row, str))
        lines = [HEADER, "# v " + " ".join(INPUTS) + " : " + " ".join(OUTPUTS)]
        lines += [row if isinstance(row, str) else " ".join(row) for row in self.rows]
        lines.append(f"end {count}")
        return "\n".join(lines) + "\n", count


def simulated(start_phase, density, kp, ki, cycles):
    result = loop_model.simulate(start_phase, density, FINE_STEP_HZ, kp=kp, ki=ki, cycles=cycles)
    return [int(d) for d in result["dec"]]


def first_gear(decisions, gear, kp, ki):
    return loop_model.filter_decisions(decisions, kp=kp, ki=ki)["gear"].index(gear)


# cases

def cold_wake(v):
    v.case("cold_wake")
    v.change(rst_n=0, pd=1, coarse=22, tail=90, kp=9, ki=9)
    v.cycles(3)
    v.change(rst_n=1)
    v.cycles(4)
    v.wake(simulated(0.1, 0.4, 9, 9, 300))
    v.require(v.gears()[-1] == loop_model.TRACK, "tracking")


def pd_in_search(v):
    v.case("pd_in_search")
    v.power_down(4)
    v.change(coarse=9, tail=33)
    v.cycles(2)
    v.wake([1] * 6)
    v.require(v.logic.gear() == loop_model.SEARCH, "pd while searching")
    v.power_down(6)
    v.change(coarse=17, tail=140, kp=8, ki=10)
    v.cycles(3)
    v.wake(simulated(-0.3, 0.7, 8, 10, 200))
    v.require(v.logic.latched == {"coarse": 17, "tail": 140, "kp": 8, "ki": 10}, "pins latched anew")
    v.require(v.gears()[-1] == loop_model.TRACK, "tracking after the second wake")


def pd_in_estimate(v):
    v.case("pd_in_estimate")
    v.power_down(5)
    v.change(coarse=3, tail=250, kp=9, ki=9)
    v.cycles(2)
    decisions = simulated(0.2, 0.3, 9, 9, 200)
    v.wake(decisions[:first_gear(decisions, loop_model.ESTIMATE, 9, 9) + 10])
    v.require(v.logic.gear() == loop_model.ESTIMATE, "pd while estimating")
    v.power_down(3)
    v.change(coarse=20, tail=100)
    v.cycle()
    v.wake(simulated(0.45, 0.25, 9, 9, 250))
    v.require(v.logic.latched["coarse"] == 20 and v.logic.latched["tail"] == 100, "pins latched anew")
    v.require(v.gears()[-1] == loop_model.TRACK, "tracking after the second wake")


def pins_while_running(v):
    v.case("pins_while_running")
    v.power_down(3)
    v.change(coarse=22, tail=90, kp=9, ki=9)
    v.cycle()
    decisions = simulated(-0.15, 0.6, 9, 9, 320)
    v.decisions = decisions[:200]
    v.change(pd=0)
    v.until(lambda: v.logic.en)
    v.change(coarse=1, tail=2, kp=3, ki=4)
    v.run([])
    v.require(v.logic.kick == 1 and v.gears()[-1] == loop_model.TRACK, "tracking")
    v.change(coarse=30, tail=255, kp=7, ki=6)
    v.run(decisions[200:])
    v.require(v.logic.latched == {"coarse": 22, "tail": 90, "kp": 9, "ki": 9}, "pins held")
    v.power_down(3)
    v.wake(simulated(0.35, 0.5, 7, 6, 200))
    v.require(v.logic.latched == {"coarse": 30, "tail": 255, "kp": 7, "ki": 6}, "pins taken at the next wake")


def saturation(v, top):
    # The first two decisions make a crossing with polarity 0, so early is the decision.
    push, pull = (1, 0) if top else (0, 1)
    v.case("saturation_top" if top else "saturation_bottom")
    v.power_down(3)
    v.change(kp=15, ki=15)
    v.cycle()
    v.wake([1, 0] + [push] * 69 + ([pull] * 3 + [push] * 8) * 3 + [push] * 60 + [pull] + [push] * 60)
    counts = [c for _, c, _ in v.history]
    words = [w for _, _, w in v.history]
    if top:
        v.require(max(counts) == loop_model.INTEGRATOR_TOP, "integrator at its top")
        v.require(max(words) == loop_model.WORD - 1, "delta-sigma word at its top")
    else:
        v.require(min(counts) == 0, "integrator at 0")
        v.require(min(words) == 0, "delta-sigma word at 0")
    v.require(loop_model.TRACK in v.gears() and v.gears()[-1] == loop_model.TRACK, "no fall-back")


def saturation_top(v):
    saturation(v, top=True)


def saturation_bottom(v):
    saturation(v, top=False)


def reacquire(v):
    v.case("reacquire")
    v.power_down(3)
    v.change(kp=9, ki=9)
    v.cycle()
    decisions = simulated(0.05, 0.55, 9, 9, 250)
    v.wake(decisions)
    v.require(v.gears()[-1] == loop_model.TRACK, "tracking")
    start = len(v.history)
    v.run([decisions[-1]] * 100)
    v.require(loop_model.SEARCH in v.gears()[start:], "fall-back to the search")
    v.run(simulated(0.3, 0.35, 9, 9, 200))
    gears = v.gears()[start:]
    v.require(loop_model.TRACK in gears[gears.index(loop_model.SEARCH):], "tracking again")


def clock_stop(v):
    v.case("clock_stop")
    v.power_down(3)
    v.change(coarse=12, tail=77, kp=9, ki=9)
    v.cycle()
    v.decisions = simulated(0.15, 0.45, 9, 9, 300)
    v.change(pd=0)
    v.until(lambda: v.logic.en)
    v.cycle(stall_low=60)
    v.cycle(stall_high=60)
    v.until(lambda: v.logic.gear() == loop_model.TRACK)
    v.cycles(20)
    v.cycle(stall_high=60)
    v.cycle()
    v.cycle(stall_high=60)
    v.cycles(3)
    v.cycle(stall_low=60)
    v.cycle()
    v.cycle(stall_low=60)
    v.run([])
    v.require(v.gears()[-1] == loop_model.TRACK, "tracking")


def reset_while_running(v):
    v.case("reset_while_running")
    v.change(rst_n=0)
    v.cycles(4)
    v.change(coarse=25, tail=180)
    v.cycles(2)
    v.decisions = simulated(-0.4, 0.2, 9, 9, 250)
    v.change(rst_n=1)
    v.run([])
    v.require(v.logic.latched["coarse"] == 25 and v.gears()[-1] == loop_model.TRACK, "wake from rst_n alone")
    v.power_down(4)


def tracking_steps(v):
    v.case("tracking_steps")
    v.power_down(3)
    v.change(kp=9, ki=9)
    v.cycle()
    decisions = simulated(0.2, 0.5003, 9, 9, 2600)
    v.wake(decisions)
    v.require(v.gears()[-1] == loop_model.TRACK and int(v.logic.filter.step[0]) == 2, "the last tracking step")
    v.run([1 - decisions[-1]] * loop_model.STEP_BACK_RUN + [decisions[-1]])
    v.require(v.gears()[-1] == loop_model.TRACK and int(v.logic.filter.step[0]) == 1, "back in the middle step")


CASES = (cold_wake, pd_in_search, pd_in_estimate, pins_while_running, saturation_top, saturation_bottom,
         reacquire, tracking_steps, clock_stop, reset_while_running)


def generate(seed=SEED):
    """Returns the vector file's text and its number of vectors."""
    vectors = Vectors(seed)
    for case in CASES:
        case(vectors)
    return vectors.text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    text, count = generate()
    args.output.write_text(text)
    print(f"{count} vectors in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
