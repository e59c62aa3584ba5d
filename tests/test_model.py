import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from volleyrx import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

VDD = 1.2
EDGE = 0.2e-9
BIT = 1e-3

# operating point of every side; gm1 is chosen so that the formula gives STAGE["gm1"]
POINT = {"gds1": 4e-6, "gm3": 30e-6, "gds3": 1.5e-6, "gm5": 45e-6, "gmb5": 5e-6, "gds5": 1e-6}
CASCODE = POINT["gm5"] + POINT["gmb5"] + POINT["gds5"]
LOOP = CASCODE / (CASCODE + POINT["gds1"] + POINT["gds3"] - POINT["gm3"])

STAGE = {"td": 1.9e-9, "end1": 0.3e-9, "start2": 0.4e-9, "end2": 0.4e-9, "kin": 0.9,
         "kc": 0.88, "gm1": 150e-6, "c1": 250e-15, "i1": 4e-6, "lag1": 1.6e-9,
         "gm2": 140e-6, "c2": 190e-15, "i2": 4.1e-6, "lag2": 0.9e-9, "offset1": 0.7e-3,
         "offset2": -2e-3, "loss1": 0.05}


def pulse(time, intervals):
    """Trapezoids of EDGE rise and fall, centred on the start and end of each interval."""
    level = np.zeros_like(time)
    for start, end in intervals:
        level += np.clip((time - start) / EDGE + 0.5, 0, 1) * np.clip((end - time) / EDGE + 0.5,
                                                                        0, 1)
    return VDD * level


def synthetic(period, stage=STAGE, swap=False):
    """Stage-run columns of a chain that follows the model's stage equation exactly."""
    tclk0 = math.ceil(round(400e-9 / period, 6)) * period
    periods = range(int(tclk0 / period) + 7)
    time = np.arange(0, tclk0 + 6.25 * period, period / 400)

    def sign(index):
        return 1 if index % 2 == 0 else -1

    # input, a quarter period ahead of each clock rise from bit 0
    rx = np.zeros_like(time)
    for index in range(7):
        start = tclk0 + (index - 0.25) * period
        rx[(time >= start) & (time < start + period)] = sign(index) * BIT
    g1 = stage["kin"] * rx

    s1 = np.zeros_like(time)
    s1_cm = np.full_like(time, VDD)
    g2 = np.zeros_like(time)
    s2 = np.zeros_like(time)
    s2_cm = np.full_like(time, VDD)
    rate1 = stage["gm1"] / stage["c1"]
    rate2 = stage["gm2"] / stage["c2"]
    for number in periods:
        rise = number * period
        on1, off1 = rise + stage["td"], rise + period / 2 + stage["end1"]
        on2, off2 = rise + period / 2 + stage["start2"], rise + period + stage["end2"]
        held = float(np.interp((on1 + off1) / 2, time, g1))

        # S1 gives up a share of what it reached as its window closes
        def first(instant):
            share = 1 - stage["loss1"] if instant > off1 else 1
            return stage["offset1"] + share * rate1 * max(min(instant, off1) - on1
                                                          - stage["lag1"], 0) * held

        span = (time >= on1) & (time < rise + period)
        ramp = np.minimum(time[span], off1)
        s1[span] = [first(instant) for instant in time[span]]
        s1_cm[span] = VDD - stage["i1"] * (ramp - on1) / stage["c1"]
        g2[span] = stage["kc"] * s1[span]

        level = stage["kc"] * first(off2)
        span = (time >= on2) & (time < off2 + 1e-9)
        ramp = np.minimum(time[span], off2)
        s2[span] = stage["offset2"] + rate2 * np.maximum(ramp - on2 - stage["lag2"], 0) * level
        s2_cm[span] = VDD - stage["i2"] * (ramp - on2) / stage["c2"]

    clk = pulse(time, [(number * period, number * period + period / 2) for number in periods])
    int1 = pulse(time, [(number * period + stage["td"], number * period + period / 2
                         + stage["end1"]) for number in periods])
    int2 = pulse(time, [(number * period + period / 2 + stage["start2"],
                         (number + 1) * period + stage["end2"]) for number in periods])
    outputs = {"s1": (s1_cm + s1 / 2, s1_cm - s1 / 2), "s2": (s2_cm + s2 / 2, s2_cm - s2 / 2)}
    if swap:
        outputs = {net: pair[::-1] for net, pair in outputs.items()}

    table = {"time": time, "v(clk)": clk, "v(en)": pulse(time, [(5e-9, 1)]),
             "v(rxp)": rx / 2, "v(rxn)": -rx / 2, "v(xdut.int1)": int1, "v(xdut.int2)": int2,
             "v(xdut.g1p)": 0.3 + g1 / 2, "v(xdut.g1n)": 0.3 - g1 / 2,
             "v(xdut.g2p)": 0.63 + g2 / 2, "v(xdut.g2n)": 0.63 - g2 / 2}
    for net, (plus, minus) in outputs.items():
        table[f"v(xdut.{net}p)"] = plus
        table[f"v(xdut.{net}n)"] = minus
    for number, name in enumerate(model.STAGES, start=1):
        values = dict(POINT, gm1=stage[f"gm{number}"] / LOOP, i5=stage[f"i{number}"])
        for side in model.SIDES:
            for term, _, _ in model.SIDE_TERMS:
                table[model.term_name(name, side, term)] = np.full_like(time, values[term])
        table[f"taili_{name}"] = np.full_like(time, 1.5 * stage[f"i{number}"])
        table[f"tailx_{name}"] = np.full_like(time, 0.5 * stage[f"i{number}"])
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    path = tmp_path_factory.mktemp("stage") / "stage_fast.txt"
    write(path, synthetic(31.25e-9))
    return model.fit_mode(model.read_stage(path), 31.25e-9, VDD, model.BITS["fast"])


