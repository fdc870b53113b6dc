"""Offline replays of the spur bench's mismatch samples, from the DTC that each sample saved.

Each case changes one thing against the bench's own replay (the loop at its design gain, the
DTC of the sample, x = 1, M/4+1 and M/2+1) and prints the worst spur and the phase error.
"""

import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import replay, spurs  # noqa: E402

RECORD = 2**21
SETTLE_CYCLES = 2**13
RATIOS = [1, replay.M // 4 + 1, replay.M // 2 + 1]
FREF = 125e6
BOW_ORDER = 3
NOMINAL_CASES = ("coarse", "fine", "bow", "steps", "area")
SIMPLE_CASES = ("as-built", "coarse", "fine", "bow", "steps", "frozen", "dither", "code-dither")


class StudyError(ValueError):
    pass


# dtc of each sample

def read_dtc(path):
    try:
        record = json.loads(Path(path).read_text())
        return replay.Dtc(record["delay"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: no DTC table ({error})") from error


def sample_files(folder):
    """dtc.json of every sample folder under folder, by sample number."""
    found = {}
    for path in Path(folder).glob("*sample_*/dtc.json"):
        number = path.parent.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise StudyError(f"{path.parent.name} does not end in a sample number")
        found[int(number)] = path
    if not found:
        raise StudyError(f"no sample's dtc.json under {folder}")
    return dict(sorted(found.items()))


def parts(dtc):
    """Coarse settings and fine weights of a DTC built from them."""
    coarse = dtc.delay[::32].copy()
    fine = dtc.delay[1 << np.arange(replay.FINE_BITS)] - dtc.delay[0]
    rebuilt = replay.Dtc.from_bits(coarse, fine).delay
    if np.max(np.abs(rebuilt - dtc.delay)) > 1e-16:
        raise StudyError("the DTC is not the sum of its coarse settings and fine weights")
    return coarse, fine


def mixed(sample, nominal, coarse_from, fine_from):
    """A DTC with the coarse settings of one and the fine weights of the other."""
    pick = {"sample": parts(sample), "nominal": parts(nominal)}
    return replay.Dtc.from_bits(pick[coarse_from][0], pick[fine_from][1])


def coarse_pattern(sample, nominal, keep):
    """The nominal DTC with one part of the sample's coarse deviation: its bow (a cubic over the
    32 settings, which holds its gain error too) or the steps left about that bow."""
    coarse, _ = parts(sample)
    base, fine = parts(nominal)
    index = np.arange(replay.COARSE_SETTINGS)
    deviation = coarse - base
    bow = np.polyval(np.polyfit(index, deviation, BOW_ORDER), index)
    return replay.Dtc.from_bits(base + (bow if keep == "bow" else deviation - bow), fine)


def scaled(sample, nominal, area):
    """The sample's deviation from the nominal DTC shrunk by the square root of the area ratio,
    as a capacitor unit area times larger would give if its mismatch set the deviation."""
    if not area > 0:
        raise StudyError(f"area ratio {area} is not positive")
    return replay.Dtc(nominal.delay + (sample.delay - nominal.delay) / math.sqrt(area))


# cases

def parse_case(text):
    """One of the simple cases, wide:BITS:SPAN or area:RATIO."""
    name, *values = text.split(":")
    try:
        if name in SIMPLE_CASES and not values:
            return {"name": text}
        if name == "wide" and len(values) == 2:
            bits, span = int(values[0]), int(values[1])
            replay.dither_layout(bits, span)
            return {"name": text, "bits": bits, "span": span}
        if name == "area" and len(values) == 1:
            area = float(values[0])
            if area > 0:
                return {"name": text, "area": area}
    except ValueError:
        pass
    raise StudyError(f"case {text!r} is not one of {', '.join(SIMPLE_CASES)}, "
                     "wide:BITS:SPAN, area:RATIO")


def case_setup(case, sample, nominal, nint, x):
    loop = replay.Loop(nint=nint, x=x)
    dtc = sample
    name = case["name"].split(":")[0]
    if name in NOMINAL_CASES and nominal is None:
        raise StudyError(f"case {case['name']} needs the nominal DTC")
    if name == "coarse":
        dtc = mixed(sample, nominal, "sample", "nominal")
    elif name == "fine":
        dtc = mixed(sample, nominal, "nominal", "sample")
    elif name in ("bow", "steps"):
        dtc = coarse_pattern(sample, nominal, name)
    elif name == "area":
        dtc = scaled(sample, nominal, case["area"])
    elif name == "dither":
        loop = replace(loop, dither=True)
    elif name == "code-dither":
        loop = replace(loop, code_dither=True)
    elif name == "wide":
        loop = replace(loop, code_dither=True, code_dither_bits=case["bits"], code_dither_span=case["span"])
    return loop, dtc


def frozen_run(loop, dtc, cycles):
    """The bench's replay with the trim stopped after the foreground trim, so that the record
    holds no step of G/N or of the sampler trim."""
    calibration_loop = replace(loop, x=replay.M // 2 + 1)
    old_divisor = loop.nint * replay.M + calibration_loop.x
    new_divisor = loop.nint * replay.M + loop.x
    preset = int(dtc.gain * replay.GAIN_SCALE)
    first = replay.Calibration(replay.load_ratio(preset + (preset >> 4) + (preset >> 5), old_divisor), running=True)
    first.settle_count = replay.TRIM_SETTLE
    trimmed = replay.run(calibration_loop, dtc, replay.FOREGROUND_CYCLES, start={"calibration": first})
    carried = trimmed.state["calibration"].copy()
    carried.ratio = replay.rescale_ratio(carried.ratio, old_divisor, new_divisor)
    start = {"calibration": carried, "pending": trimmed.state["pending"]}
    result = replay.run(replace(loop, trim=False), dtc, SETTLE_CYCLES + cycles, start=start,
                        record_from=SETTLE_CYCLES)
    result.state["trim_gain"] = trimmed.state["g"]
    return result


def phase_figures(result, loop):
    phase = result.phase - result.phase.mean()
    rms = float(np.sqrt(np.mean(phase**2)))
    return {
        "phase_rms_mrad": 1e3 * rms,
        "jitter_fs": 1e15 * rms / (2 * math.pi * FREF * loop.ratio),
        "residue_rms_ps": 1e12 * float(result.error.std()),
        "code_min": int(result.code.min()),
        "code_max": int(result.code.max()),
    }


def replay_case(job):
    case, number, delay, nominal_delay, nint, x, cycles = job
    sample = replay.Dtc(delay)
    nominal = None if nominal_delay is None else replay.Dtc(nominal_delay)
    loop, dtc = case_setup(case, sample, nominal, nint, x)
    if case["name"] == "frozen":
        result = frozen_run(loop, dtc, cycles)
    else:
        result = replay.spur_run(loop, dtc, cycles, replay.FOREGROUND_CYCLES, SETTLE_CYCLES)
    worst = spurs.worst_spur(result.phase, period=spurs.MASH_PERIOD)
    _, lines = spurs.long_fft(result.phase, FREF, spurs.LOWEST_HZ, spurs.MASH_PERIOD)
    row = {"case": case["name"], "sample": number, "x": x, "dbc": worst.dbc, "khz": worst.hz / 1e3,
           "kind": worst.kind, "line_dbc": float(lines.max()),
           "trim_error_pct": 100 * (result.state["trim_gain"] / dtc.gain - 1),
           "ratio_steps": int(np.count_nonzero(np.diff(result.ratio))),
           "sampler_trim": [int(result.samp_trim.min()), int(result.samp_trim.max())]}
    row.update(phase_figures(result, loop))
    return row


def worst_rows(rows):
    """The worst spur of each case and sample over its ratios."""
    worst = {}
    for row in rows:
        key = (row["case"], row["sample"])
        if key not in worst or row["dbc"] > worst[key]["dbc"]:
            worst[key] = row
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the signoff folder whose sample folders hold dtc.json")
    parser.add_argument("--case", action="append", required=True)
    parser.add_argument("--nominal", help="a json with the nominal DTC's delay of every code")
    parser.add_argument("--samples", help="sample numbers with commas between them (default every one)")
    parser.add_argument("--ratios", help="x values with commas between them (default the row's three)")
    parser.add_argument("--cycles", type=int, default=RECORD)
    parser.add_argument("--nint", type=int, default=23)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", required=True, help="json file for every replay's figures")
    args = parser.parse_args(argv)

    cases = [parse_case(text) for text in args.case]
    files = sample_files(args.runs)
    if args.samples:
        wanted = [int(n) for n in args.samples.split(",")]
        missing = sorted(set(wanted) - set(files))
        if missing:
            raise StudyError(f"no dtc.json for samples {missing}")
        files = {n: files[n] for n in wanted}
    ratios = [int(x) for x in args.ratios.split(",")] if args.ratios else RATIOS
    nominal = None if args.nominal is None else read_dtc(args.nominal).delay.tolist()

    jobs = [(case, number, read_dtc(path).delay.tolist(), nominal, args.nint, x, args.cycles)
            for case in cases for number, path in files.items() for x in ratios]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(replay_case, jobs))

    Path(args.out).write_text(json.dumps(rows, indent=1))
    for row in rows:
        print(f"{row['case']:>14} sample {row['sample']:2d} x = {row['x']:6d}: {row['dbc']:7.2f} dBc at "
              f"{row['khz']:8.2f} kHz {row['kind']:10s} line {row['line_dbc']:7.2f} phase {row['phase_rms_mrad']:6.2f} mrad "
              f"({row['jitter_fs']:6.1f} fs) residue {row['residue_rms_ps']:5.2f} ps "
              f"codes {row['code_min']}-{row['code_max']}")
    for (case, number), row in sorted(worst_rows(rows).items()):
        print(f"worst {case} sample {number} = {row['dbc']:.2f} dBc at x = {row['x']}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"mismatch study failed: {error}", file=sys.stderr)
        sys.exit(1)
