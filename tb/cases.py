# ---------------------------------------------------------------------------
# cases.py: cases of the logic bench
# ---------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

from model import calibration
from tb import harness
from tb.harness import BAND, CAUSES, CODE, CONTROL, DIVIDER, GAIN, REF_PS, STATUS, Bench
from tb.tables import corner_table

TRIM_N = calibration.TRIM_N

# detector error of each N in the corner cases
ERRORS = {12: 0.01, 16: 0.0, 19: -0.01}
CHECK_EDGE_GAIN = 0.6        # band_edge at the check tap, ss table


def in_trim(bench):
    return lambda: bench.value("n") == TRIM_N


def closed(bench):
    return lambda: bench.value("vc_hold") == 0


def edge_scale(table, n, tap, side):
    """Scale that puts N times the reference 0.2% above (side +1) or below (-1) a band's
    frequency at the tap, on a band that the search at 0.6 vdd itself picks, trying the
    bands nearest the unscaled table's own first."""
    target = n * harness.F_REF
    decide = calibration.table_decision(table.freq, target)
    own = calibration.search_band(decide, check=False)
    for band in sorted(range(31), key=lambda code: abs(code - own)):
        scale = target / (table.freq(band, tap) * (1 + 0.002 * side))
        decide = calibration.table_decision(table.scaled(scale).freq, target)
        try:
            picked = calibration.search_band(decide, check=False)
        except calibration.CalibrationError:
            continue
        wanted = band if tap == calibration.CHECK_TAP or side < 0 else band - 1
        if picked == wanted:
            return scale
    raise ValueError(f"no band of the table has its edge at N = {n}, tap {tap}")


def release_scale(table, n, error):
    """Scale that puts the band the search picks error (relative) off N times the reference
    at the 0.5 vdd tap, trying the bands nearest the unscaled table's own first."""
    target = n * harness.F_REF
    own = calibration.search_band(calibration.table_decision(table.freq, target))
    for band in sorted(range(31), key=lambda code: abs(code - own)):
        scale = target * (1 + error) / table.freq(band, calibration.RELEASE_TAP)
        try:
            picked = calibration.search_band(calibration.table_decision(table.scaled(scale).freq, target))
        except calibration.CalibrationError:
            continue
        if picked == band:
            return scale
    raise ValueError(f"no band of the table runs {error:+.1%} off at 0.5 vdd for N = {n}")


async def calibrated(dut, name, table, n=16, error=0.0, control=0):
    """A bench started from reset and calibrated at n, locked unless the model's rules fail."""
    bench = Bench(dut, name, table, error)
    await bench.start()
    if n != 16 or control:
        await bench.request(n=n, control=control)
    bench.result, _ = await bench.calibrate(n)
    return bench


# ---------------------------------------------------------------- corners and N

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[12, 16, 19])
async def calibration_at(dut, corner, n):
    bench = await calibrated(dut, f"calibration_{corner}_n{n}", corner_table(corner), n, ERRORS[n])
    if bench.result == "locked":
        await bench.hold_lock(8)
    bench.finish()


# ---------------------------------------------------------------- band edges

@cocotb.test()
@cocotb.parametrize(tap=[calibration.SEARCH_TAP, calibration.CHECK_TAP], side=[-1, 1])
async def band_edge(dut, tap, side):
    table = corner_table("tt")

    # On the measured tables the fine range from 0.35 to 0.6 vdd exceeds the
    # band step, so a band picked at 0.6 vdd is never still fast at the check
    # tap. The ss table, whose fast-end step is largest, with its gain cut
    # about 0.6 vdd, brings the check's edge in reach. Cut to 0.6 and not
    # further, so the trim's code stays within 63 with K = 187.
    if tap == calibration.CHECK_TAP:
        table = corner_table("ss").with_gain(CHECK_EDGE_GAIN, centre=calibration.SEARCH_TAP)
    table = table.scaled(edge_scale(table, 16, tap, side))
    where = "above" if side > 0 else "below"
    bench = await calibrated(dut, f"edge_{where}_{tap:.2f}vdd", table)
    if bench.check(bench.result == "locked", f"ended {bench.result}, not locked"):
        await bench.hold_lock(4)
    bench.finish()


