# -----------------------------------------------------------------------------
#  test_model.py    Channel model routines
# -----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from loirx import model
from loirx.measure import MeasureError
from loirx.model_bench import (figures, parameters, read_block_run, same_noise,
                               settling_time)

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")

# The case channel: A = -30, Cf 8 fF, C_sum 480 fF, follower 0.89, flat
GAIN      = 30 * 262 / (480 + 30 * 8) * 0.89
OUT_NOISE = 70e-9             # V/rtHz at out, the .noise spectrum of the case

# Noise bandwidth of a Butterworth band-pass of prototype order n is
# B (pi / 2n) / sin(pi / 2n), 1.0472 MHz for 1.9 to 2.9 MHz.
BANDWIDTH = 1e6 * (math.pi / 6) / math.sin(math.pi / 6)


def case(name):
    return os.path.join(CASES, name)


def channel():
    return model.Channel(model.read_parameters(case("channel.json")))


# Integrated noise

def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.linspace(1e6, 5e6, 401)
    density = np.full(frequency.shape, 5e-9)
    assert model.integrated_noise(frequency, density) == pytest.approx(5e-6, rel=1e-9)
    assert model.integrated_noise(frequency, 2 * density) == pytest.approx(10e-6, rel=1e-9)


def test_noise_band_edges_between_grid_points():
    frequency = np.linspace(1e6, 5e6, 7)
    density = np.full(frequency.shape, 4e-9)
    rms = model.integrated_noise(frequency, density, 1.9e6, 2.9e6)
    assert rms == pytest.approx(4e-6, rel=1e-9)


def test_noise_grid_short_of_band_fails():
    frequency = np.linspace(2e6, 5e6, 31)
    with pytest.raises(MeasureError, match="does not cover"):
        model.integrated_noise(frequency, np.ones(31) * 1e-9)


def test_negative_density_fails():
    frequency = np.linspace(1e6, 5e6, 31)
    density = np.full(31, 1e-9)
    density[3] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        model.integrated_noise(frequency, density)


# SNR

def test_tone_snr_uses_peak_to_peak_over_two_root_two():
    time = np.arange(1000) / 100e6
    tone = 1e-3 * np.sin(2 * math.pi * 2.4e6 * time)
    expected = 20 * math.log10((2e-3 / (2 * math.sqrt(2))) / 1e-4)
    assert model.snr_db(tone, 1e-4) == pytest.approx(expected, abs=0.01)
    assert model.snr_db(2 * tone, 1e-4) == pytest.approx(expected + 6.02, abs=0.01)


def test_flat_waveform_or_no_noise_fails():
    with pytest.raises(MeasureError, match="flat"):
        model.snr_db(np.zeros(100), 1e-6)
    with pytest.raises(MeasureError, match="noise"):
        model.snr_db(np.sin(np.arange(100)), 0.0)


def test_worst_corner_in_both_orders():
    assert model.worst_corner([("tt", 27.8), ("ss_hot", 26.1)]) == ("ss_hot", 26.1)
    assert model.worst_corner([("ss_hot", 26.1), ("tt", 27.8)]) == ("ss_hot", 26.1)


def test_no_corner_fails():
    with pytest.raises(MeasureError, match="no corner"):
        model.worst_corner([])


# Responses

