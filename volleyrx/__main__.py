import argparse
import re
import shlex
import sys

from . import decisions, gates, logic, loop, model, noise, patterns, plots, stimulus, wrdata


def figure(name, value):
    print(f"{name} = {value:.6g}")


def pattern_bits(name, count):
    if name == "wake":
        if count is None:
            raise ValueError("the wake pattern needs --bits")
        return patterns.wake_pattern(count)
    bits = patterns.prbs7() if name == "prbs7" else patterns.slow_pattern()
    return bits if count is None else patterns.repeat(bits, count)


def run_stimulus(arguments, argv):
    bits = pattern_bits(arguments.pattern, arguments.bits)
    command = "python3 -m volleyrx " + " ".join(shlex.quote(word) for word in argv)
    stimulus.write_stimulus(arguments.out, bits, arguments.period, arguments.clk0,
                            arguments.amplitude, arguments.rise, command, arguments.node)


def read_record(path, names=("time", "v(clk)", "v(dout)")):
    table = wrdata.read_table(path, "time")
    return [wrdata.column(table, path, name) for name in names]


def run_errors(arguments, argv):
    time, clk, dout = read_record(arguments.file)
    bits = pattern_bits(arguments.pattern, None)
    picked, errors = decisions.count_errors(time, clk, dout, bits, arguments.vdd,
                                            arguments.latency, arguments.start)
    print(f"decisions: {decisions.format_decisions(picked)}")
    print(f"{arguments.name} = {errors}")


def run_wake(arguments, argv):
    if len(arguments.en) != len(arguments.file):
        raise ValueError(f"{len(arguments.file)} records and {len(arguments.en)} EN times")
    bits = pattern_bits(arguments.pattern, arguments.bits)
    values = []
    for path, en_time in zip(arguments.file, arguments.en):
        time, clk, dout, ready = read_record(path, ("time", "v(clk)", "v(dout)", "v(ready)"))
        picked, _ = decisions.count_errors(time, clk, dout, bits, arguments.vdd,
                                           arguments.latency)
        values.append(decisions.wake_ns(time, clk, dout, ready, bits, arguments.vdd, en_time,
                                        arguments.latency, arguments.decisions))
        print(f"decisions: {decisions.format_decisions(picked)} (EN at {en_time * 1e9:.4g} ns,"
              f" {values[-1]:.6g} ns)")
    figure(arguments.name, max(values))


def run_offset(arguments, argv):
    if not len(arguments.file) == len(arguments.names) == len(arguments.start):
        raise ValueError("give one name and one start time for each record")
    found = []
    for path, name, start in zip(arguments.file, arguments.names, arguments.start):
        table = wrdata.read_table(path, "time")
        time, clk, decision, vin = (wrdata.column(table, path, key)
                                    for key in ("time", "v(clk)", arguments.decision, "vin"))
        trip = decisions.trip_point(time, clk, decision, vin, arguments.vdd, arguments.latency,
                                    start, arguments.at)
        value = OFFSET_FAIL if trip is None else trip * 1e3
        figure(name, value)
        found.append(value)
    figure(arguments.name, max(found, key=abs))


def run_search(arguments, argv):
    if len(arguments.file) != len(arguments.names):
        raise ValueError("give one name for each search")
    for path, name in zip(arguments.file, arguments.names):
        table = wrdata.read_print(path, ("probes", "decisions", "bias"))
        trip = decisions.search_trip(table["probes"], table["decisions"])
        drift = decisions.drift(table["bias"])
        print(f"{name}: probes " + " ".join(f"{probe * 1e3:.4g}/{decision:g}" for probe, decision
                                            in zip(table["probes"], table["decisions"])))
        print(f"{name}: vbn drift over the probes {drift:.3%} (at most {arguments.bias_drift:.1%})")
        figure(name, OFFSET_FAIL if trip is None or drift > arguments.bias_drift else trip * 1e3)