# fits

def test_stage_parameters_come_back(fast):
    for number, name in enumerate(model.STAGES, start=1):
        fit = fast[name]
        assert fit["gm"] == pytest.approx(STAGE[f"gm{number}"], rel=0.01)
        assert fit["capacitance"] == pytest.approx(STAGE[f"c{number}"], rel=0.01)
        assert fit["i5"] == pytest.approx(STAGE[f"i{number}"], rel=1e-6)
        assert fit["lag"] == pytest.approx(STAGE[f"lag{number}"], abs=0.05e-9)
        assert fit["gm_op"] == pytest.approx(STAGE[f"gm{number}"], rel=1e-6)
        assert abs(fit["match_pct"]) < 1


def test_coupling_and_timing_come_back(fast):
    assert fast["kin"] == pytest.approx(STAGE["kin"], rel=0.005)
    assert fast["kc"] == pytest.approx(STAGE["kc"], rel=0.005)
    for key in ("td", "end1", "start2", "end2"):
        assert fast["timing"][key] == pytest.approx(STAGE[key], abs=0.02e-9)


def test_model_gain_matches_the_waveforms(fast):
    period = 31.25e-9
    fits = {"fast": fast, "slow": fast}
    values = model.parameters(fits, VDD, 6e3, 200e-6, 30e-9)
    window = period / 2 + STAGE["end1"] - STAGE["td"] - STAGE["lag1"]
    assert values["TAU1_FAST"] == pytest.approx(
        period / 2 - STAGE["td"] - (1 - STAGE["loss1"]) * window, abs=0.05e-9)
    assert values["TAU2_FAST"] == pytest.approx(
        STAGE["lag2"] + STAGE["start2"] - STAGE["end2"], abs=0.05e-9)

    # S2 at the fall of INT2 that ends the windows of the + and - bits, as the gain bench reads it
    table = synthetic(period)
    tclk0 = 13 * period
    ends = [tclk0 + (bit + 1) * period + STAGE["end2"] for bit in model.BITS["fast"]]
    diff = table["v(xdut.s2p)"] - table["v(xdut.s2n)"]
    plus, minus = np.interp(ends, table["time"], diff)
    expected = 20 * math.log10((plus - minus) / (2 * BIT))
    assert model.predicted_gain_db(values, "fast", period) == pytest.approx(expected, abs=0.05)


def test_doubled_capacitance_halves_gm_over_c(tmp_path):
    stage = dict(STAGE, c1=2 * STAGE["c1"])
    fit = model.fit_mode(synthetic(31.25e-9, stage), 31.25e-9, VDD, model.BITS["fast"])
    assert fit["xs1"]["capacitance"] == pytest.approx(2 * STAGE["c1"], rel=0.01)
    assert fit["xs1"]["rate"] == pytest.approx(STAGE["gm1"] / (2 * STAGE["c1"]), rel=0.01)


def test_slow_mode_windows():
    stage = dict(STAGE, gm1=40e-6, c1=470e-15, i1=1e-6, lag1=12e-9, gm2=42e-6, c2=430e-15,
                 i2=1.05e-6, lag2=1.9e-9)
    fit = model.fit_mode(synthetic(250e-9, stage), 250e-9, VDD, model.BITS["slow"])
    assert fit["xs1"]["gm"] == pytest.approx(40e-6, rel=0.01)
    assert fit["xs1"]["lag"] == pytest.approx(12e-9, abs=0.2e-9)
    assert fit["xs2"]["capacitance"] == pytest.approx(430e-15, rel=0.01)


