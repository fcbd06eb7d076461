import bisect
import json
import math
import os
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer

from model.core import AnalogCore, Controls, load_parameters

PERIOD = 20_000                  # ps, 50 MHz reference
FB_HIGH = 2_000                  # ps, divided-clock pulse width
INPUT_DELAY = 1_000              # ps, register port and phase_ok after the edge
RESET_DELAY = 5_000              # ps, rst_n moves mid-cycle
READ_DELAY = 15_000              # ps, register read sampled before the next edge
BIAS_CYCLES = 32

STATES = {0: "RESET", 1: "BIAS", 2: "SEARCH", 3: "CLOSE", 4: "WAIT_LOCK", 5: "LOCKED"}
LOCK_RUN = 64                    # cycles of phase_ok before lock

# (startup_en, preset, pfd_en, div_rst) in each state
STATE_OUTPUTS = {"RESET": (0, 1, 0, 1), "BIAS": (1, 1, 0, 1), "SEARCH": (0, 1, 0, 0), "CLOSE": (0, 0, 0, 1),
                 "WAIT_LOCK": (0, 0, 1, 0), "LOCKED": (0, 0, 1, 0)}
CTRL, RATIO, BAND, STATUS = range(4)
RATIO_CODE = {8: 0, 10: 1, 12: 2}
OUTPUTS = ("lock", "therm", "ratio_sel", "pd_core", "bypass_core", "startup_en", "preset", "pfd_en", "div_rst")


class CheckError(AssertionError):
    pass


def project_file(relative):
    return Path(os.environ["LOGIC_PROJECT"]) / relative


def parameters(name="typical"):
    """Parameters of a part: LOGIC_PARAMETERS for the typical part when set, else tests/cases/logic/NAME.json."""
    if name == "typical" and os.environ.get("LOGIC_PARAMETERS"):
        return load_parameters(os.environ["LOGIC_PARAMETERS"])
    return load_parameters(project_file(f"tests/cases/logic/{name}.json"))


def record(name, **values):
    """Append one case's figures to the bench's record file."""
    path = os.environ.get("LOGIC_RECORDS")
    if not path:
        return
    with open(path, "a") as handle:
        handle.write(json.dumps({"case": name, **values}) + "\n")


def drift_counts(rises, start, end, period):
    """Divided-clock counts gained on the reference from start to end, interpolated between fb's rise times."""
    rises = list(rises)
    if len(rises) < 2 or any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise CheckError("drift needs two or more rising fb edges in time order")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise CheckError(f"drift needs a positive reference period, not {period!r}")

    def phase(time):
        if not rises[0] <= time < rises[-1]:
            raise CheckError(f"time {time} lies outside the fb edges recorded")
        index = bisect.bisect_right(rises, time) - 1
        return index + (time - rises[index]) / (rises[index + 1] - rises[index])

    return phase(end) - phase(start) - (end - start) / period


def bits(handle):
    text = str(handle.value)
    if set(text) - {"0", "1"}:
        return None
    return int(text, 2)


class Sample:
    """Outputs and sequencer state just after one rising edge."""

    def __init__(self, bench):
        dut = bench.dut
        self.cycle = bench.cycle
        self.time = bench.time
        self.outputs = {name: bits(getattr(dut, name)) for name in OUTPUTS}
        self.unknown = [name for name, value in self.outputs.items() if value is None]
        self.state = STATES.get(bits(dut.state), "UNKNOWN")
        self.lol = bits(dut.lol)
        self.cal_fail = bits(dut.cal_fail)
        self.band = bits(dut.band)
        for name, value in self.outputs.items():
            setattr(self, name, value)

    def controls(self):
        values = {name: bool(self.outputs[name] or 0) for name in
                  ("pd_core", "bypass_core", "startup_en", "preset", "pfd_en", "div_rst")}
        return Controls(therm=self.therm or 0, ratio_sel=self.ratio_sel or 0, **values)


