import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import spice  # noqa: E402

TONE_HZ = 8e9
PAIR_RATIO = 0.155
PAIR_RATIO_HIGH = 0.20
SMALL_STEP = 1.011579
PHASE_S = 70e-9
OFFSET_STORAGE_S = 5e-9
STEP_S = 6e-12
R_FILTER = 100.0
C_FILTER = 200e-15
R_MIXER = 500.0
C_MIXER = 40e-15


def pin_level():
    """Pin amplitude per volt of the filter's Thevenin source, with the mixer load."""
    omega = 2 * math.pi * TONE_HZ
    return R_MIXER / math.hypot(R_FILTER + R_MIXER, omega * R_FILTER * R_MIXER * (C_FILTER + C_MIXER))


def source_amplitude(tone, ratio=PAIR_RATIO):
    return ratio * tone / pin_level()


SUPPLIES = """\
vsupply vdd 0 {{vdd}}
vcm cm 0 0.3

* bias pin source, a pmos mirror of the bench reference
ireference pin_reference 0 20u
vpin_supply pin_supply 0 {{vdd}}
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
ven en_drive 0 {{vdd}}
ren en_drive en 100
venb en_b_drive 0 0
renb en_b_drive en_b 100

"""

LOADS = """\
* filter outputs as thevenin sources with the mixer loads
{pairs}
rsip src_ip ip {rf}
rsin src_in in {rf}
rsqp src_qp qp {rf}
rsqn src_qn qn {rf}
cfip ip 0 {cf}
cfin in 0 {cf}
cfqp qp 0 {cf}
cfqn qn 0 {cf}
rmip ip cm {rm}
rmin in cm {rm}
rmqp qp cm {rm}
rmqn qn cm {rm}
cmip ip 0 {cm}
cmin in 0 {cm}
cmqp qp 0 {cm}
cmqn qn 0 {cm}
"""

SOURCES = SUPPLIES + LOADS

# The tone comes from behavioural sources, which are silent and carry no ac,
# so vin alone is the input of the noise analysis.
NOISE_PAIRS = """\
btone src_tone 0 v = 0.3
vin src_ip src_tone dc 0 ac 1
vip_return src_in 0 0.3
vqp src_qp 0 0.3
vqn src_qn 0 0.3"""

NOISE = """\
* elliq decision noise, small-signal part
{header}
{netlist}
{sources}
* i selected and integrating into hold_i
vmux_i mux_i 0 {{vdd}}
vmux_q mux_q 0 0
vsamp_i samp_i 0 {{vdd}}
vsamp_i_b samp_i_b 0 0
vsamp_q samp_q 0 0
vsamp_q_b samp_q_b 0 {{vdd}}
vclear clear 0 0
vclear_b clear_b 0 {{vdd}}

xbias vdd 0 ibias en en_b idet icmp bias
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdet vdd 0 det_p det_n dum_p dum_n det_out idet en_b detector
xhold det_out samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q level icmp vdd 0 samplehold

* comparator in its compare phase, driven from an ideal source for the noise referral only
vcmp_in cmp_p 0 dc {hold_level} ac 1
vcmp_ref cmp_n 0 {hold_level}
vaz az 0 0
vazb az_b 0 {{vdd}}
vlatch latch 0 0
vlatchb latch_b 0 {{vdd}}
xcomp vdd 0 cmp_p cmp_n az az_b latch latch_b cmp_out icmp cmp_n comparator
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={{vdd}}

* rppd noise check, 20 kohm into 1 pF
vcheck check_in 0 dc 0 ac 1
xrcheck check_in check 0 rppd w=1u l=38.5u
xccheck check 0 cap_cmim w=25.8u l=25.8u

.control
op
let supply_current = i(vsupply)
print supply_current

* The preamp gates float in the compare phase, and an operating point leaves them
* wherever its source ramp put them. The comparator inputs are moved to gate_bias,
* so the gates sit near where auto-zero leaves them.
let gate_level = v(xcomp.gate_bias)
alter vcmp_in dc = gate_level
alter vcmp_ref dc = gate_level

* rf noise at the rectifier input, referred to the source, and its largest parts
noise v(xdet.col3,xdet.col4) vin lin 1 {tone_hz} {tone_hz} 1
setplot noise1
print inoise_spectrum
print all > rf_parts.txt

* baseband noise on the integrating hold
noise v(hold_i) vin dec 40 1k 20G
setplot noise2
wrdata hold_noise.txt onoise_spectrum

* comparator noise and gain at the latch inputs
ac lin 1 1e6 1e6
let preamp_gain = mag(v(xcomp.latch_p) - v(xcomp.latch_n))
print preamp_gain
noise v(xcomp.latch_p,xcomp.latch_n) vcmp_in dec 40 1k 20G
setplot noise4
wrdata preamp_noise.txt onoise_spectrum

* rppd against kT/C
noise v(check) vcheck dec 20 1k 100G
setplot noise7
print onoise_total
.endc
.end
"""

