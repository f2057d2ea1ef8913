#!/usr/bin/env python3
"""Tone figures (HD3, two-tone IMD3, gain) from an ngspice transient record."""

import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import RecordError

STEP_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-3
MIN_PERIODS = 2
MIN_SAMPLES_PER_PERIOD = 16

# A harmonic that reads exactly zero is shown 300 dB down instead of -inf.
FLOOR_DB = -300.0

# Both tones of a two-tone test are driven at one level, so a wider gap is a drive fault.
TONE_BALANCE_DB = 1.0


def print_quantum(token):
    """Spacing of the last printed digit of a number such as 2.50000000e-10."""
    if float(token) == 0:
        return 0.0
    mantissa, _, exponent = token.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def read_record(path):
    """Column names, the data and the print quantum of each time value."""
    names, data, times = wrdata.read(path)
    return names, data, np.array([print_quantum(token) for token in times])


def window(data, quanta, start, stop):
    """Rows with start <= time <= stop, to half a step; the whole record when both are None."""
    if start is None and stop is None:
        return data, quanta
    time = data[:, 0]
    step = (time[-1] - time[0]) / max(len(time) - 1, 1)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise RecordError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise RecordError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                          f"({time[0]:.6g} to {time[-1]:.6g} s)")
    keep = (time >= start - step / 2) & (time <= stop + step / 2)
    return data[keep], quanta[keep]


def column(names, data, name):
    matches = [index for index, found in enumerate(names) if found == name]
    if not matches:
        raise RecordError(f"no column {name} (columns: {' '.join(names[1:])})")
    if len(matches) > 1:
        raise RecordError(f"column {name} appears {len(matches)} times")
    return data[:, matches[0]]


def coherent_samples(time, quanta, f0, highest_harmonic, min_periods=MIN_PERIODS):
    """Number of samples and whole periods for a coherent DFT at f0.

    ngspice's linearize writes both ends of the record, so a record of whole
    periods repeats its first phase in its last sample, which is then left
    out. A record that stops one step short of a whole period is accepted too.
    """
    if f0 <= 0:
        raise RecordError("f0 must be positive")
    if len(time) < 3:
        raise RecordError("record too short")

    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise RecordError("time does not increase")

    # The printed times carry their own rounding, which the tolerance allows for.
    allowed = STEP_TOLERANCE * step + quanta[:-1] + quanta[1:]
    worst = int(np.argmax(np.abs(steps - step) - allowed))
    if abs(steps[worst] - step) > allowed[worst]:
        raise RecordError(f"time step not uniform: {steps[worst]:.6g} s at sample {worst} "
                          f"against {step:.6g} s")

    periods_closed = (time[-1] - time[0]) * f0
    periods_open = periods_closed + step * f0
    if abs(periods_closed - round(periods_closed)) <= PERIOD_TOLERANCE:
        samples, periods = len(time) - 1, round(periods_closed)
    elif abs(periods_open - round(periods_open)) <= PERIOD_TOLERANCE:
        samples, periods = len(time), round(periods_open)
    else:
        raise RecordError(f"record spans {periods_closed:.4f} periods of f0, not a whole number")

    if periods < min_periods:
        raise RecordError(f"record holds {periods} period(s) of f0, at least {min_periods} needed")
    per_period = samples / (periods * highest_harmonic)
    if per_period < MIN_SAMPLES_PER_PERIOD:
        raise RecordError(f"{per_period:.1f} samples a period of harmonic {highest_harmonic}, "
                          f"at least {MIN_SAMPLES_PER_PERIOD} needed")
    return samples, periods


def harmonic_amplitude(signal, periods, harmonic):
    """Peak amplitude at harmonic x f0 from a single-bin DFT, rectangular window."""
    samples = len(signal)
    signal = signal - np.mean(signal)
    phase = 2 * math.pi * harmonic * periods * np.arange(samples) / samples
    return abs(2.0 / samples * np.sum(signal * np.exp(-1j * phase)))


def check_fundamental(amplitude, signal, name):
    # A fundamental 160 dB under the swing is print rounding, not a tone.
    swing = np.max(np.abs(signal - np.mean(signal)))
    if amplitude <= 1e-8 * swing or amplitude == 0:
        raise RecordError(f"no fundamental at f0 in {name}")


