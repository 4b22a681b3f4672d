"""Input-referred noise of one conversion from the noise bench's spectra."""
import math
import os
import re
import sys

CLOCK_S = 200e-9
INTEGRATE_CLOCKS = 128
VOLTS_PER_AMP = 1e9  # hmeter in the bench
HELD_BAND_FACTOR = 10.0
HOLD_S = 77e-6  # comparator auto-zero opening to the trip at the top of the range
INPUTS = ("2n", "63n", "2u")


def read_spectrum(path):
    """Two-column wrdata file: frequency in Hz, noise density in V/sqrt(Hz)."""
    frequencies, densities = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}: expected two columns, got {line.strip()!r}")
            frequencies.append(float(fields[0]))
            densities.append(float(fields[1]))
    if len(frequencies) < 2:
        raise ValueError(f"{path}: no spectrum")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies do not rise")
    return frequencies, densities


def read_facts(path):
    facts = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not match:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            facts[match.group(1)] = float(match.group(2))
    for name in ("i_d", "g_null", "c_int"):
        if name not in facts:
            raise ValueError(f"{path}: {name} missing")
    return facts


def integrate(frequencies, values, upper=None):
    """Trapezoidal integral of values over frequency, up to an optional upper bound."""
    total = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if upper is not None and low >= upper:
            break
        if upper is not None and high > upper:
            fraction = (upper - low) / (high - low)
            value_high = values[index - 1] + fraction * (values[index] - values[index - 1])
            total += 0.5 * (values[index - 1] + value_high) * (upper - low)
            break
        total += 0.5 * (values[index - 1] + values[index]) * (high - low)
    return total


def integrated_charge_rms(frequencies, densities, window_s):
    """RMS charge that an integration window collects from a current noise density (A/sqrt(Hz))."""
    weighted = []
    for frequency, density in zip(frequencies, densities):
        gain = math.sin(math.pi * frequency * window_s) / (math.pi * frequency)
        weighted.append(density ** 2 * gain ** 2)
    return math.sqrt(integrate(frequencies, weighted))


def conversion_codes(frequencies, integrate_densities, deintegrate_densities, both_densities, i_d, i_integrate):
    """Charge of the integration window less that of the de-integration, from current densities
    in V/sqrt(Hz) at the ammeter. The de-integration lasts 128 I_integrate / I_D clocks, and the
    part that the two states share is taken as in phase."""
    window = INTEGRATE_CLOCKS * CLOCK_S
    deintegration = window * i_integrate / i_d
    weighted = []
    for frequency, a, b, c in zip(frequencies, integrate_densities, deintegrate_densities, both_densities):
        a, b, c = a / VOLTS_PER_AMP, b / VOLTS_PER_AMP, c / VOLTS_PER_AMP
        shared = (a ** 2 + b ** 2 - c ** 2) / 2
        if abs(shared) > 1.01 * a * b:
            raise ValueError(f"spectra at {frequency:g} Hz share more than either holds")
        shared = max(-a * b, min(a * b, shared))
        first = math.sin(math.pi * frequency * window)
        second = math.sin(math.pi * frequency * deintegration)
        phase = math.cos(math.pi * frequency * (window + deintegration))
        power = a ** 2 * first ** 2 + b ** 2 * second ** 2 - 2 * shared * phase * first * second
        weighted.append(power / (math.pi * frequency) ** 2)
    return math.sqrt(integrate(frequencies, weighted)) / (i_d * CLOCK_S)


def held_codes(frequencies, densities, g_null, c_az, i_d):
    """The null loop's noise on naz, sampled once and held through the integration."""
    crossover = g_null / (2 * math.pi * c_az)
    volts = math.sqrt(integrate(frequencies, [d ** 2 for d in densities], HELD_BAND_FACTOR * crossover))
    return INTEGRATE_CLOCKS * g_null * volts / i_d


