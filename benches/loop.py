# ---------------------------------------------------------------------------
# loop.py: closed loop on transistors, lock, spur and power
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import sys

import numpy as np

from benches import sim, waves

F_REF = 250e6
T_REF = 1 / F_REF
SETTINGS = (19, 12)
ICP_CODE = 38
CYCLES_RUN = 90
CYCLES_JUDGED = 16
PHY_LOAD = "100f"
START_ERROR = 0.15e-9


# ---------------------------------------------------------------- bench parts

def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]




def static_level(name, node, level):
    """A control held at a rail through 1 kohm, as a register output would be."""
    volts = "{vdd}" if level else "0"
    return f"V{name} {node}_src 0 {volts}\nR{name} {node}_src {node} 1k\n"


def oscillator_deck(corner, n, code, vctrl, stop):
    body = [sim.DRIVER, "Vdd vdd 0 pwl(0 0 0.5n {vdd})", "Vbench vbench 0 {vdd}"]
    for i, bit in enumerate(bits(code, 5)):
        body.append(static_level(f"b{i}", f"b{i}", bit))
    for i, bit in enumerate(bits(n, 5)):
        body.append(static_level(f"n{i}", f"n{i}", bit))
    body.append(f"Vctrl vctrl_src 0 {vctrl:.6f}\nRctrl vctrl_src vctrl 1k\nCctrl vctrl 0 1p")
    body.append("Vstart start_src 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)\nxstart start_src start vbench 0 bench_driver")
    body.append("xvco vctrl b0 b1 b2 b3 b4 start ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 vdd 0 vco")
    body.append("xload ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 clk0 clk90 clk180 clk270 fin vdd 0 vco_load")
    body.append("xdiv fin n0 n1 n2 n3 n4 fb vdd 0 divider\nCfb fb 0 3f")
    for phase in ("clk0", "clk90", "clk180", "clk270"):
        body.append(f"Cphy_{phase} {phase} 0 {PHY_LOAD}")
    body.append(f".ic v(vctrl)={vctrl:.6f}")
    body.append(f"""
.options method=trap
.save v(clk0)
.control
tran 1p {stop:.4g} 0 4p uic
set wr_vecnames
set wr_singlescale
wrdata osc.dat v(clk0)
.endc
""")
    return sim.deck(corner, f"loop bench: oscillator at band {code}", "\n".join(body),
                    blocks=["vco", "vco_load", "divider"])


def oscillator_frequency(corner, n, code, vctrl):
    stop = 5e-9
    result = sim.run(corner, f"osc_n{n}_b{code}_v{int(round(vctrl * 1000))}",
                     oscillator_deck(corner, n, code, vctrl, stop))
    data = result.table("osc.dat")
    return waves.frequency(data["time"], data["v(clk0)"], corner.vdd / 2, start=2.5e-9)


def band_and_preset(corner, n):
    """Band whose curve passes nearest the target at mid-window, and the vctrl that hits it."""
    target = n * F_REF
    mid = corner.vdd / 2
    low, high = 0, 31
    measured = {}

    def f_at(code):
        if code not in measured:
            measured[code] = oscillator_frequency(corner, n, code, mid)
        return measured[code]

    # frequency falls as the code rises
    while high - low > 1:
        middle = (low + high) // 2
        if f_at(middle) >= target:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda c: abs(f_at(c) - target))

    span = 0.1 * corner.vdd
    f_low = oscillator_frequency(corner, n, code, mid - span)
    f_high = oscillator_frequency(corner, n, code, mid + span)
    gain = (f_high - f_low) / (2 * span)
    if gain <= 0:
        raise sim.SimError(f"N={n}: band {code} tunes the wrong way ({gain:.3g} Hz/V)")
    vctrl = mid + (target - f_at(code)) / gain
    vctrl = min(max(vctrl, 0.3 * corner.vdd), 0.7 * corner.vdd)
    return code, vctrl, gain


