"""Expected code and error flag of the calibration engine for every count it can end with, from the model."""

import inspect
import re
import sys
from pathlib import Path

from .model import Engine

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl/cal_pkg.sv"
ENGINE = ROOT / "rtl/cal_engine.sv"
PACKAGE_CONSTANTS = ("N0_16", "KNOM_16", "C_MID_16", "N_LO", "N_HI")

# the cycle that sees the trip is counted, so no count ends below 1
FIRST_COUNT = 1


class VectorError(Exception):
    pass


def localparams(text, names, source):
    """Plain integer localparams, each defined exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"\blocalparam\s+int\s+{name}\s*=\s*([^;]*);", text)
        if len(values) != 1 or not re.fullmatch(r"\d+", values[0].strip()):
            raise VectorError(f"{source}: {name} is not one plain integer localparam ({values})")
        found[name] = int(values[0])
    return found


def rtl_constants(package_text, engine_text):
    constants = localparams(package_text, PACKAGE_CONSTANTS, "cal_pkg.sv")
    constants.update(localparams(engine_text, ("COUNT_MAX",), "cal_engine.sv"))
    return constants


def engine_for(constants):
    """The model's engine at the RTL's constants, which must equal the model's own defaults."""
    arguments = dict(n0_16=constants["N0_16"], knom_16=constants["KNOM_16"], c_mid_16=constants["C_MID_16"],
                     n_lo=constants["N_LO"], n_hi=constants["N_HI"], timeout=constants["COUNT_MAX"])
    defaults = {name: parameter.default for name, parameter in inspect.signature(Engine).parameters.items()
                if parameter.default is not inspect.Parameter.empty}
    differ = [f"{name} {defaults[name]} in the model, {value} in the RTL"
              for name, value in arguments.items() if name in defaults and defaults[name] != value]
    if differ:
        raise VectorError("the model's engine disagrees with the RTL: " + ", ".join(differ))
    return Engine(**arguments)


def expected(engine, count):
    code, err = engine.result(count)
    if not isinstance(code, int) or not 0 <= code < 32 or err not in (True, False):
        raise VectorError(f"the model gives code {code!r}, err {err!r} for count {count}")
    return code, int(err)


def lines(constants):
    engine = engine_for(constants)
    timeout = constants["COUNT_MAX"]
    header = [constants[name] for name in PACKAGE_CONSTANTS] + [timeout]
    text = ["# engine N0_16 KNOM_16 C_MID_16 N_LO N_HI COUNT_MAX",
            "engine " + " ".join(str(value) for value in header),
            "# trip count code err, then timeout code err for a comparator that never trips"]
    for count in range(FIRST_COUNT, timeout + 1):
        text.append("trip {} {} {}".format(count, *expected(engine, count)))
    text.append("timeout {} {}".format(*expected(engine, None)))
    return text


def write(path):
    constants = rtl_constants(PACKAGE.read_text(), ENGINE.read_text())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines(constants)) + "\n")


def main(argv):
    if len(argv) != 1:
        raise VectorError("usage: python3 -m biquad.vectors OUT")
    write(argv[0])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (VectorError, OSError) as error:
        print(f"vectors: {error}", file=sys.stderr)
        sys.exit(1)