@cocotb.test()
async def band_edge_code_limit(dut):
    """The check's edge on the ss table with its gain halved: the counts then ask
    for a code above 63, and the trim must end in cal_fail with the code cause."""
    table = corner_table("ss").with_gain(0.5, centre=calibration.SEARCH_TAP)
    table = table.scaled(edge_scale(table, 16, calibration.CHECK_TAP, -1))
    bench = Bench(dut, "edge_below_0.35vdd_gain_halved", table)
    await bench.start()
    result, cause = await bench.calibrate(16, expect=CAUSES["code"])
    bench.check(result == "fail" and cause == CAUSES["code"], f"ended {result} with cause {cause}, not the code cause")
    bench.finish()


# ---------------------------------------------------------------- lock detector

@cocotb.test()
async def coincident_edges(dut):
    bench = Bench(dut, "coincident_edges", corner_table("tt"))
    bench.jitter_ps = 30
    await bench.start()
    await bench.calibrate(16)
    bench.edge_offsets = []
    await bench.hold_lock(40)
    bench.check(bench.model_lock() is not None, "the model's detector does not declare lock on the same edges")
    worst = max(abs(offset) for offset in bench.edge_offsets)
    bench.figures["edge_offset_ps"] = worst
    bench.check(worst <= 30 and len(bench.edge_offsets) > 1000,
                f"fb edges held within {worst} ps of ref over {len(bench.edge_offsets)} edges")
    bench.finish()


@cocotb.test()
async def stuck_one_percent(dut):
    bench = Bench(dut, "stuck_one_percent", corner_table("tt"))
    bench.stuck = -0.01
    await bench.start()
    await bench.calibrate(16, expect=CAUSES["no_lock"])
    after_close = (bench.outcome_ps - bench.close_ps) / REF_PS
    bench.check(abs(after_close - 500) <= 3, f"cal_fail {after_close:.0f} cycles after closing, not 500")
    bench.check(not bench.ever_locked, "locked was asserted on a loop 1% off")
    bench.check(bench.model_lock() is None, "the model's detector declares lock on the same edges")
    bench.finish()


# ---------------------------------------------------------------- fb stopped

@cocotb.test()
async def fb_stopped_in_search(dut):
    bench = Bench(dut, "fb_stopped_in_search", corner_table("tt"))
    bench.fb_stopped = True
    bench.search_stopped = True
    await bench.start()
    await bench.calibrate(16)
    took = bench.figures["fail_time_us"]
    bench.check(took < 0.5, f"search failed after {took} us")
    bench.finish()


@cocotb.test()
async def fb_stopped_in_trim(dut):
    bench = Bench(dut, "fb_stopped_in_trim", corner_table("tt"))
    await bench.start()
    await bench.until(in_trim(bench))
    bench.fb_stopped = True
    began = bench.now_ps()
    await bench.calibrate(16, expect=CAUSES["count"])
    cycles = (bench.outcome_ps - began) / REF_PS
    limit = 16 + 256 + 8
    bench.check(cycles <= limit, f"cal_fail {cycles:.0f} cycles into the trim, limit {limit}")
    bench.finish()


@cocotb.test()
async def fb_stopped_in_lock_wait(dut):
    bench = Bench(dut, "fb_stopped_in_lock_wait", corner_table("tt"))
    await bench.start()
    await bench.until(closed(bench))
    await bench.cycles(50)
    bench.fb_stopped = True
    await bench.calibrate(16, expect=CAUSES["no_lock"])
    after_close = (bench.outcome_ps - bench.close_ps) / REF_PS
    bench.check(abs(after_close - 500) <= 3, f"cal_fail {after_close:.0f} cycles after closing, not 500")
    bench.finish()


# ---------------------------------------------------------------- failed search and trim

@cocotb.test()
@cocotb.parametrize(scale=[3.0, 0.3])
async def band_out_of_reach(dut, scale):
    bench = Bench(dut, f"bands_times_{scale:g}", corner_table("tt").scaled(scale))
    await bench.start()
    await bench.calibrate(16)
    bench.check(bench.value("cal_fail") == 1, "calibration did not fail")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(gain=[0.4, 0.1])
async def oscillator_gain(dut, gain):
    bench = Bench(dut, f"gain_times_{gain:g}", corner_table("tt").with_gain(gain))
    await bench.start()
    await bench.request(n=19)
    await bench.calibrate(19)
    bench.check(bench.value("cal_fail") == 1, "calibration did not fail")
    bench.finish()


# ---------------------------------------------------------------- loss of lock

