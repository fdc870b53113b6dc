import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import pump as pump_bench  # noqa: E402
import spice  # noqa: E402
from loop_setting import (KVCO_STEP, VMID, frequency_run, measure_dtc, pick_setting, pump_setting,  # noqa: E402
                          ring_lines, start_kick, subckt_pins)
from waveform import MeasureError, crossings  # noqa: E402
from model import loopgain, noise, pump_code, replay  # noqa: E402

TREF = loopgain.TREF

KICKS = 24
KICK_SPACING = 6
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 5e-12
KICK_EDGE = 1e-12
KICK_SETTLE = 12e-9
KICK_GAP = 2.5 / KICKS
STEPS_PER_CYCLE = 100
BIAS_POINTS = 16
RING_NODES = ["xring.s1p", "xring.s1n", "xring.s2p", "xring.s2n", "rp", "rn"]
STAGES = 3
HOLD_OHMS = 1.0
NOISE_SWEEP = "dec 5 1e4 1e9"
WHITE_HZ = 1e9

PUMP_SLOPE = 50e-12
EDGE_STEP = 1e-12
EDGE_MAX_STEP = 5e-12
EDGE_NUDGE = 0.01
DTC_CODE = 512
REPLAY_CYCLES = 2**18
REPLAY_SETTLE = 2**13

LOOP_VCTRL = [0.35, 0.6, 0.85]
GAIN_PHASES_PS = [-10.0, 0.0, 10.0]
GAIN_SPAN = 15e-12
TAIL_STEP = 2e-6

DIVIDER_CELLS = 4
CELL_INPUT_RATIO = 8
CLOCK_COMMON = 0.7
CLOCK_SWING = 0.15
CLOCK_EDGE = 100e-12
CLOCK_OHMS = 200
CLOCK_PERIODS = 6


# ring oscillator decks

def kick_times(period, settle=KICK_SETTLE):
    first = settle + 4 * period
    return [first + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]


