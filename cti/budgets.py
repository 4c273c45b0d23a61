"""Budget lines of the design record, each a plain function of SI values."""

import math


class BudgetError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{name} = {value!r} is not a positive number")


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{name} = {value!r} is not a number")


# PICKING
def worst(values, pick):
    """(key, value) of the least (pick=min) or greatest (pick=max) value of a mapping.

    Equal values are settled by the key's name, so the order of the mapping never decides.
    """
    if pick not in (min, max):
        raise BudgetError("pick must be min or max")
    if not values:
        raise BudgetError("no values to pick from")
    for key, value in values.items():
        _finite(**{str(key): value})
    key = pick(values, key=lambda name: (values[name], str(name)))
    return key, values[key]


def coldest(temperatures, factors):
    """The corner of the lowest temperature, and of those the one with the greatest resistor factor."""
    if not temperatures or set(temperatures) != set(factors):
        raise BudgetError("temperatures and factors must name the same corners")
    low, _ = worst(temperatures, min)
    tied = {name: factors[name] for name, temp in temperatures.items() if temp == temperatures[low]}
    return worst(tied, max)[0]


# EQUATION (4)
def equation4_gain(capacitance, resistance, reference_current):
    """dt/dIs = C·R/Ir in s/A."""
    _positive(capacitance=capacitance, resistance=resistance, reference_current=reference_current)
    return capacitance * resistance / reference_current


def pulse_width(capacitance, resistance, reference_current, sense_current):
    """dt = (C·R/Ir)·(Is - Ir), negative when Is < Ir."""
    _finite(sense_current=sense_current)
    return equation4_gain(capacitance, resistance, reference_current) * (sense_current - reference_current)


# THRESHOLDS
def with_coefficient(value, temp, tc1, tc2, tnom):
    """A resistor at temp with the card's first and second order coefficients."""
    _positive(value=value)
    _finite(temp=temp, tc1=tc1, tc2=tc2, tnom=tnom)
    delta = temp - tnom
    return value * (1.0 + tc1 * delta + tc2 * delta * delta)


def top_node(vdd, top_resistance, reference_current, sense_current):
    """VT, which carries Ir + Is in every state."""
    _positive(vdd=vdd, top_resistance=top_resistance, reference_current=reference_current)
    _finite(sense_current=sense_current)
    return vdd - top_resistance * (reference_current + sense_current)


def lowest_threshold(vdd, top_resistance, resistance, reference_current, sense_current_max):
    _positive(resistance=resistance, sense_current_max=sense_current_max)
    return top_node(vdd, top_resistance, reference_current, sense_current_max) - resistance * sense_current_max


def headroom(vdd, top_resistance, resistance, reference_current, sense_current_max, floor, guard=0.05):
    """Volts between the lowest threshold less the guard and the floor of the comparator input range."""
    _finite(floor=floor, guard=guard)
    low = lowest_threshold(vdd, top_resistance, resistance, reference_current, sense_current_max)
    return low - guard - floor


def largest_resistance(vdd, top_resistance, reference_current, sense_current_max, floor, factor, guard=0.05):
    """The nominal R whose value times factor still leaves zero headroom."""
    _positive(factor=factor)
    room = top_node(vdd, top_resistance, reference_current, sense_current_max) - guard - floor
    if room <= 0:
        raise BudgetError(f"the top node leaves no room above the comparator floor ({room * 1e3:.1f} mV)")
    return room / (factor * sense_current_max)


def rearm_margin(top_resistance, reference_current, sense_current):
    """RAMP - VT during the reset, with RAMP at VDD."""
    _positive(top_resistance=top_resistance, reference_current=reference_current)
    _finite(sense_current=sense_current)
    return top_resistance * (reference_current + sense_current)


