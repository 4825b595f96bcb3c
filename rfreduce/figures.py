"""S-parameter, stability and noise figures"""

import fnmatch
import re

import numpy as np
import skrf

from rfreduce import ReduceError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
FREQUENCY_TOLERANCE = 1e-9
MAGNITUDE_FLOOR = 1e-15
BALANCE_TOLERANCE = 1e-3
NUMBER_RANGE = re.compile(r"^(-?\d+)\.\.(-?\d+)$")
LISTED = 5


def db(magnitude):
    # Floor the magnitude at -300 dB so that an ideal match prints a number, not -inf.
    return skrf.mathFunctions.mag_2_db(np.maximum(magnitude, MAGNITUDE_FLOOR))


def check_covered(frequency, low, high, what, path):
    if frequency[0] > low * (1 + FREQUENCY_TOLERANCE) or frequency[-1] < high * (1 - FREQUENCY_TOLERANCE):
        raise ReduceError(
            f"{path}: {what} ({low / 1e9:g} to {high / 1e9:g} GHz) is not covered by the file, "
            f"which runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
        )


def band_mask(frequency, band, what, path):
    low, high = band
    check_covered(frequency, low, high, what, path)
    mask = (frequency >= low * (1 - FREQUENCY_TOLERANCE)) & (frequency <= high * (1 + FREQUENCY_TOLERANCE))
    if not mask.any():
        raise ReduceError(f"{path}: no frequency point inside the {what}")
    return mask


def value_at(frequency, values, at, path):
    check_covered(frequency, at, at, "frequency", path)
    exact = np.flatnonzero(np.isclose(frequency, at, rtol=FREQUENCY_TOLERANCE, atol=0))
    if exact.size:
        return float(values[exact[0]])
    return float(np.interp(at, frequency, values))


def edwards_sinsky_mu(network):
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def direction_figures(network, gain, isolation, at, band, mu_band):
    path = network.name
    frequency = network.f
    magnitude = network.s_mag

    # read gain and isolation at the centre
    gain_magnitude = magnitude[:, gain[0], gain[1]]
    gain_at = db(value_at(frequency, gain_magnitude, at, path))
    isolation_at = db(value_at(frequency, magnitude[:, isolation[0], isolation[1]], at, path))

    # find flatness and match over the band
    inside = band_mask(frequency, band, "band", path)
    flatness = np.max(np.abs(db(gain_magnitude[inside]) - gain_at))
    input_match = np.max(db(magnitude[inside, 0, 0]))
    output_match = np.max(db(magnitude[inside, 1, 1]))

    # find the lowest mu over the stability band
    inside = band_mask(frequency, mu_band, "mu band", path)
    mu = edwards_sinsky_mu(network)[inside]
    if np.isnan(mu).any():
        raise ReduceError(f"{path}: mu is undefined (0/0) at {frequency[inside][np.isnan(mu)][0] / 1e9:g} GHz")
    lowest = int(np.argmin(mu))

    return {
        "s21": gain_at,
        "flat": float(flatness),
        "s11": float(input_match),
        "s22": float(output_match),
        "mu": float(mu[lowest]),
        "mu_ghz": float(frequency[inside][lowest] / 1e9),
        "iso": isolation_at,
    }


def sparameter_figures(forward, reverse, at, band, mu_band):
    # dir0 amplifies from port 1 to port 2 (S21), dir1 from port 2 to port 1 (S12)
    fwd = direction_figures(forward, (1, 0), (0, 1), at, band, mu_band)
    rev = direction_figures(reverse, (0, 1), (1, 0), at, band, mu_band)
    return {
        "s21_fwd_db": fwd["s21"],
        "s21_rev_db": rev["s21"],
        "s21_min_db": min(fwd["s21"], rev["s21"]),
        "flat_fwd_db": fwd["flat"],
        "flat_rev_db": rev["flat"],
        "s11_fwd_db": fwd["s11"],
        "s22_fwd_db": fwd["s22"],
        "s11_rev_db": rev["s11"],
        "s22_rev_db": rev["s22"],
        "mu_fwd": fwd["mu"],
        "mu_fwd_ghz": fwd["mu_ghz"],
        "mu_rev": rev["mu"],
        "mu_rev_ghz": rev["mu_ghz"],
        "rev_iso_fwd_db": fwd["iso"],
        "rev_iso_rev_db": rev["iso"],
    }


def flat_instance(device, instance):
    """The instance in a flat cell that a noise device belongs to, or None: in n.xfwd.xmacro.x12.nr1
    with the flat cell placed as xmacro, that is x12."""
    path = device.lower().split(".")[1:]
    if instance in path[:-1]:
        return path[path.index(instance) + 1]
    return None


