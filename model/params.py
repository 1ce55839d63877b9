"""Parameter files of the real-number model elliq_model.

The first line is ``elliq_model 1``. Every further line holds a name and its
value, or a table's name, its length and its values. The model reads the file
at time zero from ``+params=FILE`` and stops on any missing, repeated, unknown
or unreadable entry. write() and read() below are the only writer and reader.
"""

import math
from pathlib import Path

CODES = 32
POINTS_MAX = 64
VERSION = 1

FIELDS = {
    "tone_v": "open-circuit differential peak of the 100 ohm tone source",
    "clock_period_s": "period of clk, one integration step of the holds",
    "pair_level_v": "pair amplitude (differential peak) about which the detector is linear",
    "detector_level_v": "detector output at pair_level_v",
    "detector_gain": "detector output per volt of pair amplitude",
    "hold_tau_s": "time constant of each hold integrating the detector output",
    "gate_tau_s": "time constant of the tuning gate after a one-code step, 0 for a gate that follows at once",
    "hold_offset_i_v": "hold_i at the end of its phase, less the integral of the settled output",
    "hold_offset_q_v": "the same for hold_q",
    "comparator_offset_v": "added to hold_i - hold_q at the strobe",
    "noise_v": "one sigma of the decision noise in hold_i - hold_q",
    "noise_on": "1 draws that noise at every strobe, 0 runs noiseless",
    "seed": "seed of the noise draws",
    "taps_v": "tuning gate voltage at each of the 32 codes",
    "gate_v": "rising gate voltages of the filter tables, 2 to 64 points",
    "i_db": "Type-I |I| with mux_i on, dB re the tone",
    "q_db": "Type-I |Q| with mux_q on, dB re the tone",
    "irr_db": "Type-II image rejection for a quadrature input",
    "irr_gate_v": "optional rising gate voltages of irr_db, which otherwise shares gate_v",
}
TABLES = ("taps_v", "gate_v", "i_db", "q_db", "irr_db")
OPTIONAL = ("irr_gate_v",)
SCALARS = tuple(name for name in FIELDS if name not in TABLES + OPTIONAL)
INTEGERS = ("noise_on", "seed")


class ParameterError(ValueError):
    pass


def check(params):
    """Raise ParameterError unless params holds every field with usable values."""
    missing = [name for name in SCALARS + TABLES if name not in params]
    if missing:
        raise ParameterError("missing " + ", ".join(missing))
    unknown = sorted(set(params) - set(FIELDS))
    if unknown:
        raise ParameterError("unknown " + ", ".join(unknown))
    for name in SCALARS:
        if not math.isfinite(float(params[name])):
            raise ParameterError(f"{name} is not finite")
    for name in ("tone_v", "clock_period_s", "hold_tau_s"):
        if float(params[name]) <= 0:
            raise ParameterError(f"{name} must be positive")
    if float(params["gate_tau_s"]) < 0:
        raise ParameterError("gate_tau_s must not be negative")
    if len(params["taps_v"]) != CODES:
        raise ParameterError(f"taps_v needs {CODES} values")
    grids = {"i_db": "gate_v", "q_db": "gate_v",
             "irr_db": "irr_gate_v" if "irr_gate_v" in params else "gate_v"}
    for name in TABLES + tuple(name for name in OPTIONAL if name in params):
        values = [float(value) for value in params[name]]
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{name} holds a value that is not finite")
        if name != "taps_v" and not 2 <= len(values) <= POINTS_MAX:
            raise ParameterError(f"{name} needs 2 to {POINTS_MAX} values")
        grid = grids.get(name)
        if grid and len(values) != len(params[grid]):
            raise ParameterError(f"{name} has {len(values)} values against {len(params[grid])} in {grid}")
    for grid in ("gate_v", "irr_gate_v"):
        gates = [float(value) for value in params.get(grid, [])]
        if any(upper <= lower for lower, upper in zip(gates, gates[1:])):
            raise ParameterError(f"{grid} must rise")


def write(path, params):
    """Write params (a mapping with every field above) to path, after check()."""
    check(params)
    lines = [f"elliq_model {VERSION}"]
    for name in SCALARS:
        value = params[name]
        lines.append(f"{name} {int(value)}" if name in INTEGERS else f"{name} {float(value):.9e}")
    for name in TABLES + tuple(name for name in OPTIONAL if name in params):
        values = " ".join(f"{float(value):.9e}" for value in params[name])
        lines.append(f"{name} {len(params[name])} {values}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """Read a parameter file back into a dict, raising ParameterError on any fault."""
    try:
        tokens = Path(path).read_text().split()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if tokens[:2] != ["elliq_model", str(VERSION)]:
        raise ParameterError(f"{path} is not an elliq_model parameter file")
    params, position = {}, 2
    try:
        while position < len(tokens):
            name = tokens[position]
            if name in params:
                raise ParameterError(f"repeated {name}")
            if name in SCALARS:
                value = tokens[position + 1]
                params[name] = int(value) if name in INTEGERS else float(value)
                position += 2
            elif name in TABLES + OPTIONAL:
                count = int(tokens[position + 1])
                values = tokens[position + 2:position + 2 + count]
                if len(values) != count:
                    raise ParameterError(f"{name} is cut short")
                params[name] = [float(value) for value in values]
                position += 2 + count
            else:
                raise ParameterError(f"unknown parameter {name}")
    except (IndexError, ValueError) as error:
        if isinstance(error, ParameterError):
            raise
        raise ParameterError(f"{path}: bad value near {tokens[position]}") from error
    check(params)
    return params


def synthetic(balance_code, tone=0.05, step_db=0.15, noise_v=0.0, noise_on=0, seed=1,
              comparator_offset_v=0.0):
    """Parameters with the Type-I balance at balance_code (fractional codes allowed).

    Taps rise 10 mV a code from 0.8 V, the imbalance rises step_db a code, and the
    detector, holds and image rejection take round values near those of the circuit.
    """
    taps = [0.8 + 0.01 * code for code in range(CODES)]
    gates = [0.75 + 0.01 * index for index in range(42)]
    balance_gate = 0.8 + 0.01 * balance_code
    slope = step_db / 0.01
    i_db = [-15.0 + 0.5 * slope * (gate - balance_gate) for gate in gates]
    q_db = [-15.0 - 0.5 * slope * (gate - balance_gate) for gate in gates]
    irr = [10 * math.log10(4 / (((slope * (gate - balance_gate)) / 8.686) ** 2 + 2.5e-4))
           for gate in gates]
    return {
        "tone_v": tone,
        "clock_period_s": 10e-9,
        "pair_level_v": tone * 10 ** (-15.0 / 20),
        "detector_level_v": 0.4,
        "detector_gain": 25.0,
        "hold_tau_s": 34e-9,
        "gate_tau_s": 0.0,
        "hold_offset_i_v": 0.0,
        "hold_offset_q_v": 0.0,
        "comparator_offset_v": comparator_offset_v,
        "noise_v": noise_v,
        "noise_on": noise_on,
        "seed": seed,
        "taps_v": taps,
        "gate_v": gates,
        "i_db": i_db,
        "q_db": q_db,
        "irr_db": irr,
    }
