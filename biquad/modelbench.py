"""Model bench: the model's inputs from the block benches at the corner, then the model against the filter's AC."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, raw
from .bench import BenchError, minus_3db_hz, run, signoff_environment

CELLS = ("opamp", "rc_array", "comparator", "bias")
ARRAY_PORTS = ("vdd 0 vref vcm inp inn v1p v1n y1p y1n v2p v2n y2p y2n v3p v3n y3p y3n cmpa cmpb "
               "code4 code3 code2 code1 code0 int_rst cal_en pd3")
HELD = ("inp", "inn", "v1p", "v1n", "y1p", "y1n", "v2p", "v2n", "y2p", "y2n", "v3p", "v3n", "y3p", "y3n")
# drive pairs of the half circuit: the first node of each is on the side of s1 = v1n
PAIRS = {"in": ("inp", "inn"), "o1": ("y1p", "y1n"), "o2": ("y2p", "y2n"), "s1": ("v1n", "v1p"), "s2": ("v2n", "v2p")}
TRIP_STEP_V = 0.6
RELEASE_S = 20e-9
HEAD_START_S = 1.5e-6
# 100 points a decade put the -3 dB point within 0.02 % by interpolation
SWEEP = "dec 100 1k 10meg"


def figures(log, names, source):
    """The named "name = value" lines of a log, every one of them finite."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise BenchError(f"{source} printed no {name}")
        try:
            value = float(match[-1])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {match[-1]}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source} printed {name} = {value}")
        found[name] = value
    return found