def group_members(power, pattern, flat):
    """The devices of a noise group. The pattern holds alternatives separated by commas, so that one
    group serves a schematic and an extracted run. A device is in the group when its name matches
    an alternative, or when it lies in the flat cell and one of its nets contains one. A device in
    the flat cell also joins through a net that links it alone to a member, as a ballast resistor
    joins its emitter."""
    patterns = [part.lower() for part in pattern.split(",") if part]
    members = {device for device in power if any(device_matches(device, part) for part in patterns)}
    if flat is None:
        return sorted(members)
    instance, nets = flat
    placed = {device: flat_instance(device, instance) for device in power}
    missing = sorted({name for name in placed.values() if name is not None and name not in nets})
    if missing:
        raise ReduceError(f"devices {listing(missing)} are not in the flat cell's netlist")

    # seed the group with the instances that touch a net of the pattern
    def named(net):
        return any(part in net for part in patterns)

    chosen = {name for name, connected in nets.items() if any(named(net) for net in connected)}

    # follow nets that join exactly two instances, when neither end's net names the group
    users = {}
    for name, connected in nets.items():
        for net in set(connected):
            users.setdefault(net, set()).add(name)
    links = {net: names for net, names in users.items() if len(names) == 2 and not named(net)}
    grown = True
    while grown:
        grown = False
        for names in links.values():
            if len(names & chosen) == 1:
                chosen |= names
                grown = True
    members |= {device for device, name in placed.items() if name in chosen}
    return sorted(members)


def device_matches(device, pattern):
    device, pattern = device.lower(), pattern.lower()
    if any(character in pattern for character in "*?["):
        return fnmatch.fnmatchcase(device, pattern)
    return pattern in device


def noise_factor(result):
    return result.inoise ** 2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE)


def noise_figures(result, at, groups, flat=None):
    path = result.path
    factor = noise_factor(result)
    figures = {"nf_db": float(10 * np.log10(value_at(result.frequency, factor, at, path)))}
    if not groups:
        return figures

    # check that the device totals add up
    total = value_at(result.frequency, result.onoise ** 2, at, path)
    if total <= 0:
        raise ReduceError(f"{path}: onoise_spectrum is zero at {at / 1e9:g} GHz")
    power = {device: value_at(result.frequency, values ** 2, at, path) for device, values in result.devices.items()}
    balance = sum(power.values()) / total
    if abs(balance - 1) > BALANCE_TOLERANCE:
        raise ReduceError(
            f"{path}: device contributions add up to {balance:.6f} of onoise_spectrum^2, "
            "so device totals cannot be told from their parts"
        )

    # sum the power of each group
    for name, pattern in groups:
        members = group_members(power, pattern, flat)
        if not members:
            raise ReduceError(f"{path}: group {name} ({pattern}) matches no device")
        figures[f"share_{name}"] = sum(power[device] for device in members) / total
    return figures


def pick_measure(measures, pattern, largest):
    chosen = [measure for measure in measures if fnmatch.fnmatchcase(measure.name.lower(), pattern.lower())]
    if not chosen:
        raise ReduceError(f"no measure matches '{pattern}'")
    return (max if largest else min)(chosen, key=lambda measure: measure.value)


def listing(items):
    shown = ", ".join(items[:LISTED])
    if len(items) > LISTED:
        shown += f" and {len(items) - LISTED} more"
    return shown


def split_top_level(body):
    parts, depth, start = [], 0, 0
    for index, character in enumerate(body):
        depth += {"{": 1, "}": -1}.get(character, 0)
        if character == "," and depth == 0:
            parts.append(body[start:index])
            start = index + 1
    parts.append(body[start:])
    return parts


def expand_braces(text):
    start = text.find("{")
    if start < 0:
        return [text]

    # find the matching close brace
    depth = 0
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    else:
        raise ValueError("a '{' is not closed")

    # expand a list, or else a range of integers
    body = text[start + 1:end]
    parts = split_top_level(body)
    if len(parts) == 1:
        bounds = NUMBER_RANGE.match(body)
        if not bounds:
            raise ValueError(f"'{{{body}}}' is neither a list nor a range")
        low, high = int(bounds[1]), int(bounds[2])
        step = 1 if high >= low else -1
        parts = [str(number) for number in range(low, high + step, step)]
    return [text[:start] + name for part in parts for name in expand_braces(part + text[end + 1:])]


def check_entries(measures, expected):
    places = {}
    for measure in measures:
        places.setdefault(measure.name.lower(), []).append(measure.where)

    # refuse repeated, extra and missing entries
    repeated = [f"{name} ({', '.join(where)})" for name, where in places.items() if len(where) > 1]
    if repeated:
        raise ReduceError(f"repeated entries: {listing(repeated)}")
    extra = [f"{name} ({where[0]})" for name, where in places.items() if name not in expected]
    if extra:
        raise ReduceError(f"entries not expected: {listing(extra)}")
    missing = sorted(expected - places.keys())
    if missing:
        raise ReduceError(f"expected entries missing: {listing(missing)}")
