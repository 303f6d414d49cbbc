# ---------------------------------------------------------------------------
# run.py: logic bench on Icarus, figures for signoff
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["qpll_pkg", "qpll_sync", "qpll_fb_count", "qpll_band_search", "qpll_gain_trim",
           "qpll_lock_detect", "qpll_regs", "qpll_sequencer", "qpll_logic"]
TOP = "qpll_logic"
RESET_CASE = "reset_unknowns"


class BenchError(RuntimeError):
    pass


def read_records(path):
    """One JSON record a case, as the harness writes them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no case records in {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path.name} line {number} is garbled") from None
        if not isinstance(record, dict) or not {"case", "checks", "failures"} <= set(record):
            raise BenchError(f"{path.name} line {number} is not a case record")
        records.append(record)
    return records


def read_testcases(path):
    """Name and pass or fail of every test in cocotb's JUnit results."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    cases = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases[case.get("name")] = not failed
    return cases


def summarise(records, testcases):
    """Figures of the run: failed checks, cases, unknown outputs after reset.

    A test without its record crashed or never checked, and counts as one
    failure; so does a test that failed after writing a clean record.
    """
    if not testcases:
        raise BenchError("no case ran")
    if len(records) > len(testcases):
        raise BenchError(f"{len(records)} case records for {len(testcases)} tests")
    unrecorded = len(testcases) - len(records)
    failed_tests = sum(1 for passed in testcases.values() if not passed)
    recorded_misses = sum(1 for record in records if record["failures"])
    failures = sum(len(record["failures"]) for record in records) + unrecorded
    failures += max(0, failed_tests - recorded_misses - unrecorded)

    reset = [record for record in records if record["case"] == RESET_CASE]
    if len(reset) != 1 or "reset_unknowns" not in reset[0].get("figures", {}):
        raise BenchError("the reset test left no count of unknown outputs")
    times = [record["figures"]["cal_time_us"] for record in records if "cal_time_us" in record.get("figures", {})]
    figures = {
        "failures": failures,
        "cases": len(testcases),
        "checks": sum(record["checks"] for record in records),
        "reset_unknowns": reset[0]["figures"]["reset_unknowns"],
    }
    if times:
        figures["cal_time_us_max"] = max(times)
    return figures


def simulate(folder):
    sys.path.insert(0, str(ROOT))
    from cocotb_tools.runner import get_runner

    records = folder / "cases.jsonl"
    results = folder / "results.xml"
    for stale in (records, results):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module="tb.cases", hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                results_xml=str(results), timescale=("1ns", "1ps"), log_file=folder / "cases.log",
                extra_env={"LOGIC_RESULTS": str(records), "PYTHONPATH": str(ROOT)})
    return read_records(records), read_testcases(results)


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = summarise(*simulate(folder))
    except Exception as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    figures["cpu_s"] = cpu_s()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


if __name__ == "__main__":
    main()