def decibels(ratio):
    return max(20 * math.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB


def figure_name(stem, label, unit):
    return f"{stem}_{label}_{unit}" if label else f"{stem}_{unit}"


def measure_hd3(path, f0, signal_name, start=None, stop=None, label=None):
    names, data, quanta = read_record(path)
    data, quanta = window(data, quanta, start, stop)
    signal = column(names, data, signal_name)
    samples, periods = coherent_samples(data[:, 0], quanta, f0, highest_harmonic=3)
    signal = signal[:samples]

    fundamental = harmonic_amplitude(signal, periods, 1)
    check_fundamental(fundamental, signal, signal_name)
    third = harmonic_amplitude(signal, periods, 3)
    return {
        figure_name("hd3", label, "dbc"): decibels(third / fundamental),
        figure_name("fund", label, "mvpp"): 2 * fundamental * 1e3,
    }


def tone_grid(f1, f2):
    """Common frequency step of two tones and the index of each on it."""
    low, high = sorted((f1, f2))
    if low <= 0:
        raise RecordError("tone frequencies must be positive")
    if high == low:
        raise RecordError("the two tones must differ in frequency")
    if 2 * low - high <= 0:
        raise RecordError(f"2 f1 - f2 is not above zero for tones at {low:.6g} and {high:.6g} Hz")
    if low != round(low) or high != round(high):
        raise RecordError("tone frequencies must be whole hertz")
    step = math.gcd(round(low), round(high))
    return step, round(low) // step, round(high) // step


def measure_two_tone(path, f1, f2, signal_name, load_ohm, start=None, stop=None, label=None):
    """IMD3 of the worse product and OIP3 into a differential load of load_ohm.

    Each product is taken against the weaker tone. OIP3 is the weaker tone's power in
    the load plus half its distance to the worse product.
    """
    if load_ohm <= 0:
        raise RecordError("load must be positive")
    step, low, high = tone_grid(f1, f2)

    names, data, quanta = read_record(path)
    data, quanta = window(data, quanta, start, stop)
    signal = column(names, data, signal_name)
    # One period of the tones' spacing holds whole periods of both tones and every product.
    samples, periods = coherent_samples(data[:, 0], quanta, step, highest_harmonic=2 * high - low,
                                        min_periods=1)
    signal = signal[:samples]

    tones = [harmonic_amplitude(signal, periods, index) for index in (low, high)]
    swing = np.max(np.abs(signal - np.mean(signal)))
    for index, amplitude in zip((low, high), tones):
        if amplitude == 0 or amplitude <= 1e-8 * swing:
            raise RecordError(f"no tone at {index * step / 1e6:.6g} MHz in {signal_name}")
    balance = 20 * math.log10(tones[0] / tones[1])
    if abs(balance) > TONE_BALANCE_DB:
        raise RecordError(f"tones differ by {balance:.2f} dB, more than {TONE_BALANCE_DB} dB")

    weaker = min(tones)
    products = [harmonic_amplitude(signal, periods, 2 * low - high),
                harmonic_amplitude(signal, periods, 2 * high - low)]
    imd3 = max(decibels(product / weaker) for product in products)
    if imd3 >= 0:
        raise RecordError(f"a third-order product stands {imd3:.1f} dB above the tones; "
                          f"the tones are not at {low * step / 1e6:.6g} and {high * step / 1e6:.6g} MHz")
    tone_dbm = 10 * math.log10(weaker ** 2 / (2 * load_ohm) / 1e-3)
    return {
        figure_name("imd3", label, "dbc"): imd3,
        figure_name("oip3", label, "dbm"): tone_dbm - imd3 / 2,
        figure_name("tone", label, "dbm"): tone_dbm,
    }


def measure_gain(path, f0, input_name, output_name, start=None, stop=None):
    names, data, quanta = read_record(path)
    data, quanta = window(data, quanta, start, stop)
    input_signal = column(names, data, input_name)
    output_signal = column(names, data, output_name)
    samples, periods = coherent_samples(data[:, 0], quanta, f0, highest_harmonic=1)
    input_signal = input_signal[:samples]
    output_signal = output_signal[:samples]

    input_amplitude = harmonic_amplitude(input_signal, periods, 1)
    check_fundamental(input_amplitude, input_signal, input_name)
    output_amplitude = harmonic_amplitude(output_signal, periods, 1)
    check_fundamental(output_amplitude, output_signal, output_name)
    return {"gain_db": 20 * math.log10(output_amplitude / input_amplitude)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a tone in an ngspice wrdata record.")
    commands = parser.add_subparsers(dest="command", required=True)

    hd3 = commands.add_parser("hd3", help="third harmonic over the fundamental")
    hd3.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/hd3.dat")
    hd3.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    hd3.add_argument("--signal", required=True)
    hd3.add_argument("--start", type=float, help="window start, s")
    hd3.add_argument("--stop", type=float, help="window end, s")
    hd3.add_argument("--label", help="inserted in each figure's name, as hd3_LABEL_dbc")

    two_tone = commands.add_parser("imd3", help="third-order products of two tones, and OIP3")
    two_tone.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/imd3.dat")
    two_tone.add_argument("--f1", type=float, required=True, help="first tone, Hz")
    two_tone.add_argument("--f2", type=float, required=True, help="second tone, Hz")
    two_tone.add_argument("--signal", required=True, help="differential voltage across the load")
    two_tone.add_argument("--load", type=float, required=True, help="differential load, ohm")
    two_tone.add_argument("--start", type=float, help="window start, s")
    two_tone.add_argument("--stop", type=float, help="window end, s")
    two_tone.add_argument("--label", help="inserted in each figure's name, as imd3_LABEL_dbc")

    gain = commands.add_parser("gain", help="output over input at the fundamental")
    gain.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/tone.dat")
    gain.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    gain.add_argument("--input", required=True)
    gain.add_argument("--output", required=True)
    gain.add_argument("--start", type=float, help="window start, s")
    gain.add_argument("--stop", type=float, help="window end, s")

    args = parser.parse_args(argv)
    try:
        if args.command == "hd3":
            path = args.file or wrdata.in_run_folder("hd3.dat")
            figures = measure_hd3(path, args.f0, args.signal, args.start, args.stop, args.label)
        elif args.command == "imd3":
            path = args.file or wrdata.in_run_folder("imd3.dat")
            figures = measure_two_tone(path, args.f1, args.f2, args.signal, args.load,
                                       args.start, args.stop, args.label)
        else:
            path = args.file or wrdata.in_run_folder("tone.dat")
            figures = measure_gain(path, args.f0, args.input, args.output,
                                   args.start, args.stop)
    except RecordError as error:
        print(f"tone.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
