import os
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from waveform import MeasureError, average_power, crossings  # noqa: E402

PERIOD = 8e-9
HIGH = 2.9e-9
SOURCE_EDGE = 50e-12
DATA_EDGE = 50e-12
# clock to output of a kit flip-flop, or2 and buf_2 at typical, which lands the code inside the
# dtc's reset window. A code that arrives before the window cycles its falling plates once more
LAUNCH_DELAY = 600e-12
START = 2e-9
RESET = 1e-9
WARMUP = 2
BITS = 10
FULL_SCALE = 2 ** BITS - 1
STEP = 5e-12
MAX_STEP = 1e-9
RELTOL = 1e-4
TRTOL = 1
SEED = 7
RANDOM_CODES = 2
HOLD = 2
ALTERNATIONS = 3
BYPASS_EDGES = 1
OUTPUT_WIRE = 10e-15
LAUNCH_LOAD = 33e-15
TABLE_SEED = 11


# measurement

def edge_delays(input_edges, output_edges):
    """Delay of the one output edge that follows each input edge, before the next input edge."""
    if len(input_edges) < 1:
        raise MeasureError("no input edge")
    delays = []
    for k, start in enumerate(input_edges):
        stop = input_edges[k + 1] if k + 1 < len(input_edges) else float("inf")
        inside = [t for t in output_edges if start <= t < stop]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} output edges after the input edge at {start:g}")
        delays.append(inside[0] - start)
    early = [t for t in output_edges if t < input_edges[0]]
    if early:
        raise MeasureError(f"{len(early)} output edges before the first input edge")
    return delays


def code_table(codes, delays):
    """Mean delay of each code, checking that codes and delays pair up and are in range."""
    if len(codes) != len(delays) or not codes:
        raise MeasureError(f"{len(codes)} codes against {len(delays)} delays")
    sums = {}
    for code, delay in zip(codes, delays):
        if not isinstance(code, int) or not 0 <= code <= FULL_SCALE:
            raise MeasureError(f"code {code!r} outside 0 to {FULL_SCALE}")
        if not delay == delay or delay in (float("inf"), float("-inf")):
            raise MeasureError(f"delay {delay!r} of code {code} is not a number")
        sums.setdefault(code, []).append(delay)
    return {code: sum(values) / len(values) for code, values in sums.items()}


def linearity(table):
    """Span, lsb and largest deviation from the line through codes 0 and full scale."""
    if 0 not in table or FULL_SCALE not in table:
        raise MeasureError("the table needs codes 0 and full scale for its end points")
    low = table[0]
    span = table[FULL_SCALE] - low
    if span <= 0:
        raise MeasureError(f"span {span:g} is not positive")
    lsb = span / FULL_SCALE
    worst = max(table, key=lambda code: abs(table[code] - low - code * lsb))
    return {"span": span, "lsb": lsb, "inl": abs(table[worst] - low - worst * lsb), "inl_code": worst}


def alternation_error(codes, delays, static):
    """Largest difference between an edge's delay and the static delay of its own code."""
    if len(codes) != len(delays) or not codes:
        raise MeasureError(f"{len(codes)} codes against {len(delays)} delays")
    missing = sorted(set(codes) - set(static))
    if missing:
        raise MeasureError(f"no static delay for codes {missing}")
    return max(abs(delay - static[code]) for code, delay in zip(codes, delays))


def window_margins(input_rising, input_falling, delays):
    """Time from each output edge to the falling input edge that follows its own rising edge."""
    if len(delays) > len(input_rising):
        raise MeasureError(f"{len(delays)} delays against {len(input_rising)} input edges")
    margins = []
    for start, delay in zip(input_rising, delays):
        falls = [t for t in input_falling if t > start]
        if not falls:
            raise MeasureError(f"no falling input edge after {start:g}")
        margins.append(falls[0] - start - delay)
    return margins


# stimulus

def rise_time(edge):
    """Rising edge of the source clock for measured edge index (warm-up edges are negative)."""
    return START + (edge + WARMUP) * PERIOD


def launch_time(edge):
    """Falling edge of the source clock that launches the code of measured edge index edge."""
    return rise_time(edge - 1) + HIGH