# bias, mux, detector, holds and comparator, joined as in the top cell
CHAIN = """\
xbias vdd 0 ibias en en_b idet icmp bias
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdet vdd 0 det_p det_n dum_p dum_n det_out idet en_b detector
xhold det_out samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q level icmp vdd 0 samplehold
xcomp vdd 0 hold_q hold_i az az_b latch latch_b cmp_out icmp level comparator
cload cmp_out 0 5f"""

GAIN_PAIRS = """\
bgain gain 0 v = pwl(time, 0, 1, {edge}, 1, {edge_end}, {step}, 1, {step})
bip src_ip 0 v = 0.3 + {half}*v(gain)*sin(2*3.14159265*{tone_hz}*time)
bin src_in 0 v = 0.3 - {half}*v(gain)*sin(2*3.14159265*{tone_hz}*time)
vqp src_qp 0 0.3
vqn src_qn 0 0.3"""

# Holds cleared to 20 ns, then I for one phase at the tone and Q for one phase
# 0.1 dB above it, both through the I pair, as in a decision near balance.
GAIN = """\
* elliq detector gain into the integrating holds
{header}
{netlist}
{sources}
vmux_i mux_i 0 {{vdd}}
vmux_q mux_q 0 0
vsamp_i samp_i_drive 0 pwl(0 0 {clear_end} 0 {clear_edge} {{vdd}} {i_end} {{vdd}} {i_edge} 0)
rsamp_i samp_i_drive samp_i 100
vsamp_i_b samp_i_b_drive 0 pwl(0 {{vdd}} {clear_end} {{vdd}} {clear_edge} 0 {i_end} 0 {i_edge} {{vdd}})
rsamp_i_b samp_i_b_drive samp_i_b 100
vsamp_q samp_q_drive 0 pwl(0 0 {i_end} 0 {i_edge} {{vdd}} {q_end} {{vdd}} {q_edge} 0)
rsamp_q samp_q_drive samp_q 100
vsamp_q_b samp_q_b_drive 0 pwl(0 {{vdd}} {i_end} {{vdd}} {i_edge} 0 {q_end} 0 {q_edge} {{vdd}})
rsamp_q_b samp_q_b_drive samp_q_b 100
vclear clear_drive 0 pwl(0 {{vdd}} {clear_end} {{vdd}} {clear_edge} 0)
rclear clear_drive clear 100
vclear_b clear_b_drive 0 pwl(0 0 {clear_end} 0 {clear_edge} {{vdd}})
rclear_b clear_b_drive clear_b 100
vaz az_drive 0 {{vdd}}
raz az_drive az 100
vaz_b az_b_drive 0 0
raz_b az_b_drive az_b 100
vlatch latch_drive 0 0
rlatch latch_drive latch 100
vlatch_b latch_b_drive 0 {{vdd}}
rlatch_b latch_b_drive latch_b 100

{chain}
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={{vdd}}

.options method=trap reltol=1e-4
.control
save v(hold_i) v(hold_q) v(det_out)
tran {step_s} {stop} 0 {step_s}
meas tran cleared find v(hold_i) at={clear_end}
meas tran level_i_short find v(hold_i) at={i_short}
meas tran level_i find v(hold_i) at={i_read}
meas tran output_i avg v(det_out) from={i_settled} to={i_end}
meas tran output_q avg v(det_out) from={q_settled} to={q_end}
let output_step = output_q - output_i
print output_step
.endc
.end
"""


