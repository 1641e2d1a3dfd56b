"""The NLDM grid (7x7 like the kit) and the timing of one sweep point."""
import math

N = 7
SLEW_MIN, SLEW_MAX = 0.01, 1.5      # ns, 20-80 % input transition (kit range)
FULL_RAMP = 1 / 0.6                 # a linear ramp's 0-100 % time per 20-80 % time


def geometric(lo, hi, n=N):
    return [lo * (hi / lo) ** (k / (n - 1)) for k in range(n)]


def slews():
    return geometric(SLEW_MIN, SLEW_MAX)


def loads(cmax, cmin):
    return geometric(cmin, cmax)


def off_grid(index, k=3):
    """Geometric midpoint between grid points k and k+1: a point no table holds."""
    return math.sqrt(index[k] * index[k + 1])


def half_period(slew_ns, load_frac):
    """Time (ns) each input level is held: the ramp plus generous settling that
    grows with the load as a fraction of the cell's maximum.  Every point checks
    afterwards that the output did settle, so a too-short window fails loudly."""
    return slew_ns * FULL_RAMP + 0.5 + 20.0 * load_frac
