#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cal_table.py  Calibration table, search model and its draws
# ----------------------------------------------------------------------
"""Bandwidth calibration model. Run as a script to print the figures and
rewrite rtl/bw_cal_table.svh."""

import argparse
import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------
# Loop and calibration constants
# ----------------------------------------------------------------------
F_REF        = 150e6
N_NOMINAL    = 80.0 / 3.0          # middle of 26.0 to 27.33
N_LOW        = 26.0
N_HIGH       = 27.0 + 1.0 / 3.0
ICP_UNIT     = 5e-6                # pump unit current, 160 uA at code 16
KV_LOW       = 150e6               # Hz/V, lowest Kv of the window
BW_TARGET    = 1.5e6

# The oscillator's varactor port loads vtune as RL in series with CL, and
# the varactor's control voltage is the voltage on CL. The values are the
# loaded filter AC of bench model at tt; at ss, 125 C it gives 4.55 kOhm and
# 1.71 pF, a pole at 20.5 MHz.
RL_DESIGN    = 4.08e3
CL_DESIGN    = 1.57e-12

# Calibration draws: loop gain over the spread the trim must absorb, and
# the filter's R and C taken 10 % low and 10 % high as well as at the
# corner's own passives, with the corner's transistors throughout.
# The gain is counted against the design loop gain Icp*Kv*R at mid trim,
# as in the trim's range (R2), not against the corner's own plant: at ss
# the plant is already about 0.8 of the design, and 0.6 of that lies
# beyond the 3.5:1 that the pump's codes give, where the search ends on
# its limit and raises its error bit.
GAIN_LOW     = 0.6
GAIN_HIGH    = 1.8
PASSIVE_SPREADS = (("corner", None), ("low", 0.9), ("high", 1.1))

# The pulse area is STEP * M_CYCLES = 6 VCO periods. The sign is read
# against a threshold that sits away from the pump's balance point (the
# sign flip-flop's own offset and the clock-to-output delay of the PFD
# output it samples), and such an offset moves the end code up after a
# positive step and down after a negative one, in proportion to the
# offset over the slope through zero. Half this area moved the end code
# by about 1.5 codes for 0.05 VCO periods; this area takes it to about
# 0.75. A longer M would add little more and lengthen the tail that the
# last pulse leaves in the lock time, while a larger step would take
# Vtune past its budget at the lowest Kv.
STEP         = 0.25                # fraction added at the modulator input
M_CYCLES     = 24                  # REF cycles the step is held

# Pulses overlap, so the table holds the steady state with the tails of
# earlier pulses.
PERIOD       = 128                 # REF cycles of the longest pulse gap
WINDOW       = 15                  # reads either side of the centre

# Each gap is PERIOD less GAPS[pulse] cycles. With one fixed gap, a channel
# near k/256 (its stepped fraction on the same grid) gives a MASH pattern
# that repeats every two pulses, so every trial reads the same few
# quantisation phases. The signs then stop depending on the loop gain over
# several codes, and the search stops anywhere in that dead band (N1). The
# shortened gaps move each trial to other phases of any such pattern.
GAP_BITS     = 3
GAP_SEED     = 0x5B

# The window is centred READ_OFFSET cycles after the zero crossing. Further
# out, the late reads see the response of a loop with more than about 1.5
# times the gain fall below the table, so their evidence turns over, and on
# channels whose MASH phase barely moves they can hold the search on a high
# code. Nearer the crossing, R and C 10 % high balance further above
# BW_TARGET (a mean of +1.2 to +1.5 % at 6 cycles in make channel-sweep).
READ_OFFSET  = 6
WARMUP       = 3                   # pulses before the first read
FRAC_BITS    = 20
ERR_BITS     = 16                  # fractional bits of mash_err and table
TRIM_MID     = 16
TRIM_MAX     = 31

# The search keeps a trim estimate with EST_BITS fractional bits and moves
# it against each trial's score, (score << EST_BITS) >> shift. A shift of 0
# moves one code per unit of score, close to a Newton step. The shift grows
# by one each time the score changes sign, up to SHIFT_MAX, so the search
# keeps its pace while the scores agree and averages once it hovers. It
# never falls below SCHEDULE, a floor by trial, so the last trials average
# even when the scores never alternate. A score under TURN_MIN in size
# neither counts as a turn nor sets the sign a turn is judged against,
# because near k/256 a small score of the wrong sign can come every second
# trial, and counting those turns slowed the search to a stop far from
# its code. The end code is the rounded mean of the last AVERAGE estimates.
#
# The scores average zero at a balance held on one code (model, 96 draws
# at codes 10, 16 and 20), yet the end codes of the search sit 0.14 code
# below the balance on average (model, 96 draws at each of 32 balances
# from code 6 to 27.75). The mean is therefore rounded up from 1/16 code
# below the half, which leaves the end codes within 0.01 code of the
# balance on average and gives the smallest mean distance from it (0.30
# code). A shift of 1/8 code put them 0.13 code high.
EST_BITS     = 4
SHIFT_MAX    = 3
TURN_MIN     = 2
AVERAGE      = 4
ROUND_BIAS   = 4                   # 1/64 code of the mean a unit
ROUND_ADD    = (AVERAGE << (EST_BITS - 1)) + ROUND_BIAS
SCHEDULE     = (0,) * 8 + (1,) * 4 + (2,) * 4 + (3,) * 4
TRIALS       = len(SCHEDULE)

# After the search one more trial runs PROBE_CODES below the end code (at 0
# when that is lower) and reads only the first half of the window, whose
# evidence keeps its sign up to eight times the loop gain. Its score must
# not say that the loop gain is too high there, or the trim-limit bit is
# raised. Far above the trim's range the late reads see the response fall
# below the table, the scores turn over, and the search can end on a
# false balance (N2).
PROBE_CODES  = 8
PULSES       = WARMUP + TRIALS + 1

# Last read plus the four-stage read pipeline of bw_cal must end before the
# trial's update, which starts UPDATE_LEAD cycles before the period ends,
# also in the shortest gap.
PIPELINE     = 4
UPDATE_LEAD  = 10

# The plant below moves the edge that closes a step's own REF period and
# is read at the next edge. The hardware is three REF cycles later: the
# modulator takes the step on the FB edge after its REF edge, the divider
# registers that P on the next FB edge and applies it to the cycle after,
# and the logic reads the pfd's sign flip-flop one REF edge after it
# samples. CAL_TZC counts in the logic's cycles.
READ_LATENCY = 3

# The loop's own response to the modulator noise is not in mash_err, and
# through the sign it biases the comparison towards low trim codes. The
# table therefore holds, for each read, the level whose predicted sign is
# as often 1 as the noisy loop's sign at nominal gain.
FOLD_FRACTIONS = np.linspace(0.03, 0.97, 16)
FOLD_PULSES    = 300
FOLD_SEED      = 11

VTUNE_BUDGET = 0.2                 # V, at most 0.3 V with the lock point's offset

