"""The spur replay against the ngspice model on one shared window of reference cycles.

Both run from the same fitted blocks. The model closes its loop from the preset codes with the
gain held, and the replay starts from the model's state a little before the window, driven by
the residues and DTC codes that the logic gave the model, so every difference comes from the
loop's equations.
"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import replay, spurs  # noqa: E402
from model.loopgain import TREF, Filter  # noqa: E402

NINT = 23
FRAC = replay.M // 4 + 1
WINDOW = 2**16
# rows from the loop's closure to the lead-in, and the replay's lead-in before the window
SETTLE_CYCLES = 2048
LEAD_CYCLES = 512
# the model bench's lock run closes the loop well inside this many cycles
CLOSE_CYCLES = 1600
# A step of the residue record further than this from a whole number of cycles less x/M is taken
# for a garbled record rather than for the interpolation error of its step signal.
RESIDUE_TOLERANCE = 0.1
OUTPUT = ROOT / "build/replay_check"


class CheckError(ValueError):
    pass


# comparison

def records(model_phase, replay_phase):
    """Both phase records as float arrays of one length, each checked as spurs.py checks it."""
    first = np.asarray(model_phase)
    second = np.asarray(replay_phase)
    if first.shape != second.shape:
        raise CheckError(f"model record {first.shape} and replay record {second.shape} differ in length")
    lowest = 2 * spurs.FREF / first.size if first.size else spurs.LOWEST_HZ
    return (spurs.check_record(first, spurs.FREF, lowest, spurs.WINDOW),
            spurs.check_record(second, spurs.FREF, lowest, spurs.WINDOW), lowest)


def compare(model_phase, replay_phase, model_error=None, replay_error=None):
    """Largest spur of each record and their agreement.

    The lowest tone is two periods of the window, since the window is far shorter than the
    MASH period. The records are compared after each loses its own mean, because the model's
    phase carries the lock point's offset and the replay's does not.
    """
    model, replica, lowest = records(model_phase, replay_phase)
    model_spur = spurs.worst_spur(model, lowest_hz=lowest)
    replay_spur = spurs.worst_spur(replica, lowest_hz=lowest)
    difference = (model - model.mean()) - (replica - replica.mean())
    result = {
        "model_dbc": model_spur.dbc,
        "model_khz": model_spur.hz / 1e3,
        "model_wandering": int(model_spur.kind == "wandering"),
        "replay_dbc": replay_spur.dbc,
        "replay_khz": replay_spur.hz / 1e3,
        "replay_wandering": int(replay_spur.kind == "wandering"),
        "spur_difference_db": replay_spur.dbc - model_spur.dbc,
        "phase_rms_model_mrad": 1e3 * float(model.std()),
        "phase_rms_difference_mrad": 1e3 * float(np.sqrt(np.mean(difference**2))),
    }

    # replay's level at the model's spur, read the way that spur was found, so that two close
    # spurs of nearly equal size are not taken for a disagreement in frequency
    result["replay_at_model_dbc"] = level_at(replica, model_spur, lowest)

    if model_error is not None or replay_error is not None:
        first, second, _ = records(model_error, replay_error)
        error_difference = (first - first.mean()) - (second - second.mean())
        result.update({
            "error_mean_model_ps": 1e12 * float(first.mean()),
            "error_mean_replay_ps": 1e12 * float(second.mean()),
            "error_rms_model_ps": 1e12 * float(first.std()),
            "error_rms_replay_ps": 1e12 * float(second.std()),
            "error_rms_difference_ps": 1e12 * float(np.sqrt(np.mean(error_difference**2))),
        })
    return result


def level_at(record, spur, lowest):
    """Sideband level of record at the frequency of spur, by the long FFT or the spectrogram."""
    if spur.kind == "wandering":
        _, hz, table = spurs.spectrogram(record, spurs.FREF)
        return float(table[:, int(np.argmin(np.abs(hz - spur.hz)))].max())
    hz, levels = spurs.long_fft(record, spurs.FREF, lowest)
    return float(levels[int(np.argmin(np.abs(hz - spur.hz)))])


def rebuilt_residue(residue, x):
    """Residue in units of 1/M from the record's first value and whole-cycle steps less x/M.

    The record's residue is a step signal resampled on a uniform grid, which leaves errors of
    up to a few 1e-3 cycles that the model itself never saw, so only the number of whole cycles
    of each step is read from it.
    """
    residue = np.asarray(residue, dtype=float)
    if residue.ndim != 1 or residue.size < 2 or not np.all(np.isfinite(residue)):
        raise CheckError("the residue record needs two or more finite samples")
    step = np.diff(residue) + x / replay.M
    whole = np.round(step)
    if np.any(np.abs(step - whole) > RESIDUE_TOLERANCE):
        raise CheckError(f"a residue step is {np.max(np.abs(step - whole)):.3g} cycles from x's modulator")
    first = int(np.round(residue[0] * replay.M))
    return first + np.concatenate(([0], np.cumsum(whole.astype(np.int64) * replay.M - x)))


def error_of(residue, psi, codes, loop, dtc):
    """Phase error at each reference edge from the residue, the oscillator phase and the code,
    as the model's divided edge forms it."""
    edge = (np.asarray(residue) / replay.M - np.asarray(psi)) / loop.ratio + dtc.delay[np.asarray(codes)] / TREF
    return (edge - np.floor(edge + 0.5)) * TREF


