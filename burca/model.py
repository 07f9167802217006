# ==============================================================================
# model.py  error budget of the BURCA DAC
# ==============================================================================
"""Output current, linearity, gain, output resistance, supply and noise terms
of BURCA, from block-simulation parameters. Every figure it gives is a model
figure, not a transistor one.
"""

from dataclasses import dataclass

import numpy as np

from burca.measure import fail, linearity

# ------------------------------------------------------------------------------
# Segmentation and conditions
# ------------------------------------------------------------------------------
CODES             = np.arange(128)
THERMOMETER_UNITS = 16
THERMOMETER_COUNT = 7
BINARY_WEIGHTS    = (8, 4, 2, 1)          # db3 .. db0
DAC_UNITS         = THERMOMETER_UNITS * THERMOMETER_COUNT + sum(BINARY_WEIGHTS)
REFERENCE_PAIRS   = 24
COPY_PAIRS        = 3
IDEAL_GAIN        = 12.7                  # full scale over the reference current
LSB               = 100e-9                # A
LOAD_SOURCE       = 0.9                   # V, linearity load
LOAD_RESISTANCE   = 10e3                  # ohm
COMPLIANCE_SPAN   = 0.6                   # V, out from 0.7 to 1.3 V
RIPPLE_AMPLITUDE  = 50e-3                 # V peak

NOISE_GROUPS = ("dac", "reference", "copy", "keep_alive", "mirror", "amplifiers",
                "bias", "switches", "bench")


def thermometer_count(code):
    return np.asarray(code) // THERMOMETER_UNITS


