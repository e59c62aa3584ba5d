import re
import subprocess
from pathlib import Path

NMOS = "sg13_lv_nmos"
STAGES = ("xs1", "xs2")
SIDES = ("pp", "pn")
CASCODE_GATES = ("vcas", "vcasf")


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


def control(found, period, mode):
    lines = [f"alterparam per={period}", f"alterparam mode={mode}", "reset"]
    for stage in STAGES:
        for cross, cascode in found.values():
            lines += [f"save {probe(stage, device)}" for device in cross + cascode]
    lines += ["let tstop = tclk0 + 2*per", "let tstep = per/60", "tran $&tstep $&tstop"]

    # s1 integrates after the rise, s2 after the fall
    lines += ["let tmid1 = tclk0 + per/4 + 1n", "let tmid2 = tclk0 + 3*per/4"]
    for number, stage in enumerate(STAGES, start=1):
        for side, (cross, cascode) in found.items():
            label = f"{stage}{side}_{mode}"
            lines.append(f"let cross = {' + '.join(f'abs({probe(stage, device)})' for device in cross)}")
            lines.append(f"let cascode = {' + '.join(f'abs({probe(stage, device)})' for device in cascode)}")
            lines.append("let ratio = cross/cascode")
            lines.append(f"meas tran {label} find ratio at=$&tmid{number}")
            lines.append(f"let gain = max(gain, {label})")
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
    lines += control(found, "31.25n", 1)
    lines += control(found, "250n", 0)
    lines += ["print gain", ".endc", ".end"]
    return "\n".join(body + lines) + "\n"


def figure(output):
    values = re.findall(r"^gain\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
    if len(values) != 1:
        raise ValueError("the loop run printed no single gain")
    return float(values[0])


def run(bench, header, netlist, top, folder):
    found = loop_devices(Path(netlist).read_text())
    text = deck(bench, found)
    text = text.replace("$HEADER", str(header)).replace("$NETLIST", str(netlist))
    text = text.replace("$TOP", str(Path(top).resolve()))
    path = Path(folder) / "loop.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True)
    (Path(folder) / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ValueError(f"ngspice exited with {done.returncode}; see {folder}/loop.log")
    return figure(done.stdout)
