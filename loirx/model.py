# -----------------------------------------------------------------------------
#  model.py    Channel model: response, noise and pulse-echo SNR
# -----------------------------------------------------------------------------

"""Receive channel model, from block runs at one corner.

The LNA with its Miller capacitor gives, from the PMUT source vs behind
C_INNER to lna_out,

    H_lna(f) = A(f) C_INNER / (C_sum - A(f) Cf)

where A(f) is the LNA's own gain (near -32 at tt, inverting) and
C_sum = C_INNER + Cp + Cf the whole capacitance at the input in the receive
state. The follower follows with its own gain G_f(f).

Referred to vs, the noise density is

    v_n^2 = v_lna^2 (C_sum / C_INNER)^2
          + 4 k T R_sw1 ((C_INNER + C_inner) / C_INNER)^2
          + v_buf^2 / |H(f)|^2

where v_lna is the LNA's gate noise, C_inner the inner electrode's own
capacitance and v_buf the follower's noise at out.

The echo is four cycles of 2.4 MHz pressure, turned into vs by the PMUT's
resonance, passed through H(f) and a sixth-order Butterworth band-pass from
1.9 to 2.9 MHz. The SNR is its peak-to-peak over 2 sqrt(2) against the
transistor channel's .noise spectrum at out through the same filter. The
model's own noise gives a second SNR beside it as a check.
"""

import argparse
import copy
import json
import math
import os
import sys

import numpy as np

from loirx.measure import MeasureError

# PMUT and medium
C_INNER    = 262e-15          # F
F0         = 2.4e6            # Hz
Q          = 2.2
S_RX       = 6.4e-6           # V/Pa, open circuit at resonance
Z_WATER    = 1.35e6           # Rayl
AREA       = 80e-6 ** 2 / 3   # m2, one third of the 80 um footprint
BOLTZMANN  = 1.380649e-23

# Echo and band
BAND       = (1.9e6, 2.9e6)
BAND_ORDER = 3                # low-pass prototype, sixth order as a band-pass
ECHO_PP    = 67.0             # Pa, peak to peak
ECHO_CYCLES = 4
SAMPLE_RATE = 200e6
RECORD      = 20e-6

PARAMETERS = ("frequency", "a_re", "a_im", "gf_re", "gf_im", "cf", "c_sum",
              "c_inner", "r_sw1", "lna_noise", "buf_noise", "out_noise",
              "temperature", "recovery")
CORNERS    = ("tt", "sf_cold", "fs_cold", "ss_hot", "ff_hot")
COLUMN_LENGTHS = (1, 2, 4, 8, 16, 32, 64, 128)


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