def core_deck(corner, n, code, vctrl, ref_delay, cp_en_at, stop, step_max):
    # The core powers up from zero with the filter preset, since an operating
    # point of the whole core, with its latching ring and dynamic divider, does
    # not converge.
    body = [sim.DRIVER, "Vdd vdd 0 pwl(0 0 0.5n {vdd})", "Vbench vbench 0 {vdd}"]
    half = T_REF / 2
    body.append(f"Vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p {half - 20e-12:.6g} {T_REF:.6g})")
    body.append("xref ref_src ref vbench 0 bench_driver")
    body.append(f"Ven cp_en_src 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 20e-12:.6g} {{vdd}})")
    body.append("xen cp_en_src cp_en vbench 0 bench_driver")
    body.append("Vstart start_src 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)")
    body.append("xstart start_src start vbench 0 bench_driver")
    for i, bit in enumerate(bits(code, 5)):
        body.append(static_level(f"b{i}", f"b{i}", bit))
    for i, bit in enumerate(bits(ICP_CODE, 6)):
        body.append(static_level(f"c{i}", f"c{i}", bit))
    for i, bit in enumerate(bits(n, 5)):
        body.append(static_level(f"n{i}", f"n{i}", bit))
    for name, level in (("vc_hold", 0), ("vc_sel0", 1), ("vc_sel1", 0),
                        ("bs_run", 0), ("bs_trim", 0)):
        body.append(static_level(name, name, level))
    body.append(
        "xcore ref clk0 clk90 clk180 clk270 fb vctrl b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 n0 n1 n2 n3 n4\n"
        "+ cp_en vc_hold vc_sel0 vc_sel1 start bs_run bs_trim bs_dec vdd 0 qpll_core")
    for phase in ("clk0", "clk90", "clk180", "clk270"):
        body.append(f"Cphy_{phase} {phase} 0 {PHY_LOAD}")
    body.append(f".ic v(vctrl)={vctrl:.6f} v(xcore.cfilt)={vctrl:.6f}")
    body.append(f"""
.options method=trap
.save v(ref) v(fb) v(clk0) v(clk90) v(vctrl) i(vdd)
.control
tran 1p {stop:.6g} 0 {step_max:.3g} uic
set wr_vecnames
set wr_singlescale
wrdata loop.dat v(ref) v(fb) v(clk0) v(clk90) v(vctrl) i(vdd)
.endc
""")
    return sim.deck(corner, f"loop bench: closed loop at N = {n}", "\n".join(body), blocks=["vco", "vco_load", "divider", "bandsel", "core"])


# ---------------------------------------------------------------- measurements

def lock_error(ref_edges, fb_edges, cycles):
    """Largest ref-to-fb skew magnitude over the last cycles fb edges."""
    if fb_edges.size < cycles:
        raise waves.WaveError(f"only {fb_edges.size} feedback edges, {cycles} needed")
    skew = waves.skews(ref_edges, fb_edges[-cycles:])
    return float(np.max(np.abs(skew))), skew


def spur_dbc(edges, f_spur):
    """Sideband level of a phase modulation at f_spur, from one clock's rising edges.

    The edge times are fitted to a straight line; the residual's component at
    f_spur is the time deviation, and narrowband PM gives each sideband
    20 log10(phase deviation / 2).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise waves.WaveError("too few or garbled edges for a spur")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    residual = edges - (offset + slope * index)
    span = edges[-1] - edges[0]
    if span * f_spur < 1:
        raise waves.WaveError("edges span less than one period of the spur")
    angle = 2 * np.pi * f_spur * edges
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, residual, rcond=None)
    deviation_s = math.hypot(coefficients[0], coefficients[1])
    deviation_rad = 2 * np.pi * deviation_s / slope
    if deviation_rad <= 0:
        return -math.inf
    return 20 * math.log10(deviation_rad / 2)


def phase_spectrum(edges):
    """Sideband levels (dBc) of the phase error sampled at each rising edge."""
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    phase = 2 * np.pi * (edges - (offset + slope * index)) / slope
    window = np.hanning(edges.size)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    frequency = np.fft.rfftfreq(edges.size, slope)
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(amplitude / 2)


def settling_drift(skew):
    """Change of the skew across the judged window: last four edges against the first four."""
    skew = np.asarray(skew, dtype=float)
    if skew.size < 8 or not np.all(np.isfinite(skew)):
        raise waves.WaveError("too few or garbled skews to judge settling")
    return float(abs(np.mean(skew[-4:]) - np.mean(skew[:4])))


def supply_power_mw(time, current, vdd, start, stop):
    """Mean power drawn from the source over [start, stop]."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise waves.WaveError("too few samples in the power window")
    energy = np.trapezoid(-current[window] * vdd, time[window])
    return 1e3 * energy / (time[window][-1] - time[window][0])


# ---------------------------------------------------------------- one setting

