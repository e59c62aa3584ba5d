import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import loop, noise, wrdata
from .decisions import crossings

ROOT = Path(__file__).resolve().parent.parent
STAGES = loop.STAGES
OUTPUTS = {"xs1": "s1", "xs2": "s2"}
SIDES = loop.SIDES
INPUT_GATES = ("inp", "inn")
TAIL_GATES = ("vbn", "vbnf")
CROSS_TAILS = ("tailx", "tailxf")

# name, period, MODE level
MODES = (("fast", 31.25e-9, 1), ("slow", 250e-9, 0))
# + and - bit read in each mode, each after a bit of the other sign as in the gain bench,
# because S1's ramp starts later after such a bit. Fast mode reads the gain bench's own bits,
# because the bias at the slow corner is still settling before them.
BITS = {"fast": (4, 5), "slow": (2, 1)}
STEPS_PER_PERIOD = 50

# part of each window that the straight lines are fitted over
FIT_SPAN = (0.3, 0.95)
FIT_POINTS = 400
SETTLED = 0.99
NOISE_WINDOW = 14.1e-9

BER_BITS = 3_000_000
BER_AMPLITUDE = 6e-3
BER_OFFSET = 2.5e-3
BER_SEED = 1

FAILED = re.compile(r"\berror\b|\babort|\bfail|timestep too small|singular matrix|no convergence",
                    re.IGNORECASE)
STOPPED = re.compile(r"\b(fatal|error)\b", re.IGNORECASE)
KIT_VERILOG = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")

NOTES = (
    "VOS_SA is taken as zero, because no run here measures the sampler's own offset",
    f"VN_IN is the .noise estimate of S1 at 32 Mb/s weighted by a {NOISE_WINDOW * 1e9:g} ns window",
    "VSAT1 and VSAT2 are the swing with the whole stage current on one side, 2 I T/C, not a fit",
    "FHP is the corner of the hpf bench; TBIAS puts 99 % of S1's input tail current where it is",
)


class Stopped(ValueError):
    pass


# devices of one stage, found by connection

def stage_devices(text, name="rx_integrator"):
    devices = loop.nmos_devices(text, name)
    found = {}
    for side, (cross, cascode) in loop.loop_devices(text, name).items():
        inputs = [device for device, drain, gate, source in devices
                  if gate in INPUT_GATES and side in (drain, source)
                  and "taili" in (drain, source)]
        if not inputs:
            raise ValueError(f"{name}: no input device on {side}")
        found[side] = {"input": inputs, "cross": cross, "cascode": cascode}
    for tail, nets in (("taili", ("taili",)), ("tailx", CROSS_TAILS)):
        names = [device for device, drain, gate, source in devices
                 if gate in TAIL_GATES and {drain, source} & set(nets)
                 and "vss" in (drain, source)]
        if not names:
            raise ValueError(f"{name}: no tail device on {tail}")
        found[tail] = names
    return found


# sums over the fingers of each side, one vector for each term of Gm
SIDE_TERMS = (("gm1", "input", "gm"), ("gds1", "input", "gds"), ("gm3", "cross", "gm"),
              ("gds3", "cross", "gds"), ("gm5", "cascode", "gm"), ("gmb5", "cascode", "gmb"),
              ("gds5", "cascode", "gds"), ("i5", "cascode", "ids"))

WAVES = ("v(clk)", "v(en)", "v(rxp)", "v(rxn)", "v(xdut.int1)", "v(xdut.int2)",
         "v(xdut.g1p)", "v(xdut.g1n)", "v(xdut.s1p)", "v(xdut.s1n)",
         "v(xdut.g2p)", "v(xdut.g2n)", "v(xdut.s2p)", "v(xdut.s2n)")


def term_name(stage, side, term):
    return f"{term}_{stage}{side}"


