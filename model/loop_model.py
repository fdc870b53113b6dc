"""Behavioural loop in ngspice: OpenVAF oscillator and filter, charge-per-cycle pump,
tabled DTC, sampler with its offset and the logic through Verilator."""

import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/model"
TREF = 8e-9
M = 2**20
EDGE = 1e-12
PUMP_WINDOW = 1e-9
FORCE_OHMS = 2e3
RESIDUE_BITS = 31
RESIDUE_FRACTION = 16
USED_BITS = 20
USED_FRACTION = 12
SAMPLER_STEP = 1.5e-12
TRIM_CENTRE = 16
MAX_STEP = 0.5e-9
STEP_WIDTH = 0.1e-9
LOCK_CYCLES = 1200
BASELINE_CYCLES = 32
PSI_FARAD = 1e-9
LOGIC_SOURCES = ["rtl/gaitsynth_logic.sv"]

# register map of the logic (word address = paddr[5:2])
CONTROL, FREQUENCY, OVERRIDE, PRESET = 0x00, 0x04, 0x08, 0x18
ENABLE, DTC_ENABLE, LMS_ENABLE, GAIN_PRESET_VALID = 1 << 0, 1 << 2, 1 << 3, 1 << 6

# the logic's output ports, most significant bit first, as model/logic_cosim.v packs them
PORTS = {
    "status": ["lock", "fallback", "written", "vforce1", "vforce0"] + [f"band{i}" for i in (2, 1, 0)]
    + [f"bank{i}" for i in (2, 1, 0)] + [f"trim{i}" for i in range(4, -1, -1)],
    "control": ["bypass"] + [f"icp{i}" for i in range(6, -1, -1)] + [f"code{i}" for i in range(9, -1, -1)],
    "phase": [f"res{i}" for i in range(RESIDUE_BITS - 1, -1, -1)],
    "used": [f"used{i}" for i in range(USED_BITS - 1, -1, -1)],
}
PORT_LINE = re.compile(r"^VL_DATA\((\d*),(\w+),(\d+),(\d+)\)")
INPUTS = ["ref_clk", "div_clk", "quarter", "early", "rst_n"]


class ModelError(RuntimeError):
    pass


@dataclass
class Run:
    """One model run: ratio, register presets and start state."""
    nint: int
    frac: int
    writes: list
    vctrl0: float
    error0: float
    stop: float
    residue0: float = 0.0
    code0: int = 0
    bypass0: bool = False
    step_time: float = 0.0
    step: float = 0.0
    logic_sources: list = field(default_factory=lambda: list(LOGIC_SOURCES))

    @property
    def ratio(self):
        return self.nint + self.frac / M


def register_writes(nint, frac, setting, icp, gain_steps, lms=False):
    """APB writes that preset the ratio, the setting, the pump code and the DTC gain, then enable.

    With lms the gain is a starting point for the foreground trim, otherwise it is held
    as a preset and the trim is skipped. A gain of None leaves the register at its reset
    value, which only the trim can use.
    """
    if not 0 <= setting < 64 or not 0 <= icp < 128:
        raise ModelError(f"setting {setting} or pump code {icp} out of range")
    if gain_steps is None and not lms:
        raise ModelError("a held gain needs a preset")
    if gain_steps is not None and not 0 < gain_steps < 65536:
        raise ModelError(f"DTC gain {gain_steps:g} steps outside 0 to 65536")
    control = ENABLE | DTC_ENABLE | (LMS_ENABLE if lms else GAIN_PRESET_VALID)
    gain = [] if gain_steps is None else [(PRESET, int(round(gain_steps * 4096)))]
    return [
        (FREQUENCY, (nint << 20) | frac),
        (OVERRIDE, setting | 1 << 6 | icp << 8 | 1 << 15),
        *gain,
        (CONTROL, control),
    ]


