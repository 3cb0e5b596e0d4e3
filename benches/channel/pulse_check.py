#!/usr/bin/python3
import sys

import numpy as np

UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
PULSE_START = 100e-12
LEG_SWING = 0.4
STOP = 3e-9

PEAK_TOLERANCE = 0.03
RMS_TOLERANCE = 0.02
TIME_TOLERANCE = 2e-12

LOSS_STATED = {1e9: 3.1, 4e9: 8.6, 8e9: 14.0}
LOSS_TOLERANCE = 0.1


def load(path, columns, rows=2):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"pulse_check: cannot read {path}: {error}")
    if data.shape[0] < rows or data.shape[1] != columns:
        sys.exit(f"pulse_check: {path} holds {data.shape} values, not rows of {columns} columns")
    return data


def pulse_spectrum(frequency):
    # trapezoid of 1 UI at half height, as a rectangle convolved with the edge
    amplitude = 2 * LEG_SWING
    centre = PULSE_START + (UNIT_INTERVAL + EDGE) / 2
    return (amplitude * UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * EDGE)
            * np.exp(-2j * np.pi * frequency * centre))


def inverse_response(frequency, transfer, oversample=16):
    step = frequency[1] - frequency[0]
    spectrum = transfer * pulse_spectrum(frequency)
    points = 2 * len(frequency) * oversample
    waveform = np.fft.irfft(spectrum, points) * points * step
    time = np.arange(points) / (points * step)
    return time, waveform


def compare(time, reference, candidate_time, candidate):
    window = time <= STOP
    time, reference = time[window], reference[window]
    candidate = np.interp(time, candidate_time, candidate)
    peak = reference.max()
    peak_error = abs(candidate.max() - peak) / peak
    rms_error = np.sqrt(np.mean((candidate - reference) ** 2)) / peak
    time_error = abs(time[np.argmax(candidate)] - time[np.argmax(reference)])
    within = peak_error <= PEAK_TOLERANCE and rms_error <= RMS_TOLERANCE and time_error <= TIME_TOLERANCE
    detail = f"peak {peak_error * 100:.3f} %, rms {rms_error * 100:.3f} %, time {time_error * 1e12:.2f} ps"
    return within, detail


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: pulse_check.py TRAN AC AC_DC LOSS")
    tran = load(sys.argv[1], 2)
    ac = load(sys.argv[2], 3)
    ac_dc = load(sys.argv[3], 3, rows=1)
    loss = load(sys.argv[4], 2)

    tran_time, tran_wave = tran[:, 0], tran[:, 1]
    frequency = np.concatenate([[0.0], ac[:, 0]])
    transfer = np.concatenate([[ac_dc[0, 1]], ac[:, 1] + 1j * ac[:, 2]])
    if not np.allclose(np.diff(frequency), frequency[1]):
        sys.exit("pulse_check: the AC grid is not uniform from DC")

    results = []

    # agreement of the two responses
    reached = tran_time[-1] >= STOP * (1 - 1e-6)
    results.append(("transient reached its stop time", reached, f"last point {tran_time[-1] * 1e9:.3f} ns"))

    time, wave = inverse_response(frequency, transfer)
    within, detail = compare(time, wave, tran_time, tran_wave)
    results.append(("transient matches inverse FFT of S21", within, detail))

    # perturbed spectra the comparison must reject
    delay = np.exp(2j * np.pi * frequency * 135e-12)
    shift = np.exp(-2j * np.pi * frequency * 5e-12)
    perturbed = {
        "S21 without the line delay": transfer * delay,
        "S21 delayed by 5 ps": transfer * shift,
        "S21 doubled": transfer * 2,
        "S21 raised by 10 %": transfer * 1.1,
    }
    for name, candidate in perturbed.items():
        other_time, other = inverse_response(frequency, candidate)
        within, detail = compare(time, wave, other_time, other)
        results.append((f"rejects {name}", not within, detail))

    # stated insertion loss
    for f, stated in LOSS_STATED.items():
        value = np.interp(f, loss[:, 0], loss[:, 1])
        results.append((f"loss at {f / 1e9:g} GHz is {stated} dB", abs(value - stated) <= LOSS_TOLERANCE,
                        f"{value:.3f} dB"))

    passed = sum(1 for _, ok, _ in results if ok)
    for name, ok, detail in results:
        print(f"{'ok  ' if ok else 'FAIL'} {name}: {detail}")
    print(f"peak of the pulse response {wave.max() * 1e3:.1f} mV at {time[np.argmax(wave)] * 1e12:.1f} ps")
    print(f"channel: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