@cocotb.test()
async def lost_within_guard(dut):
    bench = await calibrated(dut, "lost_within_guard", corner_table("tt"), control=harness.RECAL)
    mark = len(bench.decisions)
    bench.stuck = -0.01
    await bench.until(lambda: bench.value("locked") == 0, 1024)
    result, _ = await bench.outcome(4)
    status = await bench.read(STATUS)
    bench.check(result == "fail" and status >> 4 == CAUSES["lost"], f"ended {result}, status {status:#04x}")
    await bench.cycles(600)
    bench.check(bench.value("vc_hold") == 1 and bench.value("cal_fail") == 1 and bench.decisions_since(mark) == [],
                "a loss of lock within the guard recalibrated or released the preset")
    bench.finish()


@cocotb.test()
async def recalibration_fails_again(dut):
    table = corner_table("tt")
    bench = await calibrated(dut, "recalibration_fails_again", table, control=harness.RECAL)
    await bench.cycles(1100)
    bench.stuck = -0.01
    bench.check(await bench.until(lambda: bench.value("vc_hold") == 1, 1000), "no recalibration after lock was lost")
    bench.restart_record()
    await bench.calibrate(16, expect=CAUSES["no_lock"])
    mark = len(bench.decisions)
    await bench.cycles(1500)
    bench.check(bench.value("cal_fail") == 1 and bench.decisions_since(mark) == [],
                "calibration ran again after the recalibration failed")
    bench.finish()


@cocotb.test()
async def recalibration_after_drift(dut):
    table = corner_table("tt")
    bench = await calibrated(dut, "recalibration_after_drift", table, control=harness.RECAL)
    first = bench.figures["band"]
    await bench.cycles(1100)
    bench.table = table.scaled(0.88)
    bench.check(await bench.until(lambda: bench.value("vc_hold") == 1, 1000), "no recalibration after lock was lost")
    bench.restart_record()
    await bench.calibrate(16)
    bench.check(bench.figures["band"] != first, "the recalibration kept the band of the old table")
    await bench.hold_lock(8)
    bench.finish()


# ---------------------------------------------------------------- release

@cocotb.test()
@cocotb.parametrize(error=[0.03, -0.03, 0.002])
async def release_phase(dut, error):
    """fb fast and slow at the 0.5 vdd tap, and near lock there, so the 0.6 vdd tap is held.

    calibrate() holds the phase, the edge and the wait of each release against the rule."""
    table = corner_table("tt")
    table = table.scaled(release_scale(table, 16, error))
    bench = await calibrated(dut, f"release_{100 * error:+.1f}pct", table)
    held = calibration.RELEASE_TAPS[1] if abs(error) < 0.005 else calibration.RELEASE_TAPS[0]
    bench.check(bench.release is not None and bench.release["tap"] == held,
                f"released from the {bench.release and bench.release['tap']} vdd tap, not {held}")
    await bench.hold_lock(4)
    bench.finish()


@cocotb.test()
async def no_coincidence(dut):
    """The counts read the 0.5 vdd tap 3% fast while the held fb runs exactly at lock there."""
    table = corner_table("tt")
    table = table.scaled(release_scale(table, 16, 0.03))
    band = calibration.search_band(calibration.table_decision(table.freq, 16 * harness.F_REF))
    table = table.with_point(band, calibration.RELEASE_TAP, 16 * harness.F_REF)
    bench = Bench(dut, "no_coincidence", table)
    await bench.start()
    await bench.calibrate(16, expect=CAUSES["no_align"])

    # the tap changes on the pins one edge into the close step
    align_ps = bench.tap_change_ps - REF_PS + calibration.CLOSE_STEP * REF_PS
    waited = (bench.outcome_ps - align_ps) / REF_PS
    bench.figures["align_wait_cycles"] = waited
    limit = calibration.ALIGN_LIMIT
    bench.check(limit <= waited <= limit + 2, f"cal_fail {waited:g} cycles into the phase wait, limit {limit}")
    bench.check(bench.releases == 0 and bench.value("vc_hold") == 1 and bench.tap() == calibration.RELEASE_TAP,
                "the pump ran, or the preset left the 0.5 vdd tap, after the phase wait failed")
    bench.finish()


# ---------------------------------------------------------------- stuck off lock

def stuck_bound(stuck, recalibrate):
    """Reference cycles from the first release to cal_fail for a loop stuck off lock, and
    the releases by then.

    Lock comes by the timeout, and is lost once four counts have drifted in,
    a window and the count's return later. A loss inside the guard fails at
    once. Otherwise a second lock follows, after a recalibration and its
    phase wait, or after the detector's windows refill and the loop next
    holds four windows without a slip, and its loss fails.
    """
    lock = calibration.LOCK_WATCHDOG + 1
    loss = calibration.UNLOCK_COUNT / abs(stuck) + calibration.LOCK_WINDOW + 12
    if loss < calibration.LOCK_GUARD:
        return int(lock + loss), 1
    if recalibrate:
        again = sum(cycles for _, cycles in calibration.SEQUENCE) + calibration.ALIGN_LIMIT + lock
    else:
        again = 1 / abs(stuck) + (calibration.LOCK_WINDOWS + 1) * calibration.LOCK_WINDOW
    return int(lock + loss + again + loss), 2 if recalibrate else 1