class Channel:
    """Block figures of one corner, checked for range."""

    def __init__(self, values):
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise MeasureError(f"parameters missing: {', '.join(missing)}")

        self.frequency = self.vector(values, "frequency")
        self.a = self.vector(values, "a_re") + 1j * self.vector(values, "a_im")
        self.gf = self.vector(values, "gf_re") + 1j * self.vector(values, "gf_im")
        self.lna_noise = self.vector(values, "lna_noise")
        self.buf_noise = self.vector(values, "buf_noise")
        self.out_noise = self.vector(values, "out_noise")
        if np.any(np.diff(self.frequency) <= 0):
            raise MeasureError("frequency does not increase")
        if self.frequency[0] > BAND[0] or self.frequency[-1] < BAND[1]:
            raise MeasureError("the frequency grid does not cover the band")
        for name in ("lna_noise", "buf_noise", "out_noise"):
            if np.any(getattr(self, name) < 0):
                raise MeasureError(f"{name} holds a negative density")

        self.cf = self.scalar(values, "cf", 1e-16, 1e-12)
        self.c_sum = self.scalar(values, "c_sum", C_INNER, 1e-11)
        self.c_inner = self.scalar(values, "c_inner", 0.0, 1e-11)
        self.r_sw1 = self.scalar(values, "r_sw1", 0.0, 1e6)
        self.temperature = self.scalar(values, "temperature", 200.0, 450.0)
        self.recovery = self.scalar(values, "recovery", 0.0, 1e-3)
        if self.c_sum <= C_INNER + self.cf:
            raise MeasureError("the input capacitance is below C_INNER plus Cf")

    def vector(self, values, name):
        try:
            data = np.asarray(values[name], dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric ({error})") from error
        if data.ndim != 1 or len(data) < 8:
            raise MeasureError(f"{name} is not a vector of 8 points or more")
        if len(data) != len(np.asarray(values["frequency"])):
            raise MeasureError(f"{name} has a length other than the frequency grid's")
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{name} holds a non-finite value")
        return data

    def scalar(self, values, name, low, high):
        try:
            value = float(values[name])
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not a number ({error})") from error
        if not math.isfinite(value) or not low <= value <= high:
            raise MeasureError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
        return value

    def with_extra_capacitance(self, extra):
        """The same channel with more parasitic capacitance at the input.

        The .noise spectrum at out is scaled at each frequency by the model's
        own change of output noise, since no transistor run has the extra
        capacitance.
        """
        if extra < 0:
            raise MeasureError(f"negative extra capacitance {extra:g} F")
        changed = object.__new__(Channel)
        changed.__dict__.update(self.__dict__)
        changed.c_sum = self.c_sum + extra
        base = model_output_density(self)
        if not np.all(base > 0):
            raise MeasureError("the model's output noise is zero, so the .noise "
                               "spectrum cannot be scaled")
        changed.out_noise = self.out_noise * model_output_density(changed) / base
        return changed


def read_parameters(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}, line {error.lineno}: not JSON ({error.msg})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not text ({error.reason})") from error
    if not isinstance(values, dict):
        raise MeasureError(f"{path}: not a table of parameters")
    return values


def load_channel(path):
    """A Channel from one parameter file, its errors naming the file."""
    values = read_parameters(path)
    try:
        return Channel(values)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


def corner_channels(paths):
    """Channels by corner, from files in folders named after the corners.

    The set must be exactly the specification's five corners, each once.
    """
    found = {}
    for path in paths:
        corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
        if corner not in CORNERS:
            raise MeasureError(f"{path}: its folder '{corner}' is not a corner "
                               f"({', '.join(CORNERS)})")
        if corner in found:
            raise MeasureError(f"{path}: corner {corner} given twice, "
                               f"also by {found[corner]}")
        found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasureError(f"no parameter file for {', '.join(missing)} among "
                           f"{', '.join(paths) or 'the files given'}")
    return {corner: load_channel(found[corner]) for corner in CORNERS}


# ------------------------------------------------------------------------------
#  Responses
# ------------------------------------------------------------------------------

def butterworth_bandpass(frequency, low=BAND[0], high=BAND[1], order=BAND_ORDER):
    """Analog Butterworth band-pass, unity at the centre, of twice the order."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    centre = 2 * math.pi * math.sqrt(low * high)
    width = 2 * math.pi * (high - low)
    response = np.zeros(omega.shape, dtype=complex)
    positive = omega > 0
    p = (centre ** 2 - omega[positive] ** 2) / (1j * omega[positive] * width)
    value = np.ones_like(p)
    for k in range(order):
        pole = np.exp(1j * math.pi * (2 * k + order + 1) / (2 * order))
        value = value / (p - pole)
    response[positive] = value
    return response


def pmut_response(frequency):
    """vs per pascal of pressure: S_RX at resonance, S_RX / Q at DC."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * F0
    return S_RX / Q * omega ** 2 / (s ** 2 + s * omega / Q + omega ** 2)


def channel_response(channel):
    """H(f) from the PMUT source to out."""
    lna = channel.a * C_INNER / (channel.c_sum - channel.a * channel.cf)
    return lna * channel.gf


def gain_db(channel, frequency=F0):
    response = channel_response(channel)
    magnitude = np.interp(frequency, channel.frequency, np.abs(response))
    return 20 * math.log10(magnitude)


def source_noise_density(channel):
    """The model's channel noise referred to the PMUT source, V/rtHz."""
    noise_gain = channel.c_sum / C_INNER
    sw1_gain = (C_INNER + channel.c_inner) / C_INNER
    thermal = 4 * BOLTZMANN * channel.temperature
    response = np.abs(channel_response(channel))
    power = ((channel.lna_noise * noise_gain) ** 2
             + thermal * channel.r_sw1 * sw1_gain ** 2
             + (channel.buf_noise / response) ** 2)
    return np.sqrt(power)


def pmut_noise_density(frequency, temperature):
    """The medium's pressure noise sqrt(4kTZ/S) through the PMUT, V/rtHz."""
    pressure = math.sqrt(4 * BOLTZMANN * temperature * Z_WATER / AREA)
    return pressure * np.abs(pmut_response(frequency))


def integrated_noise(frequency, density, low=BAND[0], high=BAND[1]):
    """RMS of a noise density over a band, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasureError("frequency and density differ in shape")
    if not low < high:
        raise MeasureError(f"empty band {low:g} to {high:g} Hz")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the grid {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("the density is negative or not finite")
    grid = np.union1d(frequency[(frequency > low) & (frequency < high)], [low, high])
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


# ------------------------------------------------------------------------------
#  Pulse echo
# ------------------------------------------------------------------------------

def snr_db(waveform, noise_rms):
    """Peak-to-peak over 2 sqrt(2), against the noise's RMS."""
    waveform = np.asarray(waveform, dtype=float)
    if waveform.size < 2 or not np.all(np.isfinite(waveform)):
        raise MeasureError("the waveform is empty or not finite")
    if not noise_rms > 0:
        raise MeasureError(f"noise of {noise_rms:g} V RMS")
    swing = waveform.max() - waveform.min()
    if swing <= 0:
        raise MeasureError("the waveform is flat")
    return 20 * math.log10(swing / (2 * math.sqrt(2)) / noise_rms)


def echo_waveform(channel, pressure_pp=ECHO_PP):
    """The filtered echo at out, in volts, sampled over the record."""
    count = int(round(RECORD * SAMPLE_RATE))
    time = np.arange(count) / SAMPLE_RATE
    burst = time < ECHO_CYCLES / F0
    pressure = np.where(burst, pressure_pp / 2 * np.sin(2 * math.pi * F0 * time), 0.0)

    frequency = np.fft.rfftfreq(count, 1 / SAMPLE_RATE)
    inside = (frequency >= channel.frequency[0]) & (frequency <= channel.frequency[-1])
    response = channel_response(channel)
    channel_at = np.zeros(frequency.shape, dtype=complex)
    channel_at[inside] = (np.interp(frequency[inside], channel.frequency, response.real)
                          + 1j * np.interp(frequency[inside], channel.frequency,
                                           response.imag))
    spectrum = (np.fft.rfft(pressure) * pmut_response(frequency) * channel_at
                * butterworth_bandpass(frequency))
    return np.fft.irfft(spectrum, count)


def model_output_density(channel):
    """The model's own channel noise at out, V/rtHz."""
    return source_noise_density(channel) * np.abs(channel_response(channel))


def output_density(channel, pmut_thermal=False, model_noise=False):
    """Noise density at out before the band-pass, V/rtHz.

    The channel's share is the transistors' .noise spectrum, or the model's
    own with model_noise. The PMUT's thermal noise goes through H(f).
    """
    density = model_output_density(channel) if model_noise else channel.out_noise
    if not pmut_thermal:
        return density
    pmut = (pmut_noise_density(channel.frequency, channel.temperature)
            * np.abs(channel_response(channel)))
    return np.sqrt(density ** 2 + pmut ** 2)


def output_noise(channel, pmut_thermal=False, model_noise=False):
    """Noise at out through the band-pass, V RMS, over the channel's grid."""
    density = (output_density(channel, pmut_thermal, model_noise)
               * np.abs(butterworth_bandpass(channel.frequency)))
    return integrated_noise(channel.frequency, density,
                            channel.frequency[0], channel.frequency[-1])


def echo_snr_db(channel, pressure_pp=ECHO_PP, pmut_thermal=False, model_noise=False):
    return snr_db(echo_waveform(channel, pressure_pp),
                  output_noise(channel, pmut_thermal, model_noise))


def worst_corner(results):
    """The corner of lowest SNR, from (name, snr_db) pairs."""
    results = list(results)
    if not results:
        raise MeasureError("no corner to choose from")
    return min(results, key=lambda item: item[1])


# ------------------------------------------------------------------------------
#  Sweeps for the datasheet
# ------------------------------------------------------------------------------

PRESSURES = (10, 20, 33.5, 50, 67, 100, 150, 200, 300)      # Pa peak to peak
EXTRA_CAPACITANCE = (0, 25e-15, 50e-15, 100e-15, 150e-15, 200e-15, 300e-15)


# ------------------------------------------------------------------------------
#  Column
# ------------------------------------------------------------------------------

class Column:
    """A column line shared by pixels, read by one follower at its foot.

    The selected pixel's select switch (R_sel) drives the line's capacitance,
    a fixed part (the follower's gate) plus a share for each pixel (its open
    select and its length of wire), so between lna_out and the follower

        H_col(f) = 1 / (1 + j 2 pi f R_sel (C_fixed + N C_pixel))

    and the select adds its own 4kTR_sel through the same pole.
    """

    def __init__(self, select_ohm, pixel_farad, fixed_farad):
        for name, value, low, high in (("select_ohm", select_ohm, 1.0, 1e7),
                                       ("pixel_farad", pixel_farad, 1e-16, 1e-12),
                                       ("fixed_farad", fixed_farad, 0.0, 1e-11)):
            if not (isinstance(value, (int, float)) and math.isfinite(value)
                    and low <= value <= high):
                raise MeasureError(f"column {name} = {value} lies outside {low:g} to {high:g}")
        self.select_ohm = float(select_ohm)
        self.pixel_farad = float(pixel_farad)
        self.fixed_farad = float(fixed_farad)

    def capacitance(self, pixels):
        if not (isinstance(pixels, int) and pixels >= 1):
            raise MeasureError(f"a column of {pixels} pixels")
        return self.fixed_farad + pixels * self.pixel_farad

    def response(self, frequency, pixels):
        tau = self.select_ohm * self.capacitance(pixels)
        return 1 / (1 + 2j * math.pi * np.asarray(frequency, dtype=float) * tau)


def in_column(channel, column, pixels):
    """The channel as the selected pixel of a column of the given length.

    The follower's noise at out is unchanged, while the rest of the noise at
    out and the signal pass the column's pole.
    """
    response = column.response(channel.frequency, pixels)
    select = np.sqrt(4 * BOLTZMANN * channel.temperature * column.select_ohm)
    buffered = np.minimum(channel.buf_noise, channel.out_noise)
    upstream = np.sqrt(channel.out_noise ** 2 - buffered ** 2)
    changed = copy.copy(channel)
    changed.gf = channel.gf * response
    changed.out_noise = np.sqrt((upstream ** 2 + (select * np.abs(channel.gf)) ** 2)
                                * np.abs(response) ** 2 + buffered ** 2)
    return changed


def column_rows(channel, column, lengths=COLUMN_LENGTHS):
    """SNR of the selected pixel against the column's length."""
    return [(pixels, echo_snr_db(in_column(channel, column, pixels)))
            for pixels in lengths]


# Return rail of the PMUTs' common
C_OUTER     = 216e-15         # F
PULSER_OHM  = 200.0
RAIL_RULE   = (60.0, 128)     # dB of isolation at this many pixels


def echo_current(capacitance, series_ohm=0.0, frequency=F0):
    """Current per volt of a source behind a capacitance into a resistance, A/V."""
    for name, value in (("capacitance", capacitance), ("series_ohm", series_ohm),
                        ("frequency", frequency)):
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value < 0):
            raise MeasureError(f"echo current with {name} = {value!r}")
    admittance = 2j * math.pi * frequency * capacitance
    return abs(admittance / (1 + admittance * series_ohm))


