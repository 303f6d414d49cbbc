# ---------------------------------------------------------------------------
# harness.py: core model around the logic, register access, checks
# ---------------------------------------------------------------------------
import json
import os
import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import calibration

REF_PS        = 4000
F_REF         = calibration.F_REF
TAPS          = {0: 0.35, 1: 0.50, 2: 0.60, 3: 0.65}
DETECTOR_PS   = 1000       # comparator and latch after the fb window
GAIN_RESET    = 187
SEED          = 7
MONITORED     = 5          # invariants the monitor holds every cycle

# ---------------------------------------------------------------- registers
CONTROL, DIVIDER, BAND, CODE, GAIN, STATUS, BAND_FOUND, CODE_FOUND = range(8)
COUNT_LOW, COUNT_HIGH = 8, 10
REQUEST, RECAL, BAND_OVERRIDE, CODE_OVERRIDE = 1, 2, 4, 8

# ---------------------------------------------------------------- failure causes
CAUSES = {"none": 0, "band_slow": 1, "band_fast": 2, "difference": 3, "count": 4,
          "code": 5, "no_lock": 6, "lost": 7, "watchdog": 8, "no_align": 9}

# reset values of the core controls and status
RESET_OUTPUTS = {"b": 16, "c": 32, "cp_en": 0, "n": 16, "vc_hold": 1, "vc_sel": 2, "start": 1,
                 "bs_run": 0, "bs_trim": 0, "locked": 0, "cal_done": 0, "cal_fail": 0}
OUTPUTS = list(RESET_OUTPUTS) + ["reg_rdata"]

# loop model: critically damped at 3 MHz natural frequency
LOOP_NATURAL_HZ = 3e6
RAIL_LOW, RAIL_HIGH = 0.30, 0.70


def model_cause(error):
    """Failure cause that the logic reports for a CalibrationError of the model."""
    text = str(error)
    if "band 0 still slow" in text:
        return CAUSES["band_slow"]
    if "still fast" in text:
        return CAUSES["band_fast"]
    if "count difference" in text:
        return CAUSES["difference"]
    if "code" in text and "outside" in text:
        return CAUSES["code"]
    raise ValueError(f"no cause for model error: {text}")


def expected_search(table, n, error, stopped=False):
    """Band of the model's search and the decisions it asked for, or its failure cause.

    With fb stopped no decision completes, and each reads slow.
    """
    decide = calibration.table_decision(table.freq, n * F_REF, error)
    calls = []

    def faster(code, tap):
        calls.append((code, tap))
        return decide(code, tap) and not stopped

    try:
        return calibration.search_band(faster), calls, None
    except calibration.CalibrationError as failure:
        return None, calls, model_cause(failure)


def expected_code(count_low, count_high, n, k):
    try:
        return calibration.trim_code(count_low, count_high, n, k), None
    except calibration.CalibrationError as failure:
        return None, model_cause(failure)


def count_range(hz):
    """Counts a 256-cycle window can give at N = 8: the model's whole count, or one more
    when the window does not open on an fb edge."""
    whole = calibration.trim_count(hz)
    return whole, whole + 1


