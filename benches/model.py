# ---------------------------------------------------------------------------
# model.py: phase-domain model rows from this corner's block runs
# ---------------------------------------------------------------------------
import itertools
import sys

from benches import measure, sim
from model import calibration, corner as model_corner, loop


def jitter(corner, blocks, outcomes, loop_filter):
    """Random-jitter estimate (ps rms) from the noise bench, on the loop the calibration leaves."""
    # The noise bench is imported here so that a failure to load it fails
    # rj_ps alone, after the other figures are printed.
    try:
        from benches import noise
    except Exception as error:
        raise sim.SimError(f"rj_ps: benches/noise.py does not load: {error!r}") from None
    return noise.rj_ps(corner, blocks, outcomes, loop_filter)


def bench(corner):
    blocks = measure.Blocks(corner)

    # search and trim on this corner's ring runs
    cases = list(itertools.product(model_corner.N_RANGE, model_corner.DETECTOR_ERRORS))

    def calibrate(case):
        try:
            return blocks.calibrate(*case)
        except calibration.CalibrationError as failure:
            return failure

    # A calibration that ends in cal_fail fails the bench, after the others
    # are printed for the record.
    calibrations = blocks.map(calibrate, cases)
    failures = [str(result) for result in calibrations if isinstance(result, calibration.CalibrationError)]
    calibrations = [result for result in calibrations if not isinstance(result, calibration.CalibrationError)]

    # each chosen band from 0 to vdd, the pump at each trimmed code
    pairs = sorted({(result.band, result.n) for result in calibrations})
    curves = dict(zip(pairs, blocks.map(lambda pair: blocks.band_curve(*pair), pairs)))
    codes = sorted({result.code for result in calibrations})
    pumps = dict(zip(codes, blocks.map(blocks.pump, codes)))
    loop_filter = measure.loop_filter(corner)

    outcomes = []
    for result in calibrations:
        case = model_corner.Case(result.n, result.error, result.band, result.code,
                                 curves[(result.band, result.n)].curve, pumps[result.code].curve, result.counts)
        try:
            outcomes.append(model_corner.evaluate(case, loop_filter, corner.vdd))
        except calibration.CalibrationError as failure:
            failures.append(str(failure))

    for outcome in outcomes:
        case, start = outcome.case, outcome.release
        print(f"N {case.n} detector {case.error:+.1%}: band {case.band}, code {case.code}, "
              f"counts {case.counts}, lock at {outcome.lock_fraction:.3f} vdd, "
              f"Kvco {outcome.kvco_hz_per_v / 1e9:.2f} GHz/V, Icp {outcome.icp_a * 1e6:.1f} uA, "
              f"bandwidth {outcome.bandwidth_hz / 1e6:.2f} MHz, margin {outcome.margin_deg:.1f} deg "
              f"(continuous form {outcome.continuous['bandwidth_hz'] / 1e6:.2f} MHz, "
              f"{outcome.continuous['margin_deg']:.1f} deg)", file=sys.stderr)
        skews = ", ".join(f"{skew * 1e12:+.0f}" for skew in start.skews)
        cycles = ", ".join(f"{count:.1f}" for count in outcome.phase_cycles)
        print(f"    release at {start.tap:.2f} vdd, {start.error:+.2%} from lock, wait up to {start.wait} cycles; "
              f"fb {skews} ps from ref locks after {cycles} cycles; "
              f"{outcome.cal_time_s * 1e6:.3f} us from preset codes", file=sys.stderr)
    for failure in failures:
        print(f"cal_fail: {failure}", file=sys.stderr)
    if failures:
        raise calibration.CalibrationError(f"{len(failures)} of {len(cases)} calibrations end in cal_fail; "
                                           f"the first: {failures[0]}")
    print(f"K {loop.TRIM_CONSTANT}", file=sys.stderr)

    figures = model_corner.rows(outcomes)
    for outcome in outcomes:
        if outcome.case.error == 0.0:
            n = outcome.case.n
            figures[f"band_n{n}"] = outcome.case.band
            figures[f"code_n{n}"] = outcome.case.code
            figures[f"lockpoint_n{n}_vdd"] = outcome.lock_fraction
            figures[f"bw_n{n}_mhz"] = outcome.bandwidth_hz / 1e6
    figures["trim_constant"] = loop.TRIM_CONSTANT

    figures.update(model_corner.continuous_rows(outcomes))

    try:
        figures["rj_ps"] = jitter(corner, blocks, outcomes, loop_filter)
    except sim.SimError:
        sim.report(figures)
        raise
    sim.report(figures)


if __name__ == "__main__":
    sim.main(bench)
