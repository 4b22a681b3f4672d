import math

import pytest

from corlex import noise


def log_grid(low, high, per_decade):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def write_spectrum(path, frequencies, density):
    densities = density if isinstance(density, list) else [density] * len(frequencies)
    path.write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequencies, densities)))


FACTS = "i_d = 6e-08\ng_null = 4e-07\nc_int = 1.2e-11\n" + "".join(
    f"i_integrate_{label} = 6e-08\n" for label in noise.INPUTS)


def write_bench_output(folder, integrate_levels=(0.0, 0.0, 0.0), amplifier=0.0, comparator=1e-12):
    """Every file that the bench writes, on one grid, with the comparator's gain flat at 10."""
    frequencies = log_grid(1.0, 1e9, 100)
    for label, level in zip(noise.INPUTS, integrate_levels):
        write_spectrum(folder / f"noise_integrate_{label}", frequencies, level * noise.VOLTS_PER_AMP)
        write_spectrum(folder / f"noise_conversion_{label}", frequencies, level * noise.VOLTS_PER_AMP)
    write_spectrum(folder / "noise_deintegrate", frequencies, 0.0)
    write_spectrum(folder / "noise_held", frequencies, 0.0)
    write_spectrum(folder / "noise_amplifier", frequencies, amplifier)
    for sample in ("stored", "trip"):
        write_spectrum(folder / f"noise_comparator_{sample}_output", frequencies, 10 * comparator)
        write_spectrum(folder / f"noise_comparator_{sample}_input", frequencies, comparator)
    (folder / "noise_facts.txt").write_text(FACTS)


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# INTEGRATION AND DE-INTEGRATION

def test_white_current_noise_gives_half_window_charge():
    frequencies = log_grid(1.0, 1e10, 400)
    current_density = 1e-13
    window = 25.6e-6
    charge = noise.integrated_charge_rms(frequencies, [current_density] * len(frequencies), window)
    assert charge == pytest.approx(current_density * math.sqrt(window / 2), rel=0.02)


def test_integration_alone_scales_with_de_integration_current():
    frequencies = log_grid(1.0, 1e10, 400)
    densities = [1e-13 * noise.VOLTS_PER_AMP] * len(frequencies)
    silent = [0.0] * len(frequencies)
    at_60n = noise.conversion_codes(frequencies, densities, silent, densities, 60e-9, 60e-9)
    at_120n = noise.conversion_codes(frequencies, densities, silent, densities, 120e-9, 120e-9)
    expected = 1e-13 * math.sqrt(128 * 200e-9 / 2) / (60e-9 * 200e-9)
    assert at_60n == pytest.approx(expected, rel=0.02)
    assert at_60n == pytest.approx(2 * at_120n, rel=1e-6)


def test_independent_white_sources_add_over_both_windows():
    frequencies = log_grid(1.0, 1e10, 400)
    density = 1e-13 * noise.VOLTS_PER_AMP
    integrate = [density] * len(frequencies)
    deintegrate = [2 * density] * len(frequencies)
    both = [math.sqrt(5) * density] * len(frequencies)
    codes = noise.conversion_codes(frequencies, integrate, deintegrate, both, 60e-9, 120e-9)
    window = 128 * 200e-9
    charge = 1e-13 * math.sqrt(window / 2 + 4 * 2 * window / 2)
    assert codes == pytest.approx(charge / (60e-9 * 200e-9), rel=0.02)


def test_shared_slow_noise_leaves_the_difference_of_the_windows():
    # A common drift below 100 Hz moves both currents alike, so a de-integration twice as long
    # as the integration leaves one window's worth and equal windows leave almost nothing.
    frequencies = log_grid(1.0, 1e4, 200)
    density = [1e-12 * noise.VOLTS_PER_AMP if f < 100 else 0.0 for f in frequencies]
    both = [0.0] * len(frequencies)
    drift = 1e-12 * math.sqrt(noise.integrate(frequencies, [1.0 if f < 100 else 0.0 for f in frequencies]))
    window = 128 * 200e-9
    twice = noise.conversion_codes(frequencies, density, density, both, 60e-9, 120e-9)
    equal = noise.conversion_codes(frequencies, density, density, both, 60e-9, 60e-9)
    assert twice == pytest.approx(drift * window / (60e-9 * 200e-9), rel=0.05)
    assert equal < 0.02 * twice


def test_inconsistent_shared_part_fails():
    frequencies = log_grid(1.0, 1e6, 20)
    densities = [1.0] * len(frequencies)
    with pytest.raises(ValueError):
        noise.conversion_codes(frequencies, densities, densities, [5.0] * len(frequencies), 60e-9, 60e-9)


# HELD NULL-LOOP TERM

def test_held_term_integrates_to_ten_times_crossover():
    frequencies = log_grid(1.0, 1e9, 200)
    g_null, c_az, i_d = 0.4e-6, 1e-12, 60e-9
    crossover = g_null / (2 * math.pi * c_az)
    density = 1e-6
    codes = noise.held_codes(frequencies, [density] * len(frequencies), g_null, c_az, i_d)
    volts = density * math.sqrt(10 * crossover - 1.0)
    assert codes == pytest.approx(128 * g_null * volts / i_d, rel=1e-3)


# AMPLIFIER AND COMPARATOR