# replay from the model's blocks and state

def replay_blocks(blocks, x):
    from model import loop_model

    osc, lf, pump, table = blocks["oscillator"], blocks["filter"], blocks["pump"], blocks["dtc"]
    loop = replay.Loop(nint=blocks["nint"], x=x, lf=Filter(**lf), kvco=osc["kvco"],
                       charge_curve=loop_model.charge_curve(pump), trim=False)
    dtc = replay.Dtc.from_table(dict(zip(table["codes"], table["delays"])), table["bypass_delay"])
    return loop, dtc


def window_rows(record, window=WINDOW, settle=SETTLE_CYCLES, lead=LEAD_CYCLES):
    """First row of the replay's lead-in and of the shared window, after the loop has closed."""
    from model import loop_model

    _, closed = loop_model.closure(record)
    start = closed + settle
    first = start + lead
    rows = record["t"].size
    if first + window > rows:
        raise CheckError(f"the model holds {rows} edges, the window needs {first + window}")
    span = slice(start, first + window)
    for flag, wanted in (("written", 1), ("lock", 1), ("fallback", 0), ("bypass", 0)):
        if np.any(np.round(record[flag][span]) != wanted):
            raise CheckError(f"{flag} is not {wanted} over the whole window")
    return start, first


def run_replay(blocks, record, x, start, first, window=WINDOW, driven=True):
    """Replay from the model's state at row start; the records cover the window from row first.

    Driven, it takes the residues and DTC codes that the logic gave the model. Otherwise it runs
    its own modulator and code path, as the spur bench does, and only the analog state is shared.
    """
    from model import loop_model

    loop, dtc = replay_blocks(blocks, x)
    rows = slice(start, first + window)
    cycles = first + window - start
    fed = {}
    if driven:
        # whole cycles of residue only move the lock point's phase, so they are taken off
        residue = rebuilt_residue(record["r"][rows], x)
        fed = {"residue": residue - residue[0] // replay.M * replay.M,
               "codes": np.round(record["code"][rows]).astype(np.int64)}
    gain = loop_model.preset_writes(blocks)[2][1] / replay.GAIN_SCALE

    # filter nodes at the model's vctrl, and the phase that gives the model's first error; the
    # error falls by one oscillator period for each cycle of phase
    deviation = float(record["vctrl"][start] - blocks["oscillator"]["preset"])
    state = {"v0": deviation, "v1": deviation, "v2": deviation, "phi": 0.0, "g": gain}
    trial = replay.run(loop, dtc, 1, start=state, **{name: values[:1] for name, values in fed.items()})
    state["phi"] = float(trial.error[0] - record["error"][start]) / loop.tvco

    return replay.run(loop, dtc, cycles, start=state, record_from=first - start, **fed)


# stages

def plain(value):
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} can't be saved with the blocks")


def save_blocks(blocks, path):
    Path(path).write_text(json.dumps(blocks, indent=1, default=plain))


