import math


class DesignError(ValueError):
    pass


def ramp_currents(capacitance, swing, charge_time, discharge_time):
    """I1 and I2 that move C across the swing in the charge and the discharge time."""
    if min(capacitance, swing, charge_time, discharge_time) <= 0:
        raise DesignError("capacitance, swing and both times must be positive")
    return capacitance * swing / charge_time, capacitance * swing / discharge_time


def period(capacitance, swing, charge_current, discharge_current):
    """T = C dV / I1 + C dV / I2."""
    if min(charge_current, discharge_current) <= 0:
        raise DesignError("both ramp currents must be positive")
    return capacitance * swing / charge_current + capacitance * swing / discharge_current


def current_factor(current, width, length, vgs, vth):
    """K' = u Cox from one saturated operating point, by the square law."""
    overdrive = vgs - vth
    if overdrive <= 0:
        raise DesignError(f"the operating point is not above threshold ({vgs:.3f} V against {vth:.3f} V)")
    return 2 * current * length / (width * overdrive ** 2)


def saturated_ratio(current, k_prime, overdrive):
    """W/L that carries the current at the overdrive: I = K'/2 W/L Vov^2."""
    if overdrive <= 0 or k_prime <= 0 or current <= 0:
        raise DesignError("current, K' and overdrive must be positive")
    return 2 * current / (k_prime * overdrive ** 2)


def triode_ratio(current, k_prime, overdrive, drop):
    """W/L of a switch that passes the current with the drop given, deep in the linear region."""
    if overdrive <= drop or drop <= 0:
        raise DesignError("a switch needs an overdrive above its drop")
    return current / (k_prime * (overdrive - drop / 2) * drop)


def mirror_density(sigma, gm_id, avt, abeta, stages):
    """Largest current per gate area (A/um2) that keeps every stage of a mirror within sigma.

    A stage copies a group carrying I_in into one carrying I_out at the same density d, so its
    ratio error is sqrt(((gm/ID) AVT)^2 + Abeta^2) sqrt(d (1/I_in + 1/I_out)).  avt in V um, abeta
    as a fraction um, sigma as a fraction.
    """
    if not stages:
        raise DesignError("a mirror needs at least one stage")
    per_area = (gm_id * avt) ** 2 + abeta ** 2
    limits = []
    for current_in, current_out in stages:
        if current_in <= 0 or current_out <= 0:
            raise DesignError("stage currents must be positive")
        limits.append(sigma ** 2 / (per_area * (1 / current_in + 1 / current_out)))
    return min(limits)


def pair_area(sigma, avt):
    """Gate area of each device of a pair whose offset is sigma (V): sigma = AVT sqrt(2 / A)."""
    if sigma <= 0:
        raise DesignError("the offset target must be positive")
    return 2 * (avt / sigma) ** 2


def tile_side(capacitance_ff, area_ff_um2, edge_ff_um):
    """Side of a square plate with C = a^2 Ca + 4 a Cp."""
    if capacitance_ff <= 0 or area_ff_um2 <= 0:
        raise DesignError("capacitance and area capacitance must be positive")
    return (-4 * edge_ff_um + math.sqrt(16 * edge_ff_um ** 2 + 4 * area_ff_um2 * capacitance_ff)) / (2 * area_ff_um2)


def tile_capacitance(side_um, area_ff_um2, edge_ff_um):
    return area_ff_um2 * side_um ** 2 + 4 * edge_ff_um * side_um


def resistor_length(resistance, sheet, width, segment):
    """Segment length and bend count of a meandered resistor of about the resistance given."""
    if min(resistance, sheet, width, segment) <= 0:
        raise DesignError("resistance, sheet resistance, width and segment must be positive")
    total = resistance / sheet * width
    bends = max(0, math.ceil(total / segment) - 1)
    return total / (bends + 1), bends


def dac_fraction(base_units, code, bits):
    """Master current at a code as a share of the full scale, (B + code) / (B + 2^bits - 1)."""
    top = 2 ** bits - 1
    if not 0 <= code <= top:
        raise DesignError(f"code {code} is outside 0 to {top}")
    return (base_units + code) / (base_units + top)


def snap(value_um, grid_nm=5):
    return round(round(value_um * 1000 / grid_nm) * grid_nm / 1000, 6)