# Outer electrode's echo current, a volt behind C_OUTER into the pulser's
# 200 ohm at the foot (3.26 uA/V). pmut.spice gives the outer electrode no
# source of its own, so the isolation bench adds one, equal and opposite to
# the inner electrode's, to carry this current on pcom.
OUTER_ECHO = echo_current(C_OUTER, PULSER_OHM)

# Inner electrode's echo current through C_INNER and the on shunt (3.95 uA/V).
# With the shunts on vss and the PMUTs' common at the foot, it crosses vss.
INNER_ECHO = echo_current(C_INNER)

RETURNS = {"pcom": OUTER_ECHO, "vss": INNER_ECHO}


def check_pixels(pixels):
    if isinstance(pixels, bool) or not isinstance(pixels, int) or pixels < 1:
        raise MeasureError(f"a column of {pixels!r} pixels")
    return pixels


def check_ohm(ohm_per_tile):
    if (isinstance(ohm_per_tile, bool) or not isinstance(ohm_per_tile, (int, float))
            or not math.isfinite(ohm_per_tile) or ohm_per_tile <= 0):
        raise MeasureError(f"rail resistance of {ohm_per_tile!r} ohm a tile")
    return float(ohm_per_tile)


def return_current(path):
    if path not in RETURNS:
        raise MeasureError(f"no return path '{path}' ({', '.join(RETURNS)})")
    return RETURNS[path]


