"""Read-bitline levels, separation, sense error and bit-error rate of one read column."""

from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

SAMPLE_TIME = 15e-9
NEIGHBOURS = 15
READ_ROW = 7

LN10 = np.log(10.0)


@dataclass
class Column:
    """Parameters of one column at one corner, in volts, amperes, coulombs and farads.

    select_charge is what the read row's own cell takes from RBL by the latch
    edge when it stores 0: the charge that fills X through M7, plus M8's off
    current, less what the RWL edge couples back through M7's overlap.
    precharge_charge is what the precharge device puts back on RBL as it
    turns off, and coupling_charge what the drawn wires from PRE_N, RWL and
    RWLB of the read row couple into RBL on their edges.
    """

    vdd: float
    rbl_capacitance: float
    select_charge: float
    select_charge_sigma: float
    precharge_charge: float
    coupling_charge: float
    read_current: float
    read_current_sigma: float
    leakage_stored0: float
    leakage_stored0_sigma: float
    leakage_stored1: float
    leakage_stored1_sigma: float
    floor: float
    trip: float
    trip_sigma: float


def neighbour_patterns():
    """Stored values of the 16 rows for each neighbour pattern, the read row left as None."""
    patterns = {
        "all0": [0] * 16,
        "all1": [1] * 16,
        "checkerboard": [row % 2 for row in range(16)],
    }
    for values in patterns.values():
        values[READ_ROW] = None
    return patterns


def neighbour_leakage(column, pattern):
    """Total leakage of the unselected cells and its sigma, for one pattern."""
    stored1 = sum(1 for value in pattern if value == 1)
    stored0 = sum(1 for value in pattern if value == 0)
    total = stored0 * column.leakage_stored0 + stored1 * column.leakage_stored1
    sigma = np.sqrt(stored0 * column.leakage_stored0_sigma**2
                    + stored1 * column.leakage_stored1_sigma**2)
    return total, sigma


def worst_high_pattern(column):
    """The pattern that leaks most, so it gives the lowest high level."""
    patterns = neighbour_patterns()
    return max(patterns, key=lambda name: neighbour_leakage(column, patterns[name])[0])


def high_level(column, leakage=None):
    """RBL reading a stored 0 at the latch edge.

    RBL starts at VDD. The precharge release and the wire coupling lift it,
    and the read row's cell and the 15 neighbours' leakage draw from it. X
    stays below RBL, so the charge that X takes comes from RBL alone and is
    divided by the bitline's capacitance, not by the sum with X.
    """
    if leakage is None:
        leakage = neighbour_leakage(column, neighbour_patterns()[worst_high_pattern(column)])[0]
    lifted = column.precharge_charge + column.coupling_charge
    drawn = column.select_charge + leakage * SAMPLE_TIME
    return column.vdd + (lifted - drawn) / column.rbl_capacitance


def pattern_high_levels(column):
    """The high level under each neighbour pattern."""
    return {name: high_level(column, neighbour_leakage(column, pattern)[0])
            for name, pattern in neighbour_patterns().items()}


def linear_low_level(column, read_current=None):
    if read_current is None:
        read_current = column.read_current
    return column.vdd - read_current * SAMPLE_TIME / column.rbl_capacitance


def low_level(column):
    """RBL reading a stored 1: the read current's discharge, no lower than the floor.

    Neighbour leakage only pulls RBL further down, so the pattern that leaks
    least is the worst for this level and the level leaves leakage out.
    """
    return max(linear_low_level(column), column.floor)


def separation(column):
    return high_level(column) - low_level(column)


def high_level_sigma(column):
    """Spread of the high level from the neighbours' leakage and the read row's own charge.

    The level is linear in every charge, and the 15 neighbours and the read
    row's cell draw their mismatch independently, so their variances add.
    """
    pattern = neighbour_patterns()[worst_high_pattern(column)]
    leakage_sigma = neighbour_leakage(column, pattern)[1]
    return np.hypot(leakage_sigma * SAMPLE_TIME, column.select_charge_sigma) / column.rbl_capacitance


def linear_low_level_sigma(column):
    return column.read_current_sigma * SAMPLE_TIME / column.rbl_capacitance


def log_exceeds(mean, sigma):
    """Natural log of P(X > 0) for a Gaussian X, exact far into the tail."""
    if sigma <= 0:
        return 0.0 if mean > 0 else -np.inf
    return float(norm.logsf(-mean / sigma))


def log_sense_error(column):
    """Natural log of the chance that the trip lies outside [V_low, V_high], levels fixed."""
    if high_level(column) <= low_level(column):
        return 0.0
    above = log_exceeds(column.trip - high_level(column), column.trip_sigma)
    below = log_exceeds(low_level(column) - column.trip, column.trip_sigma)
    return float(np.logaddexp(above, below))


def log_bit_error_rate(column):
    """Natural log of the bit-error rate of a read of random data.

    A read of 0 fails when the high level falls below the trip, and a read of
    1 when the low level stays above it. The high level is Gaussian around its
    mean with the leakage spread. The low level is the larger of a Gaussian
    linear discharge and the floor, and we bound its error by the sum of the two
    cases, which is at most twice the exact value.
    """
    high = high_level(column)
    read0 = log_exceeds(column.trip - high, np.hypot(column.trip_sigma, high_level_sigma(column)))
    linear = linear_low_level(column)
    linear_sigma = np.hypot(column.trip_sigma, linear_low_level_sigma(column))
    read1 = min(0.0, np.logaddexp(log_exceeds(linear - column.trip, linear_sigma),
                                  log_exceeds(column.floor - column.trip, column.trip_sigma)))
    return float(np.logaddexp(read0, read1) - np.log(2.0))


def margins_sigma(column):
    """Distance of each level from the trip in sigmas of their combined spread."""
    high = (high_level(column) - column.trip) / np.hypot(column.trip_sigma, high_level_sigma(column))
    low = (column.trip - low_level(column)) / column.trip_sigma
    return high, low


def figures(column):
    """The model's figures by name, in the units that their names carry."""
    high_margin, low_margin = margins_sigma(column)
    sense_log = log_sense_error(column)
    return {
        "separation_mv": separation(column) * 1e3,
        "v_high_mv": high_level(column) * 1e3,
        "v_low_mv": low_level(column) * 1e3,
        "v_high_sigma_mv": high_level_sigma(column) * 1e3,
        "sense_error": float(np.exp(sense_log)),
        "sense_error_log10": sense_log / LN10,
        "ber_log10": log_bit_error_rate(column) / LN10,
        "high_margin_sigma": high_margin,
        "low_margin_sigma": low_margin,
    }