def compile_blocks(folder):
    """OSDI libraries of the oscillator and the filter in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    built = {}
    for name in ("vco", "filter"):
        target = folder / f"{name}.osdi"
        proc = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0 or not target.exists():
            raise ModelError(f"openvaf failed on model/{name}.va: {proc.stdout[-400:]}")
        built[name] = target
    return built


def presets_header(run):
    count = len(run.writes)
    addresses = ", ".join(f"6'd{address}" for address, _ in run.writes) or "6'd0"
    values = ", ".join(f"32'd{value & 0xFFFFFFFF}" for _, value in run.writes) or "32'd0"
    size = max(count, 1)
    return "\n".join([
        f"localparam int NINT = {run.nint};",
        f"localparam int FRAC = {run.frac};",
        f"localparam int PRESET_COUNT = {count};",
        f"localparam logic [5:0] PRESET_ADDR [{size}] = '{{{addresses}}};",
        f"localparam logic [31:0] PRESET_DATA [{size}] = '{{{values}}};",
        "",
    ])


def compile_logic(run, folder):
    """Verilator library of the wrapper and the logic top, with the run's presets."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic_presets.vh").write_text(presets_header(run))
    shutil.copy(ROOT / "model/logic_cosim.v", folder / "logic_cosim.v")
    sources = []
    for source in run.logic_sources:
        path = Path(source) if Path(source).is_absolute() else ROOT / source
        if not path.exists():
            raise ModelError(f"logic source {path} is missing")
        sources.append(str(path))
    extra = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")
                   if str(p) not in sources and p.name != "loop_cosim.sv")
    if any(Path(s).parent != ROOT / "rtl" for s in sources):
        extra = []
    shutil.rmtree(folder / "logic_cosim_obj_dir", ignore_errors=True)
    # "--" ends ngspice's own options, so the rest reaches Verilator; the logic's lint
    # warnings stay in the log and do not stop the build
    proc = subprocess.run(["ngspice", "vlnggen", "--", "-Wno-fatal", f"+incdir+{folder}", "logic_cosim.v"]
                          + sources + extra,
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(proc.stdout)
    library = folder / "logic_cosim.so"
    if not library.exists() or "%Error" in proc.stdout:
        errors = [line for line in proc.stdout.splitlines() if "%Error" in line]
        raise ModelError("Verilator build of the logic failed: " + "; ".join(errors[:3]))
    return library, output_order(folder / "logic_cosim_obj_dir/outputs.h")


def output_order(path):
    """Output nodes in the order of the library's port table."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    nodes, seen = [], []
    for line in path.read_text().splitlines():
        m = PORT_LINE.match(line.strip())
        if not m:
            continue
        name, msb, lsb = m.group(2), int(m.group(3)), int(m.group(4))
        if name not in PORTS or msb - lsb + 1 != len(PORTS[name]) or lsb != 0:
            raise ModelError(f"{path}: unexpected port {name}[{msb}:{lsb}]")
        nodes += PORTS[name]
        seen.append(name)
    if sorted(seen) != sorted(PORTS):
        raise ModelError(f"{path}: ports {seen}, expected {sorted(PORTS)}")
    return nodes


def pwl_points(xs, ys):
    return ", ".join(f"{x:.6e}, {y:.6e}" for x, y in zip(xs, ys))


def charge_curve(pump, scale=1.0):
    """Pump charge per reference cycle against phase error, over the whole period.

    The measured points cover tens of picoseconds. Outside them the charge grows
    with the measured up or down current.
    """
    points = sorted(pump["charge"])
    errors = [e for e, _ in points]
    charges = [q for _, q in points]
    low, high = errors[0], errors[-1]
    errors = [-TREF / 2] + errors + [TREF / 2]
    charges = ([charges[0] - pump["idn"] * (low + TREF / 2)] + charges
               + [charges[-1] + pump["iup"] * (TREF / 2 - high)])
    return errors, [q * scale for q in charges]


def deck(params, run, logic, osdi):
    osc = params["oscillator"]
    lf = params["filter"]
    pump = params["pump"]
    dtc = params["dtc"]
    sampler = params["sampler"]
    ratio = run.ratio
    fc = ratio / TREF
    k_edge = TREF / (2 * math.pi * EDGE)

    errors, charges = charge_curve(pump)
    codes, delays = dtc["codes"], dtc["delays"]
    start_delay = dtc["bypass_delay"] if run.bypass0 else np.interp(run.code0, codes, delays)
    psi0 = run.residue0 + ratio * (start_delay / TREF - run.error0 / TREF)

    vlo, vmid, vhi = params.get("force_levels", (0.35, 0.6, 0.85))
    # the pump's legs are unit cells, so its charge scales with the code the logic drives
    unit = pump.get("unit_offset", 0)
    residue_terms = " + ".join(
        f"{-(2 ** (RESIDUE_BITS - 1)) if bit == RESIDUE_BITS - 1 else 2 ** bit}*v(res{bit})"
        for bit in range(RESIDUE_BITS))
    code_terms = " + ".join(f"{2 ** bit}*v(code{bit})" for bit in range(10))
    icp_terms = " + ".join(f"{2 ** bit}*v(icp{bit})" for bit in range(7))
    trim_terms = " + ".join(f"{2 ** bit}*v(trim{bit})" for bit in range(5))
    used_terms = " + ".join(
        f"{-(2 ** (USED_BITS - 1)) if bit == USED_BITS - 1 else 2 ** bit}*v(used{bit})" for bit in range(USED_BITS))
    library, order = logic
    outputs = " ".join(f"d_{name}" for name in order)
    levels = " ".join(order)

    return f"""* behavioural loop, Nint {run.nint}, x {run.frac}
.param tref={TREF:.6e}

* reference, its ramp and the pump window
vramp ramp 0 pulse(0 1 0 {TREF - EDGE:.6e} {EDGE:.1e} 0 {TREF:.6e})
vref ref_a 0 pulse(0 1 {TREF / 2 - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} {TREF / 2 - EDGE:.6e} {TREF:.6e})
vwin win 0 pulse(0 1 {TREF / 2:.6e} {EDGE:.1e} {EDGE:.1e} {PUMP_WINDOW - EDGE:.6e} {TREF:.6e})
vrst rst_a 0 pwl(0 0 0.5n 0 0.501n 1)

* oscillator and filter
nosc vctrl psi vco_model
.model vco_model vco_phase fc={fc:.9e} f0={osc['f0']:.9e} k1={osc['k1']:.6e} k2={osc['k2']:.6e}
+ vfit={osc['vfit']:.5f} cpin={osc.get('cpin', 15e-15):.4e}
nlf vcp vctrl zero lf_model
.model lf_model filter_ladder r1={lf['r1']:.6e} c1={lf['c1']:.6e} c2={lf['c2']:.6e} r3={lf['r3']:.6e}
+ c3={lf['c3']:.6e}

* residue, code and pump code from the logic
bres r 0 V = ({residue_terms}) / {2 ** RESIDUE_FRACTION}
bcode codev 0 V = {code_terms}
bicp icpv 0 V = {icp_terms}
btrim trimv 0 V = {trim_terms}
bused rused 0 V = ({used_terms}) / {2 ** USED_FRACTION}

* divided edge (r - psi)/fc after the reference, DTC delay added, in reference periods
bdly dly 0 V = v(bypass) > 0.5 ? {dtc['bypass_delay']:.6e} : pwl(v(codev), {pwl_points(codes, delays)})
bediv ediv 0 V = (v(r) - v(psi)) / {ratio:.9f}
be e 0 V = v(ediv) + v(dly) / {TREF:.6e} - floor(v(ediv) + v(dly) / {TREF:.6e} + 0.5)

* divided clock and the quarter clock for the residue, each only a logic input
bdiv div_a 0 V = 0.5 * (1 + tanh({k_edge:.1f} * sin(2 * pi * (time / {TREF:.6e} - 0.5 - v(ediv)))))
bquarter quarter_a 0 V = 0.5 * (1 + tanh({k_edge:.1f} * cos(2 * pi * (time / {TREF:.6e} - 0.5 - v(ediv)))))

* pump charge of the cycle, delivered in a window from the reference edge once the loop is closed
bq q 0 V = pwl(v(e) * {TREF:.6e}, {pwl_points(errors, charges)})
bpump 0 vcp I = v(q) * v(win) * v(written) * (v(icpv) + {unit}) / {pump['code'] + unit} / {PUMP_WINDOW:.3e}

* phase step: a charge on the psi node moves the divided edge late by the step
istep 0 psi pwl(0 0 {max(run.step_time, EDGE):.6e} 0 {max(run.step_time, EDGE) + STEP_WIDTH:.6e} {-run.step * fc * PSI_FARAD / STEP_WIDTH:.6e}
+ {max(run.step_time, EDGE) + 2 * STEP_WIDTH:.6e} 0)

* filter force
bforce 0 vcp I = v(vforce0) + v(vforce1) > 0.5 ?
+ ((v(vforce1) > 0.5 ? (v(vforce0) > 0.5 ? {vhi} : {vmid}) : {vlo}) - v(vcp)) / {FORCE_OHMS:g} : 0

* sampler: early when the divided edge is late, its clock moved by the trim
bearly early_a 0 V = 0.5 * (1 + tanh((v(e) * {TREF:.6e} + (v(trimv) - {TRIM_CENTRE}) * {sampler.get('step', SAMPLER_STEP):.4e}
+ - {sampler['offset']:.4e}) / {EDGE:.1e}))

* logic
abridge_in [ref_a div_a quarter_a early_a rst_a] [ref_clk div_clk quarter early rst_n] to_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
alogic [ref_clk div_clk quarter early rst_n] [{outputs}] logic
.model logic d_cosim simulation="{library}"
abridge_out [{outputs}] [{levels}] from_logic
.model from_logic dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p

.ic v(psi)={psi0:.9f} v(vcp)={run.vctrl0:.6f} v(vctrl)={run.vctrl0:.6f} v(zero)={run.vctrl0:.6f}

.control
pre_osdi {osdi['vco']}
pre_osdi {osdi['filter']}
tran {TREF / 2:.6e} {run.stop:.6e} 0 {MAX_STEP:.3e} uic
rusage everything
linearize v(e) v(vctrl) v(psi) v(lock) v(written) v(fallback) v(vforce0) v(vforce1) v(codev) v(r) v(icpv) v(trimv) v(bypass) v(q) v(rused)
wrdata model.txt v(e) v(vctrl) v(psi) v(lock) v(written) v(fallback) v(vforce0) v(vforce1) v(codev) v(r) v(icpv) v(trimv) v(bypass) v(q) v(rused)
.endc
.end
"""


RECORD = ["e", "vctrl", "psi", "lock", "written", "fallback", "vforce0", "vforce1", "code", "r", "icp", "trim",
          "bypass", "q", "used"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(params, run, folder, logic=None, osdi=None):
    """Run the model and return its record, one row a reference edge."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = osdi or compile_blocks(folder)
    logic = logic or compile_logic(run, folder / "logic")
    text = deck(params, run, logic, osdi)
    (folder / "model.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "model.txt").unlink(missing_ok=True)
    before = cpu_seconds()
    proc = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=dict(os.environ))
    cpu = cpu_seconds() - before
    (folder / "model.log").write_text(proc.stdout)
    failed = [line for line in proc.stdout.splitlines()
              if any(word in line.lower() for word in ("error", "timestep too small", "singular", "aborted"))]
    if proc.returncode != 0 or failed:
        raise ModelError(f"model run in {folder} failed (exit {proc.returncode}): " + "; ".join(failed[:3]))
    return read_record(folder / "model.txt", cpu)


def read_record(path, cpu=0.0):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(RECORD):
            raise ModelError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(RECORD)}")
        rows.append([float(f) for f in fields])
    if len(rows) < 4:
        raise ModelError(f"{path}: too few rows")
    data = np.array(rows)
    t = data[:, 0]
    # rows sit on multiples of half a period, so reference edges are the odd ones
    edges = np.nonzero(np.isclose(np.mod(t / TREF, 1.0), 0.5, atol=1e-6))[0]
    record = {name: data[edges, 2 * k + 1] for k, name in enumerate(RECORD)}
    record["t"] = t[edges]
    record["error"] = record["e"] * TREF
    record["cpu"] = cpu
    return record


