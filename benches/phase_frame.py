"""Sampler decision points and the pump's lock point, both taken at the PFD's pins as
div_dtc - ref_pfd, with the phase path wired as in the loop."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402
from waveform import MeasureError, columns, crossings, integrate  # noqa: E402

ROOT = spice.ROOT
TREF = 8e-9
FIRST_EDGE = 4e-9
WARM_CYCLES = 1
DIV_HIGH = 3e-9
DIV_TAU = 12e-12
DECIDED = 2.5e-9
UPDATE = 3e-9
JUMP = -3.5e-9
WINDOW = 0.5e-9
WINDOW_EDGE = 10e-12
AIM_FARAD = 1e-12
MAX_STEP = "10p"
DTC_CODE = 512
PUMP_CODE = 60
VCTRL = 0.6
TRIM_BITS = 5
TRIM_CENTRE = 16

# successive approximation of each decision point, one cycle a step: trim code, move from
# the last aim before the first cycle, and the first step; each later step halves
SEARCH = [(TRIM_CENTRE, 0.0, 64e-12, 8), (0, 25e-12, 32e-12, 7), (31, -50e-12, 32e-12, 7)]
LOCK_SPAN = 30e-12
LOCK_RUNS = 3
LOCK_PROBES = [-30e-12, -15e-12]
LOCK_AIMS = [-12e-12, -4e-12, 4e-12, 12e-12]
# probes either side of zero spacing, where no lock point is known yet to aim around
GAIN_PROBES = [-40e-12, -15e-12, 10e-12, 35e-12]
# the cycles within this of the lock point give the local gain of PFD and pump
GAIN_SPAN = 12e-12


# deck

def pulse_train(name, node, start, count):
    """One unit window a reference cycle from start."""
    flat = WINDOW - 2 * WINDOW_EDGE
    return (f"v{name} {node} 0 pulse(0 1 {start:.6e} {WINDOW_EDGE:.1e} {WINDOW_EDGE:.1e} {flat:.4e} "
            f"{TREF:.6e} {count})")


def steps_source(name, node, values):
    """A level held through each reference cycle, in ns."""
    points = []
    for k, value in enumerate(values):
        start = FIRST_EDGE + (k - 0.5) * TREF
        points += [f"{start + 20e-12:.6e} {value * 1e9:.6g}", f"{start + TREF - 20e-12:.6e} {value * 1e9:.6g}"]
    return f"v{name} {node} 0 pwl(0 {values[0] * 1e9:.6g} {' '.join(points)})"


def trim_source(bit, codes, vdd):
    """Trim bit of every cycle, moved at the jump window before the cycle's edge."""
    points = [f"0 {vdd * ((codes[0] >> bit) & 1):g}"]
    for k in range(1, len(codes)):
        move = FIRST_EDGE + k * TREF + JUMP
        before = vdd * ((codes[k - 1] >> bit) & 1)
        after = vdd * ((codes[k] >> bit) & 1)
        if before != after:
            points += [f"{move:.6e} {before:g}", f"{move + 50e-12:.6e} {after:g}"]
    return f"vset_trim{bit} l_trim{bit} 0 pwl({' '.join(points)})"