def load_blocks(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} is missing")
    return json.loads(path.read_text())


def run_model(blocks, folder, window):
    from model import loop_model

    stop = (CLOSE_CYCLES + SETTLE_CYCLES + LEAD_CYCLES + window + 1) * TREF
    run = loop_model.Run(nint=blocks["nint"], frac=blocks["frac"], writes=loop_model.preset_writes(blocks),
                         vctrl0=blocks["oscillator"]["preset"], error0=0.0, stop=stop)
    return loop_model.simulate(blocks, run, folder)


def figures(values):
    import spice

    for name, value in values.items():
        spice.figure(name, value)


def check(args):
    import spice
    from model import fit, loop_model

    c = spice.corner()
    folder = Path(c["dir"])
    cpu = loop_model.cpu_seconds()
    if args.blocks:
        blocks = load_blocks(args.blocks)
        if blocks["nint"] != args.nint or blocks["frac"] != args.frac:
            raise CheckError(f"{args.blocks} holds Nint {blocks['nint']} and x {blocks['frac']}")
    else:
        blocks = fit.measure_blocks(c, folder / "blocks")
    save_blocks(blocks, folder / "blocks.json")
    if args.blocks_only:
        return
    fit_cpu = loop_model.cpu_seconds() - cpu

    if args.model:
        record = loop_model.read_record(args.model)
        model_cpu = 0.0
    else:
        record = run_model(blocks, folder / "model", args.cycles)
        model_cpu = record["cpu"]
    start, first = window_rows(record, args.cycles)
    window = slice(first, first + args.cycles)

    driven = run_replay(blocks, record, args.frac, start, first, args.cycles)
    free = run_replay(blocks, record, args.frac, start, first, args.cycles, driven=False)
    phase = 2 * np.pi * record["psi"][window]
    error = record["error"][window]
    codes = np.round(record["code"][window]).astype(np.int64)
    residue = rebuilt_residue(record["r"][window], args.frac)
    loop, dtc = replay_blocks(blocks, args.frac)
    formed = error_of(residue, record["psi"][window], codes, loop, dtc)
    if not np.array_equal(driven.code, codes):
        raise CheckError("the driven replay did not keep the model's codes")
    result = compare(phase, driven.phase, error, driven.error)
    free_result = compare(phase, free.phase, error, free.error)
    np.savez_compressed(folder / "records.npz", model_phase=phase, replay_phase=driven.phase,
                        model_error=error, replay_error=driven.error, model_code=codes,
                        free_phase=free.phase, free_error=free.error, free_code=free.code)

    figures({"window_cycles": args.cycles, "window_first_row": first, **result})
    figures({f"free_{name}": free_result[name] for name in
             ("replay_dbc", "replay_khz", "replay_wandering", "spur_difference_db", "error_mean_replay_ps",
              "error_rms_replay_ps")})
    figures({
        "residue_record_largest": float(np.max(np.abs(record["r"][window] - residue / replay.M))),
        "drive_error_rms_ps": 1e12 * float(np.sqrt(np.mean((formed - error) ** 2))),
        "vctrl_offset_mv": 1e3 * float(np.mean(record["vctrl"][window]) - blocks["oscillator"]["preset"]),
        "fit_cpu_s": fit_cpu,
        "model_cpu_s": model_cpu,
        "model_cpu_ms_per_cycle": 1e3 * model_cpu / max(record["t"].size, 1),
    })


