import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

PERIOD = 8e-9
HIGH = 3e-9
SOURCE_EDGE = 50e-12
DATA_EDGE = 50e-12
START = 2e-9
RESET = 1e-9
WARMUP = 2
BITS = 10
FULL_SCALE = 2 ** BITS - 1
STEP = 5e-12
MAX_STEP = 100e-12
RELTOL = 1e-4
TRTOL = 1
SEED = 7
RANDOM_CODES = 4
HOLD = 2
ALTERNATIONS = 3
BYPASS_EDGES = 2
DECKS = 3
DECK_AGREEMENT = 1e-12
OUTPUT_WIRE = 10e-15


class MeasureError(ValueError):
    pass


# measurement

def crossings(times, values, level, direction=+1):
    """Interpolated times where values cross level, rising (+1) or falling (-1)."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    found = []
    for i in range(1, len(times)):
        before = (values[i - 1] - level) * direction
        after = (values[i] - level) * direction
        if before < 0 <= after:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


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


def average_power(times, currents, vdd, start, stop):
    """Supply power from the current out of the source over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if times[0] > start or times[-1] < stop:
        raise MeasureError("averaging window outside the waveform")
    charge = 0.0
    for i in range(1, len(times)):
        low = max(times[i - 1], start)
        high = min(times[i], stop)
        if high > low:
            charge += 0.5 * (currents[i - 1] + currents[i]) * (high - low)
    return vdd * charge / (stop - start)


# stimulus

def rise_time(edge):
    """Rising edge of the source clock for measured edge index (warm-up edges are negative)."""
    return START + (edge + WARMUP) * PERIOD