def test_bandpass_unity_at_centre_and_half_power_at_edges():
    response = model.butterworth_bandpass([math.sqrt(1.9e6 * 2.9e6), 1.9e6, 2.9e6])
    assert abs(response[0]) == pytest.approx(1, rel=1e-9)
    assert abs(response[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert abs(response[2]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_pmut_sensitivity_at_resonance_and_dc():
    response = model.pmut_response([model.F0, 1.0])
    assert abs(response[0]) == pytest.approx(model.S_RX, rel=1e-9)
    assert abs(response[1]) == pytest.approx(model.S_RX / model.Q, rel=1e-6)


def test_channel_gain_and_sign():
    # A = -30, Cf 8 fF, C_sum 480 fF, follower 0.89
    expected = -30 * 262e-15 / (480e-15 + 30 * 8e-15) * 0.89
    response = model.channel_response(channel())
    assert response[14].real == pytest.approx(expected, rel=1e-9)
    assert model.gain_db(channel()) == pytest.approx(20 * math.log10(-expected), abs=1e-9)


def case_source_noise(c_sum=480e-15):
    gain = 30 * 262e-15 / (c_sum + 30 * 8e-15) * 0.89
    lna = 3.5e-9 * c_sum / 262e-15
    sw1 = math.sqrt(4 * model.BOLTZMANN * 300 * 200) * (262 + 46) / 262
    return math.sqrt(lna ** 2 + sw1 ** 2 + (8e-9 / gain) ** 2), gain


def test_source_noise_terms():
    lna = 3.5e-9 * 480 / 262
    sw1 = math.sqrt(4 * model.BOLTZMANN * 300 * 200) * (262 + 46) / 262
    gain = 30 * 262 / (480 + 30 * 8) * 0.89
    follower = 8e-9 / gain
    expected = math.sqrt(lna ** 2 + sw1 ** 2 + follower ** 2)
    density = model.source_noise_density(channel())
    assert density[14] == pytest.approx(expected, rel=1e-9)


def test_more_input_capacitance_lowers_snr():
    base = channel()
    loaded = base.with_extra_capacitance(100e-15)
    assert model.echo_snr_db(loaded) < model.echo_snr_db(base)
    assert model.echo_snr_db(base, pmut_thermal=True) < model.echo_snr_db(base)


def test_echo_snr_scales_with_pressure():
    base = channel()
    assert (model.echo_snr_db(base, 134) - model.echo_snr_db(base, 67)
            == pytest.approx(6.02, abs=0.01))


# Output noise and SNR

def butterworth_power(frequency):
    """|H|^2 of the band-pass, typed in from the low-pass prototype."""
    omega = (frequency ** 2 - 1.9e6 * 2.9e6) / (frequency * 1e6)
    return 1 / (1 + omega ** 6)


def test_output_noise_is_the_noise_spectrum_through_the_band_pass():
    # 70 nV/rtHz flat over 1 to 5 MHz, less the skirts beyond the grid
    expected = OUT_NOISE * math.sqrt(BANDWIDTH)
    assert model.output_noise(channel()) == pytest.approx(expected, rel=2e-3)


def test_model_noise_at_out_is_source_noise_times_gain():
    source, gain = case_source_noise()
    assert model.model_output_density(channel())[14] == pytest.approx(source * gain, rel=1e-9)
    expected = source * gain * math.sqrt(BANDWIDTH)
    assert model.output_noise(channel(), model_noise=True) == pytest.approx(expected, rel=2e-3)


def test_snr_on_noise_and_on_model_noise_differ_by_their_noise_ratio():
    source, gain = case_source_noise()
    difference = (model.echo_snr_db(channel(), model_noise=True)
                  - model.echo_snr_db(channel()))
    assert difference == pytest.approx(20 * math.log10(OUT_NOISE / (source * gain)), abs=1e-6)


def test_pmut_noise_density_at_resonance():
    # sqrt(4 k T Z / S) times 6.4 uV/Pa, S one third of 80 x 80 um2
    pressure_300k = math.sqrt(4 * 1.380649e-23 * 300 * 1.35e6 / (80e-6 ** 2 / 3))
    assert pressure_300k == pytest.approx(3.238e-3, rel=1e-3)
    density = model.pmut_noise_density([model.F0], 300.0)[0]
    assert density == pytest.approx(pressure_300k * 6.4e-6, rel=1e-9)
    hot = model.pmut_noise_density([model.F0], 358.15)[0]
    assert hot == pytest.approx(density * math.sqrt(358.15 / 300), rel=1e-9)


def test_pmut_noise_adds_its_power_at_out():
    frequency = np.linspace(1e6, 5e6, 40001)
    omega, resonance = 2 * np.pi * frequency, 2 * np.pi * 2.4e6
    pmut = (6.4e-6 / 2.2 * resonance ** 2
            / np.abs(resonance ** 2 - omega ** 2 + 1j * omega * resonance / 2.2))
    pressure = 4 * 1.380649e-23 * 300 * 1.35e6 / (80e-6 ** 2 / 3)
    power = pressure * pmut ** 2 * GAIN ** 2 * butterworth_power(frequency)
    expected = float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)

    base = channel()
    added = model.output_noise(base, pmut_thermal=True) ** 2 - model.output_noise(base) ** 2
    assert added == pytest.approx(expected, rel=0.01)
    snr_loss = model.echo_snr_db(base) - model.echo_snr_db(base, pmut_thermal=True)
    channel_power = model.output_noise(base) ** 2
    assert snr_loss == pytest.approx(10 * math.log10(1 + expected / channel_power), abs=0.05)


def test_long_burst_reaches_the_steady_state_amplitude(monkeypatch):
    # 40 cycles settle the PMUT and the band-pass, so mid-burst the echo is
    # 67 Pa times S_RX times the channel's gain, peak to peak
    monkeypatch.setattr(model, "ECHO_CYCLES", 40)
    waveform = model.echo_waveform(channel())
    middle = waveform[int(8e-6 * model.SAMPLE_RATE):int(14e-6 * model.SAMPLE_RATE)]
    steady = 67 * 6.4e-6 * GAIN * math.sqrt(butterworth_power(np.array([2.4e6]))[0])
    assert middle.max() - middle.min() == pytest.approx(steady, rel=5e-3)


def test_echo_of_four_cycles_against_the_steady_state():
    # The band-pass overshoots the steady state by a few percent
    waveform = model.echo_waveform(channel())
    ratio = (waveform.max() - waveform.min()) / (67 * 6.4e-6 * GAIN)
    assert 1.0 < ratio < 1.06


def test_echo_snr_known_answer():
    steady = 20 * math.log10(67 * 6.4e-6 * GAIN / (2 * math.sqrt(2))
                             / (OUT_NOISE * math.sqrt(BANDWIDTH)))
    assert steady == pytest.approx(26.26, abs=0.01)
    assert 0.0 < model.echo_snr_db(channel()) - steady < 0.5


def test_extra_capacitance_scales_the_noise_spectrum_by_the_model():
    loaded = channel().with_extra_capacitance(100e-15)
    base_source, base_gain = case_source_noise()
    source, gain = case_source_noise(580e-15)
    expected = OUT_NOISE * source * gain / (base_source * base_gain)
    assert loaded.out_noise[14] == pytest.approx(expected, rel=1e-9)
    assert loaded.c_sum == pytest.approx(580e-15, rel=1e-12)
    assert channel().out_noise[14] == pytest.approx(OUT_NOISE, rel=1e-12)


def test_sweeps_start_at_the_channel_itself():
    pressure_rows, capacitance_rows = model.sweeps(channel())
    at_67 = [row for row in pressure_rows if row[0] == 67][0]
    assert at_67[1] == pytest.approx(model.echo_snr_db(channel()), abs=1e-9)
    assert capacitance_rows[0][1] == pytest.approx(at_67[1], abs=1e-9)
    assert capacitance_rows[0][2] == pytest.approx(at_67[2], abs=1e-9)


# Bench figures

def test_bench_figures_known_answers():
    source, gain = case_source_noise()
    result = figures(channel(), 20.0, 7.0)
    assert result["model_vn_uvrms"] == pytest.approx(source * 1e9, rel=1e-6)
    assert result["noise_error_db"] == pytest.approx(20 * math.log10(source * 1e9 / 7.0),
                                                     abs=1e-6)
    assert result["out_vn_uvrms"] == pytest.approx(OUT_NOISE * 1e6 * math.sqrt(BANDWIDTH),
                                                   rel=2e-3)
    assert result["gain_error_db"] == pytest.approx(20 - 20 * math.log10(gain), abs=1e-9)
    assert result["snr_db"] == pytest.approx(model.echo_snr_db(channel()), abs=1e-12)
    assert result["snr_db"] < result["snr_model_noise_db"]
    assert result["snr_pmut_db"] < result["snr_db"] - 5


def test_gain_error_is_unsigned_in_both_directions():
    model_gain = 20 * math.log10(GAIN)
    above = figures(channel(), model_gain + 0.4, 7.0)["gain_error_db"]
    below = figures(channel(), model_gain - 0.4, 7.0)["gain_error_db"]
    assert above == pytest.approx(0.4, abs=1e-9)
    assert below == pytest.approx(0.4, abs=1e-9)


# Inputs

def test_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="c_inner"):
        model.Channel(model.read_parameters(case("negative_capacitance.json")))
    with pytest.raises(MeasureError, match="negative extra"):
        channel().with_extra_capacitance(-1e-15)


def test_missing_parameter_fails():
    with pytest.raises(MeasureError, match="r_sw1"):
        model.Channel(model.read_parameters(case("missing_parameter.json")))


def test_garbled_parameter_file_fails():
    with pytest.raises(MeasureError, match="not JSON"):
        model.read_parameters(case("garbled.json"))


def test_missing_parameter_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_parameters(case("absent.json"))


def test_block_run_with_a_column_missing_fails():
    with pytest.raises(MeasureError, match="model_ac.txt: no column ci_f"):
        parameters(case("missing_column"), 300.0)


def test_block_run_known_answers():
    values, transistor = parameters(case("block_run"), 300.0)
    assert values["r_sw1"] == pytest.approx(200, rel=1e-9)
    assert values["c_inner"] == pytest.approx(46e-15, rel=1e-6)
    assert values["lna_noise"][3] == pytest.approx(100e-9 / 30, rel=1e-9)
    assert values["buf_noise"][3] == pytest.approx(100e-9 * math.sqrt(1 - 0.89 ** 2), rel=1e-6)
    assert values["out_noise"][3] == pytest.approx(70e-9, rel=1e-9)
    assert transistor["gain_db"] == pytest.approx(20, abs=1e-9)
    assert transistor["vn_uvrms"] == pytest.approx(7.0, rel=1e-9)


def test_output_spectrum_must_match_the_noise_run():
    same_noise(7.05, 7.0)
    with pytest.raises(MeasureError, match="model_channel_noise.txt gives 14.1"):
        same_noise(14.1, 7.0)
    with pytest.raises(MeasureError, match="gives 3.5"):
        same_noise(3.5, 7.0)


def test_block_run_cut_inside_a_line_fails():
    path = os.path.join(case("block_run_cut"), "model_channel_noise.txt")
    with pytest.raises(MeasureError, match=rf"{path}, line 10: 1 values"):
        parameters(case("block_run_cut"), 300.0)


def test_block_run_cut_at_a_line_end_fails():
    path = case("lna_noise_cut_short.txt")
    with pytest.raises(MeasureError, match=rf"{path}, line 9: ends at 4.5e\+06, short of 5e\+06"):
        read_block_run(path, ("frequency", "lna_out_nv"), (1e6, 5e6))


def test_garbled_block_run_fails():
    path = case("channel_noise_garbled.txt")
    with pytest.raises(MeasureError, match=rf"{path}, line 5: '7.0OOOOOe\+01' is not a number"):
        read_block_run(path, ("frequency", "channel_nv"), (1e6, 5e6))


def test_missing_block_run_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_block_run(case("absent.txt"), ("frequency",), (1e6, 5e6))


def truncated_file():
    return os.path.join(CASES, "truncated", "ff_hot", "model_parameters.json")


def test_truncated_parameter_file_fails():
    with pytest.raises(MeasureError, match=rf"{truncated_file()}, line 314: not JSON"):
        model.read_parameters(truncated_file())


def test_bad_parameter_names_its_file():
    path = case("negative_capacitance.json")
    with pytest.raises(MeasureError, match=rf"{path}: c_inner"):
        model.load_channel(path)


# Corner files

def corner_file(corner):
    return os.path.join(CASES, "corners", corner, "model_parameters.json")


ALL_CORNERS = [corner_file(corner) for corner in model.CORNERS]


@pytest.mark.parametrize("order", [ALL_CORNERS, ALL_CORNERS[::-1]])
def test_cli_picks_the_worst_corner_in_both_orders(order, tmp_path):
    table = tmp_path / "snr.rst"
    assert model.main(order + ["--table", str(table)]) == 0
    text = table.read_text()
    assert "at ss_hot, the corner of" in text
    snr = 20 * math.log10(67 * 6.4e-6 * GAIN / (2 * math.sqrt(2))
                          / (90e-9 * math.sqrt(BANDWIDTH)))
    row = text.split("   * - 67\n")[1].split("\n")[0]
    assert float(row.split("- ")[1]) == pytest.approx(snr, abs=0.5)


def test_cli_refuses_four_corners(tmp_path, capsys):
    assert model.main(ALL_CORNERS[:4] + ["--table", str(tmp_path / "snr.rst")]) == 1
    assert "no parameter file for ff_hot" in capsys.readouterr().err
    assert not (tmp_path / "snr.rst").exists()


def test_cli_refuses_a_corner_given_twice(tmp_path, capsys):
    files = ALL_CORNERS + [corner_file("tt")]
    assert model.main(files + ["--table", str(tmp_path / "snr.rst")]) == 1
    error = capsys.readouterr().err
    assert f"{corner_file('tt')}: corner tt given twice" in error


def test_cli_refuses_a_file_outside_a_corner_folder(tmp_path, capsys):
    files = ALL_CORNERS[:4] + [case("channel.json")]
    assert model.main(files + ["--table", str(tmp_path / "snr.rst")]) == 1
    assert f"{case('channel.json')}: its folder 'model' is not a corner" in capsys.readouterr().err


def test_cli_refuses_a_truncated_file(tmp_path, capsys):
    files = ALL_CORNERS[:4] + [truncated_file()]
    assert model.main(files + ["--table", str(tmp_path / "snr.rst")]) == 1
    assert f"{truncated_file()}, line 314: not JSON" in capsys.readouterr().err


# Recovery

def test_settling_time_of_a_decay():
    time = np.linspace(0, 3e-6, 3001)
    value = np.where(time < 1e-7, 0.0, 10e-3 * np.exp(-(time - 1e-7) / 200e-9))
    # 10 mV decays into a 0.5 mV band after 200 ns times ln(20)
    expected = 200e-9 * math.log(20)
    assert settling_time(time, value, 1e-7, 0.5e-3) == pytest.approx(expected, abs=2e-9)


def test_unsettled_trace_fails():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(np.arange(101) % 2 == 0, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(time, value, 0.0, 0.1e-3)


# Column

def test_column_pole_takes_3_db_at_its_corner_frequency():
    # 100 kohm into 63.15 fF plus eight 75 fF shares puts the pole at 2.4 MHz.
    fixed = 1 / (2 * math.pi * model.F0 * 1e5) - 8 * 75e-15
    column = model.Column(1e5, 75e-15, fixed)
    response = column.response([model.F0], 8)[0]
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.angle(response, deg=True) == pytest.approx(-45, abs=1e-6)
    drop = model.gain_db(model.in_column(channel(), column, 8)) - model.gain_db(channel())
    assert drop == pytest.approx(-3.0103, abs=0.01)


def test_select_noise_adds_its_4ktr_through_the_follower():
    # A 10 kohm select at 300 K is 12.87 nV/rtHz, 11.46 at out through the
    # 0.89 follower, added in power to 70 nV/rtHz: the SNR falls 0.115 dB.
    column = model.Column(1e4, 1e-16, 0.0)
    before = model.echo_snr_db(channel())
    after = model.echo_snr_db(model.in_column(channel(), column, 8))
    assert after - before == pytest.approx(-0.1148, abs=0.003)


def test_follower_noise_does_not_pass_the_column_pole():
    # With the pole at 2.4 MHz and a silent select, the follower's 8 nV/rtHz
    # stays whole while the rest of the 70 nV/rtHz halves in power.
    fixed = 1 / (2 * math.pi * model.F0 * 1e5) - 8 * 75e-15
    changed = model.in_column(channel(), model.Column(1e5, 75e-15, fixed), 8)
    at = int(np.argmin(np.abs(changed.frequency - model.F0)))
    upstream = 70e-9 ** 2 - 8e-9 ** 2
    select = 4 * model.BOLTZMANN * 300 * 1e5 * 0.89 ** 2
    expected = math.sqrt((upstream + select) / 2 + 8e-9 ** 2)
    assert changed.out_noise[at] == pytest.approx(expected, rel=1e-6)


def test_column_rows_cover_every_length_and_a_quiet_short_column_changes_nothing():
    rows = model.column_rows(channel(), model.Column(1.0, 1e-16, 0.0))
    assert [pixels for pixels, _ in rows] == list(model.COLUMN_LENGTHS)
    alone = model.echo_snr_db(channel())
    assert all(value == pytest.approx(alone, abs=0.01) for _, value in rows)


@pytest.mark.parametrize("arguments", [(0.0, 12e-15, 5e-15), (2e3, -1e-15, 5e-15),
                                       (2e3, 12e-15, float("nan")), (2e3, "12f", 5e-15)])
def test_bad_column_parameters_fail(arguments):
    with pytest.raises(MeasureError, match="column"):
        model.Column(*arguments)


def test_empty_column_fails():
    with pytest.raises(MeasureError, match="0 pixels"):
        model.Column(2e3, 12e-15, 5e-15).capacitance(0)


# Phase and causality
# A filter's width or the PMUT's damping with the wrong sign keeps every
# magnitude and makes the response run backwards in time, so these tests
# look at the echo's timing, not at its size.

def echo_energy(waveform, start, stop):
    time = np.arange(waveform.size) / model.SAMPLE_RATE
    inside = (time >= start) & (time < stop)
    return float(np.sum(waveform[inside] ** 2))


def test_echo_is_silent_before_it_arrives():
    waveform = model.echo_waveform(channel())
    # The record is circular, so an echo that leads its burst shows up at the
    # record's end, before the burst in time.
    late = echo_energy(waveform, model.RECORD - 5e-6, model.RECORD)
    total = echo_energy(waveform, 0.0, model.RECORD)
    assert late < 1e-6 * total


def test_echo_peak_lags_the_burst_by_the_group_delay():
    waveform = model.echo_waveform(channel())
    time = np.arange(waveform.size) / model.SAMPLE_RATE
    peak = time[np.argmax(np.abs(waveform))]
    burst_end = model.ECHO_CYCLES / model.F0
    # The PMUT's ring (Q 2.2) and the sixth-order band-pass of 1 MHz delay
    # the envelope's peak past the burst's end, by well under 2 us.
    assert burst_end < peak < burst_end + 2e-6


def test_bandpass_phase_falls_through_the_passband():
    centre = math.sqrt(model.BAND[0] * model.BAND[1])
    frequency = np.array([2.0e6, centre, 2.8e6])
    phase = np.unwrap(np.angle(model.butterworth_bandpass(frequency)))
    assert phase[1] == pytest.approx(0.0, abs=1e-9)
    assert phase[0] > 1.0 and phase[2] < -1.0


def test_pmut_phase_falls_through_its_resonance():
    below, at, above = np.angle(model.pmut_response(np.array([1.2e6, model.F0, 4.8e6])))
    assert at == pytest.approx(-math.pi / 2, abs=1e-9)
    assert below > at > above - 2 * math.pi
    assert -math.pi / 2 < below < 0


# Recovery in known units

def test_recovery_is_printed_in_nanoseconds():
    bench = figures(channel(), transistor_gain_db=20.0, transistor_noise_uv=5.0)
    assert bench["recovery_ns"] == pytest.approx(1500.0)