# MASH cycles from the release of its hold (band search over) until the
# first pulse enters it, two cycles after the start of bw_cal. With them a
# draw sees the dither of the RTL started from its seed, edge for edge
# (test_model_modulus_matches_rtl).
SETTLE_CYCLES = 763
CYCLE_LIMIT  = 20000

# dither LFSR of mash21, x^23 + x^18 + 1
LFSR_BITS    = 23
LFSR_TAPS    = (22, 17)


def gap_sequence(seed=GAP_SEED, pulses=PULSES, bits=GAP_BITS):
    """Cycles each gap is shortened by, 1 to 2^bits from a 7-bit LFSR, and 0 for the first pulse."""
    state = seed
    gaps = [0]
    for _ in range(1, pulses):
        value = 0
        for _ in range(bits):
            bit = ((state >> 6) ^ (state >> 5)) & 1
            state = ((state << 1) | bit) & 0x7F
            value = (value << 1) | bit
        gaps.append(value + 1)
    return tuple(gaps)


GAPS    = gap_sequence()
GAP_MAX = 1 << GAP_BITS


def lfsr_seed(seed):
    """LFSR seed of mash21 for a dither seed, never zero."""
    return int(seed) % ((1 << LFSR_BITS) - 1) + 1


def design_pump(unit=ICP_UNIT):
    """Pump current by trim code for the design law Iu*(16 + t<3:0>)*(1 + t<4>)."""
    return tuple(unit * (16 + (code & 15)) * (1 + (code >> 4)) for code in range(32))


DESIGN_PUMP = design_pump()


def trim_gain(code):
    """Design pump current relative to code 16."""
    return DESIGN_PUMP[code] / DESIGN_PUMP[TRIM_MID]


# ----------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    """Drawn third-order passive filter, varactor port, pump by code.

    The port is either its load on vtune (rl and cl) or, with cl at zero, a
    buffered pole at port_pole.
    """
    r:         float = 3.9e3
    c1:        float = 220e-12
    c2:        float = 5.0e-12
    r3:        float = 3.0e3
    c3:        float = 2.0e-12
    n:         float = N_NOMINAL
    kv:        float = 250e6       # replaced by the value giving BW_TARGET
    port_pole: float = 0.0
    pump:      tuple = DESIGN_PUMP
    rl:        float = RL_DESIGN
    cl:        float = CL_DESIGN

    @property
    def icp(self):
        return self.pump[TRIM_MID]

    @property
    def loaded(self):
        return self.cl > 0

    def transimpedance(self, f):
        """Varactor control voltage over pump current."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        at_tune = s * self.c3
        if self.loaded:
            at_tune = at_tune + 1 / (self.rl + 1 / (s * self.cl))
            port = 1 / (1 + s * self.rl * self.cl)
        else:
            port = 1 / (1 + s / (2 * np.pi * self.port_pole))
        behind = 1 + self.r3 * at_tune
        y_in = 1 / (self.r + 1 / (s * self.c1)) + s * self.c2 + at_tune / behind
        return port / (y_in * behind)

    def open_loop(self, f, gain=1.0, code=TRIM_MID):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return gain * self.pump[code] * self.kv * self.transimpedance(f) / (s * self.n)

    def closed_loop(self, gain=1.0, code=TRIM_MID):
        """Bandwidth, peaking in dB, crossover and phase margin."""
        f = np.logspace(4, 8.5, 4000)
        ol = self.open_loop(f, gain, code)
        h = np.abs(ol / (1 + ol))
        level = 10 ** (-3 / 20)
        below = np.nonzero((h[:-1] >= level) & (h[1:] < level))[0]
        if below.size == 0 or not np.all(np.isfinite(h)):
            raise ValueError("closed loop never falls through -3 dB")
        k = below[-1]
        x0, x1 = math.log(f[k]), math.log(f[k + 1])
        bandwidth = math.exp(x0 + (level - h[k]) * (x1 - x0) / (h[k + 1] - h[k]))
        crossing = int(np.argmax(np.abs(ol) < 1))
        crossover = f[crossing]
        margin = 180 + np.degrees(np.angle(ol[crossing]))
        return bandwidth, float(20 * np.log10(h.max())), crossover, float(margin)


def port_pole(loop):
    """Varactor port's pole in Hz, from its load or as given."""
    return 1 / (2 * math.pi * loop.rl * loop.cl) if loop.loaded else loop.port_pole


def tuned_loop(**changes):
    """Nominal loop with Kv chosen so the bandwidth is exactly BW_TARGET."""
    loop = replace(Loop(), **changes)
    low, high = 50e6, 1000e6
    for _ in range(50):
        mid = math.sqrt(low * high)
        if replace(loop, kv=mid).closed_loop()[0] > BW_TARGET:
            high = mid
        else:
            low = mid
    return replace(loop, kv=math.sqrt(low * high))