def preset_writes(params, gain_scale=1.0, lms=False):
    """Register presets from the fitted blocks: setting, pump code and DTC gain.

    A gain_scale of None writes no gain, so the trim starts from the reset gain.
    """
    gain = None if gain_scale is None else TREF / params["dtc"]["lsb"] * gain_scale
    return register_writes(params["nint"], params["frac"], params["oscillator"]["setting"],
                           params["pump"]["code"], gain, lms=lms)


def closure(record):
    """Time at which the filter force lets go, with the presets written, and its row."""
    released = (record["written"] > 0.5) & (record["vforce0"] < 0.5) & (record["vforce1"] < 0.5)
    forced = np.nonzero(~released)[0]
    start = forced[-1] + 1 if forced.size else 0
    if start >= released.size:
        raise ModelError("the loop never closes: the filter is still forced at the end of the run")
    return float(record["t"][start]), int(start)


def phase_step_response(params, step_s, cycles, folder, lock_cycles=LOCK_CYCLES, baseline=BASELINE_CYCLES):
    """Phase error of each reference edge after a step of step_s, from lock.

    The loop closes from the preset codes, runs lock_cycles reference cycles and
    then takes the step, which makes the divided edge late by step_s. The result
    holds cycles errors in seconds, from the first edge after the step, less the
    mean error of the baseline cycles before it.
    """
    if not step_s != 0 or cycles < 1:
        raise ModelError("a phase step and one cycle or more are needed")
    step_cycle = lock_cycles
    run = Run(nint=params["nint"], frac=params["frac"], writes=preset_writes(params),
              vctrl0=params["oscillator"]["preset"], error0=0.0, stop=(step_cycle + cycles + 1) * TREF,
              step_time=(step_cycle + 0.7) * TREF, step=step_s)
    record = simulate(params, run, folder)
    edges = record["t"]
    after = np.nonzero(edges > run.step_time)[0]
    before = np.nonzero(edges < run.step_time)[0][-baseline:]
    if after.size < cycles or before.size < baseline:
        raise ModelError(f"the run holds {after.size} edges after the step and {before.size} before")
    return record["error"][after[:cycles]] - float(np.mean(record["error"][before]))