def frame_deck(c, plan, skew, data, code=PUMP_CODE, vctrl=VCTRL):
    """plan: (trim code, move before the cycle, step after it) of every cycle, all in seconds;
    early moves the next aim down by the step, a clear early moves it up. skew: delay of the
    divided path less that of the reference path, from the sources to the PFD's pins."""
    vdd = c["vdd"]
    count = len(plan)
    refs = [FIRST_EDGE + k * TREF for k in range(count)]
    stop = refs[-1] + 0.8 * TREF
    codes = [trim for trim, _, _ in plan]
    controls = {f"c{i}": (DTC_CODE >> i) & 1 for i in range(10)}
    controls.update({"bypass": 0, "force0": 0, "force1": 0, "en": 1})
    controls.update({f"icp{i}": (code >> i) & 1 for i in range(7)})
    local = f"(time - {FIRST_EDGE:.6e} - {TREF:.6e} * floor((time - {FIRST_EDGE:.6e}) / {TREF:.6e} + 0.5))"
    rise = f"(v(aim) * 1e-9 - {skew:.6e})"
    lines = [
        "* sampler and pump at the pfd pins",
        spice.includes(c),
        f".include {ROOT}/circuits/ref_buf.spice",
        f".include {ROOT}/circuits/phase_path.spice",
        f"vdd vdd 0 {vdd}",
        f"vdd_osc vdd_osc 0 {c['vdd_osc']}",
        f"vhold vctrl 0 {vctrl}",
        loop.reference_source(c, refs, stop + TREF).rstrip("\n"),
        "",
        "* aim of the divided edge in ns, moved by the sampler's decision after each cycle",
        f"caim aim 0 {AIM_FARAD:g}",
        steps_source("step", "step", [s for _, _, s in plan]),
        steps_source("move", "move", [m for _, m, _ in plan]),
        pulse_train("update", "update", FIRST_EDGE + UPDATE, count),
        pulse_train("jump", "jump", FIRST_EDGE + JUMP, count),
        f"baim 0 aim I = {AIM_FARAD / (WINDOW - WINDOW_EDGE):.6e} * (v(jump) * v(move)"
        f" - v(update) * v(step) * tanh(30 * (v(early) / {vdd} - 0.5)))",
        "",
        "* divided clock from kit inverters, as behind the divider",
        f"bdiv div_source 0 V = {vdd / 2} * (tanh(({local} - {rise}) / {DIV_TAU:.3e})"
        f" - tanh(({local} - {rise} - {DIV_HIGH:.4e}) / {DIV_TAU:.3e}))",
        "xdrive1 div_mid div_source vdd 0 sg13g2_inv_1",
        "xdrive2 div_clk div_mid vdd 0 sg13g2_inv_2",
        "cw_div_clk div_clk 0 20f",
        "",
        "* register settings",
    ]
    lines += [f"vset_{name} l_{name} 0 {vdd * value:g}" for name, value in controls.items()]
    lines += [trim_source(bit, codes, vdd) for bit in range(TRIM_BITS)]
    lines += [
        "",
        "xphase vdd vdd_osc 0 ref_in div_clk vctrl early ref_clk ib_vco ib_buf",
        "+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass",
        "+ l_icp0 l_icp1 l_icp2 l_icp3 l_icp4 l_icp5 l_icp6 l_force0 l_force1 l_en",
        "+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 win_lo win_hi",
        "+ phase_path",
        "",
        "* loads as in the loop",
        "xload_win_lo win_lo_n win_lo vdd 0 sg13g2_inv_1",
        "xload_win_hi win_hi_n win_hi vdd 0 sg13g2_inv_1",
        "xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=1u",
        "xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=10u l=1u",
        "xload_ref_clk ref_clk_n ref_clk vdd 0 sg13g2_inv_1",
        "xload_early early_n early vdd 0 sg13g2_inv_1",
        f".ic v(aim)=0 {loop.filter_preset(vctrl, 'xphase', vdd)}",
        spice.bias_nodeset(c, "xphase.xbias"),
        ".option itl1=1000",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        "",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {data} v(xphase.ref_pfd) v(xphase.div_dtc) v(early) i(v.xphase.vprobe) v(aim)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", refs


def decision(times, values, vdd, when):
    index = int(np.searchsorted(times, when))
    if index <= 0 or index >= len(times):
        raise MeasureError(f"time {when:g} outside the waveform")
    share = (when - times[index - 1]) / (times[index] - times[index - 1])
    level = values[index - 1] + share * (values[index] - values[index - 1])
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    return None


def read_cycles(c, path, refs):
    """Spacing at the pins, decision and net pump charge of every cycle after the warm-up."""
    times, ref, div, early, current, aim = columns(path, 6)
    level = c["vdd"] / 2
    ref_edges = crossings(times, ref, level, +1)
    div_edges = crossings(times, div, level, +1)
    found = []
    for k, edge in enumerate(refs):
        near = [t for t in ref_edges if abs(t - edge) < TREF / 4]
        divided = [t for t in div_edges if -TREF / 2 <= t - edge < TREF / 2]
        if len(near) != 1 or len(divided) != 1:
            raise MeasureError(f"cycle {k}: {len(near)} reference and {len(divided)} divided edges at the pins")
        start = edge - TREF / 4
        found.append({"spacing": divided[0] - near[0], "early": decision(times, early, c["vdd"], edge + DECIDED),
                      "charge": integrate(times, current, start, start + TREF),
                      "aim": 1e-9 * float(np.interp(edge, times, aim))})
    return found[WARM_CYCLES:]


def run_plan(c, folder, name, plan, skew, code=PUMP_CODE, vctrl=VCTRL):
    folder = Path(folder) / name
    warm = [(plan[0][0], 0.0, 0.0)] * WARM_CYCLES
    deck, refs = frame_deck(c, warm + list(plan), skew, "wave.txt", code, vctrl)
    spice.run(deck, name, folder)
    found = read_cycles(c, folder / "wave.txt", refs)
    for result, (trim, _, _) in zip(found, plan):
        result["trim"] = trim
    return found


# search

def search_plan(search=SEARCH, probes=LOCK_PROBES):
    """Cycles of the search run: the lock probes at their aims, then the successive
    approximation of each decision point. The first point's search starts from aim zero,
    each later one from the last aim moved."""
    plan, aim = [], 0.0
    for target in probes:
        plan.append((TRIM_CENTRE, target - aim, 0.0))
        aim = target
    for index, (trim, move, first, count) in enumerate(search):
        start = move - aim if index == 0 else move
        plan += [(trim, start if i == 0 else 0.0, first / 2**i) for i in range(count)]
    return plan


def bracket(results):
    """Spacings either side of where early turns from 0 to 1, from cycles of one trim code."""
    undecided = [r["spacing"] for r in results if r["early"] is None]
    if undecided:
        raise MeasureError(f"early neither 0 nor 1 at {undecided[0] * 1e12:.2f} ps")
    late = [r["spacing"] for r in results if r["early"]]
    early = [r["spacing"] for r in results if not r["early"]]
    if not late or not early:
        raise MeasureError("early does not change inside the searched spacings")
    low, high = max(early), min(late)
    if not low < high:
        raise MeasureError(f"decisions overlap: early clear at {low * 1e12:.2f} ps and set at {high * 1e12:.2f} ps")
    return low, high


def zero_crossing(results):
    """Spacing where the net charge per cycle rises through zero, between the nearest points."""
    pairs = sorted((r["spacing"], r["charge"]) for r in results)
    for (s0, q0), (s1, q1) in zip(pairs, pairs[1:]):
        if q0 <= 0 <= q1 and q1 > q0:
            return s0 + (s1 - s0) * (0 - q0) / (q1 - q0)
    raise MeasureError(f"net charge does not rise through zero: {pairs}")


def lock_guess(results, span=LOCK_SPAN):
    """Where a straight line through the charges crosses zero, fitted again to the cycles
    within span of the first guess where there are three or more."""
    spacings = np.array([r["spacing"] for r in results])
    charges = np.array([r["charge"] for r in results])
    guess = None
    for _ in range(1 if span is None else 2):
        near = np.ones(spacings.size, bool) if guess is None else np.abs(spacings - guess) <= span
        if np.count_nonzero(near) < 3:
            break
        slope, offset = np.polyfit(spacings[near], charges[near], 1)
        if not slope > 0:
            raise MeasureError("net charge does not rise with the spacing")
        guess = float(-offset / slope)
    return guess


def local_gain(results, lock, span=GAIN_SPAN):
    """Slope of net charge per cycle against spacing, in amperes, over the cycles within span
    of the lock point: the small-signal gain of PFD and pump that the loop sees there."""
    near = [(r["spacing"], r["charge"]) for r in results if abs(r["spacing"] - lock) <= span * (1 + 1e-9)]
    if not any(s < lock for s, _ in near) or not any(s > lock for s, _ in near) or len(near) < 3:
        raise MeasureError(f"need three cycles, on both sides, within {span * 1e12:g} ps of the lock point")
    slope = float(np.polyfit(*zip(*near), 1)[0])
    if not slope > 0:
        raise MeasureError(f"net charge falls as the divided edge gets later (slope {slope:g} A)")
    return slope


def aimed(aims):
    """Plan of cycles at trim code 16 that sets the divided edge at each aim in turn, from aim zero."""
    moves = [aims[0]] + [b - a for a, b in zip(aims, aims[1:])]
    return [(TRIM_CENTRE, move, 0.0) for move in moves]


def lock_point(c, folder, tag, guess, skew, code, vctrl):
    """Lock point from runs of cycles aimed around the guess, with the cycles near it."""
    near = []
    for attempt in range(LOCK_RUNS):
        near += run_plan(c, folder, f"{tag}{attempt}", aimed([guess + aim for aim in LOCK_AIMS]), skew, code, vctrl)
        try:
            return zero_crossing(near), near
        except MeasureError:
            guess = lock_guess(near, span=None)
    raise MeasureError(f"the pump's lock point lies outside the cycles of {LOCK_RUNS} runs")


def measure(c, folder, code=PUMP_CODE, vctrl=VCTRL, search=SEARCH):
    """Decision point at each searched trim code and the pump's lock point, in seconds of
    div_dtc - ref_pfd, with the resolution of each, the local gain at the lock point and the
    skew of the two paths."""
    first = run_plan(c, folder, "skew", [(TRIM_CENTRE, 0.0, 0.0)], 0.0, code, vctrl)
    skew = first[0]["spacing"]
    cycles = run_plan(c, folder, "search", search_plan(search), skew, code, vctrl)
    skew += float(np.mean([r["spacing"] - r["aim"] for r in cycles]))
    points, widths = {}, []
    for trim, _, _, _ in search:
        low, high = bracket([r for r in cycles if r["trim"] == trim])
        points[trim] = 0.5 * (low + high)
        widths.append(high - low)
    lock, near = lock_point(c, folder, "lock", lock_guess(cycles), skew, code, vctrl)
    return {"decision": points, "lock": lock, "resolution": max(widths), "cycles": cycles + near,
            "gain": local_gain(near, lock), "skew": skew}


def measure_gain(c, folder, code, vctrl, skew, guess=None):
    """The pump's lock point and the local gain there at another vctrl, with the skew of a run of
    measure. Without a guess, a run of probes either side of zero spacing gives one; a lock point
    with too few cycles near it for the gain is aimed at once more."""
    cycles = []
    if guess is None:
        cycles = run_plan(c, folder, "probe", aimed(GAIN_PROBES), skew, code, vctrl)
        guess = lock_guess(cycles, span=None)
    lock, near = lock_point(c, folder, "lock", guess, skew, code, vctrl)
    try:
        gain = local_gain(near, lock)
    except MeasureError:
        lock, more = lock_point(c, folder, "again", lock, skew, code, vctrl)
        near += more
        lock = zero_crossing(near)
        gain = local_gain(near, lock)
    return {"lock": lock, "gain": gain, "cycles": cycles + near}


def placed_decision(frame, lock, trim=TRIM_CENTRE):
    """Decision point at a trim code carried onto a pump curve whose own lock point is lock.

    A pump curve measured with other drivers on the PFD's inputs, as the pump bench's, locks at
    another point than the loop's. The sampler keeps the distance from the lock point that the
    loop's wiring gives it.
    """
    return lock + frame["decision"][trim] - frame["lock"]

