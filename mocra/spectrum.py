import numpy as np

from mocra.spice import MeasureError

POINTS = 4096
SETTLE = 256
BAND_BINS = 33          # bins 0 to 32, 15.625 kHz at fs 2 MHz
LEFT_OUT = (0, 1, 2)    # the Hann window spreads DC into bins 1 and 2
FULL_SCALE = 1.0        # bitstream amplitude of a 0 dBFS tone


def check_bin(tone_bin):
    if not isinstance(tone_bin, (int, np.integer)) or isinstance(tone_bin, bool):
        raise MeasureError(f"the tone bin must be an integer, not {tone_bin!r}")
    if tone_bin < 5 or tone_bin % 2 == 0:
        raise MeasureError(f"the tone must sit on an odd bin of at least 5, not bin {tone_bin}")
    if 3 * tone_bin > BAND_BINS - 1:
        raise MeasureError(f"the third harmonic of bin {tone_bin} falls out of band, "
                           f"above bin {BAND_BINS - 1}")


def window():
    return np.hanning(POINTS + 1)[:-1]


def measure(samples, tone_bin):
    """SNDR, tone level and in-band noise of the last 4096 samples of a record."""
    check_bin(tone_bin)
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise MeasureError(f"a record must be one-dimensional, not of shape {record.shape}")
    if record.size < POINTS + SETTLE:
        raise MeasureError(f"a record of {record.size} samples is too short, "
                           f"{POINTS} after {SETTLE} settling periods are needed")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds a NaN or an infinity")

    # SPECTRUM
    tail = record[-POINTS:]
    tail = tail - tail.mean()
    shape = window()
    power = np.abs(np.fft.rfft(tail * shape)) ** 2
    norm = POINTS * np.sum(shape ** 2)

    # The tone's three bins carry its power, and the 27 bins left in band are
    # scaled to all 33 at their mean density.
    tone_bins = (tone_bin - 1, tone_bin, tone_bin + 1)
    counted = [index for index in range(BAND_BINS) if index not in LEFT_OUT and index not in tone_bins]
    tone = power[list(tone_bins)].sum()
    noise = power[counted].sum() * BAND_BINS / len(counted)
    if noise <= 0.0:
        raise MeasureError("the record holds no noise in band, so no SNDR can be taken")
    if tone <= 0.0:
        raise MeasureError(f"the record holds no tone on bin {tone_bin}")
    amplitude = 2.0 * np.sqrt(tone / norm)
    full_scale_power = FULL_SCALE ** 2 / 2
    return {"sndr_db": 10 * np.log10(tone / noise),
            "tone_dbfs": 20 * np.log10(amplitude / FULL_SCALE),
            "noise_dbfs": 10 * np.log10(2.0 * noise / norm / full_scale_power)}


def tone_frequency(tone_bin, fs):
    return tone_bin * fs / POINTS