def stage_control(found, mode, period, level):
    probes = []
    sums = []
    for stage in STAGES:
        for side in SIDES:
            for term, role, quantity in SIDE_TERMS:
                names = [loop.probe(stage, device, quantity) for device in found[side][role]]
                probes += names
                sums.append((term_name(stage, side, term),
                             " + ".join(f"abs({name})" for name in names)))
        for tail in ("taili", "tailx"):
            names = [loop.probe(stage, device, "ids") for device in found[tail]]
            probes += names
            sums.append((f"{tail}_{stage}", " + ".join(f"abs({name})" for name in names)))

    lines = [f"alterparam per={period:.6g}", f"alterparam mode={level}", "reset"]
    lines.append("save " + " ".join(WAVES))
    lines += [f"save {name}" for name in dict.fromkeys(probes)]
    lines += [f"let tstop = tclk0 + {max(BITS[mode]) + 1.25}*per",
              f"let tstep = per/{STEPS_PER_PERIOD}",
              "tran $&tstep $&tstop"]
    lines += [f"let {name} = {expression}" for name, expression in sums]
    lines.append(f"wrdata stage_{mode}.txt " + " ".join(WAVES) + " "
                 + " ".join(name for name, _ in sums))
    return lines


def stage_deck(bench, found):
    body = loop.bench_body(bench)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for mode, period, level in MODES:
        lines += stage_control(found, mode, period, level)
    lines += [".endc", ".end"]
    return "\n".join(body + lines) + "\n"


def with_cells(text, header, netlist):
    """A plain bench deck run through the corner's header and netlist, on one thread."""
    title, _, rest = text.partition("\n")
    rest = rest.replace("$ROOT", str(ROOT))
    rest = re.sub(r"^\.control\s*$", ".control\nset num_threads=1", rest, count=1,
                  flags=re.MULTILINE | re.IGNORECASE)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# simulations