def rail_lift(ohm_per_tile, currents):
    """Far pixel's rail voltage from its neighbours' currents, V.

    currents[k - 1] belongs to pixel k, counted from the far pixel 0 towards
    the foot. Its current crosses the N - k tiles from pixel k to the foot,
    every one of which pixel 0's return shares.
    """
    ohm = check_ohm(ohm_per_tile)
    try:
        values = [float(current) for current in currents]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"rail currents are not numbers ({error})") from error
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError("a rail current is negative or not finite")
    pixels = len(values) + 1
    return ohm * sum(current * (pixels - k) for k, current in enumerate(values, 1))


def rail_isolation_db(pixels, ohm_per_tile, path="pcom"):
    """Far pixel's isolation from N - 1 equal neighbours, dB.

    The rail's lift is in series with the selected PMUT's own source, so the
    isolation is the lift per volt of each neighbour's source. A lone pixel
    has no neighbour and gives infinity.
    """
    check_pixels(pixels)
    lift = rail_lift(ohm_per_tile, [return_current(path)] * (pixels - 1))
    if pixels == 1:
        return math.inf
    return -20 * math.log10(lift)


def largest_ohm_per_tile(isolation_db, pixels, path="pcom"):
    """Largest rail resistance a tile for a given isolation at N pixels."""
    check_pixels(pixels)
    if (isinstance(isolation_db, bool) or not isinstance(isolation_db, (int, float))
            or not math.isfinite(isolation_db) or isolation_db <= 0):
        raise MeasureError(f"isolation target of {isolation_db!r} dB")
    if pixels == 1:
        raise MeasureError("a lone pixel has no neighbour, so no rail limit")
    shared = return_current(path) * pixels * (pixels - 1) / 2
    return 10 ** (-isolation_db / 20) / shared