def stepped_source(name, node, values, vdd, change):
    """PWL through 200 ohm that takes values[edge] at change(edge), with real edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, value in enumerate(values):
        target = vdd if value else 0.0
        if target == level:
            continue
        at = change(edge)
        points.append((at, level))
        points.append((at + DATA_EDGE, target))
        level = target
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {node}s 0 pwl({text})\nr{name} {node}s {node} 200"


def launch_source(name, node, values, vdd):
    """Code input that changes shortly after its launching edge, as a flip-flop output would."""
    return stepped_source(name, node, values, vdd, lambda edge: launch_time(edge) + LAUNCH_DELAY)


def sequence_deck(c, codes, bypass, data):
    vdd = c["vdd"]
    count = len(codes)
    stop = rise_time(count) - PERIOD + HIGH + 1.5e-9
    lines = [
        "* dtc delay against code",
        spice.includes(c),
        f".temp {c['temp']}",
        f"vsupply vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
        "* first in the deck, so that its mismatch draws do not depend on the stimulus",
        "xdut vdd_dut 0 in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bypass dtc",
        "* the ramp and bridge nodes have no dc path in the low phase, where the operating point is found,",
        "* and at -40 C their leakage is lost in the matrix against the kit capacitors' series resistors.",
        "* a nodeset is released too early, so the operating point holds them at vdd, their level after reset",
        f".ic v(xdut.x)={vdd:g} v(xdut.y)={vdd:g}",
        f"vreset rstn 0 pwl(0 0 {RESET:.3e} 0 {RESET + DATA_EDGE:.3e} {vdd})",
        "* input clock through a source resistor and kit inverters",
        f"vclk src 0 pulse(0 {vdd} {START:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} "
        f"{HIGH - SOURCE_EDGE:.6e} {PERIOD:.6e})",
        "rclk src srcr 50",
        "xb1 inb srcr vdd 0 sg13g2_inv_1",
        "xb2 in inb vdd 0 sg13g2_inv_2",
        "* clock buffer of the code register, whose clock pins are the capacitor",
        "xb3 launch in vdd 0 sg13g2_inv_2",
        f"claunch launch 0 {LAUNCH_LOAD:.3e}",
        "* code bits straight from sources: kit gates that launched them took half of the run",
    ]
    for bit in range(BITS):
        lines.append(launch_source(f"c{bit}", f"c{bit}", [(code >> bit) & 1 for code in codes], vdd))
    lines += [
        launch_source("sbp", "sbp", bypass, vdd),
        "xubp bypass sbp vdd 0 sg13g2_buf_2",
        "* pfd flip-flop clock and sampler clock inverter",
        "xpfd pq pqn out pqn rstn vdd 0 sg13g2_dfrbp_1",
        "xbbs bbs out vdd 0 sg13g2_inv_2",
        f"cwire out 0 {OUTPUT_WIRE:.3e}",
        f".options method=trap reltol={RELTOL:g} trtol={TRTOL:g} abstol=1e-13 vntol=1e-7",
        f".tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "save in out vdut#branch",
        "run",
        f"wrdata {data} v(in) v(out) i(vdut)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sequence(c, folder, name, codes, bypass=None):
    """Delays of every measured edge, and the dtc supply current waveform."""
    codes = [int(code) for code in codes]
    if any(not 0 <= code <= FULL_SCALE for code in codes):
        raise MeasureError("code outside 0 to full scale")
    bypass = list(bypass) if bypass is not None else [0] * len(codes)
    if len(bypass) != len(codes):
        raise MeasureError("one bypass value per code")
    folder = Path(folder) / name
    data = folder / f"{name}.txt"
    spice.run(sequence_deck(c, codes, bypass, data.name), name, folder)
    rows = spice.read_table(data, 4)
    times = [row[0] for row in rows]
    vin = [row[1] for row in rows]
    vout = [row[2] for row in rows]
    current = [-row[3] for row in rows]
    level = c["vdd"] / 2
    input_edges = crossings(times, vin, level, +1)
    output_edges = crossings(times, vout, level, +1)
    if len(input_edges) != len(codes) + WARMUP:
        raise MeasureError(f"{len(input_edges)} input edges, expected {len(codes) + WARMUP}")
    if len(crossings(times, vout, level, -1)) != len(input_edges):
        raise MeasureError("an output falling edge is missing or doubled")
    delays = edge_delays(input_edges, output_edges)[WARMUP:]
    falling = crossings(times, vin, level, -1)
    margins = window_margins(input_edges[WARMUP:], falling, delays)
    return delays, (times, current, margins)


def delays(c, folder, codes):
    """Delay in seconds of each code, each on its own edge, with the bench's driver and load."""
    result, _ = run_sequence(c, folder, "delays", codes)
    return result