def kick_run(c, folder, setting, period, name="kicks", settle=KICK_SETTLE):
    """One transient with small differential charge kicks into outp and out of outn, at phases
    spread over the cycle. The kicks are placed on the given period, so where the ring is still
    settling to another period their phases bunch up; the run is then repeated once, later and on
    the period of its last cycles."""
    data = f"{name}.txt"
    kicks = kick_times(period, settle)
    current = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for at in kicks:
        start = at - KICK_WIDTH / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    step = period / STEPS_PER_CYCLE
    saved = " ".join(f"v({node})" for node in RING_NODES)
    lines = [f"* ring impulse sensitivity, setting {setting}"] + ring_lines(c, setting, VMID) + [
        start_kick(),
        f"ikick rn rp pwl({' '.join(points)})",
        ".options method=trap",
        ".control",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {data} v(rp)-v(rn) {saved}",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines) + "\n", name, Path(folder) / name)
    table = np.array(spice.read_table(Path(folder) / name / data, 2 * (1 + len(RING_NODES))))
    times = table[:, 0]
    diff = table[:, 1]
    nodes = table[:, 3::2]
    edges = np.array(crossings(times.tolist(), diff.tolist(), 0.0, +1, settle))
    phases, shifts = noise.kick_shifts(edges, kicks, before=3, skip=2, after=3,
                                       guard=KICK_WIDTH / 2 + 2 * KICK_EDGE)
    if noise.phase_gap(phases) > KICK_GAP:
        if name != "kicks":
            raise MeasureError(f"kick phases leave a gap of {noise.phase_gap(phases):.2f} of the cycle")
        settled = float(np.mean(np.diff(edges[-KICK_SPACING:])))
        return kick_run(c, folder, setting, settled, "kicks_again", 2 * settle)

    # bias points along one unkicked cycle before the first kick
    start = edges[edges < kicks[0] - period][-1]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    cycle = edges[np.searchsorted(edges, start) + 1] - start
    bias = np.array([[np.interp(start + p * cycle, times, nodes[:, k]) for k in range(len(RING_NODES))]
                     for p in bias_phase])
    return phases, shifts / KICK_CHARGE, bias_phase, bias


def noise_control(points, output, hold_names, data_prefix):
    """One .noise a bias point, each writing its own spectrum file."""
    lines = [".control"]
    for k, values in enumerate(points):
        for name, value in zip(hold_names, values):
            lines.append(f"alter {name} dc = {value:.6f}")
        lines.append(f"noise {output} vnoise_in {NOISE_SWEEP}")
        lines.append(f"setplot noise{2 * k + 1}")
        lines.append(f"wrdata {data_prefix}{k}.txt onoise_spectrum")
    lines += [".endc", ".end"]
    return lines


def noise_input():
    # .noise needs an input source with an AC value, and none of the circuit's own has one
    return ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k noisy=0"]


def read_spectra(folder, prefix, count):
    spectra = []
    for k in range(count):
        rows = np.array(spice.read_table(Path(folder) / f"{prefix}{k}.txt", 2))
        spectra.append(rows)
    f = spectra[0][:, 0]
    if any(s.shape != spectra[0].shape or np.any(s[:, 0] != f) for s in spectra):
        raise MeasureError("noise spectra differ in their frequencies")
    density = np.stack([s[:, 1] for s in spectra], axis=1)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise spectrum holds nan or negative values")
    return f, density


def ring_noise_run(c, folder, setting, bias):
    """Differential noise current into outp and out of outn, with the ring's nodes held at each
    bias point of the cycle.

    Each half of a differential kick carries the charge, so the current that it stands for is
    half the difference of the two held currents. Noise common to both outputs is left out,
    because it moves neither crossing of the differential output to first order.
    """
    name = "ring_noise"
    holds = []
    for k, node in enumerate(RING_NODES):
        holds += [f"vhold{k} hold{k} 0 dc {bias[0][k]:.6f}", f"rhold{k} hold{k} {node} {HOLD_OHMS} noisy=0"]
    output = "v(rp,rn)"
    lines = [f"* ring noise at bias points of the cycle, setting {setting}"] + ring_lines(c, setting, VMID) + \
        holds + noise_input() + [".options method=trap"] + \
        noise_control(bias, output, [f"vhold{k}" for k in range(len(RING_NODES))], "spectrum")
    spice.run("\n".join(lines) + "\n", name, Path(folder) / name)
    f, density = read_spectra(Path(folder) / name, "spectrum", len(bias))
    return f, (density / HOLD_OHMS / 2) ** 2


# pump

def pump_lines(c, code):
    vdd = c["vdd"]
    pins = subckt_pins(c["netlist"], "cpump")
    bits = [pin for pin in pins if pin.startswith("icp")]
    lines = [
        spice.includes(c),
        f"vdd vdd 0 {vdd}",
        f"vosc vdd_osc 0 {c['vdd_osc']}",
        f"ven en_in 0 {vdd}",
        "xen en en_in vdd 0 sg13g2_buf_2",
        "xbias vdd_osc 0 en ib_vco ib_buf ib_cp vlo vmid vhi bias",
        "xlv ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u",
        "xlb ib_buf ib_buf 0 0 sg13_lv_nmos w=8u l=1u",
        "clo vlo 0 20f", "cmid vmid 0 20f", "chi vhi 0 20f",
    ]
    for pin in bits:
        bit = (code >> int(pin[3:])) & 1
        lines += [f"v{pin}_in {pin}_in 0 {vdd * bit:g}", f"x{pin} {pin} {pin}_in vdd 0 sg13g2_buf_2"]
    lines += [
        "xpfd vdd 0 ref div up upb dn dnb pfd",
        "xq vdd 0 up upb dn dnb out ib_cp " + " ".join(bits) + " cpump",
        ".option itl1=1000 gminfactor=2 noopiter",
        spice.bias_nodeset(c, "xbias"),
    ]
    return lines


def clock_pair(c, ref_at, div_at, stop):
    """Reference and divided edges from kit buffers behind 50 ohm sources."""
    vdd = c["vdd"]
    lines = []
    for name, at in (("ref", ref_at), ("div", div_at)):
        lines += [
            f"v{name}s {name}s 0 pwl(0 0 {at - 25e-12:.6e} 0 {at + 25e-12:.6e} {vdd} {stop:.6e} {vdd})",
            f"r{name}s {name}s {name}r 50",
            f"x{name}b {name} {name}r vdd 0 sg13g2_buf_2",
        ]
    return lines


def pump_reset_run(c, folder, code):
    """Width of the up pulse when both edges arrive together, held at Vmid."""
    name = "pump_reset"
    data = f"{name}.txt"
    edge, stop = 2e-9, 4e-9
    lines = [f"* pump on-time with coincident edges, code {code}"] + pump_lines(c, code) + \
        clock_pair(c, edge, edge, stop) + [
            f"vhold hold 0 {VMID}",
            "rhold out hold 100",
            ".options method=trap",
            ".control",
            f"tran 1p {stop:.4g} 0 4p",
            f"wrdata {data} v(up) v(dn)",
            ".endc",
            ".end",
        ]
    spice.run("\n".join(lines) + "\n", name, Path(folder) / name)
    rows = np.array(spice.read_table(Path(folder) / name / data, 4))
    times = rows[:, 0].tolist()
    level = c["vdd"] / 2
    widths = []
    for column in (1, 3):
        values = rows[:, column].tolist()
        rise = crossings(times, values, level, +1, edge - 0.5e-9)
        fall = crossings(times, values, level, -1, edge - 0.5e-9)
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise MeasureError(f"pump reset run: {len(rise)} rising and {len(fall)} falling up/down edges")
        widths.append(fall[0] - rise[0])
    return max(widths)


def pump_noise_run(c, folder, code):
    """Output noise current with up and down both on, the state that lasts the reset pulse."""
    name = "pump_noise"
    vdd = c["vdd"]
    lines = [f"* pump noise, up and down on, code {code}"] + pump_lines(c, code)
    # the PFD of pump_lines is left out of this deck: its outputs are held by sources here
    lines = [line for line in lines if not line.startswith("xpfd")]
    lines += [
        f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
        f"vhold hold 0 dc {VMID}",
        f"rhold out hold {HOLD_OHMS} noisy=0",
    ] + noise_input() + noise_control([[VMID]], "v(out,hold)", ["vhold"], "spectrum")
    spice.run("\n".join(lines) + "\n", name, Path(folder) / name)
    f, density = read_spectra(Path(folder) / name, "spectrum", 1)
    return f, (density[:, 0] / HOLD_OHMS) ** 2


# edge noise of the reference path

def flop_clock_path(instance):
    """Clock-to-Q nodes of the kit's sg13g2_dfrbp_1."""
    return [f"{instance}.{node}" for node in ("clkneg", "clkpos", "net5", "net1")]


REFBUF_PATHS = [["ref_in", "xref.ref_n", "ref_pfd"]]
PFD_PATHS = [
    ["ref"] + flop_clock_path("xpfd.xff_up") + ["xpfd.up_q", "xpfd.up_x", "xpfd.up_y", "upb"],
    ["div"] + flop_clock_path("xpfd.xff_dn") + ["xpfd.dn_q", "xpfd.dn_x", "xpfd.dn_y", "xpfd.dn_z", "dn"],
    ["xpfd.late_n", "xpfd.up_x", "xpfd.up_y", "upb"],
    ["xpfd.late_n", "xpfd.dn_x", "xpfd.dn_y", "xpfd.dn_z", "dn"],
]


def dtc_paths(name, bypass):
    inside = ["inb", "short", "sel2"] if bypass else ["inb", "go", "gob", "run", "x", "r", "rb", "ry", "sel1"]
    return [[f"{name}_in"] + [f"x{name}.{node}" for node in inside] + [f"{name}_out"]]


def dtc_floating(name):
    # x and y float between the reset and the ramp
    return [f"x{name}.x", f"x{name}.y"]


def dtc_timing(name):
    # the ramp's start voltage is set by the code, so x is timed where the receiver switches
    return {f"x{name}.x": f"x{name}.r"}


def first_crossing(times, values, level, after):
    found = [t for direction in (+1, -1) for t in crossings(times, values, level, direction, after)]
    found = [t for t in found if t >= after]
    return min(found) if found else None


def edge_events(times, waves, paths, level, start, timed_by=None, pairs=None):
    """Each stage's crossing along the paths: node, instant, slope, swing from where it stood when
    the stage before it crossed, and every node's value at that instant. A node in timed_by is
    taken where another node crosses, and the stage after it swings from the same start. A node
    in pairs is one side of a differential stage, which crosses where the two sides cross and
    whose slope and swing are those of the difference."""
    timed_by = timed_by or {}
    pairs = pairs or {}
    times = np.asarray(times, dtype=float)
    waves = {node: np.asarray(values, dtype=float) for node, values in waves.items()}
    slopes = {node: np.gradient(values, times) for node, values in waves.items()}

    def wave(node):
        return waves[node] - waves[pairs[node]] if node in pairs else waves[node]

    def crossing_of(node, after):
        if node in pairs:
            return first_crossing(times, wave(node), 0.0, after), f"{node} - {pairs[node]}"
        timer = timed_by.get(node, node)
        return first_crossing(times, waves[timer], level, after), timer

    events = []
    for path in paths:
        at, timer = crossing_of(path[0], start)
        if at is None:
            raise MeasureError(f"{timer} does not cross {level:g} V")
        rest = at
        for node in path[1:]:
            crossing, timer = crossing_of(node, at)
            if crossing is None:
                raise MeasureError(f"{timer} does not cross after {at:g} s")
            slope = slopes[node] - slopes[pairs[node]] if node in pairs else slopes[node]
            events.append({
                "node": node,
                "partner": pairs.get(node),
                "time": crossing,
                "slope": float(np.interp(crossing, times, slope)),
                "swing": float(np.interp(crossing, times, wave(node)) - np.interp(rest, times, wave(node))),
                "values": {name: float(np.interp(crossing, times, values)) for name, values in waves.items()},
            })
            if node not in timed_by:
                rest = crossing
            at = crossing
    return events


def held_nodes(paths, extra=()):
    nodes = []
    for node in [node for path in paths for node in path] + list(extra):
        if node not in nodes:
            nodes.append(node)
    return nodes


def edge_transient(lines, name, folder, nodes, stop):
    """One transient of the block's edge, every held node written out."""
    data = f"{name}.txt"
    saved = " ".join(f"v({node})" for node in nodes)
    deck = lines + [
        ".options method=trap",
        ".control",
        f"tran {EDGE_STEP:.4g} {stop:.4g} 0 {EDGE_MAX_STEP:.4g}",
        f"wrdata {data} {saved}",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(deck) + "\n", name, Path(folder) / name)
    table = np.array(spice.read_table(Path(folder) / name / data, 2 * len(nodes)))
    return table[:, 0], {node: table[:, 1 + 2 * k] for k, node in enumerate(nodes)}


def edge_noise_control(events, nodes):
    """For each stage: every held node at its value at the stage's crossing, the drive current into
    the stage's output and its output conductance from the operating point, then the noise current
    into that output. A differential stage takes the difference of its two sides throughout."""
    lines = [".control"]
    for k, event in enumerate(events):
        for j, node in enumerate(nodes):
            lines.append(f"alter vhold{j} dc = {event['values'][node]:.6f}")
        sides = [(nodes.index(event["node"]), event["values"][event["node"]], 1)]
        if event.get("partner"):
            sides.append((nodes.index(event["partner"]), event["values"][event["partner"]], -1))
        nudge = EDGE_NUDGE / len(sides)
        # the current that the stage drives into its output flows on into the hold source
        current = " + ".join(f"{sign} * vhold{j}#branch" for j, _, sign in sides)
        lines += ["op", f"let drive{k} = {current}", f"echo drive{k} = $&drive{k}"]
        lines += [f"alter vhold{j} dc = {value + sign * nudge:.6f}" for j, value, sign in sides]
        lines += ["op", f"let above{k} = {current}", f"echo above{k} = $&above{k}"]
        lines += [f"alter vhold{j} dc = {value:.6f}" for j, value, _ in sides]
        output = f"v({event['node']},{event['partner']})" if event.get("partner") else \
            f"v({event['node']},hold{sides[0][0]})"
        lines += [
            f"noise {output} vnoise_in {NOISE_SWEEP}",
            # the spectrum is the plot made just before the integrated noise, whatever the op
            # runs have done to the plots' numbering
            "setplot previous",
            f"wrdata edge{k}.txt onoise_spectrum",
        ]
    lines += [".endc", ".end"]
    return lines


def read_edge_noise(folder, log, count):
    """Noise current (A^2/Hz) into each stage's output, its drive current (A) and its output
    conductance (S) from a run's files."""
    folder = Path(folder)
    missing = [k for k in range(count) if not (folder / f"edge{k}.txt").is_file()]
    if missing:
        raise MeasureError(f"{folder}: no noise spectrum for stages {missing}")
    f, density = read_spectra(folder, "edge", count)
    names = [f"{kind}{k}" for kind in ("drive", "above") for k in range(count)]
    values = spice.measures(log, names)
    drive = np.array([values[f"drive{k}"] for k in range(count)])
    conductance = np.array([values[f"drive{k}"] - values[f"above{k}"] for k in range(count)]) / EDGE_NUDGE
    if not np.all(np.isfinite(drive)) or not np.all(np.isfinite(conductance)):
        raise MeasureError(f"{folder}: a drive current or conductance is not a number")
    return f, (density / HOLD_OHMS) ** 2, drive, conductance


def edge_noise(lines, name, folder, groups, stop, level):
    """Timing PSD at the reference rate (s^2/Hz) of each group's edges, summed over their stages,
    and each group's white rms (s). A group holds its paths, the floating nodes to hold, the time
    after which its edge starts (or a function of the transient that gives it), the nodes timed
    by another, and the differential pairs."""
    nodes = held_nodes([held_nodes(paths, list(extra) + list(pairs.values()))
                        for paths, extra, _, _, pairs in groups.values()])
    times, waves = edge_transient(lines, f"{name}_edge", folder, nodes, stop)
    events, owners = [], []
    for source, (paths, _, start, timed_by, pairs) in groups.items():
        if callable(start):
            start = start(times, waves)
        found = edge_events(times, waves, paths, level, start, timed_by, pairs)
        events += found
        owners += [source] * len(found)
    holds = []
    for j, node in enumerate(nodes):
        holds += [f"vhold{j} hold{j} 0 dc {events[0]['values'][node]:.6f}",
                  f"rhold{j} hold{j} {node} {HOLD_OHMS} noisy=0"]
    deck = lines + holds + noise_input() + edge_noise_control(events, nodes)
    run_folder = Path(folder) / f"{name}_noise"
    log = spice.run("\n".join(deck) + "\n", f"{name}_noise", run_folder)
    f, current_psd, drive, conductance = read_edge_noise(run_folder, log, len(events))
    result = {source: [np.zeros(f.size), 0.0] for source in groups}
    for k, event in enumerate(events):
        white = float(current_psd[:, k].min())
        stage = (white, drive[k], event["swing"], event["slope"], conductance[k])
        result[owners[k]][0] += noise.stage_timing_psd(current_psd[:, k], *stage)
        result[owners[k]][1] += noise.edge_jitter(*stage) ** 2
    return f, {source: (psd, float(np.sqrt(variance))) for source, (psd, variance) in result.items()}


def refbuf_noise(c, folder):
    edge = 0.5e-9
    lines = ["* reference buffer edge", spice.includes(c), f"vdd vdd 0 {c['vdd']}",
             f".include {loop.ROOT}/circuits/ref_buf.spice"] + loop.ref_buf_lines(c, [edge], loop.TREF)
    groups = {"refbuf": (REFBUF_PATHS, [], edge - 0.2e-9, {}, {})}
    return edge_noise(lines, "refbuf", folder, groups, edge + 0.5e-9, c["vdd"] / 2)


def pfd_noise(c, folder, code):
    """The PFD's starting and cut edges from its inputs to the pump's main switch gates. The reset
    path that both cuts share moves both ends of the net charge alike, so it is left out."""
    edge, stop = 2e-9, 3.5e-9
    lines = [f"* pfd edges into the pump, code {code}"] + pump_lines(c, code) + \
        clock_pair(c, edge, edge, stop) + [f"vpump_hold pump_hold 0 {VMID}", "rpump_hold out pump_hold 100"]
    groups = {"pfd": (PFD_PATHS, [], edge - 0.2e-9, {}, {})}
    return edge_noise(lines, "pfd", folder, groups, stop, c["vdd"] / 2)


def dtc_lines(c, instance, code, bypass):
    vdd = c["vdd"]
    lines = [
        f"* {instance}: code {code}, bypass {bypass}",
        f"x{instance} vdd 0 {instance}_in {instance}_out " + " ".join(f"{instance}_c{k}" for k in range(10)) +
        f" {instance}_bypass dtc",
        f".nodeset v(x{instance}.x)={vdd:g} v(x{instance}.y)={vdd:g}",
        f"r{instance}_clk src {instance}_src 50",
        f"x{instance}_b1 {instance}_drive {instance}_src vdd 0 sg13g2_inv_1",
        f"x{instance}_b2 {instance}_in {instance}_drive vdd 0 sg13g2_inv_2",
        f"x{instance}_pfd {instance}_q {instance}_qn {instance}_out {instance}_qn {instance}_reset vdd 0 sg13g2_dfrbp_1",
        f"x{instance}_bbs {instance}_bbs {instance}_out vdd 0 sg13g2_inv_2",
        f"v{instance}_reset {instance}_reset 0 {vdd}",
        f"c{instance}_wire {instance}_out 0 10f",
    ]
    bits = {f"c{k}": (code >> k) & 1 for k in range(10)}
    bits["bypass"] = int(bypass)
    for pin, bit in bits.items():
        lines += [f"v{instance}_{pin}_in {instance}_{pin}_in 0 {vdd * bit:g}",
                  f"x{instance}_{pin}_drive {instance}_{pin} {instance}_{pin}_in vdd 0 sg13g2_buf_2"]
    return lines


def dtc_noise(c, folder, bypass):
    """The DTC's edge at a code near mid-range, or through its bypass for the fallback."""
    vdd = c["vdd"]
    fall, measured = 0.2e-9, 4.1e-9
    name = "dtcb" if bypass else "dtc"
    lines = [
        f"* dtc edge, code {DTC_CODE}, bypass {int(bypass)}",
        spice.includes(c),
        f"vdd vdd 0 {vdd}",
        "* clock through a source resistor and kit inverters: a reset window, then the measured edge",
        f"vclk src 0 pwl(0 {vdd} {fall:.4e} {vdd} {fall + 50e-12:.4e} 0 {measured:.4e} 0 "
        f"{measured + 50e-12:.4e} {vdd})",
    ] + dtc_lines(c, name, DTC_CODE, bypass)
    source = "dtc bypass" if bypass else "dtc"
    groups = {source: (dtc_paths(name, bypass), dtc_floating(name), measured - 0.2e-9, dtc_timing(name), {})}
    stop = measured + (0.8e-9 if bypass else 2.5e-9)
    return edge_noise(lines, name, folder, groups, stop, vdd / 2)


def clock_lines(period):
    """Clean differential clock at the level that a div23 cell's level shift gives the next cell."""
    high = period / 2 - CLOCK_EDGE
    low, top = CLOCK_COMMON - CLOCK_SWING, CLOCK_COMMON + CLOCK_SWING
    shape = f"{CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {high:.6e} {period:.6e}"
    # the source resistors let the noise runs hold the clock at its value at each crossing
    return [f"vclkp clkp_s 0 pulse({low:g} {top:g} {period / 4:.6e} {shape})",
            f"vclkn clkn_s 0 pulse({top:g} {low:g} {period / 4:.6e} {shape})",
            f"rclkp clkp_s clkp {CLOCK_OHMS:g}", f"rclkn clkn_s clkn {CLOCK_OHMS:g}"]


def rising_clock_out(settle):
    """Start of the edge groups: the clock crossing that launches the first rising clock out of
    the cell after settle."""
    def start(times, waves):
        times = times.tolist()
        rising = crossings(times, (waves["xcell.qp"] - waves["xcell.qn"]).tolist(), 0.0, +1, settle)
        if not rising:
            raise MeasureError("the last divider cell does not toggle behind a clean clock")
        clock = (waves["clkp"] - waves["clkn"]).tolist()
        launch = [t for direction in (+1, -1) for t in crossings(times, clock, 0.0, direction, settle)
                  if t < rising[0]]
        if not launch:
            raise MeasureError("no clock edge before the cell's first rising clock out")
        return max(launch) - 20e-12
    return start


def divider_noise(c, folder, fvco):
    """Edges of the chain's last cell and div_out behind a clean clock at the cell's own rate.

    The chain stops at the slow corner, so the cells before it are not simulated; each of the
    four cells is counted with the last cell's clock-out edge.
    """
    vdd = c["vdd"]
    period = CELL_INPUT_RATIO / fvco
    stop = CLOCK_PERIODS * period
    lines = [
        "* last divider cell and div_out behind a clean clock, p = 0",
        spice.includes(c),
        f"vdd vdd 0 {vdd}",
    ] + clock_lines(period) + [
        "xcell vdd 0 clkp clkn vdd 0 0 c4p c4n m4p m4n div23",
        "xout vdd 0 c4p c4n m4p m4n div_clk div_out",
        "* the dtc's input inverter and the logic's clock tree",
        "xload dtc_inb div_clk vdd 0 sg13g2_inv_2",
        "cload div_clk 0 10f",
        ".option itl1=1000 gminfactor=2",
    ]
    settle = 2 * period
    start = rising_clock_out(settle)
    pairs = {"clkp": "clkn", "xcell.qp": "xcell.qn"}
    # the latch's data inputs, the level-shifted clock out, the modulus out and the comparators'
    # mirror gates also set the currents at a crossing, so they are held at their values too
    inputs = ["xcell.p1p", "xcell.p1n", "c4p", "c4n", "m4p", "m4n", "xout.qmirror", "xout.mmirror", "xout.mb"]
    groups = {
        "divider": ([["clkp", "xcell.qp"]], inputs, start, {}, pairs),
        "div_out": ([["xcell.qp", "xout.qb", "xout.wide", "xout.sharp", "div_clk"]], inputs, start, {}, pairs),
    }
    f, found = edge_noise(lines, "divider", folder, groups, stop, vdd / 2)
    psd, sigma = found["divider"]
    found["divider"] = (DIVIDER_CELLS * psd, float(np.sqrt(DIVIDER_CELLS)) * sigma)
    return f, found


def bias_noise_run(c, folder, setting):
    """Noise current (A^2/Hz) from the bias cell's ib_vco output into the ring's ibias pin."""
    name = "bias_noise"
    lines = [f"* bias noise into the ring, setting {setting}"] + ring_lines(c, setting, VMID, sense=True) + \
        noise_input() + noise_control([[]], "v(sense)", [], "spectrum")
    spice.run("\n".join(lines) + "\n", name, Path(folder) / name)
    f, density = read_spectra(Path(folder) / name, "spectrum", 1)
    return f, density[:, 0] ** 2


def gains_by_vctrl(results, span=GAIN_SPAN):
    """Charge per second of phase error near the lock point (A) at each hold voltage."""
    found = {}
    for voltage in sorted({r["voltage"] for r in results}):
        near = [r for r in results if r["voltage"] == voltage]
        found[voltage] = pump_bench.lock_slope([r["phase"] for r in near], [r["charge"] for r in near], span)
    return found


def pump_gain_runs(c, folder, code):
    """PFD and pump gain at each vctrl of LOOP_VCTRL at this code, one deck a phase error."""
    corner = dict(c, dir=Path(folder))
    results = []
    for k, phase in enumerate(GAIN_PHASES_PS):
        cases = [(voltage, phase * 1e-12, code) for voltage in LOOP_VCTRL]
        found, _ = pump_bench.run_charges(corner, f"gain{k}", cases, code)
        results += found
    return gains_by_vctrl(results)


def oscillator_gains(c, folder, setting, known):
    """Kvco (Hz/V) at each vctrl of LOOP_VCTRL, over a KVCO_STEP above it or, at the top, below it.
    known holds frequencies already run, by vctrl."""
    measured = {round(vctrl, 6): value for vctrl, value in known.items()}

    def at(vctrl):
        key = round(vctrl, 6)
        if key not in measured:
            measured[key] = frequency_run(c, folder, setting, vctrl)
        return measured[key]

    gains = {}
    for vctrl in LOOP_VCTRL:
        low = vctrl if vctrl + KVCO_STEP <= max(LOOP_VCTRL) + 1e-9 else vctrl - KVCO_STEP
        gains[vctrl] = (at(low + KVCO_STEP) - at(low)) / KVCO_STEP
        if not gains[vctrl] > 0:
            raise MeasureError(f"oscillator gain {gains[vctrl]:g} Hz/V at {vctrl:g} V is not positive")
    return gains


# deterministic residue

def residue(loop_setting, measured_dtc):
    """Phase records of a noiseless replay, DTC on and bypassed."""
    on = replay.spur_run(loop_setting, measured_dtc, REPLAY_CYCLES, settle_cycles=REPLAY_SETTLE)
    fallback = replay.run(replace(loop_setting, dtc_enable=False), measured_dtc,
                          REPLAY_SETTLE + REPLAY_CYCLES, record_from=REPLAY_SETTLE)
    return on.phase, fallback.phase


def plot(path, f, sources, fvco, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    total = sum(sources.values())
    for name, psd in list(sources.items()) + [("total", total)]:
        axis.semilogx(f, 10 * np.log10(np.maximum(psd / 2, 1e-30)), label=name,
                      color="black" if name == "total" else None, linewidth=1.5 if name == "total" else 1.0)
    axis.set_xlim(noise.BAND)
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Estimated phase noise by source, slow corner, {fvco / 1e9:.4f} GHz, {note}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, "estimate: ISF from charge kicks and .noise at frozen bias points (schematic)",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def vctrl_tag(vctrl):
    return f"{round(vctrl * 100):02d}"


def budget(f, fvco, setting_loop, measured, lf):
    """Output phase spectra of every source at one loop setting. The DTC's code path serves with
    the DTC on, its bypass in fallback, so both stand apart from the shared sources."""
    kvco, loop_gain, icp_eff = setting_loop
    # the ring runs at its setting's own frequency, and its timing noise is kept when it is
    # scaled to the loop's output frequency
    scale = (fvco / measured["f0"]) ** 2
    sources = {
        "ring": measured["ring"] * scale * noise.highpass(f, loop_gain, lf),
        "bias": noise.vctrl_phase_psd(f, measured["bias"], measured["tail_gain"], loop_gain, lf) * scale,
        "pump": noise.timing_to_phase(f, noise.pump_timing_psd(measured["pump"], measured["duty"], icp_eff),
                                      fvco, loop_gain, lf),
    }
    sources.update({f"filter {name}": psd for name, psd in
                    noise.resistor_phase_psd(f, lf, kvco, loop_gain, measured["temp"]).items()})
    for source in ("refbuf", "pfd", "divider", "div_out"):
        sources[source] = noise.timing_to_phase(f, measured["edges"][source][0], fvco, loop_gain, lf)
    modes = {mode: noise.timing_to_phase(f, measured["edges"][mode][0], fvco, loop_gain, lf)
             for mode in ("dtc", "dtc bypass")}
    return sources, modes


def main():
    c = spice.corner()
    nint, x = spice.ratio_setting()
    ratio = nint + x / replay.M
    fvco = ratio / TREF
    folder = Path(c["dir"])
    started = spice.cpu_seconds()
    lf = loopgain.ADOPTED

    # ring: setting, gain, sensitivity and noise
    setting, f0 = pick_setting(c, folder / "search", fvco)
    f_up = frequency_run(c, folder / "search", setting, VMID + KVCO_STEP)
    kvco = (f_up - f0) / KVCO_STEP
    if not kvco > 0:
        raise MeasureError(f"oscillator gain {kvco:g} Hz/V is not positive")
    spice.figure("ring_setting", setting)
    spice.figure("ring_ghz", f0 / 1e9)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    kvcos = oscillator_gains(c, folder / "search", setting, {VMID: f0, VMID + KVCO_STEP: f_up})

    isf_phase, isf_delay, bias_phase, bias = kick_run(c, folder, setting, 1 / f0)
    spice.figure("isf_rms_s_per_c", float(np.sqrt(np.mean(isf_delay**2))))
    f, current_psd = ring_noise_run(c, folder, setting, bias)
    white = current_psd[np.argmin(np.abs(f - WHITE_HZ))]
    free_ring = noise.ring_phase_psd(f, f0, isf_phase, isf_delay, bias_phase, current_psd, white, STAGES)
    spice.figure("ring_1mhz_dbc_hz", float(10 * np.log10(np.interp(1e6, f, free_ring) / 2)))

    # bias cell's noise into the ring's reference, through the ring's gain from that current
    tail_gain = (frequency_run(c, folder / "search", setting, VMID, TAIL_STEP) - f0) / TAIL_STEP
    spice.figure("tail_gain_mhz_per_ua", tail_gain / 1e12)
    f_bias, bias_psd = bias_noise_run(c, folder, setting)
    if not np.array_equal(f_bias, f):
        raise MeasureError("bias and ring spectra differ in their frequencies")
    spice.figure("bias_1mhz_pa_rthz", float(np.sqrt(np.interp(1e6, f, bias_psd))) * 1e12)

    # pump code from the oscillator gain at Vmid, as the logic sets it
    code, rule_loop_gain = pump_setting(kvco, ratio)
    spice.figure("icp_code", code)
    spice.figure("rule_loop_gain_pct", 100 * rule_loop_gain / pump_code.DESIGN_GAIN)
    reset = pump_reset_run(c, folder, code)
    f_pump, pump_psd = pump_noise_run(c, folder, code)
    if not np.array_equal(f_pump, f):
        raise MeasureError("pump and ring spectra differ in their frequencies")
    spice.figure("pump_on_ps", reset * 1e12)
    gains = pump_gain_runs(c, folder / "gain", code)

    # edges of the reference and divided paths, each as white and slow timing noise at the detector
    edges = {}
    for f_edge, found in (refbuf_noise(c, folder), pfd_noise(c, folder, code), divider_noise(c, folder, fvco),
                          dtc_noise(c, folder, False), dtc_noise(c, folder, True)):
        if not np.array_equal(f_edge, f):
            raise MeasureError(f"{', '.join(found)} and ring spectra differ in their frequencies")
        edges.update(found)
    for source, (_, sigma) in edges.items():
        spice.figure(f"{source.replace(' ', '_')}_edge_fs", sigma * 1e15)

    measured = {"f0": f0, "ring": free_ring, "bias": bias_psd, "tail_gain": tail_gain, "pump": pump_psd,
                "duty": reset / TREF, "temp": c["temp"], "edges": edges}
    measured_dtc = measure_dtc(c, folder / "dtc")
    spice.figure("dtc_inl_ps", float(np.abs(measured_dtc.delay - replay.Dtc.linear(
        measured_dtc.lsb, measured_dtc.delay[0]).delay).max()) * 1e12)

    # the loop at each vctrl where it may settle, with the gains measured there
    cases = {}
    for vctrl in LOOP_VCTRL:
        tag = vctrl_tag(vctrl)
        loop_gain = gains[vctrl] * kvcos[vctrl] / ratio
        spice.figure(f"kvco_{tag}_mhz_per_v", kvcos[vctrl] / 1e6)
        spice.figure(f"pump_gain_{tag}_ua", gains[vctrl] * 1e6)
        spice.figure(f"loop_gain_{tag}_pct", 100 * loop_gain / pump_code.DESIGN_GAIN)
        spice.figure(f"crossover_{tag}_mhz", loopgain.crossover(1.0, loop_gain, 1.0, *lf) / 1e6)
        sources, modes = budget(f, fvco, (kvcos[vctrl], loop_gain, gains[vctrl]), measured, lf)
        shared = sum(noise.integrate(f, psd) for psd in sources.values())
        setting_loop = replay.Loop(nint=nint, x=x, kvco=kvcos[vctrl], loop_gain=loop_gain)
        on_phase, fallback_phase = residue(setting_loop, measured_dtc)
        totals = {
            "dtc_on": shared + noise.integrate(f, modes["dtc"]) + noise.record_variance(on_phase),
            "fallback": shared + noise.integrate(f, modes["dtc bypass"]) + noise.record_variance(fallback_phase),
        }
        for mode, variance in totals.items():
            spice.figure(f"{mode}_{tag}_ps", noise.jitter_s(variance, fvco) * 1e12)
        cases[vctrl] = {"sources": sources, "modes": modes, "totals": totals,
                        "residue": (on_phase, fallback_phase)}

    # each source at the vctrl that gives the most jitter with the DTC on
    worst_vctrl, on_variance = noise.worst({v: case["totals"]["dtc_on"] for v, case in cases.items()})
    worst = cases[worst_vctrl]
    spice.figure("worst_vctrl_v", worst_vctrl)
    for name, psd in list(worst["sources"].items()) + [(mode, psd) for mode, psd in worst["modes"].items()]:
        spice.figure(f"{name.replace(' ', '_')}_ps", noise.jitter_s(noise.integrate(f, psd), fvco) * 1e12)
    for mode, phase in zip(("on", "fallback"), worst["residue"]):
        spice.figure(f"residue_{mode}_ps", noise.jitter_s(noise.record_variance(phase), fvco) * 1e12)

    fallback_vctrl, fallback_variance = noise.worst({v: case["totals"]["fallback"] for v, case in cases.items()})
    spice.figure("fallback_worst_vctrl_v", fallback_vctrl)
    spice.figure("dtc_on_ps", noise.jitter_s(on_variance, fvco) * 1e12)
    spice.figure("fallback_ps", noise.jitter_s(fallback_variance, fvco) * 1e12)

    plot(folder / "phase_noise.png", f, dict(worst["sources"], dtc=worst["modes"]["dtc"]), fvco,
         f"vctrl {worst_vctrl:g} V")
    spice.figure("cpu_s", spice.cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, noise.NoiseError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
