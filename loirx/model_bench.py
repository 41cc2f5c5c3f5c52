# -----------------------------------------------------------------------------
#  model_bench.py    Model bench: block runs, then the model's figures
# -----------------------------------------------------------------------------

"""Runs benches/model.spice on the netlist that signoff gives, builds the
channel model from its block runs at this corner, and prints the model's
figures beside the transistors' from the same run."""

import json
import math
import os
import re
import sys

import numpy as np

from loirx import model, noise
from loirx.measure import MeasureError

DECK            = os.path.join("benches", "model.spice")
NOISE_INSTANCES = ("xt", "xn")
SETTLE_BAND     = 0.5e-3          # V, recovery band at out
RELEASE         = 101e-9          # s, SW2 fully open in the deck
SWEEP           = (1e6, 5e6)      # Hz, ac and noise runs of the deck
TRANSIENT       = (0.0, 3e-6)     # s, recovery run of the deck


def printed(stdout, name):
    """A value that ngspice printed as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, flags=re.M)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise MeasureError(f"{name} is not a number ({found[-1]})") from error


def settling_time(time, value, start, band, tail=0.1):
    """Time from start until value stays within band of its final level.

    The final level is the mean over the last tenth of the trace, which must
    itself lie inside the band.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the trace")
    if band <= 0:
        raise MeasureError(f"band of {band:g} V")
    last_part = time >= time[-1] - tail * (time[-1] - start)
    final = value[last_part].mean()
    if np.any(np.abs(value[last_part] - final) > band):
        raise MeasureError("the trace has not settled by its end")
    after = time >= start
    outside = np.abs(value[after] - final) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[after][last + 1] - start


def read_block_run(path, columns, span):
    """A wrdata file of one block run, checked line by line.

    The first column must increase and run over the whole span of the deck's
    sweep, so that a file cut short at a line boundary is refused as well.
    """
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not text ({error.reason})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)
                if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty")
    names = [name.lower() for name in numbered[0][1]]
    for name in columns:
        if name not in names:
            raise MeasureError(f"{path}: no column {name}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values where "
                               f"the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not is_number(field))
            raise MeasureError(f"{path}, line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: non-finite value")
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path}, line {number}: {names[0]} does not increase")
        rows.append(row)
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} samples, fewer than 8")

    last = numbered[-1][0]
    tolerance = 1e-6 * (span[1] - span[0])
    if abs(rows[0][0] - span[0]) > tolerance:
        raise MeasureError(f"{path}, line {numbered[1][0]}: starts at {rows[0][0]:g}, "
                           f"not {span[0]:g}")
    if abs(rows[-1][0] - span[1]) > tolerance:
        raise MeasureError(f"{path}, line {last}: ends at {rows[-1][0]:g}, short of "
                           f"{span[1]:g}, so the run is cut short")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def same_grid(path, traces, frequency):
    if len(traces["frequency"]) != len(frequency) or not np.allclose(
            traces["frequency"], frequency, rtol=1e-9):
        raise MeasureError(f"{path}: {len(traces['frequency'])} points on another "
                           f"grid than model_ac.txt's {len(frequency)}")


def parameters(folder, temperature):
    def path(name):
        return os.path.join(folder, name)

    ac = read_block_run(path("model_ac.txt"),
                        ("frequency", "a_re", "a_im", "gf_re", "gf_im", "cf_f",
                         "csum_f", "yi_re", "ci_f", "h_re", "h_im"), SWEEP)
    lna = read_block_run(path("model_lna_noise.txt"), ("frequency", "lna_out_nv"), SWEEP)
    out = read_block_run(path("model_out_noise.txt"), ("frequency", "out_nv"), SWEEP)
    whole = read_block_run(path("model_channel_noise.txt"), ("frequency", "channel_nv"),
                           SWEEP)
    tran = read_block_run(path("model_tran.txt"), ("time", "v(out_r)"), TRANSIENT)

    frequency = ac["frequency"]
    for name, traces in (("model_lna_noise.txt", lna), ("model_out_noise.txt", out),
                         ("model_channel_noise.txt", whole)):
        same_grid(path(name), traces, frequency)

    a = ac["a_re"] + 1j * ac["a_im"]
    gf = ac["gf_re"] + 1j * ac["gf_im"]
    h = ac["h_re"] + 1j * ac["h_im"]
    lna_at_out = lna["lna_out_nv"] * 1e-9
    out_total = out["out_nv"] * 1e-9
    buf_power = np.clip(out_total ** 2 - (np.abs(gf) * lna_at_out) ** 2, 0, None)

    centre = np.argmin(np.abs(frequency - model.F0))
    return {
        "frequency":   frequency.tolist(),
        "a_re":        a.real.tolist(),
        "a_im":        a.imag.tolist(),
        "gf_re":       gf.real.tolist(),
        "gf_im":       gf.imag.tolist(),
        "cf":          float(ac["cf_f"][centre]),
        "c_sum":       float(ac["csum_f"][centre]),
        "c_inner":     float(ac["ci_f"][centre] - model.C_INNER),
        "r_sw1":       float(1 / ac["yi_re"][centre]),
        "lna_noise":   (lna_at_out / np.abs(a)).tolist(),
        "buf_noise":   np.sqrt(buf_power).tolist(),
        "out_noise":   (whole["channel_nv"] * 1e-9).tolist(),
        "temperature": temperature,
        "recovery":    settling_time(tran["time"], tran["v(out_r)"], RELEASE, SETTLE_BAND),
    }, {
        "gain_db":  20 * math.log10(abs(h[centre])),
        "vn_uvrms": 1e-3 * model.integrated_noise(frequency, whole["channel_nv"] / np.abs(h)),
    }


