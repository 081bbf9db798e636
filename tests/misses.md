# Listed misses

A test case that fails on the current design stays in the suite as a strict expected failure (pytest `xfail(strict=True)`) and is named here with its reason. tests/run.sh counts such a case as a miss only when this file names its test function, and as a failure when it is not named or when it starts to pass.

| test | reason |
| --- | --- |
| test_the_simulated_unit_follows_the_body_tc1 (tests/test_res_temperature.py) | ngspice 45 applies no tc1 or tc2 to a resistor whose value is an expression, and the kit's res_xhigh_po body is written that way, so the simulated unit reads the same at 27 C and 85 C where the model card asks for about 14 % less (google/skywater-pdk issue 169). The kit's model files are not ours to change. Until a bench corrects for it, every resistor figure that signoff simulates away from 27 C misses the body's temperature term. |
