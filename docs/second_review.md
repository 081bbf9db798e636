# Second review of the plan

The second review (issue 5) filed four cases against the plan from a reading only. The trim banks, integrators, OTAs, comparator and modulator are not built yet, so we checked each case on one device, on a resistor chain with real switches, or on the budget arithmetic. Device runs use the combined kit library at ss, -40 C and 1.08 V. Each deck in benches/review was copied into its own folder made by `mktemp -d` and run there with one thread as `ngspice -b DECK`. The arithmetic is `python3 benches/review/noise_budget.py`.

All four cases hold. None of the parts concerned exists, so each rule below belongs in that part's pending row until the part is built and a bench holds it.

| case | check run | figure found | holds | rule the part must meet |
| --- | --- | --- | --- | --- |
| 1, calibration access | reasoning from the pin table and the loop | DOUT carries a few ratios of the loop coefficients, not four time constants | holds, part not built yet | dsm lets a calibration measure each of the four time constants through its own pins, and the trim bench finds its codes through those pins only |
| 2, DAC switch gate drive | `ngspice -b switch_ron.spice`, `ngspice -b dac_chain.spice` | W 5 um, L 0.35 um switch at 1.3 kOhm with its source at 0.27 V and 13.6 MOhm at 0.61 V. Rdac1 bank 0.3 % high at the AC bias and 31.5 % high at the 1.08 V pulse | holds, part not built yet | rc_error_pct of Rdac1 and Rdac2 is the larger-magnitude error of the AC and RZ-pulse measurements at the searched code, and every closed switch stays under 2 kOhm at its highest pulse source voltage at ss, -40 C, 1.08 V |
| 3, noise budget | `python3 noise_budget.py` | floor 53.9 uV, 10 dB allowance 17.1 uV, four 1 MOhm resistors 35.2 uV, 50 uV costs 2.7 dB at the median | holds, part not built yet | total input-referred circuit noise at most 17 uV rms in band at ss and -4 dBFS, which needs Rin1 and Rdac1 at most 235 kOhm and C1 at least 4.7 pF per side |
| 4, comparator input common mode | `ngspice -b input_pair.spice` | at 0.27 V the nfet carries 2.4 pA/um and the pfet 2.3 uA/um | holds, part not built yet | the comparator has a pfet input pair and is benched with its inputs at VCM, ss at -40 C and 1.08 V included |

## Calibration access

The top cell takes the four trim codes in and gives DOUT and DOUTB out. No other pin reaches an integrator. The trim bench reads each time constant from one integrator's gain at internal nodes, which a user's calibration cannot do.

With the loop closed, DOUT depends only on ratios of the loop coefficients, because a single-bit comparator reads only the sign of the second integrator's output. Scaling R2 and Rdac2 together scales that output and leaves its sign, and it reaches DOUT only through the resonator, whose conductance is about 8e-4 of the DAC's. TIN2 and TDAC2 cannot be told apart from DOUT. A replica RC outside the block would leave the 1.4 % mismatch between the time constants untrimmed, on top of 2.5 % of quantisation.

The dsm rule therefore asks for a path through pins that isolates each time constant, for example a test mode that opens the loop, holds the DAC decision and brings both integrator outputs out. It adds pins to the top cell, so the pin table of the architecture changes with it.

## DAC bank switches

We swept the source of one nfet_01v8_lvt switch with its gate at 1.08 V, its body on VSS and 10 mV across it. Both the W 2.0 um, L 0.5 um finger and the W 5 um, L 0.35 um device of DR1 were run.

| figure (`ngspice -b switch_ron.spice`) | W 2.0 um, L 0.5 um | W 5 um, L 0.35 um |
| --- | --- | --- |
| on-resistance, source at 0.27 V | 4.6 kOhm | 1.3 kOhm |
| on-resistance, source at 0.61 V | 29.9 MOhm | 13.6 MOhm |
| highest source voltage for 2 kOhm | 0.09 V | 0.31 V |