def test_white_voltage_difference_doubles_the_power():
    frequencies = log_grid(1.0, 1e7, 2000)
    density = 1e-8
    volts = noise.sample_difference(frequencies, [density] * len(frequencies))
    assert volts == pytest.approx(density * math.sqrt(2 * (1e7 - 1.0)), rel=0.02)


def test_slow_voltage_noise_cancels_between_the_samples():
    frequencies = log_grid(1.0, 1e7, 200)
    slow = [1e-6 if f < 10 else 0.0 for f in frequencies]
    assert noise.sample_difference(frequencies, slow) < 1e-8


def test_amplifier_codes_refer_through_c_int():
    frequencies = log_grid(1.0, 1e7, 2000)
    density = 1e-9
    codes = noise.amplifier_codes(frequencies, [density] * len(frequencies), 60e-9, 12e-12)
    volts = density * math.sqrt(2 * 1e7)
    assert codes == pytest.approx(volts / (60e-9 * 200e-9 / 12e-12), rel=0.02)


def test_comparator_band_is_its_own_roll_off():
    frequencies = log_grid(1.0, 1e10, 400)
    pole = 1e6
    input_density = 50e-9
    gain = [100 / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
    output = (frequencies, [g * input_density for g in gain])
    source = (frequencies, [input_density] * len(frequencies))
    referred = noise.input_referred(output, source)
    silent = (frequencies, [0.0] * len(frequencies))
    codes = noise.comparator_codes(silent, referred, 60e-9, 12e-12)
    volts = input_density * math.sqrt(math.pi / 2 * pole)
    assert codes == pytest.approx(volts / (60e-9 * 200e-9 / 12e-12), rel=0.03)


@pytest.mark.parametrize("stored_level, trip_level", [(1e-8, 3e-8), (3e-8, 1e-8)])
def test_comparator_samples_add_in_power(stored_level, trip_level):
    frequencies = log_grid(1.0, 1e7, 2000)
    stored = (frequencies, [stored_level] * len(frequencies))
    trip = (frequencies, [trip_level] * len(frequencies))
    codes = noise.comparator_codes(stored, trip, 60e-9, 12e-12)
    volts = math.sqrt((stored_level ** 2 + trip_level ** 2) * 1e7)
    assert codes == pytest.approx(volts / (60e-9 * 200e-9 / 12e-12), rel=0.02)


@pytest.mark.parametrize("gains", [(2.0, 5.0, 3.0), (5.0, 2.0, 3.0), (3.0, 2.0, 5.0)])
def test_input_referred_takes_the_peak_gain(gains):
    frequencies = [1.0, 10.0, 100.0]
    source = (frequencies, [1e-8] * 3)
    output = (frequencies, [g * 1e-8 for g in gains])
    _, referred = noise.input_referred(output, source)
    assert referred == pytest.approx([g / 5.0 * 1e-8 for g in gains], rel=1e-9)


def test_input_referred_spectra_on_other_grids_fail():
    with pytest.raises(ValueError):
        noise.input_referred(([1.0, 10.0], [1.0, 1.0]), ([1.0, 20.0], [0.1, 0.1]))


# WHOLE ESTIMATE

@pytest.mark.parametrize("levels", [(1e-12, 3e-12, 2e-12), (3e-12, 1e-12, 2e-12), (2e-12, 1e-12, 3e-12)])
def test_main_reports_the_worst_input(tmp_path, capsys, levels):
    write_bench_output(tmp_path, integrate_levels=levels)
    noise.main([str(tmp_path)])
    printed = printed_figures(capsys)
    per_input = [printed[f"noise_lsb_{label}"] for label in noise.INPUTS]
    assert printed["noise_lsb"] == pytest.approx(max(per_input), rel=1e-3)
    assert per_input.index(max(per_input)) == levels.index(max(levels))


def test_main_adds_amplifier_and_comparator_in_power(tmp_path, capsys):
    write_bench_output(tmp_path, amplifier=2e-9, comparator=4e-9)
    noise.main([str(tmp_path)])
    printed = printed_figures(capsys)
    # Both samples of the comparator carry twice the amplifier's density, so its term is twice as large.
    assert printed["comparator_lsb"] == pytest.approx(2 * printed["amplifier_lsb"], rel=1e-3)
    assert printed["noise_lsb"] == pytest.approx(
        math.hypot(printed["amplifier_lsb"], printed["comparator_lsb"]), rel=1e-3)


def test_missing_spectrum_fails(tmp_path):
    write_bench_output(tmp_path)
    (tmp_path / "noise_comparator_trip_output").unlink()
    with pytest.raises(FileNotFoundError):
        noise.main([str(tmp_path)])


def test_missing_integrate_current_fails(tmp_path):
    write_bench_output(tmp_path)
    (tmp_path / "noise_facts.txt").write_text(FACTS.replace("i_integrate_2u = 6e-08\n", ""))
    with pytest.raises(ValueError):
        noise.main([str(tmp_path)])


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1.0 2.0\n10.0 oops\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


def test_falling_frequencies_fail(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("10.0 2.0\n1.0 2.0\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


@pytest.mark.parametrize("missing", ["i_d", "c_int"])
def test_facts_without_a_current_or_c_int_fail(tmp_path, missing):
    path = tmp_path / "noise_facts.txt"
    path.write_text("".join(line + "\n" for line in FACTS.splitlines() if not line.startswith(missing + " ")))
    with pytest.raises(ValueError):
        noise.read_facts(path)