def launch(args):
    """Through signoff sim at the slow corner, with a configuration of this one bench."""
    # signoff takes figures only from a command that reads the corner's netlist, which the
    # block fits do
    if args.blocks or args.model:
        raise CheckError("--blocks and --model serve hand runs with the corner's SIGNOFF_HEADER set")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in ("command.log", "blocks.json", "records.npz"):
        (OUTPUT / name).unlink(missing_ok=True)
    command = f"python3 model/replay_check.py --cycles {args.cycles} --nint {args.nint} --frac {args.frac}"
    if args.blocks_only:
        command += " --blocks-only"
    # the same blocks as the model bench, whose fits the check repeats
    benches = tomllib.loads((ROOT / "signoff/gaitsynth.toml").read_text())["bench"]
    cells = next(bench["cell"] for bench in benches if bench["name"] == "model")
    config = OUTPUT / "replay_check.toml"
    config.write_text(f"""include = "signoff/gaitsynth.toml"

[[bench]]
name = "replay_check"
cell = {json.dumps(cells)}
command = "{command}"
minutes = 180
""")
    proc = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "replay_check", "--corner", args.corner],
                          cwd=ROOT)
    # signoff empties the bench's folder at every run, so keep what this one left
    runs = sorted((ROOT / "build/signoff/replay_check.sim.replay_check/spec/replay_check").glob(f"{args.corner}*"))
    for run in runs:
        for name in ("command.log", "blocks.json", "records.npz"):
            if (run / name).exists():
                shutil.copy(run / name, OUTPUT / name)
    # the fits alone print no figure, which signoff counts as a failed run
    if args.blocks_only and (OUTPUT / "blocks.json").exists():
        print(f"fitted blocks in {OUTPUT / 'blocks.json'}")
        return
    if proc.returncode != 0 or not runs:
        raise CheckError(f"signoff sim exit {proc.returncode}; see {OUTPUT}")
    print((OUTPUT / "command.log").read_text())


# the spur figure's differences, one at a time