def run_noise(arguments, argv):
    path = arguments.file
    table = wrdata.read_table(path, "frequency")
    names = [name for name in table if "inoise" in name]
    if len(names) != 1:
        raise ValueError(f"{path}: expected one input-referred noise column "
                         f"(such as inoise_spectrum), found {', '.join(table)}")
    rms = noise.window_rms(table["frequency"], table[names[0]], arguments.window)
    figure(arguments.name, rms * 1e6)
    print(f"note: {arguments.name} is an estimate from .noise weighted by "
          f"a {arguments.window * 1e9:.6g} ns integration window")


def run_loop(arguments, argv):
    if not arguments.balance:
        value = loop.run(arguments.bench, arguments.header, arguments.netlist, arguments.top,
                         arguments.dir)
        figure("gain", value)
        return

    results = loop.run_balanced(arguments.bench, arguments.header, arguments.netlist,
                                arguments.top, arguments.dir, arguments.runs)
    ratios = {}
    for mode, (vid, trace, stages) in results.items():
        name = loop.MODE_NAMES[mode]
        steps = ", ".join(f"{vid * 1e3:.4g} mV gives {error * 1e3:.4g} mV" for vid, error in trace)
        print(f"{name} mode: S2 balanced in {len(trace)} runs ({steps})")
        ratios.update({(stage, name): sides for stage, sides in stages.items()})
    products, worst, root = loop.loop_figures(ratios)
    for (stage, name), (product, stage_root) in products.items():
        sides = " and ".join(f"{value:.4g}" for value in ratios[stage, name])
        print(f"{stage} in {name} mode: sides {sides}, product {product:.4g}, root {stage_root:.4g}")
    for mode, (vid, trace, stages) in results.items():
        figure(f"{loop.MODE_NAMES[mode]}_input_mv", vid * 1e3)
    figure("product", worst)
    figure("root", root)


def run_model(arguments, argv):
    figures, notes = model.run(arguments.header, arguments.netlist, arguments.top, arguments.dir)
    for name, value in figures.items():
        figure(name, value)
    for note in notes:
        print(f"note: {note}")


def run_ber_curve(arguments, argv):
    points = model.ber_curve(arguments.parameters, arguments.dir,
                             [amplitude * 1e-3 for amplitude in arguments.amplitudes_mv],
                             arguments.bits)
    with open(arguments.out, "w") as out:
        out.write("amplitude_mv,bits,errors\n")
        for amplitude, result in points:
            out.write(f"{amplitude * 1e3:g},{result['bits']:.0f},{result['errors']:.0f}\n")
            print(f"{amplitude * 1e3:g} mV: {result['errors']:.0f} errors in {result['bits']:.0f} bits")


def run_gates(arguments, argv):
    with open(arguments.netlist) as netlist, open(arguments.cells) as cells:
        text = gates.to_spice(netlist.read(), cells.read(), arguments.top,
                              "python3 -m volleyrx " + " ".join(shlex.quote(word) for word in argv))
    with open(arguments.out, "w") as out:
        out.write(text)


def run_logic(arguments, argv):
    for name, value in logic.run(arguments.dir, arguments.netlist).items():
        figure(name, value)


def run_plot(arguments, argv):
    if len(arguments.file) > 1 and arguments.kind != "gain":
        raise ValueError(f"a {arguments.kind} plot takes one file")
    if arguments.kind == "wake":
        if arguments.en is None:
            raise ValueError("a wake plot needs --en")
        plots.wake(arguments.file[0], arguments.out, arguments.en)
    elif arguments.kind == "gain":
        plots.gain(arguments.file, arguments.out)
    else:
        {"waves": plots.waves, "ber": plots.ber}[arguments.kind](arguments.file[0], arguments.out)


OFFSET_FAIL = 99.0


