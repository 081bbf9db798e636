"""Input-referred noise budget of the first integrator at the ss corner."""

import numpy as np

BOLTZMANN = 1.380649e-23

# SS CORNER AND LOOP
vdd = 1.08
duty = 0.5
temperature = 85.0 + 273.15
band = 2e6 / (2 * 64)
amplitude_dbfs = -4.0
sndr_median_db = 73.0
sndr_low_record_db = 70.0
margin_db = 10.0
vcm = vdd / 4

# PLAN VALUES AT 1 MOHM
resistor = 1e6
resistor_count = 4
c1 = 1.1e-12
c2 = 0.5e-12
cap_area_um2 = 3000.0


def sndr_with(noise_rms, sndr_db, signal_rms):
    quantisation_rms = signal_rms / 10 ** (sndr_db / 20)
    total = np.hypot(quantisation_rms, noise_rms)
    return 20 * np.log10(signal_rms / total)


# FLOOR AND ALLOWANCE
full_scale_peak = duty * vdd
signal_rms = full_scale_peak * 10 ** (amplitude_dbfs / 20) / np.sqrt(2)
floor_rms = signal_rms / 10 ** (sndr_median_db / 20)
allowance_rms = floor_rms / 10 ** (margin_db / 20)

print(f"full_scale_peak_v   {full_scale_peak:.4f}")
print(f"signal_rms_v        {signal_rms:.4f}")
print(f"floor_rms_uv        {floor_rms * 1e6:.1f}")
print(f"allowance_rms_uv    {allowance_rms * 1e6:.1f}")

# RESISTOR NOISE
# With Rin equal to Rdac, each DAC resistor refers to the input as one more 4kTR.
density = 4 * BOLTZMANN * temperature * resistor
resistor_rms = np.sqrt(resistor_count * density * band)
print(f"resistor_rms_uv     {resistor_rms * 1e6:.1f}")

# RESISTANCE FOR THE 10 DB RULE
# The shares are the whole allowance, and half of it with OTA1 at the resistors' level.
share = np.array([1.0, 0.5])
resistor_needed = resistor * share * (allowance_rms / resistor_rms) ** 2
c1_needed = c1 * resistor / resistor_needed
cap_total = 2 * (c1_needed + c2)
area_needed = cap_area_um2 * cap_total / (2 * (c1 + c2))
dac_peak = (vdd - vcm) / resistor_needed
for index in range(share.size):
    print(f"share {share[index]:.1f}: rin_rdac_kohm {resistor_needed[index] / 1e3:.0f}"
          f"  c1_pf {c1_needed[index] * 1e12:.2f}"
          f"  cap_area_um2 {area_needed[index]:.0f}"
          f"  dac_peak_ua {dac_peak[index] * 1e6:.2f}")
print(f"dac_peak_ua_plan    {(vdd - vcm) / resistor * 1e6:.2f}")

# SNDR AGAINST THE TOTAL CIRCUIT NOISE
noise = np.array([allowance_rms, resistor_rms, 50e-6])
median = sndr_with(noise, sndr_median_db, signal_rms)
low_record = sndr_with(noise, sndr_low_record_db, signal_rms)
for index in range(noise.size):
    print(f"noise_uv {noise[index] * 1e6:5.1f}: median_db {median[index]:.2f}"
          f"  cost_db {sndr_median_db - median[index]:.2f}"
          f"  record_70_db {low_record[index]:.2f}")