class Bench:
    def __init__(self, dut, name, table=None, error=0.0):
        self.dut = dut
        self.name = name
        self.table = table
        self.error = error
        self.random = random.Random(SEED)
        self.checks = 0
        self.failures = []
        self.violations = set()
        self.decisions = []
        self.offset_trims = 0
        self.fb_stopped = False
        self.search_stopped = False
        self.outcome_ps = None
        self.stuck = None
        self.jitter_ps = 0
        self.close_ps = None
        self.calibration_start_ps = None
        self.hold_fall_ps = None
        self.tap_change_ps = None
        self.release = None
        self.releases = 0
        self.ever_locked = False
        self.locked_cycles = 0
        self.trim_seen = False
        self.edge_offsets = None
        self.monitored = False
        self.ref_origin_ps = 0
        self.figures = {}

    # ---------------------------------------------------------------- checks
    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failures.append(text)
            self.dut._log.error(f"{self.name}: {text}")
        return condition

    def violation(self, text):
        if text not in self.violations:
            self.violations.add(text)
            self.failures.append(text)
            self.dut._log.error(f"{self.name}: {text}")

    def finish(self):
        """Write the case's record for the runner and fail the cocotb test on any miss."""
        record = {"case": self.name, "checks": self.checks + (MONITORED if self.monitored else 0),
                  "failures": self.failures, "figures": self.figures}
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        assert not self.failures, f"{self.name}: " + "; ".join(self.failures)

    # ---------------------------------------------------------------- pins
    def value(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def tap(self):
        return TAPS[self.value("vc_sel")]

    def now_ps(self):
        return int(round(get_sim_time(unit="ps")))

    def next_ref_ps(self, time_ps):
        """First rising reference edge after time_ps."""
        return self.ref_origin_ps + ((time_ps - self.ref_origin_ps) // REF_PS + 1) * REF_PS

    # ---------------------------------------------------------------- start-up
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.bs_dec.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        Clock(dut.ref_clk, REF_PS, unit="ps").start(start_high=True)
        for _ in range(reset_cycles):
            await RisingEdge(dut.ref_clk)
        self.ref_origin_ps = self.now_ps()
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.oscillator())
        cocotb.start_soon(self.detector())
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.pump_watch())
        cocotb.start_soon(self.hold_watch())

        # the register port leaves reset two edges after rst_n
        await self.cycles(2)

    async def reset(self, cycles=3, offset_ps=1300):
        """Reset asserted off the clock edge, checked at once, released on a falling edge."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(offset_ps, unit="ps")
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        for name, level in RESET_OUTPUTS.items():
            self.check(self.value(name) == level, f"{name} is {self.value(name)} at once in reset, not {level}")
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.restart_record()
        await self.cycles(2)

    # ---------------------------------------------------------------- registers
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(100, unit="ps")
        return self.value("reg_rdata")

    async def read_count(self, address):
        low = await self.read(address)
        high = await self.read(address + 1)
        return None if low is None or high is None else low | high << 8

    def restart_record(self):
        """Decisions and timing recorded afresh, for a calibration the logic starts itself."""
        self.decisions = []
        self.offset_trims = 0
        self.close_ps = None
        self.calibration_start_ps = None
        self.release = None

    def decisions_since(self, mark):
        return self.decisions[mark:]

    async def request(self, n=None, k=None, control=0):
        """Set N and K, then start a calibration; the decisions are recorded from here."""
        if n is not None:
            await self.write(DIVIDER, n)
        if k is not None:
            await self.write(GAIN, k)
        await self.write(CONTROL, control | REQUEST)
        self.restart_record()

        # status of the last calibration clears as the new one starts
        await self.cycles(3)

    # ---------------------------------------------------------------- oscillator and loop
    def frequency(self, band, tap):
        return self.table.freq(band, tap)

    async def oscillator(self):
        """fb as f/N: the preset's tap while the pump is off, a simple loop once it runs.

        Each period is set at its rising edge, from the pins at that moment.
        """
        dut = self.dut
        time_s = self.now_ps() * 1e-12
        loop = None
        while True:
            if self.fb_stopped or self.table is None:
                dut.fb.value = 0
                await Timer(REF_PS, unit="ps")
                time_s = self.now_ps() * 1e-12
                loop = None
                continue
            rise_ps = int(round(time_s * 1e12))
            jitter = self.random.randint(-self.jitter_ps, self.jitter_ps) if self.jitter_ps and loop else 0
            await Timer(max(1, rise_ps + jitter - self.now_ps()), unit="ps")
            dut.fb.value = 1

            n, band, pumping = self.value("n"), self.value("b"), self.value("cp_en")
            if n is None or band is None or pumping is None:
                dut.fb.value = 0
                await Timer(REF_PS, unit="ps")
                time_s = self.now_ps() * 1e-12
                continue
            if not pumping:
                loop = None
                period = n / self.frequency(band, self.tap())
            else:
                if loop is None:
                    loop = Loop(self, band, n, self.released())
                period = loop.period(time_s, band, n)
                loop.release["fb_edges_ps"].append(rise_ps + jitter)
                if self.edge_offsets is not None:
                    offset = (rise_ps + jitter - self.ref_origin_ps) % REF_PS
                    self.edge_offsets.append(offset if offset <= REF_PS // 2 else offset - REF_PS)
            await Timer(max(1, int(round(period * 0.5e12))), unit="ps")
            dut.fb.value = 0
            time_s += period

    # ---------------------------------------------------------------- band detector
    async def detector(self):
        """Decision of table_decision after the detector's own time; a run cut short reads slow."""
        dut = self.dut
        while True:
            await RisingEdge(dut.bs_run)
            dut.bs_dec.value = 0
            await ReadOnly()
            if self.value("bs_trim"):
                # the preset's first cycle: bs_run and bs_trim leave their flops two edges later
                self.offset_trims += 1
                self.calibration_start_ps = self.now_ps() - 2 * REF_PS
                continue
            band, tap, n = self.value("b"), self.tap(), self.value("n")
            self.decisions.append((band, tap, n, self.value("vc_hold"), self.value("cp_en")))
            if self.fb_stopped:
                continue
            hz = self.frequency(band, tap)
            fast = calibration.table_decision(self.frequency, n * F_REF, self.error)(band, tap)
            fb_ps = n / hz * 1e12
            delay = int(2 * REF_PS + 2.5 * fb_ps + DETECTOR_PS)
            fired = await First(Timer(delay, unit="ps"), FallingEdge(dut.bs_run))
            if isinstance(fired, Timer) and fast:
                dut.bs_dec.value = 1

    # ---------------------------------------------------------------- invariants
    async def monitor(self):
        dut = self.dut
        self.monitored = True
        hold_before, sel_before = 1, RESET_OUTPUTS["vc_sel"]
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            levels = {name: self.value(name) for name in OUTPUTS}
            unknown = [name for name, level in levels.items() if level is None]
            if unknown:
                self.violation("unknown output " + ", ".join(unknown))
                continue
            if levels["cp_en"] and levels["vc_hold"]:
                self.violation("cp_en high while vc_hold holds vctrl")
            if levels["cp_en"] and (levels["bs_run"] or levels["n"] == calibration.TRIM_N):
                self.violation("cp_en high during search or trim")
            if levels["bs_run"] and not levels["vc_hold"]:
                self.violation("band decision with vctrl released")
            self.ever_locked |= bool(levels["locked"])
            self.locked_cycles += levels["locked"]
            self.trim_seen |= levels["n"] == calibration.TRIM_N
            if hold_before and not levels["vc_hold"] and TAPS[levels["vc_sel"]] not in calibration.RELEASE_TAPS:
                self.violation("loop closed from a tap other than 0.5 or 0.6 vdd")
            if levels["vc_sel"] != sel_before:
                self.tap_change_ps = self.now_ps()
            hold_before, sel_before = levels["vc_hold"], levels["vc_sel"]

    # ---------------------------------------------------------------- release
    def released(self):
        """Record of the release under way, made at the rise of cp_en or at the first fb edge it sees."""
        if self.release is None:
            now = self.now_ps()
            tap = TAPS.get(self.value("vc_sel"))
            self.release = {"ps": now, "ref_low": self.value("ref_clk") == 0, "tap": tap,
                            "first_ref_ps": self.next_ref_ps(now), "fb_edges_ps": [],
                            "tap_change_ps": self.tap_change_ps}
            self.close_ps = now
            self.releases += 1
        return self.release

    async def pump_watch(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cp_en)
            await ReadOnly()
            self.release = None
            self.released()
            await FallingEdge(dut.cp_en)

    async def hold_watch(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.vc_hold)
            self.hold_fall_ps = self.now_ps()

    def check_release(self, n, band, aligned=True, steps=None):
        """The release against the rule: phase, edge and wait; then the model's time to locked.

        steps are the model's sequencer steps for a calibration that locked.
        """
        release = self.release
        self.check(release["ref_low"], "cp_en rose while ref was high")
        self.check(self.hold_fall_ps == release["ps"], "vc_hold did not fall with cp_en")
        align = 0
        if aligned:
            error = self.table.freq(band, release["tap"]) / (n * F_REF) - 1
            edges = release["fb_edges_ps"]
            if self.check(bool(edges), "no fb edge after the release"):
                skew_s = (edges[0] - release["first_ref_ps"]) * 1e-12
                low, high = sorted(calibration.release_skews(error))
                self.figures["release_skew_ps"] = skew_s * 1e12
                self.check(low <= skew_s <= high, f"fb {skew_s * 1e12:+.0f} ps from ref at the first edge after "
                           f"release, the rule allows {low * 1e12:+.0f} to {high * 1e12:+.0f} ps at {100 * error:+.2f}%")
            # the tap moves on the pins one edge after the close step begins
            close_ps = release["tap_change_ps"] - REF_PS
            align = (release["first_ref_ps"] - close_ps) / REF_PS - calibration.CLOSE_STEP
            self.figures["align_cycles"] = align
            longest = calibration.align_cycles(error)
            self.check(3 <= align <= min(longest, calibration.ALIGN_LIMIT),
                       f"phase wait of {align:g} cycles, the rule's longest {longest}")
        if steps is None or self.outcome_ps is None or self.calibration_start_ps is None:
            return

        logic_cycles = (self.outcome_ps - self.calibration_start_ps) / REF_PS
        lock = self.model_lock()
        try:
            model_cycles = calibration.calibration_time(lock, align, steps=steps) * F_REF
        except calibration.CalibrationError as error:
            self.check(False, f"the model gives no calibration time: {error}")
            return
        self.figures.update({"model_cal_cycles": model_cycles, "logic_cal_cycles": logic_cycles})
        self.dut._log.info(f"{self.name}: calibration time {logic_cycles:g} cycles in the logic, "
                           f"{model_cycles:g} in the model")
        self.check(abs(model_cycles - logic_cycles) <= 1,
                   f"calibration time {logic_cycles:g} cycles in the logic, {model_cycles:g} in the model")

    # ---------------------------------------------------------------- outcomes
    async def outcome(self, cycles):
        """'locked', 'fail' or 'timeout', and the time it took in reference cycles."""
        dut = self.dut
        begin = self.now_ps()
        if not (self.value("locked") or self.value("cal_fail")):
            await First(RisingEdge(dut.locked), RisingEdge(dut.cal_fail), Timer(cycles * REF_PS, unit="ps"))
        await ReadOnly()
        self.outcome_ps = self.now_ps()
        elapsed = (self.now_ps() - begin) / REF_PS
        if self.value("cal_fail"):
            return "fail", elapsed
        if self.value("locked"):
            return "locked", elapsed
        return "timeout", elapsed

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, cycles=5000):
        """Wait for a condition on the pins, read at each reference edge."""
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition():
                await Timer(1, unit="ps")
                return True
        return False

    async def calibrate(self, n, k=GAIN_RESET, expect="locked", timeout=2000):
        """Run one calibration to its end and hold it against the model's search and trim.

        A failure that the model's own rules give is expected first; expect names
        the outcome past them ("locked", or the cause of a later failure).
        """
        band, calls, search_cause = expected_search(self.table, n, self.error, self.search_stopped)
        result, _ = await self.outcome(timeout)
        self.check(result != "timeout", f"no lock and no cal_fail within {timeout} cycles")
        took_us = (self.outcome_ps - self.calibration_start_ps) * 1e-6
        self.figures["cal_time_us" if result == "locked" else "fail_time_us"] = took_us

        decided = [(code, tap) for code, tap, *_ in self.decisions]
        self.check(decided == calls, f"decisions {decided} differ from the model's {calls}")
        self.check(all(level_n == n and hold and not pump for _, _, level_n, hold, pump in self.decisions),
                   "a decision ran with the wrong N, vctrl released or the pump on")
        self.check(self.offset_trims == 1, f"{self.offset_trims} comparator offset trims, not one")

        status = await self.read(STATUS)
        cause = None if status is None else status >> 4
        if search_cause is not None:
            self.check(result == "fail" and cause == search_cause,
                       f"search ended {result} with cause {cause}, the model fails with cause {search_cause}")
            return result, cause
        found = await self.read(BAND_FOUND)
        self.check(found == band, f"band {found}, model {band}")
        self.figures["band"] = band

        if expect != CAUSES["count"]:
            low = await self.read_count(COUNT_LOW)
            high = await self.read_count(COUNT_HIGH)
            self.figures.update({"count_low": low, "count_high": high})
            for label, count, tap in (("low", low, 0.35), ("high", high, 0.65)):
                allowed = count_range(self.table.freq(band, tap))
                self.check(count in allowed, f"count at the {label} tap {count}, model {allowed[0]} or one more")
            code, trim_cause = expected_code(low, high, n, k)
            if trim_cause is not None:
                self.check(result == "fail" and cause == trim_cause,
                           f"trim ended {result} with cause {cause}, the model fails with cause {trim_cause}")
                return result, cause
            found = await self.read(CODE_FOUND)
            self.check(found == code, f"code {found}, model {code}")
            self.check(self.value("c") == code, f"pump code on the pins {self.value('c')}, model {code}")
            self.figures["code"] = code

            tap, _ = calibration.release_tap(low, high, n)
            self.figures["release_tap"] = tap
            if expect == CAUSES["no_align"]:
                self.check(self.release is None, "the loop was released without a phase coincidence")
            elif self.check(self.release is not None, "the loop was never released"):
                self.check(self.release["tap"] == tap, f"released from the {self.release['tap']} vdd tap, "
                           f"the rule's is {tap}")
                steps = calibration.sequence(zero_slot=(0, calibration.SEARCH_TAP) in calls)
                self.check_release(n, band, steps=steps if result == "locked" else None)

        if expect == "locked":
            self.check(result == "locked" and self.value("cal_done") == 1 and cause == 0,
                       f"ended {result} with cause {cause}, not locked")
        else:
            self.check(result == "fail" and cause == expect, f"ended {result} with cause {cause}, not {expect}")
        return result, cause

    def model_lock(self):
        """Cycles from the release to locked by the model's detector on this release's fb edges, or None."""
        first = self.release["first_ref_ps"]
        ref_edges = np.arange(first, self.now_ps() + 1, REF_PS) * 1e-12
        return calibration.lock_report(ref_edges, np.array(self.release["fb_edges_ps"]) * 1e-12)

    async def hold_lock(self, windows):
        """Lock must stand for this many windows."""
        for _ in range(windows * calibration.LOCK_WINDOW):
            await RisingEdge(self.dut.ref_clk)
            if not self.dut.locked.value:
                self.check(False, "lock dropped while held")
                return False
        self.check(True, "lock held")
        return True


