import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import spice  # noqa: E402
from measure.raw import read_raw, signal  # noqa: E402
from measure.tone import phasor  # noqa: E402

FREQ = 8e9
CODES = 32
BIAS_A = 20e-6
RESIDUAL_DB = 0.25

PINS = ("ip", "in", "qp", "qn")


def mixer_loads(resistance, capacitance, label):
    """Every quadrature pin to the mixers' 0.3 V common mode and to ground."""
    return (f"* mixer ports during calibration, {label}\n"
            + "".join(f"rmix_{pin} {pin} mixcm {resistance}\n" for pin in PINS)
            + "".join(f"cmix_{pin} {pin} 0 {capacitance}\n" for pin in PINS)
            + "vmixcm mixcm 0 0.3\n")


MIXERS = mixer_loads("500", "40f", "1 kohm differential and 40 fF a pin")

# the open end of what the ports allow during calibration
MIXERS_OPEN = mixer_loads("100k", "1f", "100 kohm and 1 fF a pin")

TONE_AC = """\
* tone through the 100 ohm differential source
vifcm ifcm 0 0.3
vtone_p tone_p ifcm dc 0 ac 0.5
vtone_n tone_n ifcm dc 0 ac 0.5 180
rsource_p tone_p ifp 50
rsource_n tone_n ifn 50
"""

TONE_TRAN = """\
* tone through the 100 ohm differential source
vtone_p tone_p 0 dc 0.3 sin(0.3 {half} {freq})
vtone_n tone_n 0 dc 0.3 sin(0.3 {minus_half} {freq})
rsource_p tone_p ifp 50
rsource_n tone_n ifn 50
"""

# quadrature set into the mixer side, IF port loaded by 100 ohm differential
QUADRATURE_AC = """\
vquadcm quadcm 0 0.3
vdrive_ip drive_ip quadcm dc 0 ac 1 0
vdrive_in drive_in quadcm dc 0 ac 1 180
vdrive_qp drive_qp quadcm dc 0 ac 1 90
vdrive_qn drive_qn quadcm dc 0 ac 1 270
rdrive_ip drive_ip ip 500
rdrive_in drive_in in 500
rdrive_qp drive_qp qp 500
rdrive_qn drive_qn qn 500
cmix_ip ip 0 40f
cmix_in in 0 40f
cmix_qp qp 0 40f
cmix_qn qn 0 40f
vifcm ifcm 0 0.3
rload_p ifp ifcm 50
rload_n ifn ifcm 50
"""

READOUT = """\
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdetector vdd 0 det_p det_n dum_p dum_n det_out idet en_b detector
cdet_out det_out 0 1p
xbias vdd 0 ibias en en_b idet icmp bias
ireference pin_reference 0 {bias}
vpin_supply pin_supply 0 {{vdd}}
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
ricmp vdd icmp 20k
ven en 0 {{vdd}}
ven_b en_b 0 0
""".format(bias=BIAS_A)

DAC = "xdac vdd 0 gate " + " ".join(f"sel{k}" for k in range(CODES)) + " ip in qp qn ibias dac\n"


def selects(code):
    return "".join(f"vsel{k} sel{k} 0 {0 if k == code else '{vdd}'}\n" for k in range(CODES))


def deck(title, body, control):
    return "\n".join([f"* {title}", spice.header(), spice.netlist(), "vvdd vdd 0 {vdd}",
                      "xfilter ifp ifn ip in qp qn gate type2 type2_b 0 vdd filter",
                      READOUT, body, ".control", control, ".endc", ".end", ""])


def modes(type2, mux_i=False, mux_q=False):
    high, low = "{vdd}", "0"
    return (f"vtype2 type2 0 {high if type2 else low}\n"
            f"vtype2_b type2_b 0 {low if type2 else high}\n"
            f"vmux_i mux_i 0 {high if mux_i else low}\n"
            f"vmux_q mux_q 0 {high if mux_q else low}\n")