@cocotb.test()
@cocotb.parametrize(stuck=[-0.002, 0.005], recalibrate=[True, False])
async def stuck_off_lock(dut, stuck, recalibrate):
    mode = "recalibrating" if recalibrate else "tracking"
    bench = Bench(dut, f"stuck_{100 * stuck:+.1f}pct_{mode}", corner_table("tt"))
    bench.stuck = stuck
    await bench.start()
    await bench.request(n=16, control=harness.RECAL if recalibrate else 0)
    await bench.calibrate(16)

    bound, releases = stuck_bound(stuck, recalibrate)
    first_ps = bench.release["first_ref_ps"]
    left = bound - (bench.now_ps() - first_ps) // REF_PS
    await First(RisingEdge(dut.cal_fail), Timer(max(1, left) * REF_PS, unit="ps"))
    await ReadOnly()
    failed = (bench.now_ps() - first_ps) / REF_PS
    locked = bench.locked_cycles
    await Timer(1, unit="ps")
    status = await bench.read(STATUS)
    bench.figures.update({"fail_cycles": failed, "locked_cycles": locked, "releases": bench.releases, "bound": bound})
    bench.check(bench.value("cal_fail") == 1 and status >> 4 == CAUSES["lost"],
                f"no cal_fail with cause 7 within {bound} cycles of the release (status {status:#04x})")
    bench.check(locked <= bound, f"locked for {locked} cycles, bound {bound}")
    bench.check(bench.releases == releases, f"{bench.releases} releases, not {releases}")
    mark = bench.locked_cycles
    await bench.cycles(600)
    bench.check(bench.locked_cycles == mark and bench.releases == releases and bench.value("vc_hold") == 1,
                "the loop locked or closed again after cal_fail")
    bench.finish()


# ---------------------------------------------------------------- drift in lock

@cocotb.test()
async def slow_drift(dut):
    """The ring slows 1% over 400 windows after calibration, as a temperature ramp would."""
    table = corner_table("tt")
    bench = await calibrated(dut, "slow_drift", table, control=harness.RECAL)
    steps = 400
    for step in range(1, steps + 1):
        bench.table = table.scaled(1 - 0.01 * step / steps)
        await bench.cycles(calibration.LOCK_WINDOW)
    await bench.cycles(2 * calibration.LOCK_WATCHDOG)
    bench.figures.update({"releases": bench.releases})
    bench.check(bench.value("cal_fail") == 0 and bench.value("locked") == 1,
                "the drifting loop failed or was not locked at the end")
    bench.check(bench.releases <= 2, f"{bench.releases - 1} recalibrations, at most one")
    bench.finish()


# ---------------------------------------------------------------- reset during calibration

@cocotb.test()
async def reset_in_trim(dut):
    bench = Bench(dut, "reset_in_trim", corner_table("tt"))
    await bench.start()
    await bench.until(in_trim(bench))
    await bench.cycles(100)
    await bench.reset()
    await bench.calibrate(16)
    await bench.hold_lock(4)
    bench.finish()


# ---------------------------------------------------------------- registers