def same_noise(from_spectrum, printed_uv, tolerance=0.01):
    """The SNR's output spectrum, referred to vs, against the noise run's total."""
    if not abs(from_spectrum / printed_uv - 1) <= tolerance:
        raise MeasureError(f"model_channel_noise.txt gives {from_spectrum:.4g} uVrms at "
                           f"the source against the noise run's {printed_uv:.4g}")


def figures(channel, transistor_gain_db, transistor_noise_uv):
    model_gain = model.gain_db(channel)
    model_noise = 1e6 * model.integrated_noise(channel.frequency,
                                               model.source_noise_density(channel))
    out_noise = 1e6 * model.output_noise(channel)
    model_out_noise = 1e6 * model.output_noise(channel, model_noise=True)
    centre = np.argmin(np.abs(channel.frequency - model.F0))
    return {
        "a_lna":              abs(channel.a[centre]),
        "cf_ff":              channel.cf * 1e15,
        "cp_ff":              (channel.c_sum - model.C_INNER - channel.cf) * 1e15,
        "c_inner_ff":         channel.c_inner * 1e15,
        "r_sw1_ohm":          channel.r_sw1,
        "lna_nv":             channel.lna_noise[centre] * 1e9,
        "follower_db":        20 * math.log10(abs(channel.gf[centre])),
        "recovery_ns":        channel.recovery * 1e9,
        "model_gain_db":      model_gain,
        "gain_db":            transistor_gain_db,
        "gain_error_db":      abs(model_gain - transistor_gain_db),
        "model_vn_uvrms":     model_noise,
        "vn_uvrms":           transistor_noise_uv,
        "noise_error_db":     20 * math.log10(model_noise / transistor_noise_uv),
        "out_vn_uvrms":       out_noise,
        "model_out_vn_uvrms": model_out_noise,
        "snr_db":             model.echo_snr_db(channel),
        "snr_model_noise_db": model.echo_snr_db(channel, model_noise=True),
        "snr_pmut_db":        model.echo_snr_db(channel, pmut_thermal=True),
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"model: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        text, listed = noise.channel_netlist(cells)
        lines = []
        for instance in NOISE_INSTANCES:
            switches, _ = noise.switch_devices(text, instance)
            lines += noise.alter_lines(switches)
        with open(DECK) as handle:
            deck = noise.write_deck(header, cells, handle.read(), lines, listed, DECK)
    except (OSError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    result = noise.run_deck(deck, folder, "model_run.sp")
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        print("model: the ngspice run failed (model_run.log)", file=sys.stderr)
        return 1

    try:
        bias_error = printed(result.stdout, "bias_error_mv")
        if abs(bias_error) > 20:
            raise MeasureError(f"bias error {bias_error:g} mV, over 20 mV")
        transistor_noise = printed(result.stdout, "vn_uvrms")
        values, transistor = parameters(folder, temperature)
        same_noise(transistor["vn_uvrms"], transistor_noise)
        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(values, handle)
        channel = model.Channel(values)
        result_figures = figures(channel, transistor["gain_db"], transistor_noise)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"bias_error_mv = {bias_error:.6g}")
    for name, value in result_figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