AC_PAIRS = """\
ac lin 1 {freq} {freq}
let idb = db(v(ip) - v(in))
let qdb = db(v(qp) - v(qn))
let iqphase = cph((v(ip) - v(in)) / (v(qp) - v(qn)))
echo "idb = $&idb"
echo "qdb = $&qdb"
echo "iqphase = $&iqphase"
"""


def _code_sweep_control():
    lines = ["let vdd_now = @vvdd[dc]", 'set vdd_case = "$&vdd_now"']
    for state in ("i", "q"):
        lines.append(f"alter vmux_{state} dc = $vdd_case")
        for code in range(CODES):
            lines += [f"alter vsel{code} dc = 0", AC_PAIRS.format(freq=FREQ),
                      f"alter vsel{code} dc = $vdd_case"]
        lines.append(f"alter vmux_{state} dc = 0")
    return "\n".join(lines)


def type1_code_sweep(folder=None, name="type1_codes", mixers=MIXERS):
    """Type-I |I| and |Q| in dB over the codes, mux_i on, then mux_q on."""
    body = TONE_AC + mixers + DAC + selects(None) + modes(type2=False)
    figures = spice.run(deck("Type-I code sweep", body, _code_sweep_control()), name, folder)
    idb, qdb = np.array(figures["idb"]), np.array(figures["qdb"])
    if idb.size != 2 * CODES or qdb.size != 2 * CODES:
        raise spice.SimulationError(f"{name}: expected {2 * CODES} points, got {idb.size}")
    return {"i": (idb[:CODES], qdb[:CODES]), "q": (idb[CODES:], qdb[CODES:])}


def crossing(values):
    """Fractional index of the first rise through zero, or None when there is none."""
    values = np.asarray(values)
    for index in range(values.size - 1):
        if values[index] <= 0 < values[index + 1]:
            return index - values[index] / (values[index + 1] - values[index])
    return None


def loop_imbalance(sweep):
    """Type-I imbalance the loop sees at each code of a code sweep: |I| read with mux_i on, |Q| with mux_q on."""
    return sweep["i"][0] - sweep["q"][1]


def type1_sweep(folder=None):
    """Type-I imbalance the loop sees at each code."""
    return loop_imbalance(type1_code_sweep(folder))


def nearest_code(sweep):
    """Code whose Type-I imbalance is nearest 0 dB."""
    return int(np.argmin(np.abs(sweep)))


def type1_balance(folder=None):
    """Balance code with the mux in each state, the imbalance moved by the mux, and the
    lower of the two read pairs at balance as a fraction of the tone."""
    sweep = type1_code_sweep(folder)
    imbalance_i = sweep["i"][0] - sweep["i"][1]
    imbalance_q = sweep["q"][0] - sweep["q"][1]
    code_i, code_q = crossing(imbalance_i), crossing(imbalance_q)
    if code_i is None or code_q is None:
        raise spice.SimulationError("Type-I balance lies outside the code range")
    shift = np.interp(code_i, np.arange(CODES), imbalance_q)

    # the sweep's tone is 1 V differential, so a pair in dB is its fraction of the tone
    codes = np.arange(CODES)
    pair_db = min(np.interp(code_i, codes, sweep["i"][0]), np.interp(code_q, codes, sweep["q"][1]))
    return code_i, code_q, shift, 10 ** (pair_db / 20)


def _gate_control(voltages, type2=False):
    lines = []
    for voltage in voltages:
        lines += [f"alter vgate dc = {voltage:.6f}", AC_PAIRS.format(freq=FREQ)]
    return "\n".join(lines)