# ----------------------------------------------------------------------
# Discrete-time plant
# ----------------------------------------------------------------------
def _expm(a):
    norm = np.linalg.norm(a, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = a / 2 ** squarings
    result = np.eye(len(a))
    term = np.eye(len(a))
    for k in range(1, 24):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Plant:
    """Filter, varactor port, VCO and divider sampled at each REF edge.

    The state is [v_c1, v_in, v_tune, v_var, theta] with theta the VCO's
    excess phase in VCO periods. Each pump pulse is short against the REF
    period, so it is applied as a charge impulse on C2 at the edge.
    """

    def __init__(self, loop, gain=1.0):
        self.loop = loop
        self.kv = loop.kv * gain
        if loop.loaded:
            pole = 1 / (loop.rl * loop.cl)
        else:
            pole = 2 * math.pi * loop.port_pole
        a = np.zeros((5, 5))
        a[0, 0] = -1 / (loop.r * loop.c1)
        a[0, 1] = 1 / (loop.r * loop.c1)
        a[1, 0] = 1 / (loop.r * loop.c2)
        a[1, 1] = -1 / (loop.r * loop.c2) - 1 / (loop.r3 * loop.c2)
        a[1, 2] = 1 / (loop.r3 * loop.c2)
        a[2, 1] = 1 / (loop.r3 * loop.c3)
        a[2, 2] = -1 / (loop.r3 * loop.c3)
        if loop.loaded:
            a[2, 2] -= 1 / (loop.rl * loop.c3)
            a[2, 3] = 1 / (loop.rl * loop.c3)
        a[3, 2] = pole
        a[3, 3] = -pole
        a[4, 3] = self.kv
        self.ad = _expm(a / F_REF)
        self.state = np.zeros(5)
        self.divided = 0.0          # sum of modulus minus nominal N
        self.charge = 1 / (loop.n * F_REF * loop.c2)

    def phase_error(self):
        """VCO periods, positive when FB leads REF."""
        return self.state[4] - self.divided

    def vtune(self):
        return self.state[2]

    def cycle(self, modulus_offset, code=TRIM_MID):
        error = self.state[4] - self.divided
        self.state[1] -= self.loop.pump[code] * error * self.charge
        self.state = self.ad @ self.state
        self.divided += modulus_offset
        return error


class PlantBatch:
    """Plant of many draws at once, one lane each, with the same steps as Plant."""

    def __init__(self, loops, gains):
        plants = [Plant(loop, gain) for loop, gain in zip(loops, gains)]
        if not plants:
            raise ValueError("no plant to run")
        self.ad = np.stack([plant.ad for plant in plants])
        self.state = np.zeros((len(plants), 5))
        self.divided = np.zeros(len(plants))
        self.charge = np.array([plant.charge for plant in plants])
        self.pump = np.array([loop.pump for loop in loops], dtype=float)
        self.lanes = np.arange(len(plants))

    def phase_error(self):
        return self.state[:, 4] - self.divided

    def vtune(self):
        return self.state[:, 2]

    def cycle(self, modulus_offset, code):
        error = self.state[:, 4] - self.divided
        self.state[:, 1] -= self.pump[self.lanes, code] * error * self.charge
        self.state = np.einsum("bij,bj->bi", self.ad, self.state)
        self.divided += modulus_offset
        return error


class Mash21:
    """MASH 2-1 with 20-bit words and the LSB dither of mash21's LFSR.

    One lane per seed. mash21 holds its LFSR at the seed until the hold is
    released and takes the seed's bit 0 as the first cycle's dither, then
    the feedback bit of the register before each shift. With a single
    seed, next returns a plain int.
    """

    def __init__(self, seed):
        self.single = np.ndim(seed) == 0
        seeds = np.atleast_1d(np.asarray(seed, dtype=np.int64))
        self.lfsr = seeds % ((1 << LFSR_BITS) - 1) + 1
        self.dither = self.lfsr & 1
        self.e1 = np.zeros((2, len(seeds)), dtype=np.int64)
        self.acc2 = np.zeros(len(seeds), dtype=np.int64)
        self.y2 = np.zeros((2, len(seeds)), dtype=np.int64)

    def next(self, word):
        high, low = LFSR_TAPS
        bit = self.dither
        self.dither = ((self.lfsr >> high) ^ (self.lfsr >> low)) & 1
        self.lfsr = ((self.lfsr << 1) | self.dither) & ((1 << LFSR_BITS) - 1)
        v = np.asarray(word, dtype=np.int64) + bit + 2 * self.e1[0] - self.e1[1]
        y1 = v >> FRAC_BITS
        e1 = v - (y1 << FRAC_BITS)
        self.e1 = np.stack((e1, self.e1[0]))
        self.acc2 = self.acc2 + e1
        y2 = self.acc2 >> FRAC_BITS
        self.acc2 -= y2 << FRAC_BITS
        y = y1 + y2 - 2 * self.y2[0] + self.y2[1]
        self.y2 = np.stack((y2, self.y2[0]))
        return int(y[0]) if self.single else y


# ----------------------------------------------------------------------
# Nominal pulse response
# ----------------------------------------------------------------------
def pulse_train(loop, gain=1.0, step=STEP, m_cycles=M_CYCLES, period=PERIOD,
                pulses=30, code=TRIM_MID):
    """Phase error and Vtune after each REF period, indexed [pulse, cycle].

    Entry [p, c] is the phase error at the edge that closes period c of
    pulse p, which bw_cal reads while its counter holds c + READ_LATENCY.
    """
    plant = Plant(loop, gain)
    error = np.zeros((pulses, period))
    vtune = np.zeros((pulses, period))
    for p in range(pulses):
        for c in range(period):
            plant.cycle(step if c < m_cycles else 0.0, code)
            error[p, c] = plant.phase_error()
            vtune[p, c] = plant.vtune()
    return error, vtune


def zero_crossing(error):
    """Fractional index of the rising zero crossing after the minimum."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 3 or not np.all(np.isfinite(error)):
        raise ValueError("phase error must be a finite 1-D sequence")
    low = int(np.argmin(error))
    rising = np.nonzero(error[low:] > 0)[0]
    if error[low] >= 0 or rising.size == 0:
        raise ValueError("phase error has no rising zero crossing")
    k = low + int(rising[0])
    return k - 1 + (-error[k - 1]) / (error[k] - error[k - 1])


def steady_response(loop, gain=1.0, **kwargs):
    error, _ = pulse_train(loop, gain, **kwargs)
    return error[-1]


def table_entries(loop, step=STEP, m_cycles=M_CYCLES, period=PERIOD, window=WINDOW, fold=True,
                  offset=None):
    """Logic counter of the window centre and the table around it."""
    response = steady_response(loop, step=step, m_cycles=m_cycles, period=period)
    centre = int(round(zero_crossing(response))) + (READ_OFFSET if offset is None else offset)
    values = response[centre - window: centre + window + 1]
    if fold:
        values = folded_levels(loop, centre - window, len(values))
    return centre + READ_LATENCY, [int(round(v * (1 << ERR_BITS))) for v in values]


@lru_cache(maxsize=4)
def folded_levels(loop, first, count):
    """Levels whose predicted sign matches the noisy loop's sign rate.

    Channels above half a fraction step down, so their phase error and
    MASH error are mirrored onto the positive step before pooling. The
    pulses follow the calibration's gaps.
    """
    words = (FOLD_FRACTIONS * (1 << FRAC_BITS)).astype(np.int64)
    mirror = np.where(words >> (FRAC_BITS - 1), -1, 1)
    step = int(STEP * (1 << FRAC_BITS))
    plant = PlantBatch([loop] * len(words), [1.0] * len(words))
    mash = Mash21(np.full(len(words), FOLD_SEED))
    code = np.full(len(words), TRIM_MID)
    quantisation = np.zeros(len(words), dtype=np.int64)
    errors = [[] for _ in range(count)]
    signs = [[] for _ in range(count)]
    for pulse in range(FOLD_PULSES):
        for c in range(PERIOD - GAPS[pulse % PULSES]):
            stepped = words + (mirror * step if c < M_CYCLES else 0)
            y = mash.next(stepped)
            quantisation += (y << FRAC_BITS) - stepped
            plant.cycle(y - words / (1 << FRAC_BITS), code)
            if pulse >= WARMUP and first <= c < first + count:
                level = np.rint(quantisation / (1 << (FRAC_BITS - ERR_BITS))) / (1 << ERR_BITS)
                errors[c - first].extend(mirror * level)
                signs[c - first].extend(mirror * plant.phase_error() > 0)
    return [float(np.quantile(e, np.mean(s))) for e, s in zip(errors, signs)]


@lru_cache(maxsize=1)
def design_table():
    """Window centre and entries of the table held in bw_cal, from the drawn filter."""
    return table_entries(tuned_loop())


# ----------------------------------------------------------------------
# Overlap of trials
# ----------------------------------------------------------------------
def mash_phase_sorted(seed=3, cycles=100000, frac=0.37):
    """Sorted samples of the MASH phase, an empirical distribution."""
    mash = Mash21(seed)
    word = int(frac * (1 << FRAC_BITS))
    phase = np.cumsum([mash.next(word) - word / (1 << FRAC_BITS) for _ in range(cycles)])
    return np.sort(phase - phase.mean())


def expected_evidence(errors, table, phase_sorted):
    """Mean evidence of one trial for the given window of phase errors."""
    nominal = np.asarray(table) / (1 << ERR_BITS)
    above = np.searchsorted(phase_sorted, np.asarray(errors)) / len(phase_sorted)
    below = np.searchsorted(phase_sorted, nominal) / len(phase_sorted)
    return float((above - below).sum())


def overlap_bias(loop, phase_sorted=None):
    """Worst bias of a read trial from its steady state, in trim steps.

    Returns the worst over moves of one code and the worst over every case:
    the first read trial after the warm-up pulses and the first trial after
    a move of 8, 4, 2 or 1 codes either way onto a code that balances the
    loop, where the tails of earlier pulses at the old trim still decay.
    """
    phase_sorted = mash_phase_sorted() if phase_sorted is None else phase_sorted
    tzc, table = table_entries(loop, fold=False)
    centre = tzc - READ_LATENCY
    window = slice(centre - WINDOW, centre + WINDOW + 1)
    per_step = expected_evidence(steady_response(loop, gain=1.0625)[window], table, phase_sorted)

    def trial(plant, code):
        error = np.zeros(PERIOD)
        for c in range(PERIOD):
            plant.cycle(STEP if c < M_CYCLES else 0.0, code)
            error[c] = plant.phase_error()
        return expected_evidence(error[window], table, phase_sorted)

    cases = [(TRIM_MID, TRIM_MID, WARMUP)]
    for jump in (8, 4, 2, 1):
        cases += [(TRIM_MID, TRIM_MID + jump, WARMUP + 2), (TRIM_MID, TRIM_MID - jump, WARMUP + 2)]
    fine = 0.0
    worst = 0.0
    for old, new, before in cases:
        plant = Plant(loop, loop.icp / loop.pump[new])
        for _ in range(before):
            trial(plant, old)
        bias = abs(trial(plant, new)) / per_step
        worst = max(worst, bias)
        if abs(new - old) <= 1:
            fine = max(fine, bias)
    return fine, worst


def calibration_cycles():
    """REF cycles from the start edge to done."""
    return PERIOD * PULSES - sum(GAPS)


def figures(loop):
    bandwidth, peaking, crossover, margin = loop.closed_loop()
    single, vt_single = pulse_train(loop, pulses=1, period=400)
    train, vt_train = pulse_train(loop)
    tzc_single = zero_crossing(single[0])
    single_up = zero_crossing(pulse_train(loop, gain=1.01, pulses=1, period=400)[0][0])
    single_down = zero_crossing(pulse_train(loop, gain=0.99, pulses=1, period=400)[0][0])
    tzc = zero_crossing(train[-1])
    tzc_up = zero_crossing(steady_response(loop, gain=1.01))
    tzc_down = zero_crossing(steady_response(loop, gain=0.99))
    sensitivity = (tzc_up - tzc_down) / 2 / tzc * 100

    # Vtune scales as 1/Kv once the trim has restored the loop gain
    scale = loop.kv / KV_LOW
    vt_peak = max(abs(vt_train.max()), abs(vt_train.min())) * scale

    # phase-error change per trim step over the read window
    index = int(round(tzc))
    window = slice(index + READ_OFFSET - WINDOW, index + READ_OFFSET + WINDOW + 1)
    per_step = steady_response(loop, gain=1.0625)[window] - train[-1][window]
    fine, worst = overlap_bias(loop)
    return {
        "kv_nominal_mhz_per_v": loop.kv / 1e6,
        "port_pole_mhz": port_pole(loop) / 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": margin,
        "tzc_single_cycles": tzc_single + 1,
        "tzc_single_percent_per_percent_gain": (single_up - single_down) / 2 / tzc_single * 100,
        "tzc_cycles": tzc + 1,
        "tzc_ns": (tzc + 1) / F_REF * 1e9,
        "tzc_percent_per_percent_gain": sensitivity,
        "slope_periods_per_cycle": train[-1][index] - train[-1][index - 1],
        "error_per_trim_step_periods": float(per_step.mean()),
        "vtune_excursion_single_v": float(np.abs(vt_single).max() * scale),
        "vtune_excursion_v": float(vt_peak),
        "calibration_cycles": calibration_cycles(),
        "calibration_us": calibration_cycles() / F_REF * 1e6,
        "overlap_bias_fine_steps": fine,
        "overlap_bias_worst_steps": worst,
    }


# ----------------------------------------------------------------------
# Table writer
# ----------------------------------------------------------------------
def write_table(path, loop=None):
    loop = loop or tuned_loop()
    centre, entries = table_entries(loop)

    # register widths and read timing in bw_cal
    assert WARMUP <= 3 and 2 <= TRIALS <= 31 and max(SCHEDULE) <= SHIFT_MAX <= EST_BITS
    assert M_CYCLES <= 63 and WINDOW <= 15 and PERIOD <= 256 and PULSES <= 31
    assert centre - WINDOW > M_CYCLES
    assert centre + WINDOW + PIPELINE + GAP_MAX < PERIOD - UPDATE_LEAD
    assert all(abs(value) < 1 << 23 for value in entries)
    assert AVERAGE & (AVERAGE - 1) == 0 and AVERAGE <= TRIALS and 1 <= TURN_MIN < 64
    assert 0 <= ROUND_BIAS < AVERAGE << (EST_BITS - 1)
    assert all(1 <= gap <= GAP_MAX for gap in GAPS[1:]) and PROBE_CODES < TRIM_MID

    schedule = "".join(f"{shift:x}" for shift in reversed(SCHEDULE))
    codes = [0] + [gap - 1 for gap in GAPS[1:]] + [0] * (32 - PULSES)
    gaps = "".join(f"{code:o}" for code in reversed(codes))
    lines = [
        "// ----------------------------------------------------------------------",
        "// bw_cal_table.svh  Calibration table and search settings (generated)",
        "// ----------------------------------------------------------------------",
        "// Generated by model/cal_table.py, do not edit.",
        "// Sign threshold on mash_err in VCO periods with 16 fractional bits for a",
        "// positive step (the nominal phase error with the loop's noise folded in),",
        "// indexed by read offset from -CAL_WINDOW to +CAL_WINDOW around CAL_TZC.",
        f"// CAL_TZC is the window centre, {READ_OFFSET} cycles after the zero crossing.",
        f"// Loop of the table: drawn filter, pump law at code 16, Kv {loop.kv / 1e6:.1f} MHz/V,",
        f"// control-port pole {port_pole(loop) / 1e6:.1f} MHz, of the varactor port's",
        f"// {loop.rl / 1e3:.2f} kOhm and {loop.cl * 1e12:.2f} pF on vtune.",
        "",
        f"localparam int CAL_STEP_FRAC      = {int(STEP * (1 << FRAC_BITS))};",
        f"localparam int CAL_M_CYCLES       = {M_CYCLES};",
        f"localparam int CAL_TZC            = {centre};",
        f"localparam int CAL_WINDOW         = {WINDOW};",
        f"localparam int CAL_PERIOD         = {PERIOD};",
        f"localparam int CAL_WARMUP         = {WARMUP};",
        f"localparam int CAL_TRIALS         = {TRIALS};",
        f"localparam int CAL_EST_BITS       = {EST_BITS};",
        f"localparam int CAL_SHIFT_MAX      = {SHIFT_MAX};",
        f"localparam int CAL_UPDATE_LEAD    = {UPDATE_LEAD};",
        f"localparam int CAL_TURN_MIN       = {TURN_MIN};",
        f"localparam int CAL_AVERAGE        = {AVERAGE};",
        f"localparam int CAL_ROUND_ADD      = {ROUND_ADD};",
        f"localparam int CAL_PROBE_CODES    = {PROBE_CODES};",
        f"localparam int CAL_GAP_BITS       = {GAP_BITS};",
        f"localparam int CAL_GAP_MAX        = {GAP_MAX};",
        "",
        "// lowest shift of the estimate's move, one hex digit a trial, trial 0 lowest",
        f"localparam logic [{4 * TRIALS - 1}:0] CAL_SCHEDULE = {4 * TRIALS}'h{schedule};",
        "",
        "// gap of each pulse, CAL_PERIOD - 1 less one octal digit, pulse 0 lowest",
        f"localparam logic [{3 * 32 - 1}:0] CAL_GAPS = {3 * 32}'o{gaps};",
        "",
        "function automatic logic signed [23:0] cal_predicted(input logic [4:0] offset);",
        "  case (offset)",
    ]
    for i, value in enumerate(entries):
        lines.append(f"    5'd{i:<3d}: cal_predicted = {'-' if value < 0 else ' '}24'sd{abs(value)};")
    lines += [
        "    default: cal_predicted = 24'sd0;",
        "  endcase",
        "endfunction",
        "",
    ]
    Path(path).write_text("\n".join(lines))
    return centre, entries


# ----------------------------------------------------------------------
# Bit-exact model of bw_cal
# ----------------------------------------------------------------------
class BwCalModel:
    """Cycle-level copy of bw_cal's search, as seen at its ports, one lane per draw.

    Every lane shares the timing, so only the scores and codes are arrays.
    """

    def __init__(self, table, tzc, negative):
        self.table = np.asarray(table, dtype=np.int64)
        self.tzc = tzc
        self.window = WINDOW
        self.m_cycles = M_CYCLES
        self.negative = np.asarray(negative, dtype=bool)
        lanes = len(self.negative)
        self.estimate = np.full(lanes, TRIM_MID << EST_BITS, dtype=np.int64)
        self.code = np.full(lanes, TRIM_MID, dtype=np.int64)
        self.score = np.zeros(lanes, dtype=np.int64)
        self.scores = []
        self.gain_shift = np.zeros(lanes, dtype=np.int64)
        self.last_sign = np.zeros(lanes, dtype=np.int64)
        self.estimate_sum = np.zeros(lanes, dtype=np.int64)
        self.pulse = 0
        self.trial = -WARMUP
        self.cycle = 0
        self.since = 0
        self.probing = False
        self.end_code = self.code
        self.limit = np.zeros(lanes, dtype=bool)
        self.probe_score = np.zeros(lanes, dtype=np.int64)
        self.done = False
        self.at_limit = np.zeros(lanes, dtype=bool)

    def step_frac(self):
        if self.done or self.since >= self.m_cycles:
            return np.zeros(len(self.negative), dtype=np.int64)
        magnitude = int(STEP * (1 << FRAC_BITS))
        return np.where(self.negative, -magnitude, magnitude)

    def clock(self, sign, mash_err):
        """One REF edge with the sample that closes pulse cycle self.since."""
        if self.done:
            return
        offset = self.since - self.tzc + self.window
        last = self.window if self.probing else 2 * self.window
        if self.trial >= 0 and 0 <= offset <= last:
            predicted = np.where(self.negative, -self.table[offset], self.table[offset])
            evidence = np.asarray(sign, dtype=np.int64) - (predicted - mash_err > 0)
            self.score += np.where(self.negative, -evidence, evidence)

        self.cycle += 1
        self.since += 1
        if self.cycle < PERIOD:
            return
        self.pulse += 1
        self.cycle = GAPS[self.pulse] if self.pulse < PULSES else 0
        self.since = 0
        if self.probing:
            self._confirm()
        elif self.trial >= 0:
            self._update()
        self.trial += 1
        self.score = np.zeros_like(self.score)

    def _update(self):
        # positive score: loop gain too high
        score = self.score
        strong = np.abs(score) >= TURN_MIN
        turned = strong & (self.last_sign != 0) & ((score > 0) != (self.last_sign > 0))
        self.gain_shift = np.where(turned, np.minimum(self.gain_shift + 1, SHIFT_MAX), self.gain_shift)
        self.last_sign = np.where(strong, np.sign(score), self.last_sign)
        shift = np.maximum(self.gain_shift, SCHEDULE[self.trial])
        move = (score << EST_BITS) >> shift
        self.estimate = np.clip(self.estimate - move, 0, TRIM_MAX << EST_BITS)
        self.code = (self.estimate + (1 << (EST_BITS - 1))) >> EST_BITS
        self.scores.append(score.copy())
        if self.trial >= TRIALS - AVERAGE:
            self.estimate_sum = self.estimate_sum + self.estimate
        if self.trial == TRIALS - 1:
            self.probing = True
            self.end_code = (self.estimate_sum + ROUND_ADD) // (AVERAGE << EST_BITS)
            self.limit = (self.end_code == 0) | (self.end_code == TRIM_MAX)
            self.code = np.maximum(self.end_code - PROBE_CODES, 0)

    def _confirm(self):
        self.probe_score = self.score.copy()
        confirmed = self.score <= 0
        self.code = self.end_code
        self.at_limit = self.limit | ~confirmed
        self.done = True


def sign_reader(sign_offset, sign_offset_late=None):
    """The pfd's sign flop as the search model reads it, one read a REF cycle.

    Offsets are phase errors in VCO periods from the pump's balance point,
    positive when FB leads. A held 1 stays 1 while the error lies above
    sign_offset (the early-to-late threshold); a held 0 turns to 1 once it
    lies above sign_offset_late (the late-to-early threshold, sign_offset
    when not given). The flop leaves reset at 0.
    """
    turn_down = np.asarray(sign_offset, dtype=float)
    turn_up = turn_down if sign_offset_late is None else np.asarray(sign_offset_late, dtype=float)
    if not (np.all(np.isfinite(turn_down)) and np.all(np.isfinite(turn_up))):
        raise ValueError("sign offsets must be finite")
    held = np.zeros(np.broadcast(turn_down, turn_up).shape, dtype=np.int64)

    def read(error):
        nonlocal held
        held = np.where(held == 1, error > turn_down, error > turn_up).astype(np.int64)
        return held

    return read


# Step 5's two-sided phase check (sequencer and lock_det): with the bleed
# off, a read counts as a fault where mash_err predicts FB late or early by
# more than half a period and the sign disagrees. The window opens
# BOTH_WAIT cycles after calibration and closes at BOTH_CYCLES; more than
# BOTH_FAULTS faults fail the attempt.
BOTH_WAIT    = 128
BOTH_CYCLES  = 256
BOTH_FAULTS  = 4
BOTH_LIMIT   = 1 << (ERR_BITS - 1)


def settle_check(plant, mash, words, mean, quantisation, error_word, read_sign, code, plant_code, held_step,
                 plant_step, wait=BOTH_WAIT, cycles=BOTH_CYCLES):
    """Step 5's two-sided count after the calibration, lane by lane.

    Continues the loop of simulate_batch from the edge on which the
    calibration ends, at its end code and without the step or the bleed.
    The read after continuation cycle j is the one the logic samples at
    edge j + 1, which its window counts for j from wait to cycles - 1.
    Returns the counts and the loop's own phase, in VCO periods with FB
    early positive and the modulator's error taken out, at the first read.
    """
    faults = np.zeros(len(words), dtype=np.int64)
    phase = np.zeros(len(words))
    for j in range(cycles):
        stepped = words + plant_step
        y = mash.next(stepped)
        quantisation += (y << FRAC_BITS) - stepped
        plant.cycle(y - mean, plant_code)
        sign = read_sign(plant.phase_error())
        mash_err = error_word()
        if j == wait:
            phase = plant.phase_error() + quantisation / (1 << FRAC_BITS)
        if j >= wait:
            faults += ((sign == 1) & (mash_err > BOTH_LIMIT)) | ((sign == 0) & (mash_err < -BOTH_LIMIT))
        plant_step, held_step, plant_code = held_step, np.zeros_like(held_step), code
    return faults, phase


def simulate_batch(loops, gains, words, seeds, table=None, tzc=None, settle_cycles=SETTLE_CYCLES,
                   record=False, sign_offset=0.0, sign_offset_late=None, both=None):
    """Run bw_cal's search on many loops with MASH 2-1 noise, one lane per draw.

    sign_offset and sign_offset_late place the sign flop's two thresholds
    (sign_reader); each is one value or one a lane. The flop is read every
    REF cycle from the start of the settling cycles, as the pfd's flop is
    clocked by every REF edge, so it enters the search with the sign that
    the settling left in it.

    gains multiply Kv of each loop, so at code 16 they multiply Icp*Kv*R/N.
    words are the 20-bit fractions and seeds the dither seeds. Returns the
    arrays code, at_limit, probe_score and scores (trial by lane), the
    cycles used and, with record set, per REF cycle Vtune and the trace that
    tests replay into the RTL (step, trim, sign, mash_err), lane by lane.
    """
    if table is None:
        tzc, table = design_table()
    words = np.asarray(words, dtype=np.int64) & ((1 << FRAC_BITS) - 1)
    plant = PlantBatch(loops, gains)
    mash = Mash21(np.asarray(seeds, dtype=np.int64))
    model = BwCalModel(table, tzc, words >> (FRAC_BITS - 1))
    mean = words / (1 << FRAC_BITS)
    quantisation = np.zeros(len(words), dtype=np.int64)
    vtune = []
    trace = []

    def error_word():
        return np.rint(quantisation / (1 << (FRAC_BITS - ERR_BITS))).astype(np.int64)

    read_sign = sign_reader(sign_offset, sign_offset_late)
    for _ in range(settle_cycles):
        read_sign(plant.phase_error())
        y = mash.next(words)
        quantisation += (y << FRAC_BITS) - words
        plant.cycle(y - mean, model.code)

    # The plant takes the trim the logic held one cycle earlier and the
    # step two cycles earlier, the second cycle being the divider's own
    # register. The logic reads the resulting sign one cycle later.
    held_step = plant_step = np.zeros(len(words), dtype=np.int64)
    plant_code = model.code
    sign = read_sign(plant.phase_error())
    mash_err = error_word()
    cycles = 0
    while not model.done and cycles < CYCLE_LIMIT:
        step = model.step_frac()
        code = model.code
        stepped = words + plant_step
        y = mash.next(stepped)
        quantisation += (y << FRAC_BITS) - stepped
        plant.cycle(y - mean, plant_code)
        model.clock(sign, mash_err)
        cycles += 1
        if record:
            vtune.append(plant.vtune().copy())
            trace.append((step, code, sign, mash_err))
        sign = read_sign(plant.phase_error())
        mash_err = error_word()
        plant_step, held_step, plant_code = held_step, step, code
    if not model.done:
        raise RuntimeError(f"calibration did not finish in {CYCLE_LIMIT} cycles")
    if both is not None:
        both_faults, both_phase = settle_check(plant, mash, words, mean, quantisation, error_word, read_sign,
                                               model.code, plant_code, held_step, plant_step, *both)
    result = {
        "code": model.code,
        "at_limit": model.at_limit,
        "probe_score": model.probe_score,
        "scores": np.array(model.scores).T,
        "cycles": cycles,
    }
    if record:
        result["vtune"] = np.array(vtune).T
        result["trace"] = trace
    if both is not None:
        result["both_faults"] = both_faults
        result["both_phase"] = both_phase
    return result


def simulate_calibration(gain_error, seed, frac=0.37, loop=None, table=None, tzc=None,
                         settle_cycles=SETTLE_CYCLES, record=False):
    """Run bw_cal's search on one loop with MASH 2-1 noise.

    gain_error multiplies Kv of the loop (the nominal tuned loop unless
    given), so at code 16 it multiplies Icp*Kv*R/N. Returns the final code,
    at_limit, the bandwidth and its error, and the cycles used. With record
    set it also returns, per REF cycle, Vtune and the trace that tests
    replay into the RTL (step, trim, sign, mash_err).
    """
    loop = loop or tuned_loop()
    word = int(round(frac * (1 << FRAC_BITS))) & ((1 << FRAC_BITS) - 1)
    run = simulate_batch([loop], [gain_error], [word], [seed], table=table, tzc=tzc,
                         settle_cycles=settle_cycles, record=record)
    code = int(run["code"][0])
    bandwidth = loop.closed_loop(gain_error, code)[0]
    ideal = min(range(32), key=lambda c: abs(gain_error * loop.pump[c] / loop.icp - 1))
    result = {
        "code": code,
        "ideal": ideal,
        "at_limit": bool(run["at_limit"][0]),
        "probe_score": int(run["probe_score"][0]),
        "bandwidth_mhz": bandwidth / 1e6,
        "bandwidth_error": bandwidth / BW_TARGET - 1,
        "cycles": run["cycles"],
        "scores": [int(score) for score in run["scores"][0]],
    }
    if record:
        result["vtune"] = run["vtune"][0]
        result["trace"] = [tuple(int(value[0]) for value in row) for row in run["trace"]]
        result["word"] = word
    return result


def balance_gain(code, fraction):
    """Gain error whose balance lies a fraction of the way from code to code + 1."""
    return 1 / (trim_gain(code) + fraction * (trim_gain(code + 1) - trim_gain(code)))


# ----------------------------------------------------------------------
# Calibration draws for the model bench
# ----------------------------------------------------------------------
PLANT_KEYS = ("r", "c1", "c2", "r3", "c3", "icp_a", "kv_hz_v")
RESISTORS  = ("r", "r3", "rl")
CAPACITORS = ("c1", "c2", "c3", "cl")


def _plant_loop(plant, n):
    """Loop of a corner's fitted plant at divide ratio n.

    The plant carries the varactor port as rl and cl, or as port_pole_hz
    alone.
    """
    if not isinstance(plant, dict):
        raise TypeError("plant must be a dict")
    missing = [key for key in PLANT_KEYS if key not in plant]
    loaded = "rl" in plant or "cl" in plant
    port = ("rl", "cl") if loaded else ("port_pole_hz",)
    missing += [key for key in port if key not in plant]
    if missing:
        raise KeyError(f"plant lacks {', '.join(missing)}")
    if loaded and "port_pole_hz" in plant:
        raise ValueError("plant gives the port both as rl and cl and as port_pole_hz")
    values = {}
    for key in ("r", "c1", "c2", "r3", "c3") + port:
        value = float(plant[key])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"plant {key} must be positive and finite, got {plant[key]!r}")
        values[key] = value
    pump = tuple(float(i) for i in plant["icp_a"])
    if len(pump) != 32 or not all(math.isfinite(i) and i > 0 for i in pump):
        raise ValueError("plant icp_a must hold 32 positive currents")
    kv = plant["kv_hz_v"]
    kv = float(kv(n * F_REF)) if callable(kv) else float(kv)
    if not math.isfinite(kv) or kv <= 0:
        raise ValueError(f"plant Kv must be positive and finite, got {kv!r}")
    if loaded:
        port_values = {"rl": values["rl"], "cl": values["cl"], "port_pole": 0.0}
    else:
        port_values = {"rl": 0.0, "cl": 0.0, "port_pole": values["port_pole_hz"]}
    return Loop(r=values["r"], c1=values["c1"], c2=values["c2"], r3=values["r3"],
                c3=values["c3"], n=n, kv=kv, pump=pump, **port_values)


def spread_plant(plant, spread):
    """The plant with its filter's R and C moved to spread times their design values.

    spread is one factor for R and C, or a pair (R, C). The corner's plant
    already carries its own passive corner, so R and C are rescaled from
    the fitted R and C1 against the drawn filter. The port's rl is rppd
    like R. Its cl is mostly the cap_cmim coupling in series with the
    larger varactor, so it moves with C. The pump's unit current is a fixed
    voltage across rppd, so Icp moves against R.
    """
    if spread is None:
        return dict(plant)
    r_spread, c_spread = spread if isinstance(spread, tuple) else (spread, spread)
    design = Loop()
    r_scale = r_spread * design.r / float(plant["r"])
    c_scale = c_spread * design.c1 / float(plant["c1"])
    moved = dict(plant)
    for key in RESISTORS:
        if key in moved:
            moved[key] = float(moved[key]) * r_scale
    for key in CAPACITORS:
        if key in moved:
            moved[key] = float(moved[key]) * c_scale
    moved["icp_a"] = [float(current) / r_scale for current in plant["icp_a"]]
    return moved


def calibration_draws(plant, count, seed, gains=(GAIN_LOW, GAIN_HIGH), spreads=PASSIVE_SPREADS):
    """Calibrations of the search model on a corner's plant.

    Each draw takes a loop gain uniform over gains, counted against the
    design loop gain (plant_gain) and applied to Kv, one of
    the passive spreads in turn, a channel uniform over N = 26.0 to 27.333,
    the step sign that bw_cal picks for its fraction and its own dither
    seed. The bandwidth and peaking are those of the linear loop with the
    varactor port at the code the draw lands on; ideal_code is the code
    whose bandwidth lies nearest BW_TARGET.
    """
    count = int(count)
    if count <= 0:
        raise ValueError("count must be positive")
    low, high = (float(g) for g in gains)
    if not 0 < low <= high:
        raise ValueError(f"gain range {gains!r} must be positive and ordered")
    if not spreads:
        raise ValueError("no passive spread to draw")
    plants = {label: spread_plant(plant, spread) for label, spread in spreads}
    for moved in plants.values():
        _plant_loop(moved, N_NOMINAL)
    design = tuned_loop()
    rng = np.random.default_rng(seed)
    channels = []
    design_gains = []
    for index in range(count):
        label, _ = spreads[index % len(spreads)]
        gain = float(rng.uniform(low, high))
        n = float(rng.uniform(N_LOW, N_HIGH))
        dither_seed = int(rng.integers(0, 1 << 31))
        word = int((n - math.floor(n)) * (1 << FRAC_BITS))
        channels.append((label, math.floor(n), word, dither_seed, gain / plant_gain(plant, n, design)))
        design_gains.append(gain)
    draws = batch_draws(plants, channels)
    for draw, gain in zip(draws, design_gains):
        draw["design_gain"] = gain
    return draws


def plant_gain(plant, n, design=None):
    """Loop gain Icp*Kv*R of a corner's plant at mid trim over the design loop's."""
    design = design or tuned_loop()
    loop = _plant_loop(plant, n)
    return loop.icp * loop.kv * loop.r / (design.icp * design.kv * design.r)


def plant_sign_offsets(plant):
    """The plant's sign offsets with sign 1 and with sign 0 held, both 0 for a plant that carries neither."""
    given = [key in plant for key in ("sign_offset", "sign_offset_late")]
    if not any(given):
        return 0.0, 0.0
    if not all(given):
        raise KeyError("plant carries one sign offset; it needs sign_offset and sign_offset_late")
    offsets = (float(plant["sign_offset"]), float(plant["sign_offset_late"]))
    if not all(math.isfinite(value) for value in offsets):
        raise ValueError(f"plant sign offsets must be finite, got {offsets!r}")
    return offsets


def batch_draws(plants, channels, ideal=True, both=(BOTH_WAIT, BOTH_CYCLES)):
    """The search model on many channels at once.

    plants maps a passives label to its plant, and each channel is
    (label, integer, word, dither_seed, gain). Returns one draw a channel
    with the bandwidth and peaking of the linear loop at its end code and,
    with ideal set, the code whose bandwidth lies nearest BW_TARGET.
    """
    channels = list(channels)
    if not channels:
        raise ValueError("no channel to calibrate")
    loops = [_plant_loop(plants[label], integer + word / (1 << FRAC_BITS))
             for label, integer, word, _, _ in channels]
    tzc, table = design_table()
    offsets = np.array([plant_sign_offsets(plants[label]) for label, *_ in channels]).reshape(-1, 2)
    run = simulate_batch(loops, [channel[4] for channel in channels], [channel[2] for channel in channels],
                         [channel[3] for channel in channels], table=table, tzc=tzc, sign_offset=offsets[:, 0],
                         sign_offset_late=offsets[:, 1], both=both)
    draws = []
    for k, (label, integer, word, dither_seed, gain) in enumerate(channels):
        loop = loops[k]
        code = int(run["code"][k])
        bandwidth, peaking, _, _ = loop.closed_loop(gain, code)
        draw = {
            "n": integer + word / (1 << FRAC_BITS),
            "frac": word / (1 << FRAC_BITS),
            "step_sign": -1 if word >> (FRAC_BITS - 1) else 1,
            "dither_seed": dither_seed,
            "gain": gain,
            "passives": label,
            "code": code,
            "at_limit": bool(run["at_limit"][k]),
            "bw_hz": bandwidth,
            "peaking_db": peaking,
            "cycles": run["cycles"],
            "both_faults": int(run["both_faults"][k]),
            "both_phase": float(run["both_phase"][k]),
        }
        if ideal:
            bandwidths = [loop.closed_loop(gain, c)[0] for c in range(32)]
            draw["ideal_code"] = int(np.argmin(np.abs(np.array(bandwidths) - BW_TARGET)))
        draws.append(draw)
    return draws


def calibrate_at(plant, integer, word, dither_seed, gain=1.0, passives="corner"):
    """One calibration of the search model on a plant at channel integer + word/2^20."""
    return batch_draws({passives: plant}, [(passives, integer, word, dither_seed, gain)])[0]


# ----------------------------------------------------------------------
# Fixed channel subset for the model bench
# ----------------------------------------------------------------------
# The band near 135/256 of N1 at every passive case, its R-high C-low draw,
# and channels near 0, 1/4, 1/2, 3/4 and 1, where the MASH phase moves
# least from one trial to the next.
SUBSET_BAND       = tuple(range(135 * 4096 - 76, 135 * 4096 + 25, 4))
SUBSET_BAND_GAINS = (1.0, 1.5, 1.8)
SUBSET_EDGES      = tuple((k * 4096 + offset) % (1 << FRAC_BITS)
                          for k in (0, 1, 64, 127, 128, 192, 255) for offset in (-64, 0, 64))
SUBSET_EDGE_GAINS = (0.6, 1.8)
SUBSET_REVIEW     = (552904, 1.66, ("high_low", (1.1, 0.9)), 4)
SUBSET_SEED       = 2031


def channel_subset(plant):
    """The search model on the fixed channel subset of a corner's plant.

    The gains count against the design loop gain, as in calibration_draws.
    """
    design = tuned_loop()
    word, review_gain, (review_label, review_spread), review_seeds = SUBSET_REVIEW
    spreads = PASSIVE_SPREADS + ((review_label, review_spread),)
    plants = {label: spread_plant(plant, spread) for label, spread in spreads}
    rng = np.random.default_rng(SUBSET_SEED)
    cases = [(label, band_word, gain) for gain in SUBSET_BAND_GAINS for label, _ in PASSIVE_SPREADS
             for band_word in SUBSET_BAND]
    cases += [(label, edge_word, gain) for gain in SUBSET_EDGE_GAINS for label, _ in PASSIVE_SPREADS
              for edge_word in SUBSET_EDGES]
    cases += [(review_label, word, review_gain)] * review_seeds
    channels = []
    for label, case_word, gain in cases:
        n = N_LOW + case_word / (1 << FRAC_BITS)
        channels.append((label, int(N_LOW), case_word, int(rng.integers(0, 1 << 31)),
                         gain / plant_gain(plant, n, design)))
    draws = batch_draws(plants, channels, ideal=False)
    for draw, (_, _, gain) in zip(draws, cases):
        draw["design_gain"] = gain
    return draws


def draw_summary(draws):
    """Worst bandwidth, highest peaking and counts outside 5 % and 10 %."""
    draws = list(draws)
    if not draws:
        raise ValueError("no draws to summarise")
    for draw in draws:
        for key in ("n", "step_sign", "dither_seed", "bw_hz", "peaking_db"):
            value = draw[key]
            if value is None or not math.isfinite(float(value)):
                raise ValueError(f"draw has no finite {key}")
    errors = [draw["bw_hz"] / BW_TARGET - 1 for draw in draws]
    worst = max(range(len(draws)), key=lambda k: abs(errors[k]))
    peak = max(range(len(draws)), key=lambda k: draws[k]["peaking_db"])
    summary = {
        "count": len(draws),
        "worst_bw_hz": draws[worst]["bw_hz"],
        "worst_error_pct": 100 * errors[worst],
        "min_bw_hz": min(draw["bw_hz"] for draw in draws),
        "max_bw_hz": max(draw["bw_hz"] for draw in draws),
        "max_peaking_db": draws[peak]["peaking_db"],
        "outside_5pct": sum(abs(e) > 0.05 for e in errors),
        "outside_10pct": sum(abs(e) > 0.10 for e in errors),
        "at_limit": sum(bool(draw.get("at_limit")) for draw in draws),
    }
    # step 5's two-sided count after the calibrations that end within their limits
    within = [draw for draw in draws if "both_faults" in draw and not draw.get("at_limit")]
    if within:
        most = max(within, key=lambda draw: draw["both_faults"])
        summary["both_max"] = most["both_faults"]
        summary["both_max_n"] = most["n"]
        summary["both_over"] = sum(draw["both_faults"] > BOTH_FAULTS for draw in within)
        summary["both_phase_max"] = max(abs(draw["both_phase"]) for draw in within)
    gains = [draw["gain"] for draw in draws if "gain" in draw]
    if gains:
        summary["plant_gain_low"], summary["plant_gain_high"] = min(gains), max(gains)
    for prefix, index in (("worst", worst), ("max_peaking", peak)):
        for key in ("n", "step_sign", "dither_seed", "gain", "design_gain", "passives", "code", "ideal_code"):
            if key in draws[index]:
                summary[f"{prefix}_{key}"] = draws[index][key]
    return summary


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(Path(__file__).resolve().parents[1] / "rtl" / "bw_cal_table.svh"))
    parser.add_argument("--sweep", action="store_true", help="run the calibration sweep")
    args = parser.parse_args()

    loop = tuned_loop()
    for name, value in figures(loop).items():
        print(f"{name:36s} = {value:.4g}")
    tzc, _ = write_table(args.table, loop)
    print(f"{'table_tzc_counter':36s} = {tzc}")

    if args.sweep:
        for gain in (0.5, 0.6, 0.75, 0.9, 1.0, 1.2, 1.5, 1.75, 2.0):
            for seed in range(5):
                r = simulate_calibration(gain, seed)
                print(f"gain {gain:5.2f} seed {seed} code {r['code']:2d} ideal {r['ideal']:2d} "
                      f"limit {int(r['at_limit'])} bw {r['bandwidth_mhz']:.3f} MHz "
                      f"error {100 * r['bandwidth_error']:+.1f} % cycles {r['cycles']}")


if __name__ == "__main__":
    main()
