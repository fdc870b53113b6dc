"""Bang-bang sampler offset and resolution, and output buffer duty and power."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from waveform import MeasureError, average_power, columns, crossings, duty  # noqa: E402

# sampler stimulus
FIRST_EDGE = 0.3e-9
CYCLE = 4e-9
HIGH_TIME = 2.5e-9
TEST_EDGE = FIRST_EDGE + CYCLE
STOP = TEST_EDGE + 2.5e-9
SOURCE_EDGE = 30e-12
MAX_STEP = "10p"
PRESET_PS = 300.0
SWEEP_PS = [-150, -50, -30, -15, 0, 15, 30, 50, 150]
# The clk sources fire early by the extra delay of the DTC receiver and output gate at typical,
# so nominal spacings land near the measured ones. The search uses the measured spacings only.
DTC_PATH_PS = 86.0
COPIES = 9
RESOLUTION_PS = 0.25
REFINE_STEPS = 4
RESOLVE_STEP_PS = 0.25
TRIM_BITS = 5
TRIM_CENTRE = 16

# output buffer stimulus
OUTBUF_FREQUENCIES = [3.6e9, 2.8e9]
OUTBUF_COMMON_MODES = [0.65, 0.75, 0.85]
OUTBUF_AMPLITUDE = 0.075
OUTBUF_SOURCE_OHMS = 500
OUTBUF_SETTLE = 10e-9
OUTBUF_CYCLES = 20


# waveform measurement

def first_crossing(times, values, level, direction, start):
    found = crossings(times, values, level, direction, start)
    if not found:
        raise MeasureError(f"no crossing of {level:g} after {start:g}")
    return found[0]


def value_at(times, values, when):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} outside the waveform")
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            share = (when - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def decision(times, values, vdd, when):
    level = value_at(times, values, when)
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise MeasureError(f"early at {level:.3f} V, neither 0 nor 1, at {when:g}")


def flip_bracket(spacings, decisions):
    """Neighbouring spacings where early turns from 0 to 1, for decisions monotonic in spacing."""
    if len(spacings) != len(decisions) or len(spacings) < 2:
        raise MeasureError("need at least two spacings with one decision each")
    pairs = sorted(zip(spacings, decisions))
    flags = [d for _, d in pairs]
    if any(d not in (0, 1) for d in flags):
        raise MeasureError("decisions must be 0 or 1")
    if flags != sorted(flags):
        raise MeasureError(f"decisions not monotonic in spacing: {pairs}")
    if flags[0] != 0 or flags[-1] != 1:
        raise MeasureError(f"early does not flip inside the spacings: {pairs}")
    index = flags.index(1)
    return pairs[index - 1][0], pairs[index][0]


def sampler_result(times, d, clk, early, vdd, preset):
    """Spacing (clk minus d, ps), decision and clk-to-early delay of one copy at the test edge."""
    if decision(times, early, vdd, TEST_EDGE - 0.5e-9) != preset:
        raise MeasureError("early did not take its preset value")
    d_edge = first_crossing(times, d, vdd / 2, +1, TEST_EDGE - 0.5e-9)
    clk_edge = first_crossing(times, clk, vdd / 2, +1, TEST_EDGE - 0.5e-9)
    result = decision(times, early, vdd, STOP - 50e-12)
    delay = None
    if result != preset:
        delay = first_crossing(times, early, vdd / 2, +1 if result else -1, clk_edge) - clk_edge
    return {"spacing_ps": (clk_edge - d_edge) * 1e12, "early": result, "delay": delay}


# sampler decks

def clock_source(name, node, edges, vdd):
    points = ["0 0"]
    for rise in edges:
        fall = rise + HIGH_TIME
        points += [f"{rise:.6e} 0", f"{rise + SOURCE_EDGE:.6e} {vdd}",
                   f"{fall:.6e} {vdd}", f"{fall + SOURCE_EDGE:.6e} 0"]
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def trim_lines(k, code):
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0..{(1 << TRIM_BITS) - 1}")
    lines = []
    for bit in range(TRIM_BITS):
        source = "code_hi" if (code >> bit) & 1 else "code_lo"
        lines.append(f"xt{k}_{bit} trim{k}_{bit} {source} vdd 0 sg13g2_buf_2")
    return lines, " ".join(f"trim{k}_{bit}" for bit in range(TRIM_BITS))


def sampler_deck(c, cases, data, codes=None, ramps=False):
    """cases: (spacing in ps, preset); codes: trim code of each copy, the centre if None."""
    vdd = c["vdd"]
    codes = codes or [TRIM_CENTRE] * len(cases)
    if len(codes) != len(cases):
        raise ValueError("one trim code per copy")
    lines = [
        "* sampler timing",
        spice.includes(c),
        f"vsupply vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
        "* trim inputs",
        f"vcode_hi code_hi 0 {vdd}",
        "vcode_lo code_lo 0 0",
    ]
    saved = []
    for k, ((spacing_ps, preset), code) in enumerate(zip(cases, codes)):
        preset_ps = PRESET_PS if preset else -PRESET_PS
        lead = -DTC_PATH_PS * 1e-12
        clk_edges = [FIRST_EDGE + lead + preset_ps * 1e-12, TEST_EDGE + lead + spacing_ps * 1e-12]
        supply = "vdd_dut" if k == 0 else "vdd"
        lines += [
            "",
            f"* reference path as in ref_buf, copy {k}",
            clock_source(f"d{k}", f"ds{k}", [FIRST_EDGE, TEST_EDGE], vdd),
            f"xdi{k}a dm{k} ds{k} vdd 0 sg13g2_inv_2",
            f"xdi{k}b d{k} dm{k} vdd 0 sg13g2_inv_4",
            f"cdw{k} d{k} 0 10f",
            "",
            "* dtc receiver and output gate as xi8 to xi13 with bypass low, and the pfd flip-flop",
            clock_source(f"c{k}", f"cs{k}", clk_edges, vdd),
            f"xci{k}a rb{k} cs{k} vdd 0 sg13g2_inv_1",
            f"xci{k}b ry{k} rb{k} vdd 0 sg13g2_inv_2",
            f"xci{k}c sel1_{k} ry{k} vdd vdd 0 sg13g2_nand2_2",
            f"xci{k}d sel2_{k} vdd 0 vdd 0 sg13g2_nand2_1",
            f"xci{k}e clk{k} sel1_{k} sel2_{k} vdd 0 sg13g2_nand2_2",
            f"ccw{k} clk{k} 0 10f",
            f"xpfd{k} pq{k} pqn{k} clk{k} vdd vdd vdd 0 sg13g2_dfrbp_1",
            "",
        ]
        bits, trim = trim_lines(k, code)
        lines += bits + [
            f"xs{k} {supply} 0 clk{k} d{k} early{k} {trim} bb_sampler",
            "",
            "* route and flip-flop of the logic",
            f"cew{k} early{k} 0 10f",
            f"xl{k} lq{k} lqn{k} 0 early{k} vdd vdd 0 sg13g2_dfrbp_1",
        ]
        saved += [f"v(d{k})", f"v(clk{k})", f"v(early{k})"]
        if ramps:
            saved.append(f"v(xs{k}.rampc)")
    lines += [
        "",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        f".tran 0.5p {STOP:.6e} 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {data} i(vdut) {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sampler(c, cases, name):
    folder = c["dir"] / name
    data = folder / "wave.txt"
    spice.run(sampler_deck(c, cases, data.name), name, folder)
    table = columns(data, 2 + 3 * len(cases))
    times = table[0]
    results = []
    for k, (_, preset) in enumerate(cases):
        d, clk, early = table[2 + 3 * k: 5 + 3 * k]
        results.append(sampler_result(times, d, clk, early, c["vdd"], preset))
    power = average_power(times, [-i for i in table[1]], c["vdd"], FIRST_EDGE, TEST_EDGE)
    return results, power


def search_threshold(c, resolution=RESOLUTION_PS, copies=COPIES):
    """Spacing where early flips, refined by runs of evenly spread copies."""
    cases = [(spacing, 0 if spacing > 0 else 1) for spacing in SWEEP_PS]
    results, power = run_sampler(c, cases, "sweep")
    low, high = flip_bracket([r["spacing_ps"] for r in results], [r["early"] for r in results])
    skew = sum(r["spacing_ps"] - nominal for r, nominal in zip(results, SWEEP_PS)) / len(results)

    # the skew between the two driver chains moves by up to 1 ps with the spacing, so each run
    # takes it from the copies of the run before, which lie closest to the threshold
    for step in range(1, REFINE_STEPS + 1):
        if high - low <= resolution:
            break
        grid = [low + (high - low) * (i + 1) / (copies + 1) for i in range(copies)]
        middle = 0.5 * (low + high)
        cases = [(g - skew, 0 if g > middle else 1) for g in grid]
        found, _ = run_sampler(c, cases, f"refine{step}")
        spacings = [low] + [r["spacing_ps"] for r in found] + [high]
        low, high = flip_bracket(spacings, [0] + [r["early"] for r in found] + [1])
        skew = sum(r["spacing_ps"] - nominal for r, (nominal, _) in zip(found, cases)) / len(found)
    else:
        if high - low > resolution:
            raise MeasureError(f"threshold still between {low:.3f} and {high:.3f} ps")
    return 0.5 * (low + high), skew, power


def worst_delay(pairs):
    """Largest clk-to-early delay over pairs of copies at one spacing, preset to 0 and to 1.

    Both copies of a pair must take the same decision, so the last decision does not move the
    threshold, and exactly one of them changes early.
    """
    if not pairs:
        raise MeasureError("no sampler results")
    delays = []
    for from_low, from_high in pairs:
        if from_low["early"] != from_high["early"]:
            raise MeasureError(f"decision at {from_low['spacing_ps']:.3f} ps follows the preset")
        changed = from_high if from_low["early"] == 0 else from_low
        if changed["delay"] is None:
            raise MeasureError(f"early did not change at {changed['spacing_ps']:.3f} ps")
        delays.append(changed["delay"])
    return max(delays)


def resolution(c, threshold, skew):
    """Worst clk-to-early delay one step either side of the threshold, from both presets."""
    cases = [(threshold + side * RESOLVE_STEP_PS - skew, preset)
             for side in (+1, -1) for preset in (0, 1)]
    results, _ = run_sampler(c, cases, "resolve")
    return worst_delay([results[0:2], results[2:4]])


def trim_delays(c, codes=None, folder=None):
    """Delay from the clk pin to the clock-side ramp at vdd/2 for each trim code, every code if
    none are given."""
    codes = list(range(1 << TRIM_BITS)) if codes is None else list(codes)
    cases = [(0.0, 1)] * len(codes)
    folder = Path(c["dir"]) / "trim" if folder is None else Path(folder)
    data = folder / "wave.txt"
    spice.run(sampler_deck(c, cases, data.name, codes, ramps=True), "trim", folder)
    table = columns(data, 2 + 4 * len(codes))
    times = table[0]
    level = c["vdd"] / 2
    delays = []
    for k in range(len(codes)):
        clk, ramp = table[3 + 4 * k], table[5 + 4 * k]
        clk_edge = first_crossing(times, clk, level, +1, TEST_EDGE - 0.5e-9)
        delays.append(first_crossing(times, ramp, level, +1, clk_edge) - clk_edge)
    return delays


def trim_steps(delays):
    """Step of each code to the next; a step that is not positive breaks monotonicity."""
    if len(delays) != 1 << TRIM_BITS:
        raise MeasureError(f"{len(delays)} trim delays, expected {1 << TRIM_BITS}")
    return [b - a for a, b in zip(delays, delays[1:])]


# output buffer deck

def outbuf_deck(c, data):
    vdd = c["vdd"]
    lines = [
        "* out_buf duty",
        spice.includes(c),
        f"vsupply vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
    ]
    saved = []
    k = 0
    for frequency in OUTBUF_FREQUENCIES:
        for common in OUTBUF_COMMON_MODES:
            supply = "vdd_dut" if k == 0 else "vdd"
            lines += [
                "",
                f"* vco_buf output stage, copy {k}",
                f"vp{k} sp{k} 0 sin({common} {OUTBUF_AMPLITUDE} {frequency:.6e} 0 0 0)",
                f"vn{k} sn{k} 0 sin({common} {OUTBUF_AMPLITUDE} {frequency:.6e} 0 0 180)",
                f"rp{k} sp{k} inp{k} {OUTBUF_SOURCE_OHMS}",
                f"rn{k} sn{k} inn{k} {OUTBUF_SOURCE_OHMS}",
                f"cpw{k} inp{k} 0 10f",
                f"cnw{k} inn{k} 0 10f",
                f"xo{k} {supply} 0 inp{k} inn{k} out{k} out_buf",
                "",
                "* output pin load",
                f"cl{k} out{k} 0 100f",
            ]
            saved.append(f"v(out{k})")
            k += 1
    stop = OUTBUF_SETTLE + OUTBUF_CYCLES / min(OUTBUF_FREQUENCIES)
    step = 1 / max(OUTBUF_FREQUENCIES) / 100
    lines += [
        "",
        ".options method=trap reltol=1e-4",
        f".tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {data} i(vdut) {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run_outbuf(c):
    folder = c["dir"] / "outbuf"
    data = folder / "wave.txt"
    deck, stop = outbuf_deck(c, data.name)
    spice.run(deck, "outbuf", folder)
    count = len(OUTBUF_FREQUENCIES) * len(OUTBUF_COMMON_MODES)
    table = columns(data, 2 + count)
    times = table[0]
    duties = [duty(times, table[2 + k], c["vdd"] / 2, OUTBUF_SETTLE) for k in range(count)]
    cycles = int((stop - OUTBUF_SETTLE) * OUTBUF_FREQUENCIES[0])
    power = average_power(times, [-i for i in table[1]], c["vdd"],
                          OUTBUF_SETTLE, OUTBUF_SETTLE + cycles / OUTBUF_FREQUENCIES[0])
    return duties, power


def main():
    c = spice.corner()
    threshold, skew, sampler_power = search_threshold(c)
    resolve = resolution(c, threshold, skew)
    steps = trim_steps(trim_delays(c))
    spice.figure("offset_ps", threshold)
    spice.figure("offset_abs_ps", abs(threshold))
    spice.figure("resolve_ns", resolve * 1e9)
    spice.figure("sampler_uw", sampler_power * 1e6)
    spice.figure("trim_range_ps", sum(steps) * 1e12)
    spice.figure("trim_step_ps", sum(steps) / len(steps) * 1e12)
    spice.figure("trim_step_min_ps", min(steps) * 1e12)
    spice.figure("trim_step_max_ps", max(steps) * 1e12)
    spice.figure("trim_below_ps", sum(steps[:TRIM_CENTRE]) * 1e12)
    spice.figure("trim_above_ps", sum(steps[TRIM_CENTRE:]) * 1e12)

    duties, outbuf_power = run_outbuf(c)
    spice.figure("duty_pct_min", 100 * min(duties))
    spice.figure("duty_pct_max", 100 * max(duties))
    spice.figure("outbuf_mw", outbuf_power * 1e3)

    if min(steps) <= 0:
        raise MeasureError(f"trim not monotonic: smallest step {min(steps) * 1e12:.3f} ps")
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