def sample_difference(frequencies, densities, hold_s=HOLD_S):
    """RMS of a noise voltage at the trip less its value stored hold_s earlier."""
    weighted = [d ** 2 * 4 * math.sin(math.pi * f * hold_s) ** 2 for f, d in zip(frequencies, densities)]
    return math.sqrt(integrate(frequencies, weighted))


def amplifier_codes(frequencies, densities, i_d, c_int):
    """The voltage across C_INT that the amplifier's noise leaves, in codes of I_D T / C_INT."""
    return sample_difference(frequencies, densities) * c_int / (i_d * CLOCK_S)


def same_frequencies(first, second):
    if len(first) != len(second) or any(abs(a - b) > 1e-6 * a for a, b in zip(first, second)):
        raise ValueError("spectra differ in frequency")


def input_referred(output, source):
    """Output spectrum over the peak of its gain, so that the output's own roll-off sets the band."""
    frequencies, output_densities = output
    source_frequencies, source_densities = source
    same_frequencies(frequencies, source_frequencies)
    if any(d <= 0 for d in source_densities):
        raise ValueError("input-referred spectrum must be positive")
    peak = max((o / i) ** 2 for o, i in zip(output_densities, source_densities))
    return frequencies, [o / math.sqrt(peak) for o in output_densities]


def comparator_codes(stored, trip, i_d, c_int):
    """The stored sample and the trip sample, each referred to the input. Below 1 / HOLD_S the two
    see the same process and cancel, above it they add in power."""
    frequencies, stored_densities = stored
    trip_frequencies, trip_densities = trip
    same_frequencies(frequencies, trip_frequencies)
    combined = [math.sqrt((s ** 2 + t ** 2) / 2) for s, t in zip(stored_densities, trip_densities)]
    return sample_difference(frequencies, combined) * c_int / (i_d * CLOCK_S)


def main(argv=None):
    folder = (argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")])[0]
    facts = read_facts(os.path.join(folder, "noise_facts.txt"))
    i_d, g_null, c_int = facts["i_d"], facts["g_null"], facts["c_int"]
    if i_d <= 0 or g_null <= 0 or c_int <= 0:
        raise ValueError("I_D, the null-loop conductance and C_INT must be positive")

    def spectrum(name):
        return read_spectrum(os.path.join(folder, name))

    held = held_codes(*spectrum("noise_held"), g_null, 1e-12, i_d)
    amplifier = amplifier_codes(*spectrum("noise_amplifier"), i_d, c_int)
    stored = input_referred(spectrum("noise_comparator_stored_output"), spectrum("noise_comparator_stored_input"))
    trip = input_referred(spectrum("noise_comparator_trip_output"), spectrum("noise_comparator_trip_input"))
    comparator = comparator_codes(stored, trip, i_d, c_int)

    deintegrate = spectrum("noise_deintegrate")
    worst = 0.0
    for label in INPUTS:
        i_integrate = facts.get(f"i_integrate_{label}")
        if i_integrate is None or i_integrate <= 0:
            raise ValueError(f"integrate-state current at {label} missing or not positive")
        integrate_state = spectrum(f"noise_integrate_{label}")
        both = spectrum(f"noise_conversion_{label}")
        for other in (deintegrate, both):
            same_frequencies(integrate_state[0], other[0])
        conversion = conversion_codes(integrate_state[0], integrate_state[1], deintegrate[1], both[1],
                                      i_d, i_integrate)
        total = math.sqrt(conversion ** 2 + held ** 2 + amplifier ** 2 + comparator ** 2)
        print(f"conversion_lsb_{label} = {conversion:.4g}")
        print(f"noise_lsb_{label} = {total:.4g}")
        worst = max(worst, total)
    print(f"held_lsb = {held:.4g}")
    print(f"amplifier_lsb = {amplifier:.4g}")
    print(f"comparator_lsb = {comparator:.4g}")
    print(f"noise_lsb = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