def pairs_at_gates(voltages, type2=False, folder=None, name="type1_gates"):
    """|I|, |Q| (dB) and the I/Q phase at each gate voltage, mux open."""
    body = TONE_AC + MIXERS + "vgate gate 0 0.9\n" + modes(type2=type2)
    figures = spice.run(deck("pairs at gate voltages", body, _gate_control(voltages)), name, folder)
    result = [np.array(figures[key]) for key in ("idb", "qdb", "iqphase")]
    if any(values.size != len(voltages) for values in result):
        raise spice.SimulationError(f"{name}: expected {len(voltages)} points")
    return result


def gate_for_imbalance(targets, folder=None):
    """Gate voltages that give each Type-I imbalance in targets (dB), mux open."""
    coarse = np.arange(0.55, 1.30001, 0.01)
    idb, qdb, _ = pairs_at_gates(coarse, folder=folder, name="type1_gates_coarse")
    imbalance = idb - qdb
    fine = []
    for target in targets:
        position = crossing(imbalance - target)
        if position is None:
            raise spice.SimulationError(f"no gate voltage gives {target:+.2f} dB of Type-I imbalance")
        centre = np.interp(position, np.arange(coarse.size), coarse)
        fine.append(centre + np.arange(-0.006, 0.00601, 0.0005))
    points = np.concatenate(fine)
    idb, qdb, _ = pairs_at_gates(points, folder=folder, name="type1_gates_fine")
    imbalance = idb - qdb
    gates = []
    for index, target in enumerate(targets):
        window = slice(index * fine[0].size, (index + 1) * fine[0].size)
        position = crossing(imbalance[window] - target)
        if position is None:
            raise spice.SimulationError(f"fine search missed {target:+.2f} dB")
        gates.append(float(np.interp(position, np.arange(fine[0].size), points[window])))
    return gates


def _irr_control():
    return "\n".join([
        f"ac lin 1 {FREQ} {FREQ}",
        "let upper = db(v(ifp) - v(ifn))",
        'echo "sideband = $&upper"',
        "alter @vdrive_qp[acphase] = -90",
        "alter @vdrive_qn[acphase] = 90",
        f"ac lin 1 {FREQ} {FREQ}",
        "let lower = db(v(ifp) - v(ifn))",
        'echo "sideband = $&lower"',
    ])


def type2_irr(gate_or_code, folder=None, name="type2_irr"):
    """Type-II image rejection (dB) for a quadrature input, mux open.

    A float sets the gate by a bench source; an integer selects that DAC code.
    """
    if isinstance(gate_or_code, (int, np.integer)):
        drive = DAC + selects(int(gate_or_code))
    else:
        drive = f"vgate gate 0 {float(gate_or_code):.6f}\n"
    body = QUADRATURE_AC + drive + modes(type2=True)
    figures = spice.run(deck("Type-II image rejection", body, _irr_control()), name, folder)
    sidebands = figures.get("sideband", [])
    if len(sidebands) != 2:
        raise spice.SimulationError(f"{name}: expected both sidebands")
    return abs(sidebands[0] - sidebands[1])


def type2_irr_codes(codes=range(CODES), folder=None, name="type2_irr_codes"):
    """Type-II image rejection (dB) at each of the given DAC codes, quadrature input, mux open."""
    codes = list(codes)
    lines = ["let vdd_now = @vvdd[dc]", 'set vdd_case = "$&vdd_now"']
    for code in codes:
        lines += [f"alter vsel{code} dc = 0",
                  "alter @vdrive_qp[acphase] = 90", "alter @vdrive_qn[acphase] = 270",
                  _irr_control(), f"alter vsel{code} dc = $vdd_case"]
    body = QUADRATURE_AC + DAC + selects(None) + modes(type2=True)
    figures = spice.run(deck("Type-II image rejection over the codes", body, "\n".join(lines)),
                        name, folder)
    sidebands = np.array(figures.get("sideband", []))
    if sidebands.size != 2 * len(codes):
        raise spice.SimulationError(f"{name}: expected {2 * len(codes)} sidebands")
    return np.abs(sidebands[0::2] - sidebands[1::2])


