"""Supply-current leakage metrics over the energies of one cell's input transitions.

Given E_i, the energy drawn for each input transition of one cell:
    NED = (Emax - Emin) / Emax
    dE  = (Emax - Emin) / Eavg
    NSD = sigma / Eavg
Eavg is the mean and sigma the POPULATION standard deviation (divide by n): the
transitions are the whole set, not a sample.  (One paper prints Eavg = Emax - Emin;
that is a typo, the text and every table use the mean.)

All three are plain ratios (0.05, not 5 %).
"""
from dataclasses import dataclass
import math
import statistics
from typing import Iterable


class MetricError(ValueError):
    pass


@dataclass(frozen=True)
class EnergyMetrics:
    n: int
    Eavg: float
    Emax: float
    Emin: float
    NED: float
    dE: float
    NSD: float

    @property
    def sigma(self) -> float:
        return self.NSD * abs(self.Eavg)


def energy_metrics(energies: Iterable[float], *, signed: bool = False) -> EnergyMetrics:
    """NED, dE and NSD of one cell's transition energies.

    Energies must be finite and > 0 (energy drawn from the supply).  A zero or
    negative value usually means a sign-convention slip in the measurement, so it
    is refused rather than silently folded.

    signed=True exists only to recompute published tables whose columns mix signs
    (a supply that both sources and sinks charge over one cycle): it accepts any
    finite value and divides by |Eavg| and |Emax|.  Our own cells never use it.
    """
    try:
        values = [float(e) for e in energies]
    except (TypeError, ValueError) as exc:
        raise MetricError(f"energies must be numbers: {exc}") from None
    if not values:
        raise MetricError("no energies: need at least one transition")
    for i, e in enumerate(values):
        if not math.isfinite(e):
            raise MetricError(f"energy #{i} is not finite ({e!r})")
        if not signed and e <= 0.0:
            raise MetricError(
                f"energy #{i} is {e!r}; energies must be > 0 "
                "(negate a column recorded with the supply-current sign convention)")
    n = len(values)
    emax, emin = max(values), min(values)
    eavg = math.fsum(values) / n
    if eavg == 0.0 or emax == 0.0:
        raise MetricError("Eavg or Emax is zero; the ratios are undefined")
    # pstdev works in exact fractions: a constant column gives exactly 0
    sigma = statistics.pstdev(values)
    spread = emax - emin
    return EnergyMetrics(
        n=n, Eavg=eavg, Emax=emax, Emin=emin,
        NED=spread / abs(emax),
        dE=spread / abs(eavg),
        NSD=sigma / abs(eavg),
    )