def old_replay(revision):
    """The replay module as it stood at revision, imported under its own name."""
    import importlib.util
    source = subprocess.run(["git", "show", f"{revision}:model/replay.py"], cwd=ROOT, capture_output=True,
                            text=True)
    if source.returncode != 0:
        raise CheckError(f"no model/replay.py at {revision}: {source.stderr.strip()}")
    path = OUTPUT / "replay_old.py"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path.write_text(source.stdout)
    spec = importlib.util.spec_from_file_location("replay_old", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_tables(bench):
    """Delay of every code three ways: linear between every 64th code, between every 32nd, and
    built from the coarse settings and the fine bits."""
    table = {int(code): delay for code, delay in bench["table"].items()}
    every = {step: {code: table[code] for code in list(range(0, 1023, step)) + [1023]} for step in (64, 32)}
    sparse, dense = (replay.Dtc.from_table(every[step]).delay for step in (64, 32))
    return {"every64": sparse, "every32": dense, "bits": np.asarray(bench["delay"])}


def held_gain(delay):
    """Tref over the least-squares step of the table's own codes, the gain that the check holds."""
    codes = np.arange(replay.CODES)
    return TREF / float(np.polyfit(codes, delay, 1)[0])


def gap_cases(bench, model_blocks=None):
    """Each run of the study: its name, replay (old or new), DTC table, pump, loop values and
    whether the gain is held rather than trimmed."""
    from model.loopgain import ADOPTED
    from model.pump_code import loop_gain

    settings, pump, sampler = bench["settings"], bench["pump"], bench["sampler"]
    n = NINT + FRAC / replay.M
    design = {"kvco": settings["kvco"], "loop_gain": loop_gain(settings["code"], settings["kvco"], n), "lf": ADOPTED}
    five = [(e, q) for e, q in zip(pump["errors"], pump["charges"]) if round(abs(e) * 1e12) in (0, 8, 40)]
    curve_five = {"charge_curve": whole_curve([e for e, _ in five], [q for _, q in five], pump["up"], pump["down"])}
    curve_all = {"charge_curve": whole_curve(pump["errors"], pump["charges"], pump["up"], pump["down"])}
    sampler_new = {"sampler_offset": sampler["offset"], "sampler_step": sampler["step"]}
    cases = [
        ("bench as before: 33 codes, linear pump, float trim", "old", "every32", {}, design, False),
        ("  gain held", "old", "every32", {}, design, True),
        ("  17 codes", "old", "every64", {}, design, False),
        ("  pump curve, five points", "old", "every32", curve_five, design, False),
        ("  17 codes, five-point pump curve, gain held", "old", "every64", curve_five, design, True),
        ("  every code from coarse and fine", "old", "bits", {}, design, False),
        ("trim of the logic: 33 codes, linear pump", "new", "every32", {}, design, False),
        ("  every code from coarse and fine", "new", "bits", {}, design, False),
        ("  every code, measured pump curve", "new", "bits", curve_all, design, False),
        ("  every code, pump curve, sampler offset and step", "new", "bits", {**curve_all, **sampler_new}, design,
         False),
    ]
    if model_blocks is not None:
        from model import loop_model
        osc, lf = model_blocks["oscillator"], model_blocks["filter"]
        table = model_blocks["dtc"]
        model_delay = replay.Dtc.from_table(dict(zip(table["codes"], table["delays"]))).delay
        fitted = {"kvco": osc["kvco"], "loop_gain": design["loop_gain"], "lf": Filter(**lf)}
        model_curve = {"charge_curve": loop_model.charge_curve(model_blocks["pump"])}
        cases += [
            ("model blocks, gain held", "old", model_delay, model_curve, fitted, True),
            ("  float trim", "old", model_delay, model_curve, fitted, False),
            ("  bench's 33 codes", "old", "every32", model_curve, fitted, True),
            ("  linear pump", "old", model_delay, {}, fitted, True),
            ("  design filter and bench oscillator", "old", model_delay, model_curve, design, True),
        ]
    return cases


def whole_curve(errors, charges, up, down):
    half = TREF / 2
    return ([-half] + list(errors) + [half],
            [charges[0] - down * (errors[0] + half)] + list(charges) + [charges[-1] + up * (half - errors[-1])])


def gap(args):
    bench = json.loads(Path(args.gap).read_text())
    model_blocks = load_blocks(args.model_blocks) if args.model_blocks else None
    old = old_replay(args.old_replay)
    tables = bench_tables(bench)
    settle = 2**13
    for name, version, table, pump, loop_values, held in gap_cases(bench, model_blocks):
        delay = tables[table] if isinstance(table, str) else table
        module = old if version == "old" else replay
        loop = module.Loop(nint=NINT, x=args.frac, trim=not held, **loop_values, **pump)
        dtc = module.Dtc(delay)
        if held:
            result = module.run(loop, dtc, settle + args.record, gain=held_gain(delay), record_from=settle)
        else:
            result = module.spur_run(loop, dtc, args.record, settle_cycles=settle)
        period = spurs.MASH_PERIOD if args.record % spurs.MASH_PERIOD == 0 else None
        worst = spurs.worst_spur(result.phase, lowest_hz=2 * spurs.FREF / args.record, period=period)
        print(f"{name:55s} {worst.dbc:7.2f} dBc at {worst.hz / 1e3:8.3f} kHz {worst.kind:10s} "
              f"error {1e12 * float(result.error.std()):.3f} ps rms, gain {float(np.mean(result.gain)):.1f} "
              f"of {dtc.gain:.1f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=WINDOW)
    parser.add_argument("--nint", type=int, default=NINT)
    parser.add_argument("--frac", type=int, default=FRAC)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--blocks", help="fitted blocks of an earlier run at the same corner and ratio")
    parser.add_argument("--blocks-only", action="store_true")
    parser.add_argument("--model", help="model.txt of an earlier model run from those blocks")
    parser.add_argument("--gap", help="blocks.json of a spur bench run: replay the spur figure's differences")
    parser.add_argument("--model-blocks", help="with --gap, the model bench's fitted blocks")
    parser.add_argument("--old-replay", default="HEAD", help="with --gap, the revision of the float trim's replay")
    parser.add_argument("--record", type=int, default=2**21, help="with --gap, cycles of each record")
    args = parser.parse_args(argv)
    if args.gap:
        gap(args)
        return
    if args.cycles < 2 * spurs.WINDOW:
        raise CheckError(f"a window of {args.cycles} cycles is shorter than two spectrogram windows")

    # the fits read the ratio from the environment, as they do under a row of the spur bench
    os.environ["SIGNOFF_NINT"] = str(args.nint)
    os.environ["SIGNOFF_FRAC"] = str(args.frac)
    if "SIGNOFF_HEADER" in os.environ:
        check(args)
    else:
        launch(args)


if __name__ == "__main__":
    from model import loop_model
    try:
        main()
    except (ValueError, loop_model.ModelError, RuntimeError) as error:
        print(f"replay check failed: {error}", file=sys.stderr)
        sys.exit(1)
