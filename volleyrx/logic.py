import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "logic.sv"
MODEL = ROOT / "model" / "rx_model.sv"
RTL = ROOT / "rtl" / "rx_ctrl.sv"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FIGURE = re.compile(r"(\w+) = (\S+)")

BENCH_FIGURES = ("sessions", "checks", "decisions", "failures")
RESET_FIGURES = ("checks", "unknown_outputs")


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    return paths


def summary(text, names, where):
    values = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{where}: {name} printed twice")
        try:
            values[name] = int(value)
        except ValueError:
            raise ValueError(f"{where}: {line.strip()} is not a count") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)} line, so the testbench ended early")
    return values


def messages(text):
    # the kit's specify blocks give one "sorry" line each under -gno-specify
    return [line for line in text.splitlines() if line.strip() and "sorry:" not in line]


def simulate(folder, name, top, sources, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-gno-specify", "-I", str(ROOT / "model"), "-s", top,
               "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        detail = "; ".join(messages(result.stdout + result.stderr)[:5])
        raise ValueError(f"{name}: iverilog failed ({detail})")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        detail = "; ".join(messages(result.stdout + result.stderr)[-3:])
        raise ValueError(f"{name}: vvp exited with {result.returncode} ({detail})")
    values = summary(result.stdout, names, name)
    if values["checks"] < 1:
        raise ValueError(f"{name}: no check was made")
    return values


def run(folder, netlist=None):
    folder = Path(folder).resolve()
    kit = kit_models()
    if netlist is not None:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise ValueError(f"{netlist} is missing")

    bench = simulate(folder, "logic_bench", "logic_bench", [BENCH, MODEL, RTL, *kit],
                     BENCH_FIGURES)
    if bench["decisions"] < 1:
        raise ValueError("logic_bench: no decision was checked")
    print(f"logic_bench: {bench['sessions']} EN sessions, {bench['checks']} checks, "
          f"{bench['decisions']} decisions")

    resets = {"rtl": simulate(folder, "reset_rtl", "reset_test", [BENCH, RTL, *kit],
                              RESET_FIGURES)}
    if netlist is not None:
        resets["netlist"] = simulate(folder, "reset_netlist", "reset_test",
                                     [BENCH, netlist, *kit], RESET_FIGURES)
    for source, values in resets.items():
        print(f"reset_test on the {source}: {values['checks']} checks, "
              f"{values['unknown_outputs']} unknown outputs")

    return {"failures": bench["failures"],
            "unknown_outputs": sum(values["unknown_outputs"] for values in resets.values())}