def pump_off_run(corner, n, code, vctrl, tag):
    """The same core with the pump held off: first divider edge after 3 ns, and
    clk0 frequency from 3 to 8 ns."""
    text = core_deck(corner, n, code, vctrl, ref_delay=20e-9, cp_en_at=20e-9, stop=8e-9,
                     step_max=T_REF / n / 50)
    data = sim.run(corner, f"loop_n{n}_{tag}", text).table("loop.dat")
    time = data["time"]
    edges = waves.crossings(time, data["v(fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > 3e-9]
    if edges.size == 0:
        raise sim.SimError(f"N {n}: no divider edge from 3 to 8 ns after start")
    frequency = waves.frequency(time, data["v(clk0)"], corner.vdd / 2, start=3e-9)
    return float(edges[0]), frequency


def closed_loop(corner, n):
    code, vctrl, gain = band_and_preset(corner, n)

    # The oscillator runs above set the band and a first preset. The core
    # itself then corrects the preset, since its power-up moves vctrl a little.
    target = n * F_REF
    _, frequency = pump_off_run(corner, n, code, vctrl, "preset")
    vctrl += (target - frequency) / gain
    vctrl = min(max(vctrl, 0.3 * corner.vdd), 0.7 * corner.vdd)
    fb_edge, frequency = pump_off_run(corner, n, code, vctrl, "start")
    preset_error_pct = 100 * (frequency - target) / target

    # ref comes START_ERROR after fb, so the loop starts with fb early
    ref_first = fb_edge + START_ERROR
    cp_en_at = ref_first - 0.5e-9
    stop = ref_first + CYCLES_RUN * T_REF + 0.5e-9
    text = core_deck(corner, n, code, vctrl, ref_delay=ref_first, cp_en_at=cp_en_at, stop=stop,
                     step_max=T_REF / n / 50)
    data = sim.run(corner, f"loop_n{n}", text).table("loop.dat")

    time = data["time"]
    half = corner.vdd / 2
    ref_edges = waves.crossings(time, data["v(ref)"], half, "rise")
    fb_edges = waves.crossings(time, data["v(fb)"], half, "rise")
    ref_edges = ref_edges[ref_edges >= ref_first - 0.1e-9]
    fb_edges = fb_edges[fb_edges >= cp_en_at]
    error, skew_tail = lock_error(ref_edges, fb_edges, CYCLES_JUDGED)
    drift = settling_drift(skew_tail)
    skew_all = waves.skews(ref_edges, fb_edges)

    window_start = fb_edges[-CYCLES_JUDGED - 1]
    window_stop = fb_edges[-1]
    out_edges = waves.crossings(time, data["v(clk0)"], half, "rise")
    out_edges = out_edges[(out_edges >= window_start) & (out_edges <= window_stop)]
    spur = spur_dbc(out_edges, F_REF)
    power = supply_power_mw(time, data["i(vdd)"], corner.vdd, window_start, window_stop)
    return {
        "n": n, "code": code, "vctrl_preset": vctrl, "kvco": gain,
        "preset_error_pct": preset_error_pct, "drift_ps": drift * 1e12,
        "lock_error_ps": error * 1e12, "initial_error_ps": skew_all[0] * 1e12,
        "spur_dbc": spur, "power_mw": power,
        "time": time, "vctrl": data["v(vctrl)"], "fb_edges": fb_edges, "skew": skew_all,
        "out_edges": out_edges,
    }


def plot(corner, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for result in results:
        axes[0].plot(result["time"] * 1e9, result["vctrl"], label=f"N = {result['n']}")
        axes[1].plot(result["fb_edges"] * 1e9, result["skew"] * 1e12, ".-", label=f"N = {result['n']}")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].set_xlabel("time (ns)")
    axes[1].axhline(20, color="grey", lw=0.5)
    axes[1].axhline(-20, color="grey", lw=0.5)
    axes[0].legend()
    axes[0].set_title(f"Lock transient, transistor loop, corner {corner.name}")
    figure.tight_layout()
    figure.savefig(corner.workdir / "lock.png", dpi=80)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for result in results:
        frequency, level = phase_spectrum(result["out_edges"])
        axis.plot(frequency / 1e6, level, ".-", label=f"N = {result['n']}, spur {result['spur_dbc']:.1f} dBc")
    axis.axvline(F_REF / 1e6, color="grey", lw=0.5)
    axis.axhline(-32, color="red", lw=0.5)
    axis.set_xlim(0, 1000)
    axis.set_ylim(-120, -20)
    axis.set_xlabel("offset from carrier (MHz)")
    axis.set_ylabel("sideband (dBc)")
    axis.set_title(f"clk0 phase-error spectrum in lock, last {CYCLES_JUDGED} reference cycles, {corner.name}",
                   fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(corner.workdir / "spectrum.png", dpi=80)
    plt.close(figure)


def bench(corner):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SETTINGS)) as pool:
        results = list(pool.map(lambda n: closed_loop(corner, n), SETTINGS))
    for result in results:
        print(f"N {result['n']}: band {result['code']}, vctrl preset {result['vctrl_preset']:.3f} V, "
              f"Kvco {result['kvco'] / 1e9:.2f} GHz/V, frequency at preset {result['preset_error_pct']:+.2f}%, "
              f"start error {result['initial_error_ps']:.0f} ps, drift {result['drift_ps']:.1f} ps, "
              f"lock error {result['lock_error_ps']:.1f} ps, spur {result['spur_dbc']:.1f} dBc, "
              f"power {result['power_mw']:.2f} mW", file=sys.stderr)
    for result in results:
        if abs(result["initial_error_ps"]) < 100:
            raise sim.SimError(f"N {result['n']}: start error {result['initial_error_ps']:.0f} ps is under 0.1 ns")
    plot(corner, results)
    by_n = {result["n"]: result for result in results}
    figures = {
        "lock_error_ps": max(result["lock_error_ps"] for result in results),
        "spur_dbc": max(result["spur_dbc"] for result in results),
        "power_mw": by_n[19]["power_mw"],
    }
    for result in results:
        figures[f"lock_error_n{result['n']}_ps"] = result["lock_error_ps"]
        figures[f"spur_n{result['n']}_dbc"] = result["spur_dbc"]
    figures["lock_drift_ps"] = max(result["drift_ps"] for result in results)
    sim.report(figures)


if __name__ == "__main__":
    sim.main(bench)