class Loop:
    """Charge-pump loop reduced to a proportional and an integral path on vctrl.

    It starts at the release tap. Each fb edge from the release on is paired
    with the reference edge of the same index from the first one after
    cp_en rose, as the PFD pairs them, and vctrl is held inside the pump's
    rails.
    """

    def __init__(self, bench, band, n, release):
        self.bench = bench
        self.n = n
        self.release = release
        self.vctrl = release["tap"]
        self.integral = release["tap"]
        self.first_ref_s = release["first_ref_ps"] * 1e-12
        self.index = 0
        slope = bench.table.slope(band) / bench.table.freq(band, calibration.RELEASE_TAP)
        omega = 2 * np.pi * LOOP_NATURAL_HZ
        self.proportional = 2 * omega / max(slope, 0.05)
        self.integral_gain = omega ** 2 / max(slope, 0.05)

    def period(self, time_s, band, n):
        if self.bench.stuck is not None:
            return n / (n * F_REF * (1 + self.bench.stuck))
        error = time_s - (self.first_ref_s + self.index * REF_PS * 1e-12)
        self.index += 1
        self.integral = min(max(self.integral + self.integral_gain * error * REF_PS * 1e-12, RAIL_LOW), RAIL_HIGH)
        self.vctrl = min(max(self.integral + self.proportional * error, RAIL_LOW), RAIL_HIGH)
        return n / self.bench.table.freq(band, self.vctrl)