def table_codes():
    """Every 32nd code and full scale, in a seeded order so that each follows an unrelated code."""
    codes = list(range(0, FULL_SCALE, 32)) + [FULL_SCALE]
    random.Random(TABLE_SEED).shuffle(codes)
    return codes


def measure_table(c, folder):
    """Delay against code at the corner of c: codes rising, delays in seconds."""
    codes = table_codes()
    table = code_table(codes, delays(c, folder, codes))
    ordered = sorted(table)
    return ordered, [table[code] for code in ordered]


# bench

def sweep_codes():
    """Every coarse step, the fine bits full at four coarse settings, each fine bit alone and a few others."""
    coarse = [32 * u for u in range(1, 32)]
    fine_full = [32 * u + 31 for u in (0, 15, 16, 30)]
    fine = [16 * 32 + (1 << bit) for bit in range(5)]
    pick = random.Random(SEED)
    extra = [pick.randrange(1, FULL_SCALE) for _ in range(RANDOM_CODES)]
    codes = coarse + fine_full + fine + extra
    # each code follows an unrelated one, as the residue does in the loop
    pick.shuffle(codes)
    return codes


def edge_plan(sample):
    """Codes and bypass values of every measured edge, with the index ranges that each figure reads."""
    hold = [0] * HOLD + [FULL_SCALE] * HOLD
    alternate = [] if sample else [0, FULL_SCALE] * ALTERNATIONS
    tail = [] if sample else [FULL_SCALE] * BYPASS_EDGES
    sweep = sweep_codes()
    codes = hold + alternate + sweep + tail
    bypass = [0] * (len(codes) - len(tail)) + [1] * len(tail)
    at = len(hold)
    return {
        "codes": codes,
        "bypass": bypass,
        "hold": range(0, at),
        "alternate": range(at, at + len(alternate)),
        "sweep": range(at + len(alternate), at + len(alternate) + len(sweep)),
        "tail": range(len(codes) - len(tail), len(codes)),
    }


def mismatch_sample(environment, header):
    """True in a mismatch sample run, told by the seed and checked against the model lines."""
    seeded = bool(environment.get("SIGNOFF_SEED", "").strip())
    mismatch = bool(re.search(r"^\s*\.lib\s+\S+\s+\S+_mismatch\s*$", header, re.I | re.M))
    if seeded != mismatch:
        raise MeasureError("the seed and the header's mismatch models disagree about a sample run")
    return seeded


def main():
    c = spice.corner()
    sample = mismatch_sample(os.environ, Path(c["header"]).read_text())
    plan = edge_plan(sample)
    codes = plan["codes"]
    measured, (times, current, margins) = run_sequence(c, c["dir"], "dtc", codes, plan["bypass"])

    settled = [k for k in plan["hold"] if k % HOLD]
    static = code_table([codes[k] for k in settled], [measured[k] for k in settled])
    sweep = list(plan["sweep"])
    table = code_table(list(static) + [codes[k] for k in sweep],
                       list(static.values()) + [measured[k] for k in sweep])
    result = linearity(table)

    delayed = [k for k in range(len(codes)) if not plan["bypass"][k]]
    spice.figure("d0_ns", static[0] * 1e9)
    spice.figure("span_ps", result["span"] * 1e12)
    spice.figure("step_ps", result["lsb"] * 1e12)
    spice.figure("inl_ps", result["inl"] * 1e12)
    spice.figure("inl_code", result["inl_code"])
    spice.figure("latest_margin_ns", min(margins[k] for k in delayed) * 1e9)
    if not sample:
        alternate = list(plan["alternate"])
        alt = alternation_error([codes[k] for k in alternate], [measured[k] for k in alternate], static)
        bypass_delay = max(measured[k] for k in plan["tail"])
        power = 0.0
        for edge in settled + alternate[1:2]:
            start = rise_time(edge) - 0.5e-9
            power = max(power, average_power(times, current, c["vdd"], start, start + PERIOD))
        spice.figure("alt_error_ps", alt * 1e12)
        spice.figure("bypass_ps", bypass_delay * 1e12)
        spice.figure("power_uw", power * 1e6)
    with open(Path(c["dir"]) / "table.csv", "w") as out:
        out.write("code,delay_ps\n")
        for code in sorted(table):
            out.write(f"{code},{table[code] * 1e12:.3f}\n")
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