def node_name(text):
    if not re.fullmatch(r"[a-z]\w*", text):
        raise argparse.ArgumentTypeError(f"{text} is not a node name")
    return text


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def at_least_one(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is less than 1")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m volleyrx")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("stimulus", help="write a differential PWL stimulus")
    command.add_argument("--pattern", choices=["prbs7", "slow", "wake"], required=True)
    command.add_argument("--bits", type=at_least_one)
    command.add_argument("--period", type=positive, required=True)
    command.add_argument("--clk0", type=float, required=True)
    command.add_argument("--amplitude", type=positive, required=True)
    command.add_argument("--rise", type=positive, required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--node", default="stim", type=node_name)
    command.set_defaults(run=run_stimulus)

    command = commands.add_parser("errors", help="count decision errors")
    command.add_argument("file")
    command.add_argument("--pattern", choices=["prbs7", "slow"], required=True)
    command.add_argument("--vdd", type=positive, required=True)
    command.add_argument("--latency", type=at_least_one, default=2)
    command.add_argument("--name", default="errors")
    command.add_argument("--start", type=float, default=0.0)
    command.set_defaults(run=run_errors)

    command = commands.add_parser("wake", help="time from EN to lasting correct decisions")
    command.add_argument("file", nargs="+")
    command.add_argument("--pattern", choices=["wake"], required=True)
    command.add_argument("--bits", type=at_least_one, required=True)
    command.add_argument("--vdd", type=positive, required=True)
    command.add_argument("--en", type=float, nargs="+", required=True)
    command.add_argument("--latency", type=at_least_one, default=2)
    command.add_argument("--decisions", type=at_least_one, default=decisions.WAKE_DECISIONS,
                         help="decisions under READY that the record must hold")
    command.add_argument("--name", required=True)
    command.set_defaults(run=run_wake)

    command = commands.add_parser("offset", help="input at which the decisions change")
    command.add_argument("file", nargs="+")
    command.add_argument("--names", nargs="+", required=True)
    command.add_argument("--vdd", type=positive, required=True)
    command.add_argument("--start", type=float, nargs="+", required=True)
    command.add_argument("--latency", type=at_least_one, default=2)
    command.add_argument("--name", default="input_mv")
    command.add_argument("--decision", default="v(dout)")
    command.add_argument("--at", choices=["rise", "fall"], default="rise")
    command.set_defaults(run=run_offset)

    command = commands.add_parser("search", help="input at which the decisions of a search change")
    command.add_argument("file", nargs="+")
    command.add_argument("--names", nargs="+", required=True)
    command.add_argument("--bias-drift", type=positive, default=0.01)
    command.set_defaults(run=run_search)

    command = commands.add_parser("noise", help="input-referred rms noise in a window")
    command.add_argument("file")
    command.add_argument("--window", type=positive, required=True)
    command.add_argument("--name", default="input_uv")
    command.set_defaults(run=run_noise)

    command = commands.add_parser("loop", help="gm of the cross pair over gm of the cascodes")
    command.add_argument("bench")
    command.add_argument("--header", required=True)
    command.add_argument("--netlist", required=True)
    command.add_argument("--top", required=True)
    command.add_argument("--dir", required=True)
    command.add_argument("--balance", action="store_true",
                         help="take the ratios at the input that balances S2 in each mode")
    command.add_argument("--runs", type=at_least_one, default=10,
                         help="simulations allowed for each mode's balancing search")
    command.set_defaults(run=run_loop)

    command = commands.add_parser("model", help="fit the real-number model and judge it")
    command.add_argument("--header", required=True)
    command.add_argument("--netlist", required=True)
    command.add_argument("--top", required=True)
    command.add_argument("--dir", required=True)
    command.set_defaults(run=run_model)

    command = commands.add_parser("ber-curve", help="model error rate against amplitude")
    command.add_argument("parameters")
    command.add_argument("--amplitudes-mv", type=positive, nargs="+", required=True)
    command.add_argument("--bits", type=at_least_one, required=True)
    command.add_argument("--dir", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=run_ber_curve)

    command = commands.add_parser("gates", help="a gate netlist as SPICE over the kit's cells")
    command.add_argument("netlist")
    command.add_argument("--cells", required=True)
    command.add_argument("--top", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=run_gates)

    command = commands.add_parser("logic", help="control logic bench and reset test in Icarus")
    command.add_argument("--dir", required=True)
    command.add_argument("--netlist")
    command.set_defaults(run=run_logic)

    command = commands.add_parser("plot", help="a datasheet plot")
    command.add_argument("kind", choices=["waves", "gain", "wake", "ber"])
    command.add_argument("--en", type=float)
    command.add_argument("file", nargs="+")
    command.add_argument("--out", required=True)
    command.set_defaults(run=run_plot)

    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments, argv)
    except (OSError, ValueError) as error:
        print(f"volleyrx {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
