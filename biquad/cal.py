"""Whole-circuit calibration bench: a transient with the engine in the loop, then AC at the latched code."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import raw
from .bench import BenchError, differential_response, minus_3db_hz, run, signoff_environment

CLOCK_HZ = 32e6
RAMP_S = 1e-6
RELEASE_S = 1.5e-6
STOP_S = 10.5e-6
STEP_S = 4e-9
STARTUP_S = 1.5e-6
SETTLED_S = 1e-6
OFFSET_MATCH_V = 10e-6
COMMON_MODE_V = 0.05
TARGET_HZ = 1e6
RESET_CODE = 16

OUTPUTS = ("outp", "outn", "xdut.y1p", "xdut.y1n")
REPLICA = ("xdut.y3p", "xdut.y3n")
BITS = ("code4", "code3", "code2", "code1", "code0")


def cells(root, header, netlist):
    return "\n".join([
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/replica.sp"',
        f'.include "{root}/spice/biquad.sp"',
    ])


def surroundings(vdd, vref, ibias, ramp):
    supply = f"pwl(0 0 {RAMP_S} {vdd})" if ramp else f"dc {vdd}"
    reference = f"pwl(0 0 {RAMP_S} {vref})" if ramp else f"dc {vref}"
    half = 0.5 / CLOCK_HZ
    common = 2 * vref / 3
    return "\n".join([
        f"vsup vdd 0 {supply}",
        f"vref vref 0 {reference}",
        f"iib vdd ibias dc {ibias}",
        f"vclk clk_src 0 pulse(0 {vdd} {half} 1n 1n {half - 1e-9} {2 * half})",
        "rclk clk_src clk 50",
        f"vip inp_src 0 dc {common:.6g} ac 0.5",
        f"vin inn_src 0 dc {common:.6g} ac 0.5 180",
        "rip inp_src inp 100",
        "rin inn_src inn 100",
        "clp outp 0 1p",
        "cln outn 0 1p",
        "rld outp outn 100k",
        "xdut vdd 0 vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp biquad",
    ])


def reset_source(vdd, release):
    """rst_n from the bench's logic, whose high level follows the supply while it ramps."""
    if release >= RAMP_S:
        return f"vrst rst_src 0 pwl(0 0 {release} 0 {release + 1e-9} {vdd})"
    return f"vrst rst_src 0 pwl(0 0 {release} 0 {release + 1e-9} {vdd * release / RAMP_S:.6g} {RAMP_S} {vdd})"


def pass_one(root, vdd, release, step):
    engine = (Path(root) / "benches/cal_engine_cosim.inc").read_text().replace("$ROOT/build/cal_engine.vvp", "./cal_engine.vvp")
    saved = ["v(vdd)", "v(vref)", "i(vsup)", "i(vref)", "v(clk)", "v(rst_n)", "v(cmp)", "v(done)", "v(err)", "v(int_rst)",
             "v(cal_en)", "v(vcm)", "v(xdut.xcore.cmpa)", "v(xdut.xcore.cmpb)", *(f"v({bit})" for bit in BITS),
             *(f"v({node})" for node in OUTPUTS)]
    return "\n".join([
        engine,
        reset_source(vdd, release),
        "rrst rst_src rst_n 50",
        f"xeng clk rst_n cmp code4 code3 code2 code1 code0 done err cal_en int_rst vdd cal_engine_cosim vdd={vdd}",
        ".control",
        # ngspice cuts the truncation-error tolerance trtol from 7 to 1 for the whole circuit once the engine's bridges
        # are in; the filter keeps ngspice's usual 7 (count, code, power and corner as with 1, design notes)
        "set xtrtol=7",
        "save " + " ".join(saved),
        f"tran {step:g} {STOP_S}",
        "write pass1.raw",
        ".endc",
    ])


def bit_levels(vdd, code):
    return [vdd if code >> (4 - index) & 1 else 0 for index in range(len(BITS))]


def pass_zero(vdd, step):
    """Every op-amp output starts at vss, with the replica held in reset, so that a latched state would show."""
    low = " ".join(f"v({node})=0" for node in OUTPUTS + REPLICA)
    levels = [f"v{bit} {bit} 0 dc {level}" for bit, level in zip(BITS, bit_levels(vdd, RESET_CODE))]
    saved = " ".join(f"v({node})" for node in OUTPUTS + REPLICA + ("vcm",))
    return "\n".join([
        *levels,
        f"vcal cal_en 0 dc {vdd}",
        f"virst int_rst 0 dc {vdd}",
        "ccmp cmp 0 10f",
        f".ic {low}",
        ".control",
        f"save {saved}",
        f"tran {step:g} {STARTUP_S}",
        "write pass0.raw",
        ".endc",
    ])