def binary_bit(code, weight):
    return (np.asarray(code) // weight) % 2


# ------------------------------------------------------------------------------
# Parameters from the block decks
# ------------------------------------------------------------------------------
@dataclass
class Segments:
    """Currents of the array's segments at held gate and drains, in A."""
    thermometer: np.ndarray       # dt1 .. dt7, in the order the decoder fills them
    binary: np.ndarray            # db3 .. db0
    keep_out: float               # keep-alive stack on the output summing node

    def __post_init__(self):
        self.thermometer = np.asarray(self.thermometer, dtype=float)
        self.binary = np.asarray(self.binary, dtype=float)
        if self.thermometer.shape != (THERMOMETER_COUNT,):
            fail(f"expected {THERMOMETER_COUNT} thermometer segments, got {self.thermometer.size}")
        if self.binary.shape != (len(BINARY_WEIGHTS),):
            fail(f"expected {len(BINARY_WEIGHTS)} binary segments, got {self.binary.size}")
        currents = np.concatenate((self.thermometer, self.binary, [self.keep_out]))
        if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            fail("every segment current must be finite and above zero")

    @property
    def dac_total(self):
        return self.thermometer.sum() + self.binary.sum()

    @property
    def unit_mean(self):
        return self.dac_total / DAC_UNITS


# ------------------------------------------------------------------------------
# Mismatch term
# ------------------------------------------------------------------------------
def segment_current(segments, codes=CODES):
    """I_seg(n) = I_keep + sum of the first n // 16 thermometer segments
    + sum over the binary bits b_j(n) I_bj."""
    codes = np.asarray(codes)
    filled = np.concatenate(([0.0], np.cumsum(segments.thermometer)))
    current = segments.keep_out + filled[thermometer_count(codes)]
    for weight, binary in zip(BINARY_WEIGHTS, segments.binary):
        current = current + binary_bit(codes, weight) * binary
    return current


# ------------------------------------------------------------------------------
# Finite output resistance
# ------------------------------------------------------------------------------
def output_resistance(rout_full_scale, current_full_scale, current):
    """R_out(n) = R_out,FS I_FS / I(n). The regulated cascode multiplies the
    resistance at x, which is that of the units steered to it, so it falls as
    more units are on. The cascode's own gm ro stays near constant in weak
    inversion."""
    return rout_full_scale * current_full_scale / np.maximum(current, 1e-12)


def output_current(segments, rout_full_scale, current_full_scale, codes=CODES):
    """I(n) = I_seg(n) + (V_out(n) - V_load) / R_out(n), with
    V_out(n) = V_load - R_load I_seg(n) on the linearity load."""
    current = segment_current(segments, codes)
    out_shift = -LOAD_RESISTANCE * current
    return current + out_shift / output_resistance(rout_full_scale, current_full_scale, current)


def compliance_shift(rout_full_scale):
    """Full-scale change as out moves 0.7 to 1.3 V: dI = dV / R_out,FS."""
    return COMPLIANCE_SPAN / rout_full_scale


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------
def reference_current(reference, copy, mirror_ratio):
    """The reference section sinks I_in + I_b, with I_b = m_P I_copy from the
    PMOS mirror, so I_in = I_ref - m_P I_copy at the shared gate voltage."""
    return reference - mirror_ratio * copy


def gain_error(segments, reference, copy, mirror_ratio):
    """(sum of DAC units / I_in) / 12.7 - 1, against the current into iref."""
    input_current = reference_current(reference, copy, mirror_ratio)
    if not input_current > 0:
        fail("the reference section sinks less than the copy feedback, so I_in is not above zero")
    return segments.dac_total / input_current / IDEAL_GAIN - 1


# ------------------------------------------------------------------------------
# Supply coupling
# ------------------------------------------------------------------------------
def ripple_at_dc(supply_slope):
    """Full-scale movement for a 50 mV peak avdd change slow enough to be DC."""
    return abs(supply_slope) * RIPPLE_AMPLITUDE


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_total(groups):
    """Groups are uncorrelated: i_n = sqrt(sum of i_g^2)."""
    return float(np.sqrt(sum(value ** 2 for value in groups.values())))


def noise_at_code(groups, code):
    """Scales the full-scale split to code n. DAC units add in power with the
    number that is on. Reference, copy and mirror noise moves y and so every
    unit that is on, in amplitude. Keep-alive, amplifier, bias, switch and
    bench terms are taken as they are at full scale."""
    share = code / 127
    scaled = {}
    for name, value in groups.items():
        if name == "dac":
            scaled[name] = value * np.sqrt(share)
        elif name in ("reference", "copy", "mirror", "bench"):
            scaled[name] = value * share
        else:
            scaled[name] = value
    return noise_total(scaled)


# ------------------------------------------------------------------------------
# Linearity and agreement
# ------------------------------------------------------------------------------
def end_point(currents):
    """DNL and INL in LSB against the line through codes 0 and 127."""
    return linearity(CODES, currents)


def agreement(model_currents, transistor_currents):
    """Worst |INL_model - INL_transistors| over the 128 codes, in LSB."""
    _, inl_model = end_point(model_currents)
    _, inl_transistors = end_point(transistor_currents)
    return float(np.max(np.abs(inl_model - inl_transistors)))


def agreement_share(model_currents, transistor_currents):
    """Agreement over the transistors' worst |INL|. A model that lost its
    mismatch term, or took another seed's draws, scores near 1."""
    _, inl_transistors = end_point(transistor_currents)
    worst = float(np.max(np.abs(inl_transistors)))
    if worst == 0:
        fail("the transistor INL is zero at every code, so the share is undefined")
    return agreement(model_currents, transistor_currents) / worst


# ------------------------------------------------------------------------------
# Mismatch draws for the long records
# ------------------------------------------------------------------------------
@dataclass
class Spread:
    """Nominal currents and relative sigmas of one corner."""
    unit: float                   # A, one DAC unit
    keep_out: float               # A
    reference_pair: float         # A, one series pair of the reference section
    copy_pair: float              # A, one pair of the copy section
    mirror_ratio: float
    sigma_unit: float             # sigma(dI/I) of one unit
    sigma_pair: float             # sigma(dI/I) of one series pair
    sigma_mirror: float = 0.0     # sigma of the PMOS mirror ratio, relative


def draw_segments(spread, rng):
    """127 units, each I_u (1 + sigma_u e), summed into their segments."""
    units = spread.unit * (1 + spread.sigma_unit * rng.standard_normal(DAC_UNITS))
    sizes = [THERMOMETER_UNITS] * THERMOMETER_COUNT + list(BINARY_WEIGHTS)
    edges = np.concatenate(([0], np.cumsum(sizes)))
    sums = np.add.reduceat(units, edges[:-1])
    return Segments(sums[:THERMOMETER_COUNT], sums[THERMOMETER_COUNT:], spread.keep_out)


def draw_gain_error(spread, segments, rng):
    pairs = 1 + spread.sigma_pair * rng.standard_normal(REFERENCE_PAIRS + COPY_PAIRS)
    reference = spread.reference_pair * pairs[:REFERENCE_PAIRS].sum()
    copy = spread.copy_pair * pairs[REFERENCE_PAIRS:].sum()
    mirror = spread.mirror_ratio * (1 + spread.sigma_mirror * rng.standard_normal())
    return gain_error(segments, reference, copy, mirror)


def monte_carlo(spread, draws, seed):
    """Worst |DNL|, worst |INL| and gain error of each draw."""
    if draws < 1:
        fail(f"the number of draws must be at least 1, got {draws}")
    rng = np.random.default_rng(seed)
    dnl = np.empty(draws)
    inl = np.empty(draws)
    gain = np.empty(draws)
    for k in range(draws):
        segments = draw_segments(spread, rng)
        dnl_k, inl_k = end_point(segment_current(segments))
        dnl[k] = np.max(np.abs(dnl_k))
        inl[k] = np.max(np.abs(inl_k))
        gain[k] = draw_gain_error(spread, segments, rng)
    return dnl, inl, gain