def read_spectrum(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: no noise spectrum")
    return data[:, 0], data[:, 1]


def window(frequency, tau, phase):
    """Finite integration from a cleared hold and the I-Q difference of two adjacent phases."""
    finite = np.abs(1 - np.exp(-phase / tau - 2j * np.pi * frequency * phase)) ** 2
    return finite * 4 * np.sin(np.pi * frequency * phase) ** 2


def time_constant(ratio, short, long):
    """Solve (1 - exp(-short/tau)) / (1 - exp(-long/tau)) = ratio for tau by bisection."""
    if not short / long < ratio < 1:
        raise spice.SimulationError(f"hold response ratio {ratio:.4g} is not that of one pole")
    low, high = 1e-10, 1e-5
    for _ in range(200):
        tau = math.sqrt(low * high)
        value = (1 - math.exp(-short / tau)) / (1 - math.exp(-long / tau))
        if value > ratio:
            low = tau
        else:
            high = tau
    return math.sqrt(low * high)


def estimate(folder, tone, vdd, ratio=PAIR_RATIO, step=STEP_S):
    """Decision noise near balance at the given pair level, from .noise and one transient."""
    folder = Path(folder)
    source = source_amplitude(tone, ratio)
    common = dict(rf=R_FILTER, cf=C_FILTER, rm=R_MIXER, cm=C_MIXER)

    clear_end = 20e-9
    i_end = clear_end + PHASE_S
    q_end = i_end + PHASE_S
    times = dict(clear_end=clear_end, clear_edge=clear_end + 100e-12, i_end=i_end,
                 i_edge=i_end + 100e-12, q_end=q_end, q_edge=q_end + 100e-12,
                 i_short=clear_end + 40e-9, i_read=i_end - 200e-12, i_settled=clear_end + 10e-9,
                 q_settled=i_end + 10e-9, stop=q_end + 1e-9)
    pairs = GAIN_PAIRS.format(edge=i_end, edge_end=i_end + 100e-12, step=SMALL_STEP,
                              half=source / 2, tone_hz=TONE_HZ)
    deck = GAIN.format(header=spice.header(), netlist=spice.netlist(), step_s=step, chain=CHAIN,
                       sources=SOURCES.format(pairs=pairs, **common), **times)
    large = spice.run(deck, "decision_gain", folder, timeout=20 * 60)
    cleared = spice.one(large, "cleared")
    level_short = spice.one(large, "level_i_short") - cleared
    level_i = spice.one(large, "level_i") - cleared
    tau = time_constant(level_short / level_i, 40e-9, PHASE_S)
    settled = 1 - math.exp(-PHASE_S / tau)

    # The hold signal is taken from the detector output, because the holds themselves
    # carry the charge of their switches at the read instant.
    signal = settled * spice.one(large, "output_step")
    hold_level = spice.one(large, "level_i")
    return estimate_from(folder, tone, ratio, tau, signal, hold_level)


def estimate_from(folder, tone, ratio, tau, signal, hold_level):
    """Decision noise from .noise alone, given the hold time constant, the hold signal
    of a 0.1 dB step (SMALL_STEP) and the hold level of a gain transient at this pair level."""
    folder = Path(folder)
    source = source_amplitude(tone, ratio)
    common = dict(rf=R_FILTER, cf=C_FILTER, rm=R_MIXER, cm=C_MIXER)
    settled = 1 - math.exp(-PHASE_S / tau)

    deck = NOISE.format(header=spice.header(), netlist=spice.netlist(), tone_hz=TONE_HZ,
                        sources=SOURCES.format(pairs=NOISE_PAIRS, **common),
                        hold_level=f"{hold_level:.4f}")
    small = spice.run(deck, "decision_noise", folder, timeout=20 * 60)
    rf_density = spice.one(small, "inoise_spectrum")
    preamp_gain = spice.one(small, "preamp_gain")
    rppd_total = spice.one(small, "onoise_total")
    supply_ma = -1e3 * spice.one(small, "supply_current")

    # rf part: amplitude noise around the tone has twice the density in its own quadrature
    frequency = np.logspace(3, 10, 4000)
    weight = window(frequency, tau, PHASE_S) / (1 + (2 * np.pi * frequency * tau) ** 2)
    rf_relative = math.sqrt(np.trapezoid(2 * rf_density ** 2 * weight, frequency)) / (settled * source)

    # baseband part: the hold spectrum already carries its own pole
    frequency, density = read_spectrum(folder / "hold_noise.txt")
    hold_rms = math.sqrt(np.trapezoid(density ** 2 * window(frequency, tau, PHASE_S), frequency))
    per_relative = abs(signal) / (SMALL_STEP - 1)
    baseband_relative = hold_rms / per_relative

    # comparator: offset storage subtracts the noise at the end of auto-zero
    frequency, density = read_spectrum(folder / "preamp_noise.txt")
    weighted = density ** 2 * 4 * np.sin(np.pi * frequency * OFFSET_STORAGE_S) ** 2
    comparator_rms = math.sqrt(np.trapezoid(weighted, frequency)) / preamp_gain
    comparator_relative = comparator_rms / per_relative

    total_relative = math.sqrt(rf_relative ** 2 + baseband_relative ** 2 + comparator_relative ** 2)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15

    def decibel(relative):
        return 20 * math.log10(1 + relative)

    return {
        "rppd_noise_ratio": rppd_total / math.sqrt(1.380649e-23 * kelvin / 1e-12),
        "supply_ma": supply_ma,
        "gain_v_per_v": abs(signal) / (ratio * tone * (SMALL_STEP - 1)),
        "tau_ns": tau * 1e9,
        "settled": settled,
        "signal_uv": signal * 1e6,
        "hold_level": hold_level,
        "rf_nv": rf_density * 1e9,
        "hold_uv": hold_rms * 1e6,
        "comparator_uv": comparator_rms * 1e6,
        "rf_db": decibel(rf_relative),
        "baseband_db": decibel(baseband_relative),
        "comparator_db": decibel(comparator_relative),
        "noise_db": decibel(total_relative),
        "rf_relative": rf_relative,
        "total_relative": total_relative,
        "source_v": source,
    }


def main():
    figures = estimate(spice.workdir(), float(os.environ.get("SIGNOFF_TONE", 0.05)),
                       float(os.environ["SIGNOFF_VDD"]))
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.command(main, "noise")