At 0.61 V the switch is 27 to 60 times the 0.5 MOhm of the 16-LSB segment, so it is open in effect. The loss is larger than the 0.47 V of gate drive alone suggests, because the source voltage also raises the threshold through the body. The 2 kOhm line is 0.2 % of a 1 MOhm Rdac1, the window's share for switch resistance.

The chain deck places the case's arrangement with ideal resistors (fixed part 625 kOhm, LSB 31 kOhm, the 16-LSB segment at the virtual ground at 0.27 V) and the W 5 um switches at the code that shorts 8, 4 and 1 LSB.

| figure (`ngspice -b dac_chain.spice`) | value |
| --- | --- |
| r_ideal, code with ideal switches | 1.183 MOhm |
| error_ac_pct, far end 10 mV above VCM | 0.3 % |
| error_pulse_pct, far end at 1.08 V | 31.5 % |
| v(xpulse.n5), node above the 16-LSB segment during the pulse | 0.53 V |

The node settles at 0.53 V rather than 0.61 V because the reopened segments take part of the drop, and the switches stay open there. The AC reading alone would pass rc_error while the pulse weight is 31 % off.

For reference, the W 5 um device with its source and body on VSS and its gate at 0.54 V gives 49 kOhm here (ron_dr1_ref), where DR1 quotes 93 kOhm. We did not find the bias behind the DR1 figure, and the difference changes no verdict.

## Noise budget

The script takes 0 dBFS at ss as 0.5 x 1.08 V = 0.54 V differential peak, and the four first-stage resistors at 85 C over 15.625 kHz with Rin equal to Rdac.

| figure (`python3 noise_budget.py`) | value |
| --- | --- |
| signal at -4 dBFS | 0.241 V rms |
| quantisation floor at the 73 dB median | 53.9 uV |
| allowance 10 dB under the floor | 17.1 uV |
| four 1 MOhm resistors | 35.2 uV |
| median SNDR with 17.1 uV, 35.2 uV, 50 uV of circuit noise | 72.6 dB, 71.5 dB, 70.3 dB |
| 70 dB record with the same noise | 69.8 dB, 69.2 dB, 68.4 dB |

The plan's 50 uV sits only 0.7 dB under the floor, not 10 dB. Holding the rule needs Rin1 and Rdac1 at most 235 kOhm if the resistors take the whole allowance, or 118 kOhm if OTA1 takes as much as the resistors. For the same time constant C1 grows from 1.1 pF to 4.7 pF per side (9.4 pF at 118 kOhm). At the plan's density the capacitor area grows from 3000 um2 to about 9700 um2 (18500 um2), and the DAC's peak current per side grows from 0.81 uA to 3.4 uA (6.9 uA).

If the budget is held at 35 uV instead, the median falls 1.5 dB to 71.5 dB and a 70 dB record to 69.2 dB, before OTA1 and the resonator add anything. Either choice must be written into the noise sizing before the trim banks are sized in step 4.

## Comparator input common mode

The resonator's far end is OTA2's output, so the plan's rule that every far end sits at VCM puts the comparator's inputs at about 0.27 V. We biased one W 2.0 um, L 0.5 um device of each type at that gate voltage, with its drain where reset leaves it. The nfet source sits 0.05 V above ground at the tail, and the pfet source 0.05 V under VDD with its n-well tied to it.

| figure (`ngspice -b input_pair.spice`) | nfet_01v8_lvt | pfet_01v8_lvt |
| --- | --- | --- |
| current per um of width (idn_per_um, idp_per_um) | 2.4 pA | 2.3 uA |
| time to move 10 fF by 0.5 V (tn_integrate, tp_integrate) | 1.0 ms | 1.1 ns |

Against the 250 ns available, an nfet pair cannot decide and a pfet pair can. The nfet needs its gates at 0.67 V to carry 1 uA/um (vin_nfet_1u), so a comparator benched near mid-supply would pass its own run and fail in the loop.