def test_swapped_outputs_fail():
    with pytest.raises(ValueError, match="ramp falls"):
        model.fit_mode(synthetic(31.25e-9, swap=True), 31.25e-9, VDD, model.BITS["fast"])


def test_missing_window_fails():
    table = synthetic(31.25e-9)
    table["v(xdut.int1)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="no rise"):
        model.fit_mode(table, 31.25e-9, VDD, model.BITS["fast"])


def test_gm_formula():
    assert model.gm_formula(100e-6, **POINT) == pytest.approx(100e-6 * 51 / 26.5)


def test_bias_time():
    table = synthetic(31.25e-9)
    time = table["time"]
    settled = 1 - np.exp(-np.clip(time - 5e-9, 0, None) / 30e-9)
    table["taili_xs1"] = 6e-6 * settled
    assert model.bias_time(table, 6e-6, VDD) == pytest.approx(30e-9, rel=0.02)


def test_bias_that_never_settles_fails():
    table = synthetic(31.25e-9)
    table["taili_xs1"] = np.full_like(table["time"], 3e-6)
    with pytest.raises(ValueError, match="does not settle"):
        model.bias_time(table, 6e-6, VDD)


# files and runs

def test_stage_file_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.read_stage(tmp_path / "stage_fast.txt")


def test_stage_file_without_a_column(tmp_path):
    table = synthetic(31.25e-9)
    del table["gm3_xs2pn"]
    write(tmp_path / "stage_fast.txt", table)
    with pytest.raises(ValueError, match="gm3_xs2pn"):
        model.read_stage(tmp_path / "stage_fast.txt")


def test_stage_file_garbled(tmp_path):
    path = tmp_path / "stage_fast.txt"
    write(path, synthetic(31.25e-9))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        model.read_stage(path)


def test_truncated_stage_file_fails(tmp_path):
    path = tmp_path / "stage_fast.txt"
    table = synthetic(31.25e-9)
    keep = table["time"] < 560e-9
    write(path, {name: values[keep] for name, values in table.items()})
    with pytest.raises(ValueError, match="no (rise|fall)"):
        model.fit_mode(model.read_stage(path), 31.25e-9, VDD, model.BITS["fast"])


def test_gain_run_figures():
    text = (CASES / "model_gain_run.txt").read_text()
    assert model.printed(text, ["fast_db", "slow_db"], "gain") == {
        "fast_db": pytest.approx(35.101949178), "slow_db": pytest.approx(39.397453197)}


def test_gain_run_without_slow_mode():
    text = (CASES / "model_gain_no_slow.txt").read_text()
    with pytest.raises(model.Stopped, match="0 values of slow_db"):
        model.printed(text, ["fast_db", "slow_db"], "gain")


def test_garbled_error_rate():
    text = (CASES / "model_ber_garbled.txt").read_text()
    with pytest.raises(model.Stopped, match="not finite|not a number"):
        model.printed(text, ["bits", "errors", "ber"], "ber_tb")


def test_extracted_devices():
    found = model.stage_devices((CASES / "model_extracted.spice").read_text())
    assert found["pp"] == {"input": ["x3"], "cross": ["x17", "x36"], "cascode": ["x15", "x29"]}
    assert found["pn"] == {"input": ["x44"], "cross": ["x34"], "cascode": ["x12"]}
    assert found["taili"] == ["x16", "x7"]
    assert found["tailx"] == ["x35", "x2"]


def test_missing_cascode_fails():
    text = (CASES / "model_extracted.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X12 "))
    with pytest.raises(ValueError, match="no cascode device on pn"):
        model.stage_devices(text)


def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def test_simulation_error_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "echo 'Error: measure  tpf  :  failed'\n"
                                   "echo 'fast_db = 3.5e+01'\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    with pytest.raises(model.Stopped, match="failed"):
        model.simulate(tmp_path, "gain", "title\n.end\n")


def test_simulation_without_output_stops(tmp_path, monkeypatch):
    (tmp_path / "stage_fast.txt").write_text("stale\n")
    fake_ngspice(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    with pytest.raises(model.Stopped, match="wrote no stage_fast.txt"):
        model.simulate(tmp_path, "model", "title\n.end\n", ["stage_fast.txt"])


def test_crashed_simulation_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "exit 3\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    with pytest.raises(model.Stopped, match="exited with 3"):
        model.simulate(tmp_path, "model", "title\n.end\n")


def test_command_without_netlist_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "volleyrx", "model", "--header",
                             tmp_path / "header.spice", "--netlist", tmp_path / "cells.spice",
                             "--top", ROOT / "spice" / "volley_rx.spice", "--dir", tmp_path],
                            cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0
    assert " = " not in result.stdout
