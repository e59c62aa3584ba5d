import math
import re
import subprocess
from pathlib import Path

NMOS = "sg13_lv_nmos"
STAGES = ("xs1", "xs2")
SIDES = ("pp", "pn")
CASCODE_GATES = ("vcas", "vcasf")
MODES = (("31.25n", 1), ("250n", 0))
MODE_NAMES = {1: "fast", 0: "slow"}

# balancing search in volts; SLOPE guesses S2's imbalance per volt of input for the first step
TOLERANCE = 1e-3
LARGEST_STEP = 10e-3
SLOPE = 40.0


def subckt_lines(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None and not keyword.startswith("*"):
            body.append(words)
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def nmos_devices(text, name="rx_integrator"):
    devices = []
    for words in subckt_lines(text, name):
        if not words[0].lower().startswith("x"):
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        if len(terminals) != 5 or terminals[4].lower() != NMOS:
            continue
        drain, gate, source, _ = (node.lower() for node in terminals[:4])
        devices.append((words[0].lower(), drain, gate, source))
    if not devices:
        raise ValueError(f"no {NMOS} device in {name}")
    return devices


def loop_devices(text, name="rx_integrator"):
    """Cross devices that feed each cascode source, and the cascodes that it drives.

    An extracted device may name its drain and source either way round, so both are tried.
    """
    found = {}
    devices = nmos_devices(text, name)
    for side, other in (SIDES, SIDES[::-1]):
        cross = [device for device, drain, gate, source in devices
                 if gate == other and side in (drain, source) and other not in (drain, source)]
        cascode = [device for device, drain, gate, source in devices
                   if gate in CASCODE_GATES and side in (drain, source)]
        for role, names in (("cross", cross), ("cascode", cascode)):
            if not names:
                raise ValueError(f"{name}: no {role} device on {side}")
        found[side] = (cross, cascode)
    return found


def probe(stage, device, quantity="gm"):
    return f"@n.xdut.{stage}.{device}.n{NMOS}[{quantity}]"


def measures(found, mode):
    # s1 integrates after the rise, s2 after the fall
    lines = ["let tmid1 = tclk0 + per/4 + 1n", "let tmid2 = tclk0 + 3*per/4"]
    for number, stage in enumerate(STAGES, start=1):
        for side, (cross, cascode) in found.items():
            label = f"{stage}{side}_{mode}"
            lines.append(f"let cross = {' + '.join(f'abs({probe(stage, device)})' for device in cross)}")
            lines.append(f"let cascode = {' + '.join(f'abs({probe(stage, device)})' for device in cascode)}")
            lines.append("let ratio = cross/cascode")
            lines.append(f"meas tran {label} find ratio at=$&tmid{number}")
    return lines


def saves(found):
    return [f"save {probe(stage, device)}" for stage in STAGES
            for cross, cascode in found.values() for device in cross + cascode]


def control(found, period, mode):
    lines = [f"alterparam per={period}", f"alterparam mode={mode}", "reset"]
    lines += saves(found)
    lines += ["let tstop = tclk0 + 2*per", "let tstep = per/60", "tran $&tstep $&tstop"]
    lines += measures(found, mode)
    for stage in STAGES:
        lines += [f"let gain = max(gain, {stage}{side}_{mode})" for side in found]
    return lines


def balance_control(found, period, mode, vid):
    """One run at the differential input vid, read at S2's mid-window for its imbalance."""
    first, second = (f"xdut.{STAGES[-1]}.{side}" for side in found)
    lines = [f"alterparam per={period}", f"alterparam mode={mode}", f"alterparam vid={vid:.9g}",
             "reset"]
    lines += saves(found) + [f"save {first} {second}"]
    lines += ["let tstop = tclk0 + per", "let tstep = per/60", "tran $&tstep $&tstop"]
    lines += measures(found, mode)
    lines.append(f"let imbalance = v({first}) - v({second})")
    lines.append(f"meas tran imbalance_{mode} find imbalance at=$&tmid2")
    return lines


def bench_body(bench):
    """The lines of a bench deck that gets its control block from volleyrx."""
    text = Path(bench).read_text()
    if ".control" in text.lower():
        raise ValueError(f"{bench}: this bench gets its control block from volleyrx")
    return text.rstrip().removesuffix(".end").rstrip().splitlines()


def deck(bench, found):
    body = bench_body(bench)
    lines = [".control", "let gain = 0"]
    for period, mode in MODES:
        lines += control(found, period, mode)
    lines += ["print gain", ".endc", ".end"]
    return "\n".join(body + lines) + "\n"


def balance_deck(bench, found, period, mode, vid):
    lines = [".control", *balance_control(found, period, mode, vid), ".endc", ".end"]
    return "\n".join(bench_body(bench) + lines) + "\n"


def figure(output):
    values = re.findall(r"^gain\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
    if len(values) != 1:
        raise ValueError("the loop run printed no single gain")
    return float(values[0])


def printed(output):
    """Every "name = number" line of a run; a name printed twice or a value that is no number fails."""
    values = {}
    for name, text in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE):
        if name in values:
            raise ValueError(f"{name} printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text} is no number") from None
    return values


def read_ratios(values, mode):
    """{stage: (ratio, ratio)} of one mode's run, in the order of SIDES."""
    ratios = {}
    for stage in STAGES:
        labels = [f"{stage}{side}_{mode}" for side in SIDES]
        missing = [label for label in labels if label not in values]
        if missing:
            raise ValueError(f"the run printed no {', '.join(missing)}")
        ratios[stage] = tuple(values[label] for label in labels)
    return ratios


def loop_figures(ratios):
    """Product of the two sides' ratios and its square root for each entry, and the worst of each.

    The product is the gain around the cross-coupled loop, so at balance it is the figure that
    mismatch cannot hide by starving one side.
    """
    if not ratios:
        raise ValueError("no ratios to judge")
    figures = {}
    for key, sides in ratios.items():
        if len(sides) != 2:
            raise ValueError(f"{key}: {len(sides)} sides, not 2")
        for value in sides:
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{key}: ratio {value} is no positive number")
        product = sides[0] * sides[1]
        figures[key] = (product, math.sqrt(product))
    worst = max(product for product, _ in figures.values())
    return figures, worst, math.sqrt(worst)


def balance(imbalance, slope=SLOPE, tolerance=TOLERANCE, largest_step=LARGEST_STEP, runs=10):
    """The input at which imbalance(input) is within tolerance of zero, by safeguarded secant steps.

    imbalance returns (imbalance, anything); the answer is (input, anything, trace) of the run that
    met the tolerance. Once the imbalance has changed sign, every step stays inside the bracket.
    """
    trace = []
    vid = 0.0
    for _ in range(runs):
        error, result = imbalance(vid)
        if not math.isfinite(error):
            raise ValueError(f"imbalance {error} at input {vid * 1e3:.4g} mV")
        trace.append((vid, error))
        if abs(error) <= tolerance:
            return vid, result, trace

        step = -error / slope
        if len(trace) > 1 and error != trace[-2][1]:
            previous, previous_error = trace[-2]
            step = -error * (vid - previous) / (error - previous_error)
        candidate = vid + max(-largest_step, min(largest_step, step))

        low = [point for point in trace if point[1] < 0]
        high = [point for point in trace if point[1] > 0]
        if low and high:
            below, above = min(((a, b) for a in low for b in high),
                               key=lambda pair: abs(pair[0][0] - pair[1][0]))
            ends = sorted((below[0], above[0]))
            if not ends[0] < candidate < ends[1]:
                candidate = (ends[0] + ends[1]) / 2
        vid = candidate

    last, error = trace[-1]
    raise ValueError(f"no balance in {runs} runs: the last input, {last * 1e3:.4g} mV, left "
                     f"{error * 1e3:.4g} mV")


def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ValueError(f"ngspice exited with {done.returncode}; see {folder}/{name}.log")
    return done.stdout


def paths(text, header, netlist, top):
    text = text.replace("$HEADER", str(header)).replace("$NETLIST", str(netlist))
    return text.replace("$TOP", str(Path(top).resolve()))


def run(bench, header, netlist, top, folder):
    found = loop_devices(Path(netlist).read_text())
    text = paths(deck(bench, found), header, netlist, top)
    return figure(simulate(folder, "loop", text))


def run_balanced(bench, header, netlist, top, folder, runs=10):
    """Each mode at the input that balances S2: {mode: (input, trace, {stage: ratios})}."""
    found = loop_devices(Path(netlist).read_text())
    results = {}
    for period, mode in MODES:
        count = 0

        def imbalance(vid):
            nonlocal count
            count += 1
            text = paths(balance_deck(bench, found, period, mode, vid), header, netlist, top)
            values = printed(simulate(folder, f"balance_{MODE_NAMES[mode]}_{count}", text))
            if f"imbalance_{mode}" not in values:
                raise ValueError(f"run {count} of mode {mode} printed no S2 imbalance")
            return values[f"imbalance_{mode}"], read_ratios(values, mode)

        vid, ratios, trace = balance(imbalance, runs=runs)
        results[mode] = (vid, trace, ratios)
    return results