def simulate(folder, name, text, outputs=()):
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise Stopped(f"ngspice exited with {done.returncode}; see {folder}/{name}.log")
    bad = [line for line in log.splitlines() if FAILED.search(line)]
    if bad:
        raise Stopped(f"{name}: {bad[0].strip()}; see {folder}/{name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise Stopped(f"{name} wrote no {output}; see {folder}/{name}.log")
    return done.stdout


def printed(output, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
        if len(found) != 1:
            raise Stopped(f"{source} printed {len(found)} values of {name}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise Stopped(f"{source}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise Stopped(f"{source}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


# fitting

def edge_after(time, wave, level, rising, after, within):
    hits = crossings(time, wave, level, rising)
    hits = hits[(hits > after) & (hits < after + within)]
    if not hits.size:
        kind = "rise" if rising else "fall"
        raise ValueError(f"no {kind} within {within * 1e9:.4g} ns of {after * 1e9:.6g} ns")
    return hits[0]


def line(x, y):
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset


def ramp_fit(time, outp, outn, windows, inputs, current, reads=None, span=FIT_SPAN):
    """Droop and differential ramp of one stage over the windows of a + and a - bit.

    windows holds (start, end) of each window, inputs the differential input held in it and
    reads the instants at which the next block takes the output (the window ends by default).
    The difference of the two bits takes out the stage's offset.
    """
    time = np.asarray(time, dtype=float)
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    (on_plus, off_plus), (on_minus, off_minus) = windows
    reads = (off_plus, off_minus) if reads is None else reads
    width = min(off_plus - on_plus, off_minus - on_minus)
    step = inputs[0] - inputs[1]
    if not width > 0:
        raise ValueError("a window does not end after it starts")
    if step == 0:
        raise ValueError("the + and - bits put the same input on the stage")
    if not current > 0:
        raise ValueError(f"the side current is {current:.4g} A")

    grid = np.linspace(0, width, FIT_POINTS)
    diff = outp - outn
    common = (outp + outn) / 2
    ramp = (np.interp(on_plus + grid, time, diff) - np.interp(on_minus + grid, time, diff)) / step
    level = (np.interp(on_plus + grid, time, common) + np.interp(on_minus + grid, time, common)) / 2

    fitted = (grid >= span[0] * width) & (grid <= span[1] * width)
    rate, offset = line(grid[fitted], ramp[fitted])
    slope, _ = line(grid[fitted], level[fitted])
    if not rate > 0:
        raise ValueError(f"the differential ramp falls ({rate:.4g} per second per volt)")
    if not slope < 0:
        raise ValueError(f"the output common mode does not droop ({slope:.4g} V/s)")

    capacitance = current / -slope
    ends = np.interp([off_plus, off_minus], time, common)
    starts = np.interp([on_plus, on_minus], time, common)
    end_gain = (np.interp(off_plus, time, diff) - np.interp(off_minus, time, diff)) / step
    held_gain = (np.interp(reads[0], time, diff) - np.interp(reads[1], time, diff)) / step
    if not held_gain > 0:
        raise ValueError(f"the output read after the window has the wrong sign ({held_gain:.4g})")
    return {
        "rate": rate,
        "lag": -offset / rate,
        "capacitance": capacitance,
        "gm": rate * capacitance,
        "droop": float(np.mean(starts - ends)),
        "droop_rate": -slope,
        "end_gain": end_gain,
        "line_end_gain": rate * (width + offset / rate),
        "held_gain": held_gain,
        "effective": held_gain / rate,
        "width": width,
    }


GM_TERMS = ("gm1", "gds1", "gm3", "gds3", "gm5", "gmb5", "gds5")


def gm_formula(gm1, gds1, gm3, gds3, gm5, gmb5, gds5):
    cascode = gm5 + gmb5 + gds5
    return gm1 * cascode / (cascode + gds1 + gds3 - gm3)


def read_stage(path):
    table = wrdata.read_table(path, "time")
    names = [name.lower() for name in WAVES]
    for stage in STAGES:
        names += [term_name(stage, side, term) for side in SIDES for term, _, _ in SIDE_TERMS]
        names += [f"taili_{stage}", f"tailx_{stage}"]
    for name in names:
        wrdata.column(table, path, name)
    return table


def fit_mode(table, period, vdd, bits):
    time = table["time"]
    half = vdd / 2
    clk = table["v(clk)"]
    tclk0 = math.ceil(round(400e-9 / period, 6)) * period
    diff = {net: table[f"v(xdut.{net}p)"] - table[f"v(xdut.{net}n)"]
            for net in ("g1", "s1", "g2", "s2")}
    rx = table["v(rxp)"] - table["v(rxn)"]

    windows = {"xs1": [], "xs2": []}
    timing = {"td": [], "end1": [], "start2": [], "end2": []}
    for bit in bits:
        rise = edge_after(time, clk, half, True, tclk0 + bit * period - period / 4, period / 2)
        fall = edge_after(time, clk, half, False, rise, period)
        next_rise = edge_after(time, clk, half, True, fall, period)
        on1 = edge_after(time, table["v(xdut.int1)"], half, True, rise, period / 4)
        off1 = edge_after(time, table["v(xdut.int1)"], half, False, on1, period)
        on2 = edge_after(time, table["v(xdut.int2)"], half, True, off1 - period / 8, period / 4)
        off2 = edge_after(time, table["v(xdut.int2)"], half, False, next_rise - period / 8,
                          period / 4)
        windows["xs1"].append((on1, off1))
        windows["xs2"].append((on2, off2))
        timing["td"].append(on1 - rise)
        timing["end1"].append(off1 - fall)
        timing["start2"].append(on2 - fall)
        timing["end2"].append(off2 - next_rise)

    def at(wave, instants):
        return np.interp(instants, time, wave)

    middle = {stage: [(on + off) / 2 for on, off in windows[stage]] for stage in STAGES}
    g1 = at(diff["g1"], middle["xs1"])
    rx_mid = at(rx, middle["xs1"])
    g2 = at(diff["g2"], middle["xs2"])
    s1_held = at(diff["s1"], middle["xs2"])
    inputs = {"xs1": g1, "xs2": g2}
    reads = {"xs1": middle["xs2"], "xs2": [off for _, off in windows["xs2"]]}

    result = {"timing": {key: float(np.mean(value)) for key, value in timing.items()},
              "kin": (g1[0] - g1[1]) / (rx_mid[0] - rx_mid[1]),
              "kc": (g2[0] - g2[1]) / (s1_held[0] - s1_held[1])}
    for stage in STAGES:
        # operating point at mid-window, both bits
        sides = {side: {term: float(np.mean(at(table[term_name(stage, side, term)],
                                                middle[stage])))
                        for term, _, _ in SIDE_TERMS}
                 for side in SIDES}
        terms = {term: float(np.mean([sides[side][term] for side in SIDES]))
                 for term, _, _ in SIDE_TERMS}
        tails = {tail: float(np.mean(at(table[f"{tail}_{stage}"], middle[stage])))
                 for tail in ("taili", "tailx")}
        net = OUTPUTS[stage]
        fit = ramp_fit(time, table[f"v(xdut.{net}p)"], table[f"v(xdut.{net}n)"],
                       windows[stage], inputs[stage], terms["i5"], reads[stage])
        fit.update(terms)
        fit.update(tails)
        fit["gm_op"] = float(np.mean([gm_formula(**{term: point[term] for term in GM_TERMS})
                                      for point in sides.values()]))
        fit["match_pct"] = 100 * (fit["gm"] / fit["gm_op"] - 1)
        fit["window_start"] = float(np.mean([on for on, _ in windows[stage]]))
        fit["settled"] = tails["taili"]
        result[stage] = fit
    return result


def bias_time(table, settled, vdd):
    """Time constant that puts 99 % of the settled input tail current of S1 where it is.

    The bias starts late and then rises steeply, so a constant taken at 63 % would leave the
    model's stages short of current when the gain bench reads them at the slow corner.
    """
    time = table["time"]
    enable = edge_after(time, table["v(en)"], vdd / 2, True, 0, time[-1])
    reached = crossings(time, table["taili_xs1"], SETTLED * settled, True)
    reached = reached[reached > enable]
    if not settled > 0 or not reached.size:
        raise ValueError("the bias current does not settle after EN")
    return (reached[0] - enable) / -math.log(1 - SETTLED)


def parameters(fits, vdd, corner_hz, noise_rms, bias_s):
    fast = fits["fast"]
    values = {"VDD": vdd, "TD": fast["timing"]["td"], "FHP": corner_hz,
              "KIN": float(np.mean([fits[mode]["kin"] for mode, _, _ in MODES])),
              "KC": float(np.mean([fits[mode]["kc"] for mode, _, _ in MODES])),
              "VOS_SA": 0.0, "TBIAS": bias_s, "VN_IN": noise_rms}
    limits = {1: [], 2: []}
    for mode, period, _ in MODES:
        fit = fits[mode]
        timing = fit["timing"]
        key = mode.upper()
        for number, stage in enumerate(STAGES, start=1):
            stage_fit = fit[stage]
            values[f"GM{number}_{key}"] = stage_fit["gm"]
            values[f"C{number}_{key}"] = stage_fit["capacitance"]
            values[f"I{number}_{key}"] = stage_fit["i5"]
            window = period / 2 - (timing["td"] if number == 1 else 0.0)
            limits[number].append(2 * stage_fit["i5"] * window / stage_fit["capacitance"])
        # the model's windows run between clock edges and its stages hold what they reach.
        # S1 gives up part of its output as its window closes, so each lag is the window less
        # the time that the fitted ramp takes to reach the output as the next block reads it.
        values[f"TAU1_{key}"] = period / 2 - timing["td"] - fit["xs1"]["effective"]
        values[f"TAU2_{key}"] = period / 2 - fit["xs2"]["effective"]
    # full imbalance, the whole stage current on one side
    values["VSAT1"] = min(limits[1])
    values["VSAT2"] = min(limits[2])
    return values


def predicted_gain_db(values, mode, period):
    key = mode.upper()
    first = values[f"GM1_{key}"] / values[f"C1_{key}"] * (period / 2 - values["TD"]
                                                          - values[f"TAU1_{key}"])
    second = values[f"GM2_{key}"] / values[f"C2_{key}"] * (period / 2 - values[f"TAU2_{key}"])
    return 20 * math.log10(values["KIN"] * first * values["KC"] * second)


# the model in Icarus

def kit_files():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise Stopped("PDK_ROOT is not set, so the kit's cell models cannot be found")
    files = [Path(kit) / name for name in KIT_VERILOG]
    for path in files:
        if not path.is_file():
            raise Stopped(f"no {path}")
    return [str(path) for path in files]


def icarus(folder, top, values, runs):
    folder = Path(folder)
    sources = [ROOT / "model" / f"{top}.sv", ROOT / "model" / "rx_model.sv",
               ROOT / "rtl" / "rx_ctrl.sv"]
    for path in sources:
        if not path.is_file():
            raise Stopped(f"no {path}")
    binary = folder / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    settings = [f"-P{top}.{name}={value:.9g}" if name != "SEED" else f"-P{top}.{name}={value:d}"
                for name, value in values.items()]
    command = (["iverilog", "-g2012", "-gno-specify", "-I", str(ROOT / "model"), "-s", top,
                "-o", str(binary)] + settings
               + [str(path) for path in sources] + kit_files())
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + done.stdout
                                               + done.stderr)
    if done.returncode or not binary.is_file():
        raise Stopped(f"iverilog exited with {done.returncode}; see {folder}/{top}.compile.log")

    outputs = []
    for name, plusargs, figures in runs:
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                              capture_output=True, text=True)
        log = folder / f"{name}.log"
        log.write_text(done.stdout + done.stderr)
        if done.returncode:
            raise Stopped(f"vvp exited with {done.returncode}; see {log}")
        if STOPPED.search(done.stdout + done.stderr):
            raise Stopped(f"{name} reported an error; see {log}")
        outputs.append(printed(done.stdout, figures, name))
    return outputs


# the whole bench

def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise Stopped("SIGNOFF_VDD is not set to a number") from None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(header, netlist, top, folder, vdd=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner() if vdd is None else vdd
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    top = Path(top).resolve()
    for path in (header, netlist, top):
        if not path.is_file():
            raise Stopped(f"no {path}")

    spent = {}
    start = cpu_seconds()

    def mark(step):
        spent[step] = cpu_seconds() - start - sum(spent.values())

    # stage runs
    found = stage_devices(netlist.read_text())
    text = stage_deck(ROOT / "bench" / "model.sp", found)
    text = text.replace("$HEADER", str(header)).replace("$NETLIST", str(netlist))
    text = text.replace("$TOP", str(top))
    simulate(folder, "model", text, [f"stage_{mode}.txt" for mode, _, _ in MODES])
    fits = {}
    tables = {}
    for mode, period, _ in MODES:
        tables[mode] = read_stage(folder / f"stage_{mode}.txt")
        fits[mode] = fit_mode(tables[mode], period, vdd, BITS[mode])
    bias_s = bias_time(tables["fast"], fits["fast"]["xs1"]["settled"], vdd)
    mark("stages")

    # input coupling corner and noise
    hpf = simulate(folder, "model_hpf",
                   with_cells((ROOT / "bench" / "hpf.sp").read_text(), header, netlist))
    corner_hz = printed(hpf, ["corner_khz"], "the hpf run")["corner_khz"] * 1e3
    simulate(folder, "model_noise",
             with_cells((ROOT / "bench" / "noise.sp").read_text(), header, netlist),
             ["noise_fast.txt", "noise_slow.txt"])
    density = wrdata.read_table(folder / "noise_fast.txt", "frequency")
    noise_rms = noise.window_rms(density["frequency"],
                                 wrdata.column(density, folder / "noise_fast.txt",
                                               "inoise_spectrum"),
                                 NOISE_WINDOW)
    mark("hpf_noise")

    values = parameters(fits, vdd, corner_hz, noise_rms, bias_s)
    (folder / "model_parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    (folder / "model_fit.json").write_text(json.dumps(fits, indent=1) + "\n")

    # transistors
    output = simulate(folder, "model_gain",
                      with_cells((ROOT / "bench" / "gain.sp").read_text(), header, netlist),
                      ["waves_fast.txt", "waves_slow.txt"])
    transistor = printed(output, ["fast_db", "slow_db"], "the gain run")
    mark("gain")

    # model
    quiet = dict(values, VN_IN=0.0, VOS_IN=0.0)
    gain_fast, gain_slow = icarus(folder, "gain_tb", quiet, [
        ("gain_tb_fast", ["+mode=1"], ["gain_db", "cm_v"]),
        ("gain_tb_slow", ["+mode=0"], ["gain_db", "cm_v"])])
    mark("gain_tb")
    noisy = dict(values, VOS_IN=BER_OFFSET, SEED=BER_SEED)
    (ber,) = icarus(folder, "ber_tb", noisy, [
        ("ber_tb", [f"+bits={BER_BITS}", f"+amp={BER_AMPLITUDE:g}", "+mode=1"],
         ["bits", "errors", "ber"])])
    mark("ber_tb")
    (folder / "model_times.txt").write_text(
        "".join(f"{step}_s = {seconds:.4g}\n" for step, seconds in spent.items()))
    if ber["bits"] < BER_BITS:
        raise Stopped(f"the error-rate run counted {ber['bits']:.0f} bits of {BER_BITS}")
    if abs(ber["ber"] - ber["errors"] / ber["bits"]) > 1e-3 * max(ber["ber"], 1 / ber["bits"]):
        raise Stopped("the error-rate run printed a ber that is not errors over bits")

    figures = {}
    for mode, _, _ in MODES:
        for number, stage in enumerate(STAGES, start=1):
            fit = fits[mode][stage]
            label = f"s{number}_{mode}"
            figures[f"{label}_gm_us"] = fit["gm"] * 1e6
            figures[f"{label}_gm_op_us"] = fit["gm_op"] * 1e6
            figures[f"{label}_gm_match_pct"] = fit["match_pct"]
            figures[f"{label}_c_ff"] = fit["capacitance"] * 1e15
            figures[f"{label}_i_ua"] = fit["i5"] * 1e6
            figures[f"{label}_tau_ns"] = values[f"TAU{number}_{mode.upper()}"] * 1e9
            figures[f"{label}_droop_mv"] = fit["droop"] * 1e3
    figures["kin"] = values["KIN"]
    figures["kc"] = values["KC"]
    figures["td_ns"] = values["TD"] * 1e9
    figures["fhp_khz"] = corner_hz / 1e3
    figures["tbias_ns"] = bias_s * 1e9
    figures["noise_uv"] = noise_rms * 1e6
    figures["model_fast_db"] = gain_fast["gain_db"]
    figures["model_slow_db"] = gain_slow["gain_db"]
    figures["transistor_fast_db"] = transistor["fast_db"]
    figures["transistor_slow_db"] = transistor["slow_db"]
    figures["gain_error_db"] = max(abs(gain_fast["gain_db"] - transistor["fast_db"]),
                                   abs(gain_slow["gain_db"] - transistor["slow_db"]))
    figures["bits"] = ber["bits"]
    figures["errors"] = ber["errors"]
    figures["ber"] = ber["ber"]
    figures["cpu_s"] = cpu_seconds()
    return figures, NOTES


def ber_curve(parameters, folder, amplitudes, bits):
    """Error counts of the fitted model at each amplitude, with the bench's offset and seed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = json.loads(Path(parameters).read_text())
    noisy = dict(values, VOS_IN=BER_OFFSET, SEED=BER_SEED)
    runs = [(f"ber_{amplitude * 1e3:g}mv", [f"+bits={bits}", f"+amp={amplitude:g}", "+mode=1"],
             ["bits", "errors", "ber"]) for amplitude in amplitudes]
    return [(amplitude, result) for amplitude, result in
            zip(amplitudes, icarus(folder, "ber_tb", noisy, runs))]