def data_source(name, node, values, vdd):
    """PWL for one flip-flop D input, changing in the low phase before its launching edge."""
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, value in enumerate(values):
        target = vdd if value else 0.0
        if target == level:
            continue
        change = rise_time(edge - 1) - (PERIOD - HIGH) / 2
        points.append((change, level))
        points.append((change + DATA_EDGE, target))
        level = target
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {node}s 0 pwl({text})\nr{name} {node}s {node} 200"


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
        f"vreset rstn 0 pwl(0 0 {RESET:.3e} 0 {RESET + DATA_EDGE:.3e} {vdd})",
        "* input clock through a source resistor and kit inverters",
        f"vclk src 0 pulse(0 {vdd} {START:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} "
        f"{HIGH - SOURCE_EDGE:.6e} {PERIOD:.6e})",
        "rclk src srcr 50",
        "xb1 inb srcr vdd 0 sg13g2_inv_1",
        "xb2 in inb vdd 0 sg13g2_inv_2",
        "* launch on the falling edge, as the logic does",
        "xb3 launch in vdd 0 sg13g2_inv_2",
    ]
    for bit in range(BITS):
        values = [(code >> bit) & 1 for code in codes]
        lines += [
            data_source(f"d{bit}", f"d{bit}", values, vdd),
            f"xf{bit} q{bit} qn{bit} launch d{bit} rstn vdd 0 sg13g2_dfrbp_1",
            f"xu{bit} c{bit} q{bit} vdd 0 sg13g2_buf_2",
        ]
    lines += [
        data_source("dbp", "dbp", bypass, vdd),
        "xfbp qbp qnbp launch dbp rstn vdd 0 sg13g2_dfrbp_1",
        "xubp bypass qbp vdd 0 sg13g2_buf_2",
        "xdut vdd_dut 0 in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bypass dtc",
        "* pfd flip-flop clock and sampler clock inverter",
        "xpfd pq pqn out pqn rstn vdd 0 sg13g2_dfrbp_1",
        "xbbs bbs out vdd 0 sg13g2_inv_2",
        f"cwire out 0 {OUTPUT_WIRE:.3e}",
        f".options method=trap reltol={RELTOL:g} trtol={TRTOL:g} abstol=1e-13 vntol=1e-7",
        f".tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set wr_singlescale",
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
    # one folder per deck, since each run rewrites its .spiceinit and the decks run side by side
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
    return delays, (times, current)


def delays(c, folder, codes):
    """Delay in seconds of each code, each on its own edge, with the bench's driver and load."""
    result, _ = run_sequence(c, folder, "delays", codes)
    return result


# bench

def sweep_codes():
    """Every coarse setting with the fine bits clear, the fine bits alone and full at a few settings, a few others."""
    coarse = [32 * u for u in range(1, 32)]
    fine_full = [32 * u + 31 for u in (0, 15, 16, 30)]
    fine = [16 * 32 + (1 << bit) for bit in range(5)]
    pick = random.Random(SEED)
    extra = [pick.randrange(1, FULL_SCALE) for _ in range(RANDOM_CODES)]
    return coarse + fine_full + fine + extra


def split(codes, parts):
    """Deal codes to decks, the first one a small share because it also carries the holds."""
    step = 2 * parts
    first = codes[::step]
    rest = [code for index, code in enumerate(codes) if index % step]
    return [first] + [rest[k::parts - 1] for k in range(parts - 1)]


def main():
    c = spice.corner()
    hold = [0] * HOLD + [FULL_SCALE] * HOLD
    alternate = [0, FULL_SCALE] * ALTERNATIONS
    shares = split(sweep_codes(), DECKS)
    tail = [FULL_SCALE] * BYPASS_EDGES

    # the first deck carries the holds, the alternation and the bypass edges
    plans = []
    for k, share in enumerate(shares):
        head = hold + alternate if k == 0 else [0, FULL_SCALE]
        codes = head + share + (tail if k == 0 else [])
        bypass = [0] * (len(codes) - len(tail)) + [1] * len(tail) if k == 0 else [0] * len(codes)
        plans.append((f"dtc{k}", codes, bypass, len(head)))
    with ThreadPoolExecutor(DECKS) as pool:
        runs = list(pool.map(lambda plan: run_sequence(c, c["dir"], plan[0], plan[1], plan[2]), plans))

    first, (times, current) = runs[0]
    static = code_table(hold[1:HOLD] + hold[HOLD + 1:], first[1:HOLD] + first[HOLD + 1:len(hold)])
    alt = alternation_error(alternate, first[len(hold):len(hold) + len(alternate)], static)
    bypass_delay = max(first[len(first) - len(tail):])

    codes, measured = list(static), list(static.values())
    for (name, plan_codes, _, head), (result, _) in zip(plans, runs):
        body = len(plan_codes) - (len(tail) if name == "dtc0" else 0)
        codes += plan_codes[head:body]
        measured += result[head:body]
        if name != "dtc0":
            # decks share the netlist and the seed, so their end points must agree
            ends = code_table(plan_codes[:head], result[:head])
            drift = max(abs(ends[code] - static[code]) for code in ends)
            if drift > DECK_AGREEMENT:
                raise MeasureError(f"deck {name} disagrees with the first by {drift * 1e12:.2f} ps at its end points")
    table = code_table(codes, measured)
    result = linearity(table)

    power = 0.0
    for edge in (1, HOLD + 1, len(hold) + 1):
        start = rise_time(edge) - 0.5e-9
        power = max(power, average_power(times, current, c["vdd"], start, start + PERIOD))

    spice.figure("d0_ps", static[0] * 1e12)
    spice.figure("span_ps", result["span"] * 1e12)
    spice.figure("lsb_ps", result["lsb"] * 1e12)
    spice.figure("inl_ps", result["inl"] * 1e12)
    spice.figure("inl_code", result["inl_code"])
    spice.figure("alt_error_ps", alt * 1e12)
    spice.figure("bypass_ps", bypass_delay * 1e12)
    spice.figure("power_uw", power * 1e6)
    with open(Path(c["dir"]) / "table.csv", "w") as out:
        out.write("code,delay_ps\n")
        for code in sorted(table):
            out.write(f"{code},{table[code] * 1e12:.3f}\n")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