@cocotb.test()
async def registers(dut):
    table = corner_table("tt")
    bench = Bench(dut, "registers", table)
    await bench.start()

    defaults = {CONTROL: 0, DIVIDER: 16, BAND: 16, CODE: 32, GAIN: harness.GAIN_RESET, STATUS: 0}
    for address, value in defaults.items():
        read = await bench.read(address)
        bench.check(read == value, f"register {address} reads {read} after reset, not {value}")

    # refused writes change nothing
    for address, value in ((DIVIDER, 11), (DIVIDER, 20), (DIVIDER, 0xFF), (CODE, 6), (CODE, 64), (BAND, 32)):
        before = await bench.read(address)
        await bench.write(address, value)
        after = await bench.read(address)
        status = await bench.read(STATUS)
        bench.check(after == before and status & 0x08, f"write of {value} to {address} was not refused")
        await bench.write(STATUS, 0)
        bench.check(not await bench.read(STATUS) & 0x08, "refused flag not cleared by a write to status")

    # accepted writes at the ends of each range
    for address, value in ((DIVIDER, 12), (DIVIDER, 19), (CODE, 7), (CODE, 63), (BAND, 0), (BAND, 31)):
        await bench.write(address, value)
        read = await bench.read(address)
        bench.check(read == value and not await bench.read(STATUS) & 0x08, f"write of {value} to {address} failed")

    # both overrides: no decision and no trim
    await bench.write(BAND, 9)
    await bench.write(CODE, 40)
    await bench.write(DIVIDER, 16)
    await bench.request(control=harness.BAND_OVERRIDE | harness.CODE_OVERRIDE)
    bench.trim_seen = False
    result, _ = await bench.outcome(2000)
    bench.check(result == "locked", f"override calibration ended {result}")
    bench.check(bench.decisions == [] and not bench.trim_seen, "a decision or a trim ran under both overrides")
    bench.check(bench.value("b") == 9 and bench.value("c") == 40, "override band or code not on the pins")
    bench.check(bench.release["tap"] == calibration.RELEASE_TAP, "the code override released from another tap")
    bench.check_release(16, 9, aligned=False, steps=calibration.sequence(search=False, trim=False))

    # band override alone: the trim runs on that band
    await bench.request(control=harness.BAND_OVERRIDE)
    bench.figures["band"] = 9
    result, _ = await bench.outcome(2000)
    low = await bench.read_count(harness.COUNT_LOW)
    high = await bench.read_count(harness.COUNT_HIGH)
    code, _ = harness.expected_code(low, high, 16, harness.GAIN_RESET)
    bench.check(result == "locked" and bench.decisions == [], f"band override calibration ended {result}")
    bench.check(bench.value("b") == 9 and bench.value("c") == code, f"code {bench.value('c')}, model {code}")
    tap, _ = calibration.release_tap(low, high, 16)
    bench.check(bench.release["tap"] == tap, f"released from the {bench.release['tap']} vdd tap, the rule's is {tap}")
    bench.check_release(16, 9, steps=calibration.sequence(search=False))
    for label, count, tap in (("low", low, 0.35), ("high", high, 0.65)):
        bench.check(count in harness.count_range(table.freq(9, tap)), f"count at the {label} tap {count}")
    bench.finish()


# ---------------------------------------------------------------- reset test

OUTPUT_BUSES = ["b", "c", "cp_en", "n", "vc_hold", "vc_sel", "start", "bs_run", "bs_trim",
                "locked", "cal_done", "cal_fail", "reg_rdata"]


@cocotb.test()
async def reset_unknowns(dut):
    """Outputs after reset, first with every input driven, then with unknown inputs where
    the IP allows them: every input but rst_n and ref in reset, and fb, bs_dec and
    reg_wdata (reg_we low) through the preset step after it."""
    unknowns = []

    async def look(label):
        await ReadOnly()
        for name in OUTPUT_BUSES:
            if not getattr(dut, name).value.is_resolvable:
                unknowns.append(f"{label}: {name}")
        await Timer(1, unit="ps")

    async def sweep_addresses(label):
        for address in range(16):
            dut.reg_addr.value = address
            await Timer(10, unit="ps")
            await look(f"{label}, address {address}")

    for unknown in (False, True):
        label = "inputs unknown" if unknown else "inputs driven"
        dut.rst_n.value = 0
        if unknown:
            dut.fb.value = Logic("X")
            dut.bs_dec.value = Logic("X")
            dut.reg_we.value = Logic("X")
            dut.reg_addr.value = LogicArray("XXXX")
            dut.reg_wdata.value = LogicArray("XXXXXXXX")
        else:
            dut.fb.value = 0
            dut.bs_dec.value = 0
            dut.reg_we.value = 0
            dut.reg_addr.value = 0
            dut.reg_wdata.value = 0
        await Timer(1, unit="ns")
        await look(f"{label}, as rst_n falls")
        if not unknown:
            Clock(dut.ref_clk, REF_PS, unit="ps").start(start_high=True)
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await look(f"{label}, in reset")

        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.rst_n.value = 1
        for cycles in (1, 4, 15):
            for _ in range(cycles):
                await RisingEdge(dut.ref_clk)
            await look(f"{label}, {cycles} cycles after release")
            await FallingEdge(dut.ref_clk)
            await sweep_addresses(f"{label}, after release")

    bench = Bench(dut, "reset_unknowns")
    bench.figures["reset_unknowns"] = len(unknowns)
    for text in unknowns:
        dut._log.error(f"unknown output, {text}")
    bench.checks = 2 * len(OUTPUT_BUSES)
    bench.finish()
