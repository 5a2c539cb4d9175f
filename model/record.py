# ----------------------------------------------------------------
# model/record.py  sampled 12-bit record of the channel
# ----------------------------------------------------------------
import numpy as np

from . import ModelError

BITS = 12
LOW = 1.2
HIGH = 2.2
RATE = 1e6
HARMONICS = 9


def quantise(volts, bits=BITS, low=LOW, high=HIGH):
    """Ideal converter: codes 0 to 2^bits - 1 over low to high, read back at the middle of each step."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise ModelError("record to quantise is empty or holds a NaN")
    step = (high - low) / 2 ** bits
    codes = np.clip(np.floor((volts - low) / step), 0, 2 ** bits - 1)
    return low + (codes + 0.5) * step


def alias_bin(freq, count, rate=RATE):
    """The bin (0 to count/2) onto which a tone at freq folds in a record of count samples."""
    cycles = freq * count / rate
    if abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"{freq} Hz is not coherent with {count} samples at {rate} Hz")
    index = int(round(cycles)) % count
    return min(index, count - index)


def folded_density(freq, density, count, rate=RATE):
    """One-sided density at each bin of the record, summed over every image that the sampler folds."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or density.shape != freq.shape or not np.all(np.isfinite(density)):
        raise ModelError("noise density is empty, garbled or unlike its sweep")
    bins = np.arange(count // 2 + 1) * rate / count
    images = int(np.floor(freq[-1] / rate)) + 1
    folded = np.zeros_like(bins)
    for image in range(images + 1):
        for sign in (-1, 1):
            if image == 0 and sign < 0:
                continue
            at = image * rate + sign * bins
            inside = (at >= freq[0]) & (at <= freq[-1])
            folded[inside] += np.exp(np.interp(np.log(at[inside]), np.log(freq), np.log(density + 1e-300)))
    return bins, folded


def noise_record(bins, folded, count, rng, rate=RATE):
    """A record of count samples whose one-sided spectrum is the folded density, from rng."""
    power = folded * rate * count / 2
    spectrum = np.sqrt(power / 2) * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    spectrum[0] = 0
    spectrum[-1] = 0
    return np.fft.irfft(spectrum, n=count)


def tone(freq, amplitude, gain, count, rate=RATE):
    """Samples of a sine of amplitude at freq after a complex gain."""
    instants = np.arange(count) / rate
    return np.abs(gain) * amplitude * np.sin(2 * np.pi * freq * instants + np.angle(gain))


def spectrum(record):
    """Amplitude of each bin, 0 to count/2."""
    record = np.asarray(record, dtype=float)
    if record.size < 8 or not np.all(np.isfinite(record)):
        raise ModelError("record is short or holds a NaN")
    return np.abs(np.fft.rfft(record - record.mean())) * 2 / record.size


def _tone_power(record, cycles):
    amplitude = spectrum(record)
    if not 0 < cycles < amplitude.size - 1:
        raise ModelError(f"{cycles} cycles lie outside the record's bins")
    power = amplitude ** 2 / 2
    power[-1] /= 2
    return power


def sinad_db(record, cycles):
    """Tone power against all else but DC, from a coherent record holding cycles of it."""
    power = _tone_power(record, cycles)
    noise = power[1:].sum() - power[cycles]
    if noise <= 0:
        raise ModelError("record holds no noise beside its tone")
    return float(10 * np.log10(power[cycles] / noise))


def snr_db(record, cycles, harmonics=HARMONICS):
    """Tone power against noise alone.

    The bins of DC, the tone and its harmonics 2 to harmonics + 1, where
    they fold, are left out, and the noise in the other bins is scaled
    to the whole band."""
    power = _tone_power(record, cycles)
    count = np.asarray(record).size
    skipped = {0, cycles}
    for order in range(2, harmonics + 2):
        index = order * cycles % count
        skipped.add(min(index, count - index))
    kept = [index for index in range(power.size) if index not in skipped]
    noise = power[kept].sum() * (power.size - 1) / len(kept)
    if noise <= 0:
        raise ModelError("record holds no noise beside its tone")
    return float(10 * np.log10(power[cycles] / noise))