def sweeps(channel):
    pressure_rows = [(pressure, echo_snr_db(channel, pressure),
                      echo_snr_db(channel, pressure, pmut_thermal=True))
                     for pressure in PRESSURES]
    capacitance_rows = []
    for extra in EXTRA_CAPACITANCE:
        changed = channel.with_extra_capacitance(extra)
        capacitance_rows.append((extra, echo_snr_db(changed),
                                 echo_snr_db(changed, pmut_thermal=True)))
    return pressure_rows, capacitance_rows


def write_table(path, corner, channel, pressure_rows, capacitance_rows):
    lines = [
        ".. Generated by loirx/model.py from the model bench's parameters at",
        f"   {corner}, written by `signoff run signoff/loirx.toml`.",
        "",
        f"The table below gives the model's pulse-echo SNR at {corner}, the corner of",
        "lowest SNR among the five, against the echo's peak-to-peak pressure. The",
        "noise is the extracted channel's .noise spectrum at out through the",
        "band-pass, alone and with the PMUT's own thermal noise added.",
        "",
        ".. list-table:: SNR against echo pressure",
        "   :header-rows: 1",
        "",
        "   * - Pressure (Pa peak to peak)",
        "     - SNR, channel noise (dB)",
        "     - SNR, with PMUT noise (dB)",
    ]
    for pressure, channel_only, with_pmut in pressure_rows:
        lines += [f"   * - {pressure:g}", f"     - {channel_only:.1f}", f"     - {with_pmut:.1f}"]
    lines += [
        "",
        "The next table adds parasitic capacitance at the LNA input, at 67 Pa. The",
        ".noise spectrum is scaled by the model's own change of output noise.",
        "",
        ".. list-table:: SNR against added input capacitance",
        "   :header-rows: 1",
        "",
        "   * - Added capacitance (fF)",
        "     - SNR, channel noise (dB)",
        "     - SNR, with PMUT noise (dB)",
    ]
    for extra, channel_only, with_pmut in capacitance_rows:
        lines += [f"   * - {extra * 1e15:g}", f"     - {channel_only:.1f}", f"     - {with_pmut:.1f}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_plot(path, corner, pressure_rows, capacitance_rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    pressures = [row[0] for row in pressure_rows]
    left.semilogx(pressures, [row[1] for row in pressure_rows], "o-", label="channel noise")
    left.semilogx(pressures, [row[2] for row in pressure_rows], "s--", label="with PMUT noise")
    left.axhline(22, color="grey", linewidth=0.8)
    left.set_xlabel("Echo pressure (Pa peak to peak)")
    left.set_ylabel("SNR (dB)")
    left.legend(fontsize=8)
    left.grid(True, which="both", linewidth=0.3)

    extras = [row[0] * 1e15 for row in capacitance_rows]
    right.plot(extras, [row[1] for row in capacitance_rows], "o-", label="channel noise")
    right.plot(extras, [row[2] for row in capacitance_rows], "s--", label="with PMUT noise")
    right.axhline(22, color="grey", linewidth=0.8)
    right.set_xlabel("Added input capacitance (fF)")
    right.set_ylabel("SNR at 67 Pa (dB)")
    right.grid(True, linewidth=0.3)

    figure.suptitle(f"Model at {corner}, from the model bench of signoff run "
                    "signoff/loirx.toml", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNR of the channel model")
    parser.add_argument("parameters", nargs="+",
                        help="model_parameters.json of the model bench, one for each "
                             "corner, in a folder named after it")
    parser.add_argument("--table", required=True, help="reStructuredText table to write")
    parser.add_argument("--plot", help="PNG to write (needs matplotlib)")
    arguments = parser.parse_args(argv)

    try:
        channels = corner_channels(arguments.parameters)
        corner, _ = worst_corner((name, echo_snr_db(channel))
                                 for name, channel in channels.items())
        pressure_rows, capacitance_rows = sweeps(channels[corner])
        write_table(arguments.table, corner, channels[corner], pressure_rows,
                    capacitance_rows)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if arguments.plot:
        write_plot(arguments.plot, corner, pressure_rows, capacitance_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