def pass_two(vdd, code):
    levels = [f"v{bit} {bit} 0 dc {level}" for bit, level in zip(BITS, bit_levels(vdd, code))]
    gates = " ".join(f"v(xdut.xcore.xarr.g{4 - index})" for index in range(5))
    reset = [f"alter v{bit} dc = {level}" for bit, level in zip(BITS, bit_levels(vdd, RESET_CODE))]
    return "\n".join([
        *levels,
        "vcal cal_en 0 dc 0",
        "virst int_rst 0 dc 0",
        "ccmp cmp 0 10f",
        ".control",
        f"save {gates} v(outp) v(outn) v(inp) v(inn)",
        "op",
        f"print {gates}",
        "let offset_op = v(outp) - v(outn)",
        "print offset_op",
        "ac dec 200 1k 10meg",
        "write pass2_code.raw v(outp) v(outn) v(inp) v(inn)",
        "destroy all",
        *reset,
        "ac dec 200 1k 10meg",
        "write pass2_reset.raw v(outp) v(outn) v(inp) v(inn)",
        ".endc",
    ])


def crossing(time, signal, level, rising=True, after=0.0):
    """First time after `after` at which signal crosses level in the given direction, by linear interpolation."""
    above = signal > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    edges = edges[time[edges + 1] > after]
    if len(edges) == 0:
        return None
    index = edges[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points between {start:g} s and {stop:g} s")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def common_mode_error(plot, pairs, start, stop):
    """Largest distance of a pair's common mode from vcm, averaged over start to stop."""
    time = plot["time"]
    vcm = window_mean(time, plot["v(vcm)"], start, stop)
    worst = 0.0
    for plus, minus in pairs:
        common = window_mean(time, (plot[f"v({plus})"] + plot[f"v({minus})"]) / 2, start, stop)
        if abs(common - vcm) > COMMON_MODE_V:
            raise BenchError(f"the output common mode of {plus}/{minus} settled at {common:.3f} V against vcm {vcm:.3f} V")
        worst = max(worst, abs(common - vcm))
    return worst


def read_pass_one(path, vdd, release):
    plot = raw.last(path, ["time", "v(done)"])
    time = plot["time"]
    half = vdd / 2
    done = crossing(time, plot["v(done)"], half)
    result = {"err": int(plot["v(err)"][-1] > half)}
    if done is None:
        raise BenchError("done never rose")
    result["latch_us"] = (done - release) * 1e6
    result["code"] = sum(int(plot[f"v({bit})"][-1] > half) << (4 - index) for index, bit in enumerate(BITS))
    start = crossing(time, plot["v(int_rst)"], half, rising=False, after=release)
    if start is None:
        raise BenchError("the replica reset never opened")
    clock = plot["v(clk)"]
    edges = time[np.nonzero((clock[:-1] <= half) & (clock[1:] > half))[0]]
    before = edges[edges <= start]
    if len(before) == 0:
        raise BenchError("no clock edge before the replica reset opened")
    result["start_cycles"] = (start - before[-1]) * CLOCK_HZ
    # with no decision (a timeout) neither count nor trip time exists, so neither is reported
    trip = crossing(time, plot["v(cmp)"], half, after=start)
    if trip is not None:
        balance = crossing(time, plot["v(xdut.xcore.cmpa)"] - plot["v(xdut.xcore.cmpb)"], 0.0, after=start)
        if balance is None:
            raise BenchError("the comparator tripped although its inputs never crossed")
        result["trip_cycles"] = (balance - start) * CLOCK_HZ
        # the engine's count also takes the edge that samples cmp and the edge that sees it synchronised
        result["count"] = int(np.count_nonzero((edges > start) & (edges <= trip))) + 2
    stop = time[-1]
    if stop - done < SETTLED_S + 0.5e-6:
        raise BenchError(f"the run ends {stop - done:.3g} s after done, too soon to read power")
    power = plot["v(vdd)"] * -plot["i(vsup)"] + plot["v(vref)"] * -plot["i(vref)"]
    result["power_mw"] = window_mean(time, power, done + SETTLED_S, stop) * 1e3
    tail = stop - 0.5e-6
    result["offset_v"] = window_mean(time, plot["v(outp)"] - plot["v(outn)"], tail, stop)
    common_mode_error(plot, zip(OUTPUTS[::2], OUTPUTS[1::2]), tail, stop)
    return result


def read_pass_zero(path):
    """Largest distance of an op-amp output common mode from vcm at the end of the stuck-state start."""
    plot = raw.last(path, ["time", "v(vcm)"])
    stop = plot["time"][-1]
    nodes = OUTPUTS + REPLICA
    return common_mode_error(plot, zip(nodes[::2], nodes[1::2]), stop - 0.2e-6, stop)


def corner_hz(path):
    """-3 dB frequency of the differential response in a raw file."""
    try:
        return minus_3db_hz(*differential_response(path))
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def read_pass_two(log, folder, vdd, code):
    gates = {}
    for bit in range(5):
        match = re.search(rf"(?im)^v\(xdut\.xcore\.xarr\.g{bit}\)\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"pass 2 printed no level for bank gate {bit}")
        gates[bit] = float(match[1]) > vdd / 2
    seen = sum(int(level) << bit for bit, level in gates.items())
    if seen != code:
        raise BenchError(f"bank gates in pass 2 hold code {seen}, the engine latched {code}")
    match = re.search(r"(?im)^offset_op\s*=\s*(\S+)", log)
    if not match:
        raise BenchError("pass 2 printed no output offset")
    return float(match[1]), corner_hz(Path(folder) / "pass2_code.raw"), corner_hz(Path(folder) / "pass2_reset.raw")


def report(pass_name, found):
    print(f"pass {pass_name}: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()), flush=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.cal")
    parser.add_argument("--release", type=float, default=RELEASE_S, help="reset release time in s")
    parser.add_argument("--step", type=float, default=STEP_S, help="transient step in s, also the largest time step")
    options = parser.parse_args(argv)
    header, netlist, folder, vdd, vref, ibias = signoff_environment(("VDD", "VREF", "IBIAS"))
    root = Path.cwd()
    vvp = root / "build/cal_engine.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make first")
    link = Path(folder) / "cal_engine.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    base = cells(root, header, netlist)
    print("pass 0: start with every op-amp output at vss", flush=True)
    run(folder, "pass0", "\n".join([base, surroundings(vdd, vref, ibias, ramp=False), pass_zero(vdd, options.step)]), "cal")
    startup = read_pass_zero(Path(folder) / "pass0.raw")
    report(0, {"startup_cm_mv": startup * 1e3})

    print(f"pass 1: supply ramp, reset released at {options.release * 1e6:g} us, engine in the loop", flush=True)
    run(folder, "pass1", "\n".join([base, surroundings(vdd, vref, ibias, ramp=True),
                                    pass_one(root, vdd, options.release, options.step)]), "cal")
    first = read_pass_one(Path(folder) / "pass1.raw", vdd, options.release)
    report(1, {name: value for name, value in first.items() if name != "offset_v"})
    for name in ("latch_us", "count", "trip_cycles", "start_cycles", "code", "err", "power_mw"):
        if name in first:
            print(f"{name} = {first[name]:.6g}")

    print(f"pass 2: ac at code {first['code']} and at the reset code", flush=True)
    log = run(folder, "pass2", "\n".join([base, surroundings(vdd, vref, ibias, ramp=False), pass_two(vdd, first["code"])]), "cal")
    offset, calibrated, untrimmed = read_pass_two(log, folder, vdd, first["code"])
    report(2, {"offset_uv": offset * 1e6, "corner_hz": calibrated, "untrimmed_hz": untrimmed})
    if abs(offset - first["offset_v"]) > OFFSET_MATCH_V:
        raise BenchError(f"output offset {offset * 1e6:.2f} uV in pass 2, {first['offset_v'] * 1e6:.2f} uV in pass 1: "
                         "the passes did not see one circuit")
    print(f"offset_uv = {offset * 1e6:.3f}")
    print(f"startup_cm_mv = {startup * 1e3:.2f}")
    print(f"corner_hz = {calibrated:.6g}")
    print(f"corner_err_pct = {100 * (calibrated - TARGET_HZ) / TARGET_HZ:.4f}")
    print(f"untrimmed_err_pct = {100 * (untrimmed - TARGET_HZ) / TARGET_HZ:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, raw.RawError, OSError) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