def block_deck(root, bench, header, netlist):
    """A block bench's deck with the corner's header and netlist, its own copies of the cells dropped."""
    lines = (root / "benches" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if include:
            target = Path(include[1].strip('"'))
            if target.stem in CELLS and target.parent.name == "spice":
                continue
            line = f'.include "{(root / "benches" / target).resolve()}"'
        body.append(line)
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"', *body])


def opamp_inputs(log):
    points = [f"{point}_{part}" for point in model.OPAMP_PHASE_POINTS for part in ("mhz", "mag", "phase_deg")]
    return figures(log, ["gain_db", "gbw_mhz", *points, "cin_ff", "gin_us", "offset_mv", "noise_nv", "noise_1k_nv"],
                   "the op-amp bench")


def comparator_inputs(log):
    values = figures(log, ["trip_found"], "the comparator bench")
    if values["trip_found"] != 1:
        raise BenchError("the comparator bench found no trip")
    return figures(log, ["trip_offset_mv", "delay_ns", "out_valid"], "the comparator bench")


def array_deck(header, netlist, vdd, vref):
    """rc_array alone: admittances of the half circuit at 1 MHz at the end codes, then the replica's drive and trip."""
    common = 2 * vref / 3
    lines = [f'.include "{header}"', f'.include "{netlist}"',
             f"xarr {ARRAY_PORTS} rc_array", "vdd vdd 0 {vdd}", "vref vref 0 {vref}",
             *(f"v_{node} {node} 0 dc {common:.6g} ac 0" for node in HELD),
             *(f"ec{bit} code{bit} 0 vdd 0 0" for bit in range(5)),
             "ecal cal_en 0 vdd 0 0", f"vrstc rst_ctl 0 pwl(0 1 {RELEASE_S:g} 1 {RELEASE_S + 1e-9:g} 0)",
             "erst int_rst 0 rst_ctl 0 0", ".control",
             "save " + " ".join(f"i(v_{node})" for node in ("v1n", "v1p", "v2n", "v2p", "v3p", "v3n")) + " v(cmpa) v(cmpb)",
             f"let w = {2 * math.pi * model.MEASURE_HZ:.10g}"]
    for code in model.EDGE_CODES:
        lines += [f"alter ec{bit} gain = {code >> bit & 1}" for bit in range(5)]
        for pair, (plus, minus) in PAIRS.items():
            lines += [f"alter v_{plus} acmag = 0.5", f"alter v_{minus} acmag = 0.5", f"alter v_{minus} acphase = 180",
                      f"ac lin 1 {model.MEASURE_HZ:g} {model.MEASURE_HZ:g}"]
            for node, (first, second) in (("s1", PAIRS["s1"]), ("s2", PAIRS["s2"])):
                name = f"y_{node}_{pair}_{code}"
                lines += [f"let {name}_re = real(i(v_{first}) - i(v_{second}))",
                          f"let {name}_im = imag(i(v_{first}) - i(v_{second}))",
                          f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
            lines += [f"alter v_{plus} acmag = 0", f"alter v_{minus} acmag = 0", f"alter v_{minus} acphase = 0"]

    # replica: enabled, out of reset
    lines += [f"alter ec{bit} gain = 0" for bit in range(5)]
    lines += ["alter ecal gain = 1", "op", "let drive_ua = (i(v_v3p) - i(v_v3n)) * 1e6", 'echo "drive_ua = $&drive_ua"', 'set drive = "$&drive_ua"',
              "let balance0 = v(cmpa) - v(cmpb)", 'set balance0 = "$&balance0"',
              # every op opens a new plot, so the first balance is carried in a control variable
              f"alter v_y3p dc = {common + TRIP_STEP_V / 2:.6g}", f"alter v_y3n dc = {common - TRIP_STEP_V / 2:.6g}", "op",
              "let balance1 = v(cmpa) - v(cmpb)",
              f"let trip_mv = (0 - $balance0) * {TRIP_STEP_V * 1e3:g} / (balance1 - $balance0)", 'echo "trip_mv = $&trip_mv"',
              f"alter v_y3p dc = {common:.6g}", f"alter v_y3n dc = {common:.6g}",
              "alter v_y3n acmag = 0.5", "alter v_y3p acmag = 0.5", "alter v_y3p acphase = 180",
              f"ac lin 1 {model.MEASURE_HZ:g} {model.MEASURE_HZ:g}",
              "let c_rep_pf = imag(i(v_v3p) - i(v_v3n)) / w * 1e12", 'echo "c_rep_pf = $&c_rep_pf"',
              "alter v_y3n acmag = 0", "alter v_y3p acmag = 0", "alter v_y3p acphase = 0",
              # the reset opens half-way through its 1 ns fall; the charge beyond the steady drive is the ramp's head start
               f"alter erst gain = {vdd:g}",
              f"tran 0.2n {RELEASE_S + HEAD_START_S:g}",
              "let excess = i(v_v3p) - i(v_v3n) - $drive * 1e-6",
              f"meas tran head_charge integ excess from={RELEASE_S + 0.5e-9:g} to={RELEASE_S + HEAD_START_S:g}",
              "let head_start_ns = head_charge / ($drive * 1e-6) * 1e9", 'echo "head_start_ns = $&head_start_ns"',
              ".endc", ".end"]
    return "\n".join(lines)


def array_inputs(log):
    names = [f"y_{node}_{pair}_{code}_{part}" for code in model.EDGE_CODES for pair in PAIRS for node in ("s1", "s2")
             for part in ("re", "im")]
    return figures(log, names + ["drive_ua", "trip_mv", "c_rep_pf", "head_start_ns"], "the array bench")


def opamp_gain_error_pct(opamp, values):
    """The model's gain magnitude against the bench's at the phase points, the larger error in percent."""
    errors = [abs(opamp.gain(values[f"{point}_mhz"] * 1e6)) / values[f"{point}_mag"] - 1 for point in model.OPAMP_PHASE_POINTS]
    return 100 * max(errors, key=abs)


def filter_deck(root, header, netlist, vdd):
    lines = [f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{root}/spice/replica.sp"', f'.include "{root}/spice/biquad.sp"',
             f'.include "{root}/benches/fixed_levels.inc"', f'.include "{root}/benches/nodeset.inc"',
             "xdut vdd 0 vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp biquad",
             "vip inp_src 0 dc {2*vref/3} ac 0.5", "vin inn_src 0 dc {2*vref/3} ac 0.5 180",
             "rip inp_src inp 100", "rin inn_src inn 100", ".control", "set appendwrite", "save v(outp) v(outn) v(inp) v(inn)"]
    for code in range(model.CODES):
        lines += [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"ac {SWEEP}", "write ac.raw v(outp) v(outn) v(inp) v(inn)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


def filter_responses(path):
    """Frequency and differential gain at every code."""
    plots = [plot for plot in raw.read(path) if "frequency" in plot]
    if len(plots) != model.CODES:
        raise BenchError(f"{path}: {len(plots)} ac plots, not {model.CODES}")
    return [(np.real(plot["frequency"]), (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(inp)"] - plot["v(inn)"]))
            for plot in plots]


def write_responses(path, responses, note):
    frequency = responses[0][0]
    # 20 points a decade are enough for a plot
    keep = range(0, len(frequency), 5)
    with open(path, "w") as table:
        table.write(f"# {note}\n")
        table.write("frequency_hz," + ",".join(f"code_{code}" for code in range(model.CODES)) + "\n")
        for index in keep:
            gains = [20 * math.log10(abs(response[index])) for _, response in responses]
            table.write(f"{frequency[index]:.6g}," + ",".join(f"{gain:.4f}" for gain in gains) + "\n")


def worst_error(model_hz, ac_hz):
    """Largest |f_model - f_ac| / f_ac in percent, and the code where it falls."""
    errors = [abs(m - a) / a * 100 for m, a in zip(model_hz, ac_hz)]
    code = int(np.argmax(errors))
    return errors[code], code


def report(part, ac_hz=None):
    model_hz = part.corners_hz()
    print("model corner by code (MHz): " + " ".join(f"{value / 1e6:.4f}" for value in model_hz))
    if ac_hz is not None:
        print("ac corner by code (MHz):    " + " ".join(f"{value / 1e6:.4f}" for value in ac_hz))
        error, code = worst_error(model_hz, ac_hz)
        print(f"model_err_code = {code}")
        print(f"model_err_pct = {error:.4f}")
    count, code, err = part.calibrate()
    noise = part.noise_rms()
    print(f"model_trip_cycles = {part.replica.trip_s() * model.CLOCK_HZ:.4f}")
    print(f"model_count = {count}")
    print(f"model_code = {code}")
    print(f"model_err = {int(err)}")
    print(f"model_corner_err_pct = {100 * (model_hz[code] / model.TARGET_HZ - 1):.4f}")
    print(f"model_untrimmed_err_pct = {100 * (model_hz[model.RESET_CODE] / model.TARGET_HZ - 1):.4f}")
    print(f"model_noise_uvrms = {noise * 1e6:.3f}")
    print(f"dynamic_range_db = {model.dynamic_range_db(noise):.2f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.modelbench")
    parser.add_argument("--inputs-only", action="store_true", help="block benches and the model, without the filter's AC")
    options = parser.parse_args(argv)
    header, netlist, folder, vdd, vref, temperature = signoff_environment(("VDD", "VREF", "TEMP"))
    root = Path.cwd()

    inputs = {"opamp": opamp_inputs(run(folder, "opamp", block_deck(root, "opamp.sp", header, netlist), "model", klu=False)),
              "comparator": comparator_inputs(run(folder, "comparator", block_deck(root, "comparator.sp", header, netlist),
                                                  "model", klu=False))}
    inputs["array"] = array_inputs(run(folder, "array", array_deck(header, netlist, vdd, vref), "model"))
    inputs["temperature_c"] = temperature
    (Path(folder) / "inputs.json").write_text(json.dumps(inputs, indent=1))
    part = model.part_from(inputs, model.launch_cycles(root))
    network = part.network
    print(f"r_unit_ohm = {network.r_unit:.3f}")
    print(f"c_unit_ff = {network.c_unit * 1e15:.4f}")
    print(f"c_extra1_ff = {network.c_bank_extra[0] * 1e15:.2f}")
    print(f"c_extra2_ff = {network.c_bank_extra[1] * 1e15:.2f}")
    print(f"c_lead_ff = {network.c_lead * 1e15:.2f}")
    print(f"c_node1_ff = {network.c_node[0] * 1e15:.2f}")
    print(f"c_node2_ff = {network.c_node[1] * 1e15:.2f}")
    opamp = part.opamps[0]
    print(f"opamp_pole1_hz = {opamp.pole1_hz:.5g}")
    if math.isfinite(opamp.pole2_hz):
        print(f"opamp_p2_mhz = {opamp.pole2_hz / 1e6:.2f}")
    if math.isfinite(opamp.zero_hz):
        print(f"opamp_zero_mhz = {opamp.zero_hz / 1e6:.2f}")
    print(f"opamp_excess_4mhz_deg = {opamp.excess_lag_deg(4e6):.4f}")
    print(f"opamp_gain_err_pct = {opamp_gain_error_pct(opamp, inputs['opamp']):.3f}")
    if options.inputs_only:
        report(part)
        return

    (Path(folder) / "ac.raw").unlink(missing_ok=True)
    run(folder, "filter", filter_deck(root, header, netlist, vdd), "model")
    responses = filter_responses(Path(folder) / "ac.raw")
    ac_hz = [minus_3db_hz(frequency, response) for frequency, response in responses]
    write_responses(Path(folder) / "ac_codes.csv", responses,
                    f"differential gain in dB at every code, corner {os.environ.get('SIGNOFF_CORNER', '')}, from the model bench's filter deck")
    report(part, ac_hz)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, raw.RawError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
