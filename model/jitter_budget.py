"""Random-jitter budget at P8, an estimate from simulated sensitivities and device noise.

It is no noisy transient. A node's impulse sensitivity g(t) in s/C is the shift of the next P8
edge per charge put on the node at time t. A stage node is charged once for each P8 edge, so
  white noise of one-sided density Sw gives x a variance of Sw/2 * integral of g^2 dt, spread flat
    from 0 to f_ref/2, a density of 2 variance / f_ref,
  flicker noise Sf(f), slow against the edge, moves x by G0 * i with G0 = integral of g dt, a
    density of G0^2 Sf(f).
A rail holds a kick for several edges: the shifts s_m of the m-th edge after a kick give
  G(f) = T * |sum over m of (s_m / q) exp(-j 2 pi f m T)|, and a density of G(f)^2 S(f).
A kick on vbn also moves vbp through the DAC's mirror, so every device counts at the one rail that
its noise enters, with its density referred to that rail. Blocks add in power over the band, with
flicker integrated from 100 kHz, below which the loop tracks, to half the reference frequency.
"""
import cmath
import math
from dataclasses import dataclass

BAND = (100e3, 200e6)
BLOCKS = ("inbuf", "cell", "tapbuf", "bias", "dac")
SHARES = {"line": ("cell",), "bias_dac": ("bias", "dac"), "buffers": ("inbuf", "tapbuf")}


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    name: str
    block: str
    copies: int
    net: str
    rising: bool


# INTEGRALS
def trapezoid(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise BudgetError(f"{len(times)} times and {len(values)} values, at least two of each needed")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BudgetError("times do not rise")
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def band_integral(frequencies, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over low to high, as a power law between neighbouring points."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise BudgetError("a density needs at least two points, one a frequency")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the density spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, not the band")
    if any(value < 0 or not math.isfinite(value) for value in density):
        raise BudgetError("a density is negative or not a number")
    total = 0.0
    for f0, f1, s0, s1 in zip(frequencies, frequencies[1:], density, density[1:]):
        if f1 <= f0:
            raise BudgetError("frequencies do not rise")
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        if s0 == 0 or s1 == 0:
            total += (stop - start) * (s0 + s1) / 2
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        level = s0 / f0 ** slope  # density = level * f^slope
        if abs(slope + 1) < 1e-9:
            total += level * math.log(stop / start)
        else:
            total += level * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return total


# STAGE NODES
def stage_gain(times, sensitivity):
    """G0 in s/A: the P8 shift per steady current into the node."""
    return trapezoid(times, sensitivity)


def stage_white_variance(times, sensitivity, white):
    """Variance of the P8 edge in s^2 from white current noise of one-sided density white (A^2/Hz)."""
    return white / 2 * trapezoid(times, [value * value for value in sensitivity])


def stage_density(times, sensitivity, flicker, white, copies, reference):
    """One-sided density of the P8 edge time in s^2/Hz at each frequency of the flicker density."""
    gain = stage_gain(times, sensitivity)
    floor = 2 * stage_white_variance(times, sensitivity, white) / reference
    return [copies * (gain * gain * value + floor) for value in flicker]


# RAILS
def rail_gain(shifts_per_charge, period, frequency):
    """|G(f)| in s/A from the shifts per charge of the kicked edge and those after it."""
    total = sum(value * cmath.exp(-2j * math.pi * frequency * index * period)
                for index, value in enumerate(shifts_per_charge))
    return period * abs(total)


def rail_density(gains, density):
    """Density of the P8 edge from one device whose noise enters a rail of gain |G(f)| with density S(f)."""
    if len(gains) != len(density):
        raise BudgetError(f"{len(gains)} gains for {len(density)} densities")
    return [gain * gain * value for gain, value in zip(gains, density)]


# BUDGET
def rms(frequencies, density):
    return math.sqrt(band_integral(frequencies, density))


def phase_noise_dbc(density, reference):
    """Single-sideband phase noise in dBc/Hz for an edge-time density in s^2/Hz."""
    return [10 * math.log10((2 * math.pi * reference) ** 2 * value / 2) if value > 0 else -math.inf
            for value in density]


def shares(block_rms):
    """Shares by group in s, each the power sum of its blocks, and the total."""
    missing = [block for block in BLOCKS if block not in block_rms]
    if missing:
        raise BudgetError(f"no figure for block {', '.join(missing)}")
    grouped = {group: math.sqrt(sum(block_rms[block] ** 2 for block in blocks)) for group, blocks in SHARES.items()}
    grouped["total"] = math.sqrt(sum(value ** 2 for value in block_rms.values()))
    return grouped


def largest(block_rms):
    """The block with the largest part, and its part."""
    if not block_rms:
        raise BudgetError("no blocks")
    name = max(block_rms, key=lambda block: block_rms[block])
    return name, block_rms[name]