def type2_irr_at_code(folder, code):
    return type2_irr(int(code), folder, name=f"type2_irr_code{int(code)}")


def prewarped(frequency, step):
    """Tone frequency that the trapezoidal rule at a fixed step maps onto the given one.

    At step h the rule answers a tone w as a continuous circuit answers (2/h) tan(w h / 2),
    which is 0.76 % high at 8 GHz and 6 ps. Driven at (2/h) atan(w h / 2), every
    reactance sees the intended frequency.
    """
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def type1_transient_imbalance(folder, code, tone, cycles=24, settle_cycles=16, step=3e-12,
                              warp=False):
    """Type-I imbalance (dB) from transients at one code, |I| with mux_i on and |Q| with mux_q on."""
    frequency = prewarped(FREQ, step) if warp else FREQ
    period = 1 / frequency
    start = settle_cycles * period
    stop = start + cycles * period
    magnitudes = {}
    for state, pair in (("i", "ip,in"), ("q", "qp,qn")):
        body = (TONE_TRAN.format(half=tone / 2, minus_half=-tone / 2, freq=frequency) + MIXERS + DAC
                + selects(int(code)) + modes(type2=False, mux_i=state == "i", mux_q=state == "q")
                + ".options method=trap\n")
        control = "\n".join(["set filetype=binary", "save v(ip) v(in) v(qp) v(qn)",
                             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"write transient_{state}.raw"])
        name = f"type1_transient_{state}_{step * 1e12:g}ps" + ("_warped" if warp else "")
        spice.run(deck("Type-I transient", body, control), name, folder)
        vectors = read_raw(Path(folder or spice.workdir()) / f"transient_{state}.raw")
        time = signal(vectors, "time").real
        magnitudes[state] = abs(phasor(time, signal(vectors, pair).real, frequency, start, cycles))
    return 20 * np.log10(magnitudes["i"] / magnitudes["q"])


def open_mixers(folder):
    """Type-II image rejection at the code nearest the Type-I balance that the loop reads
    with the mixers at the open end, and that balance as a fractional code."""
    imbalance = loop_imbalance(type1_code_sweep(folder, "type1_codes_open", MIXERS_OPEN))
    balance = crossing(imbalance)
    if balance is None:
        raise spice.SimulationError("Type-I balance with open mixers lies outside the code range")
    code = nearest_code(imbalance)
    figures = {
        "balance_open": balance,
        "code_open": code,
        "irr_open_db": type2_irr(code, folder, "type2_irr_open"),
    }
    spice.print_figures(figures)
    return 0


def main():
    folder = spice.workdir()
    if sys.argv[1:] == ["open"]:
        return open_mixers(folder)
    if sys.argv[1:]:
        raise ValueError(f"unknown argument {' '.join(sys.argv[1:])}")

    code_i, code_q, shift, pair_ratio = type1_balance(folder)

    balance, upper, lower = gate_for_imbalance([0.0, RESIDUAL_DB, -RESIDUAL_DB], folder)
    irr_balance = type2_irr(balance, folder, "type2_irr_balance")
    irr_residual = min(type2_irr(upper, folder, "type2_irr_upper"),
                       type2_irr(lower, folder, "type2_irr_lower"))

    # phase error and insertion loss at balance
    idb1, qdb1, phase = pairs_at_gates([balance], folder=folder, name="type1_at_balance")
    idb2, qdb2, _ = pairs_at_gates([balance], type2=True, folder=folder, name="type2_at_balance")
    error = phase[0] + np.pi / 2
    gain = 0.5 * ((idb2[0] + qdb2[0]) - (idb1[0] + qdb1[0]))

    figures = {
        "code_muxi": code_i,
        "code_muxq": code_q,
        "mux_shift_db": shift,
        "pair_ratio": pair_ratio,
        "irr_db": irr_residual,
        "irr_balance_db": irr_balance,
        "e_rad": error,
        "il_gain_db": gain,
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.command(main, "filter_ac")