class Bench:
    """Drives the logic cycle by cycle, closes it around the analog core model and checks its own rules."""

    def __init__(self, dut, part="typical"):
        self.dut = dut
        self.core = AnalogCore(parameters(part))
        self.cycle = 0
        self.time = 0                  # ps of the current cycle's rising edge, bench time
        self.samples = []
        self.errors = []
        self.events = []               # (time, signal, value), bench time
        self.writes = []
        self.reads = []
        self.auto_relock = True
        self.restart_pending = True
        self.bias_run = 0
        self.sample = None
        self.pause_request = None
        self.released_at = None
        self.ok_history = {}
        self.drop_edges = 0            # divided-clock edges kept from the logic, as a glitch would
        self.fb_rises = 0
        self.fb_times = []             # ps, every divided-clock rise, bench time
        self.falls = {}                # divided-clock rises before the falling edge ahead of each rising edge
        self.fall_times = {}           # ps, that falling edge
        self.locked_at = None
        self.slip = None
        self.quiet = True

    # Checks

    def check(self, condition, message):
        if not condition:
            self.errors.append(f"cycle {self.cycle} ({self.time / 1e6:.3f} us): {message}")

    def finish(self):
        """Raise with every failed check of the case."""
        for violation in self.core.violations:
            self.errors.append(f"model: {violation}")
        if self.errors:
            raise CheckError("\n".join(self.errors[:20]))

    def _monitor(self, sample, previous):
        self.check(not sample.unknown, f"unknown outputs {sample.unknown}")
        if sample.unknown or previous is None or previous.unknown:
            return

        expected = STATE_OUTPUTS.get(sample.state)
        actual = (sample.startup_en, sample.preset, sample.pfd_en, sample.div_rst)
        self.check(expected == actual, f"startup_en, preset, pfd_en, div_rst {actual} in {sample.state}")

        # Lock exactly when phase_ok, through the logic's own retiming flop, has
        # held for 64 cycles of WAIT_LOCK
        if previous.state == "WAIT_LOCK" and not sample.pd_core:
            edge = sample.cycle
            held = all(self.ok_history.get(window) for window in range(edge - LOCK_RUN - 1, edge - 1))
            waited = all(item.state == "WAIT_LOCK" for item in self.samples[-LOCK_RUN - 1:-1])
            due = held and waited and len(self.samples) > LOCK_RUN
            self.check(bool(sample.lock) == due, f"lock {sample.lock} where the phase_ok rule gives {int(due)}")
        self.check(not sample.lock or sample.state == "LOCKED", f"lock high in {sample.state}")
        self.check(not sample.lock or not sample.pd_core, "lock high with the core powered down")
        self.check(not sample.bypass_core or sample.pd_core, "bypass without the ring powered down")
        if sample.pd_core:
            self.check(sample.state == "RESET", f"pd or bypass outside RESET ({sample.state})")
        if sample.lol and not previous.lol and self.auto_relock:
            self.restart_pending = True
            self.bias_run = 0

        # Loss of lock exactly when the reference and divided counts, captured
        # on the falling edge and read through the logic's two flip-flops, move
        # apart by two
        if sample.state == "LOCKED" and previous.state != "LOCKED":
            self.locked_at = sample.cycle
        if previous.state == "LOCKED" and self.quiet and not sample.pd_core:
            edge, entry = sample.cycle, self.locked_at
            slip = (self.falls[edge - 1] - self.falls[entry - 1] - (edge - entry) + 128) % 256 - 128
            self.slip = slip
            lost = abs(slip) >= 2
            self.check(bool(sample.lol) >= lost and bool(sample.lock) == (not lost),
                       f"lock {sample.lock}, lol {sample.lol} with the counts {slip} apart")

        # Restart rule: a full BIAS period before the divider or the PFD runs again
        biasing = (sample.startup_en and sample.preset and sample.div_rst and not sample.pfd_en
                   and not sample.pd_core)
        if biasing:
            self.bias_run += 1
        elif previous.startup_en:
            if not sample.div_rst or not sample.preset:
                self.check(self.bias_run == BIAS_CYCLES, f"BIAS lasted {self.bias_run} cycles, not {BIAS_CYCLES}")
                if self.bias_run == BIAS_CYCLES:
                    self.restart_pending = False
            self.bias_run = 0
        if (previous.div_rst and not sample.div_rst) or (sample.pfd_en and not previous.pfd_en):
            self.check(not self.restart_pending, "divider or PFD started without a full BIAS since the restart")

    def _restart_event(self):
        self.restart_pending = True
        self.bias_run = 0

    # Stimulus

    def write(self, address, data):
        """Write a register in the next cycle."""
        self.writes.append((address, data))

    def read(self, address):
        """Queue a register read in the next cycle.

        The returned list receives the register value and then the outputs, both
        taken late in that cycle, before its closing edge.
        """
        result = []
        self.reads.append((address, result))
        return result

    async def start(self, cycles=3):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.fb.value = 0
        dut.phase_ok.value = 0
        dut.clk.value = 0
        await Timer(PERIOD // 2, unit="ps")
        dut.clk.value = 1
        await ReadOnly()
        self.sample = Sample(self)
        await self.run(cycles)

    async def release(self, ratio=None, band=None):
        """Release rst_n and, once the synchroniser lets go, write RATIO (and BAND) while still in RESET."""
        self.events.append((self.time + RESET_DELAY, "rst_n", 1))
        self.released_at = self.time + RESET_DELAY
        await self.run(1)
        await self.run_until(lambda s: bits(self.dut.rst_core_n) == 1, limit=4)
        if ratio is not None:
            self.write(RATIO, RATIO_CODE[ratio])
        if band is not None:
            self.write(BAND, band)
        self.check(self.sample.state == "RESET", "the sequencer left RESET before the synchroniser")

    def assert_reset(self):
        self.events.append((self.time + RESET_DELAY, "rst_n", 0))
        self._restart_event()
        self.auto_relock = True

    async def run(self, cycles=1):
        for _ in range(cycles):
            await self._cycle()

    async def run_until(self, condition, limit):
        """Run until condition(sample) holds after an edge; the number of cycles, or None at the limit."""
        for count in range(limit + 1):
            if condition(self.sample):
                return count
            if count < limit:
                await self._cycle()
        return None

    def pause(self, seconds):
        """Stop the reference for seconds after the next cycle."""
        self.pause_request = seconds

    async def _cycle(self):
        dut = self.dut
        sample = self.sample
        edges, phase_ok = self.core.cycle(sample.controls())
        start = self.time
        self.ok_history[self.cycle] = phase_ok
        self.ok_history.pop(self.cycle - 2 * LOCK_RUN, None)

        events = [(start + INPUT_DELAY // 10, "phase_ok", int(phase_ok)), (start + PERIOD // 2, "clk", 0)]
        for offset in edges:
            if self.drop_edges:
                self.drop_edges -= 1
                continue
            rise = start + max(1, round(offset * 1e12))
            # An edge on the falling edge itself is moved 1 ps later, so that
            # the simulator's order of events never decides the count.
            if rise == start + PERIOD // 2:
                rise += 1
            events += [(rise, "fb", 1), (rise + FB_HIGH, "fb", 0)]

        self.quiet = not self.writes and not any(name == "rst_n" for _, name, _ in self.events)
        writes, self.writes = self.writes, []
        if writes:
            address, data = writes[0]
            self.writes = writes[1:]
            events += [(start + INPUT_DELAY, "reg_we", 1), (start + INPUT_DELAY, "reg_addr", address),
                       (start + INPUT_DELAY, "reg_wdata", data), (start + PERIOD + INPUT_DELAY, "reg_we", 0),
                       (start + PERIOD + INPUT_DELAY, "reg_addr", STATUS)]
            self._note_write(address, data)
        read = None
        if self.reads and not writes:
            read = self.reads.pop(0)
            events += [(start + INPUT_DELAY, "reg_addr", read[0]), (start + PERIOD + INPUT_DELAY, "reg_addr", STATUS)]
            events += [(start + READ_DELAY, "read", None)]

        end = start + PERIOD
        pause, self.pause_request = self.pause_request, None
        if pause:
            pause_edges = self.core.pause(pause)
            for offset in pause_edges:
                rise = end + max(1, round(offset * 1e12))
                events += [(rise, "fb", 1), (rise + FB_HIGH, "fb", 0)]
            end += round(pause * 1e12)
        self.events = sorted(self.events + events, key=lambda event: event[0])

        # The cycle starts in the read-only phase of the rising edge, so nothing
        # is written before one step has passed.
        now = start
        while self.events and self.events[0][0] < end:
            time, name, value = self.events.pop(0)
            time = max(time, start + 1)
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if name == "read":
                await ReadOnly()
                read[1].append(bits(dut.reg_rdata))
                read[1].append({output: bits(getattr(dut, output)) for output in OUTPUTS})
                await Timer(1, unit="ps")
                now += 1
            else:
                getattr(dut, name).value = value
                if name == "fb" and value == 1:
                    self.fb_rises += 1
                    self.fb_times.append(time)
                if name == "clk" and value == 0:
                    self.falls[self.cycle + 1] = self.fb_rises
                    self.fall_times[self.cycle + 1] = time
        if end > now:
            await Timer(end - now, unit="ps")
        dut.clk.value = 1
        await ReadOnly()

        self.cycle += 1
        self.time = end
        previous, self.sample = self.sample, Sample(self)
        self.samples.append(self.sample)
        self._monitor(self.sample, previous)

    def _note_write(self, address, data):
        if address == CTRL:
            self.auto_relock = bool(data & 4)
            if data & 3:
                self._restart_event()
        elif address in (RATIO, BAND):
            self._restart_event()

    # Views

    def states(self, since=0):
        """The sequence of states entered from sample index since."""
        seen = []
        for sample in self.samples[since:]:
            if not seen or seen[-1] != sample.state:
                seen.append(sample.state)
        return seen

    def first(self, condition, since=0):
        for sample in self.samples[since:]:
            if condition(sample):
                return sample
        return None