# OFFSET
def offset(reference_current, lowest_resistance, comparator_sigmas, copy_sigmas, resistor_sigmas,
           ramp_sigma, ramp_factor, trip_delay_difference, gain, returned_charge=0.0):
    """Input-referred offset in A, after "Error budgets" of the architecture (review finding R2).

    The copy and resistor terms are relative sigmas referred to Ir and the comparator sigmas are in V,
    referred through the lowest R. The two ramps (review case S1) add their relative mismatch of C/I
    times Ir·(1 + 2·RT/R), which is ramp_factor. The mean is the trip delay difference over G plus a
    charge that reaches RAMP between the trips, which shifts t2 by Q/Ir.
    """
    _positive(reference_current=reference_current, lowest_resistance=lowest_resistance, gain=gain,
              ramp_factor=ramp_factor)
    _finite(trip_delay_difference=trip_delay_difference, returned_charge=returned_charge, ramp_sigma=ramp_sigma)
    if ramp_sigma < 0:
        raise BudgetError(f"ramp sigma {ramp_sigma} is negative")
    for name, group in (("comparator", comparator_sigmas), ("copy", copy_sigmas), ("resistor", resistor_sigmas)):
        if len(group) != 2:
            raise BudgetError(f"{name} sigmas must be a pair")
        for value in group:
            _finite(**{name: value})
            if value < 0:
                raise BudgetError(f"{name} sigma {value} is negative")
    mirror = reference_current * math.sqrt(sum(s * s for s in copy_sigmas) + sum(s * s for s in resistor_sigmas))
    ramp = reference_current * ramp_factor * ramp_sigma
    comparator = math.hypot(*comparator_sigmas) / lowest_resistance
    sigma = math.sqrt(mirror * mirror + ramp * ramp + comparator * comparator)
    mean = trip_delay_difference / gain + returned_charge / (reference_current * gain)
    return {
        "mirror_sigma_a": mirror,
        "ramp_sigma_a": ramp,
        "comparator_sigma_a": comparator,
        "sigma_a": sigma,
        "three_sigma_a": 3.0 * sigma,
        "mean_a": mean,
        "worst_a": abs(mean) + 3.0 * sigma,
    }


def ramp_factor(top_resistance, resistance):
    """How a relative C/I mismatch of the two ramps reaches the offset, in units of Ir."""
    _positive(top_resistance=top_resistance, resistance=resistance)
    return 1.0 + 2.0 * top_resistance / resistance


def offset_allowances(limit):
    """Mean allowance, 3-sigma share and the 85 % design target of that share, in A."""
    _positive(limit=limit)
    mean = limit / 5.0
    share = limit * 2.0 / 3.0
    return {"mean_a": mean, "three_sigma_share_a": share, "three_sigma_target_a": 0.85 * share}


# RAMP LOAD
def follower_gain(gm, gmb, gds, body_on_source):
    """dVs/dVg of a pair device that carries the tail and drives the common source."""
    _positive(gm=gm)
    _finite(gmb=gmb, gds=gds)
    return gm / (gm + gds + (0.0 if body_on_source else gmb))


def gate_load(cgs, cgd, cgb, follow, body_on_source):
    """Capacitance seen at the gate while the source follows by the factor follow."""
    _finite(cgs=cgs, cgd=cgd, cgb=cgb, follow=follow)
    if not 0.0 <= follow <= 1.0:
        raise BudgetError(f"follower gain {follow} lies outside 0 to 1")
    bootstrapped = cgs + (cgb if body_on_source else 0.0)
    fixed = cgd + (0.0 if body_on_source else cgb)
    return fixed + bootstrapped * (1.0 - follow)


# TIMES
def first_conversion(capacitance, resistance, reference_current, sense_current, vdd, top_resistance, delay):
    """Ramp start to the later trip: the ramp falls from VDD past VT to the lower threshold."""
    _positive(capacitance=capacitance, resistance=resistance, reference_current=reference_current)
    _finite(delay=delay)
    vt = top_node(vdd, top_resistance, reference_current, sense_current)
    later = max(reference_current, sense_current)
    return capacitance * (vdd - vt + resistance * later) / reference_current + delay


def settling(capacitance, swing, current, conductance, fraction):
    """Slew over swing at current, then settle to fraction with the time constant C/g."""
    _positive(capacitance=capacitance, current=current, conductance=conductance, fraction=fraction)
    _finite(swing=swing)
    if fraction >= 1:
        raise BudgetError("the settling fraction must be below 1")
    return capacitance * abs(swing) / current + math.log(1.0 / fraction) * capacitance / conductance


def rate(conversion, reset):
    _positive(conversion=conversion, reset=reset)
    return 1.0 / (conversion + reset)


# LEAKAGE
def leakage(widths_and_densities):
    """Sum of width times off-current density, in A, over (width um, A/um) pairs."""
    total = 0.0
    for width, density in widths_and_densities:
        _positive(width=width)
        _finite(density=density)
        if density < 0:
            raise BudgetError(f"off-current density {density} is negative")
        total += width * density
    return total
