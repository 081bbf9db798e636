# Listed misses

A test case that fails on the current design stays in the suite as a strict expected failure (pytest `xfail(strict=True)`) and is named here with its reason. tests/run.sh counts such a case as a miss only when this file names its test function, and as a failure when it is not named or when it starts to pass.

| test | reason |
| --- | --- |
| test_the_simulated_unit_follows_the_body_tc1 (tests/test_res_temperature.py) | ngspice 45 applies no tc1 or tc2 to a resistor whose value is an expression, and the kit's res_xhigh_po body is written that way, so the simulated unit reads the same at 27 C and 85 C where the model card asks for about 14 % less (the SkyWater PDK report "ngspice does not apply tc1, tc2 to resistors with equation for r"). The kit's model files are not ours to change. Until a bench corrects for it, every resistor figure that signoff simulates away from 27 C misses the body's temperature term. |
| test_the_pulse_term_takes_the_dac_resistors_noise_gain (tests/test_search_bench.py) | The pulse reading of Rdac1 C1 and Rdac2 C2 removes the OTA's term with the noise gain of Rin1 and R2, where the pulse's charge sees the DAC resistor's own, Rdac (Gt + Gl) over the unity-gain frequency. For Rdac2 C2 that left the term 17.7 ns short at tt, 27 C on the banks with L 0.15 um switches (2dd5ba0), which offset the over-correction that trim_2's own delay puts in the w^2 slope (docs/trim_search.md, Method error). Rdac1 equals Rin1 in the design, so Rdac1 C1 is not moved. Correcting the gain alone read Rdac2 C2 about 0.4 % low there, so it waits for the banks' own delays to be taken out as well. The decomposition has not been run again on the banks with L 0.35 um switches. |
| test_the_unity_gain_by_hand_is_within_a_quarter_of_the_bench (tests/test_ota_bench.py) | The hand model of the loop's unity-gain frequency (the Miller integrator's gm1 / Cc through the feedback capacitor's divider against the pair's gate, with the second pole of gm2 against the output device's gate and the series feedback capacitor) reads 16.5 MHz for OTA1 and 20.0 MHz for OTA2 where the bench reads 13.1 MHz and 15.6 MHz on the schematics at tt, 27 C, 26 % and 28 % high against a 25 % bound. The output devices' overlap capacitance, which adds to the Miller capacitor and which the operating point does not report, is the likely part left out. The DC gain by hand agrees within 0.01 dB. |
