# Crossings

The block benches run once at each crossing of process, supply, temperature and passives
that the three sign-off corners leave out (`signoff/crossings.toml`). Typed out by `tools/crossings.py`
from `signoff sim signoff/crossings.toml ota switch trim clock shifter comp startup --corner ff_hot_low,ss_hot,ff_cold,ss_fast_passives,ff_slow_passives --samples 0 --out build/signoff/crossings -j 2`; schematic view, mismatch off.

## Rows

The worst of each row over the crossings, and where it fell.

| Row | Worst | Where | Over the crossings | Verdict |
|---|---|---|---|---|
| bias_startup | 0 us (at most 100) | ff_hot_low tramp=1e-05 | 10 values from 0 to 0 | met |
| clock_current | 2.12347 uA (at most 3) | ff_slow_passives | 5 values from 1.5465 to 2.1235 | met |
| clock_early_late | 15.472 ns (at least 5) | ff_cold temp=-40 | 10 values from 15.472 to 33.416 | met |
| clock_nonoverlap | 30.365 ns (at least 10) | ff_cold temp=-40 | 10 values from 30.365 to 61.615 | met |
| comp_kickback | 0.409151 mV (at most 0.5) | ff_cold | 5 values from 0.19062 to 0.40915 | met |
| comp_resolve | 141.5 ns (at most 200) | ss_hot | 5 values from 99.56 to 141.5 | met |
| comp_trip | -0.01 mV (at least -0.5, at most 0.5) | ff_hot_low | 5 values from -0.01 to 0.01 | met |
| offset_gain_ota1 | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| offset_gain_ota2 | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| offset_gain_ota3 | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| offset_gain_ota4 | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| ota4_gain | 78.2372 dB (at least 70) | ff_hot_low | 5 values from 78.237 to 87.308 | met |
| ota_current | 8.81347 uA (at most 5) | ff_hot_low | 5 values from 6.546 to 8.8135, 5 outside | missed |
| ota_flicker_noise | 1020.36 nV/rtHz (at most 1000) | ss_hot | 5 values from 670.3 to 1020.4, 1 outside | missed |
| ota_gain | 77.3238 dB (at least 70) | ff_hot_low | 5 values from 77.324 to 87.205 | met |
| ota_thermal_noise | 33.3318 nV/rtHz (at most 40) | ss_hot | 5 values from 20.295 to 33.332 | met |
| shifter_delay_down | 3.956 ns (at most 100) | ss_hot temp=85 | 10 values from 2.564 to 3.956 | met |
| shifter_delay_up | 5.712 ns (at most 100) | ss_hot temp=85 | 10 values from 2.564 to 5.712 | met |
| shifter_down_high_vddd | 2.951 ns (at most 100) | ss_hot vddd=1.32 | 5 values from 2.541 to 2.951 | met |
| shifter_up_high_vdda | 5.186 ns (at most 100) | ss_hot vdd=3.6 | 5 values from 2.564 to 5.186 | met |
| switch_ron | 11.2875 kOhm (at most 20) | ss_hot temp=85 | 10 values from 4.1526 to 11.287 | met |
| trim_dnl | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| trim_out_down | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| trim_out_step | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |
| trim_out_up | 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more |  | see build/signoff/crossings/spec/trim/ss_fast_passives/run.log | not measured |

## Misses and failed runs

- ota_flicker_noise: missed, 1020.36 nV/rtHz (at most 1000) at ss_hot
- ota_current: missed, 8.81347 uA (at most 5) at ff_hot_low
- trim_dnl: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- trim_out_up: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- trim_out_down: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- trim_out_step: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- offset_gain_ota1: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- offset_gain_ota2: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- offset_gain_ota3: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- offset_gain_ota4: not measured, 1 of 5 runs gave no value: at ss_fast_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more
- trim at ss_fast_passives: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/signoff/crossings/spec/trim/ss_fast_passives/run.log

## Every figure

| Bench | Figure | ff_cold | ff_cold temp=-40 | ff_cold temp=85 | ff_cold tramp=0.001 | ff_cold tramp=1e-05 | ff_cold vdd=3.6 | ff_cold vddd=1.32 | ff_hot_low | ff_hot_low temp=-40 | ff_hot_low temp=85 | ff_hot_low tramp=0.001 | ff_hot_low tramp=1e-05 | ff_hot_low vdd=3.6 | ff_hot_low vddd=1.32 | ff_slow_passives | ff_slow_passives temp=-40 | ff_slow_passives temp=85 | ff_slow_passives tramp=0.001 | ff_slow_passives tramp=1e-05 | ff_slow_passives vdd=3.6 | ff_slow_passives vddd=1.32 | ss_fast_passives | ss_fast_passives temp=-40 | ss_fast_passives temp=85 | ss_fast_passives tramp=0.001 | ss_fast_passives tramp=1e-05 | ss_fast_passives vdd=3.6 | ss_fast_passives vddd=1.32 | ss_hot | ss_hot temp=-40 | ss_hot temp=85 | ss_hot tramp=0.001 | ss_hot tramp=1e-05 | ss_hot vdd=3.6 | ss_hot vddd=1.32 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clock | early_late_ns | 15.472 | 15.472 | 24.758 |  |  |  |  | 30.18 | 18.851 | 30.18 |  |  |  |  | 24.741 | 15.483 | 24.741 |  |  |  |  | 20.938 | 20.938 | 33.416 |  |  |  |  | 33.398 | 20.921 | 33.398 |  |  |  |  |
| clock | iavg | -2.0617e-06 | -2.0617e-06 | -2.1239e-06 |  |  |  |  | -1.6981e-06 | -1.6383e-06 | -1.6981e-06 |  |  |  |  | -2.1235e-06 | -2.0607e-06 | -2.1235e-06 |  |  |  |  | -1.5465e-06 | -1.5465e-06 | -1.5994e-06 |  |  |  |  | -1.5997e-06 | -1.5465e-06 | -1.5997e-06 |  |  |  |  |
| clock | idd_ua | 2.0617 | 2.0617 | 2.1239 |  |  |  |  | 1.6981 | 1.6383 | 1.6981 |  |  |  |  | 2.1235 | 2.0607 | 2.1235 |  |  |  |  | 1.5465 | 1.5465 | 1.5994 |  |  |  |  | 1.5997 | 1.5465 | 1.5997 |  |  |  |  |
| clock | nonoverlap_ns | 30.365 | 30.365 | 43.958 |  |  |  |  | 56.043 | 39.36 | 56.043 |  |  |  |  | 43.957 | 30.365 | 43.957 |  |  |  |  | 43.422 | 43.422 | 61.615 |  |  |  |  | 61.615 | 43.421 | 61.615 |  |  |  |  |
| clock | p1_off_a | 3.5168e-06 | 3.5168e-06 | 3.5234e-06 |  |  |  |  | 3.5283e-06 | 3.5204e-06 | 3.5283e-06 |  |  |  |  | 3.5235e-06 | 3.5168e-06 | 3.5235e-06 |  |  |  |  | 3.5247e-06 | 3.5247e-06 | 3.534e-06 |  |  |  |  | 3.5342e-06 | 3.5248e-06 | 3.5342e-06 |  |  |  |  |
| clock | p1_off_b | 3.5094e-06 | 3.5094e-06 | 3.5117e-06 |  |  |  |  | 3.514e-06 | 3.5112e-06 | 3.514e-06 |  |  |  |  | 3.5118e-06 | 3.5094e-06 | 3.5118e-06 |  |  |  |  | 3.5134e-06 | 3.5134e-06 | 3.5166e-06 |  |  |  |  | 3.5168e-06 | 3.5136e-06 | 3.5168e-06 |  |  |  |  |
| clock | p1_off_c | 3.5323e-06 | 3.5323e-06 | 3.5482e-06 |  |  |  |  | 3.5586e-06 | 3.5393e-06 | 3.5586e-06 |  |  |  |  | 3.5483e-06 | 3.5324e-06 | 3.5483e-06 |  |  |  |  | 3.5457e-06 | 3.5457e-06 | 3.5675e-06 |  |  |  |  | 3.5677e-06 | 3.5458e-06 | 3.5677e-06 |  |  |  |  |
| clock | p1_off_d | 3.5248e-06 | 3.5248e-06 | 3.5364e-06 |  |  |  |  | 3.5441e-06 | 3.5301e-06 | 3.5441e-06 |  |  |  |  | 3.5365e-06 | 3.5249e-06 | 3.5365e-06 |  |  |  |  | 3.5344e-06 | 3.5344e-06 | 3.55e-06 |  |  |  |  | 3.5502e-06 | 3.5345e-06 | 3.5502e-06 |  |  |  |  |
| clock | p1_on_a | 2.5921e-06 | 2.5921e-06 | 2.6402e-06 |  |  |  |  | 2.6733e-06 | 2.6146e-06 | 2.6733e-06 |  |  |  |  | 2.6402e-06 | 2.5921e-06 | 2.6402e-06 |  |  |  |  | 2.6296e-06 | 2.6296e-06 | 2.6948e-06 |  |  |  |  | 2.6948e-06 | 2.6296e-06 | 2.6948e-06 |  |  |  |  |
| clock | p1_on_b | 2.5797e-06 | 2.5797e-06 | 2.6205e-06 |  |  |  |  | 2.6492e-06 | 2.5994e-06 | 2.6492e-06 |  |  |  |  | 2.6205e-06 | 2.5797e-06 | 2.6205e-06 |  |  |  |  | 2.6117e-06 | 2.6117e-06 | 2.6667e-06 |  |  |  |  | 2.6667e-06 | 2.6117e-06 | 2.6667e-06 |  |  |  |  |
| clock | p1_on_c | 2.6018e-06 | 2.6018e-06 | 2.6555e-06 |  |  |  |  | 2.6928e-06 | 2.627e-06 | 2.6928e-06 |  |  |  |  | 2.6555e-06 | 2.6018e-06 | 2.6555e-06 |  |  |  |  | 2.6439e-06 | 2.6439e-06 | 2.7173e-06 |  |  |  |  | 2.7174e-06 | 2.644e-06 | 2.7174e-06 |  |  |  |  |
| clock | p1_on_d | 2.5904e-06 | 2.5904e-06 | 2.6376e-06 |  |  |  |  | 2.6708e-06 | 2.613e-06 | 2.6708e-06 |  |  |  |  | 2.6376e-06 | 2.5904e-06 | 2.6376e-06 |  |  |  |  | 2.6272e-06 | 2.6272e-06 | 2.6913e-06 |  |  |  |  | 2.6913e-06 | 2.6272e-06 | 2.6913e-06 |  |  |  |  |
| clock | p2_off_a | 2.5064e-06 | 2.5064e-06 | 2.5087e-06 |  |  |  |  | 2.5102e-06 | 2.5075e-06 | 2.5102e-06 |  |  |  |  | 2.5087e-06 | 2.5065e-06 | 2.5087e-06 |  |  |  |  | 2.509e-06 | 2.509e-06 | 2.5121e-06 |  |  |  |  | 2.5122e-06 | 2.5091e-06 | 2.5122e-06 |  |  |  |  |
| clock | p2_off_b | 2.5175e-06 | 2.5175e-06 | 2.5259e-06 |  |  |  |  | 2.5312e-06 | 2.521e-06 | 2.5312e-06 |  |  |  |  | 2.5259e-06 | 2.5175e-06 | 2.5259e-06 |  |  |  |  | 2.5252e-06 | 2.5252e-06 | 2.5372e-06 |  |  |  |  | 2.5372e-06 | 2.5252e-06 | 2.5372e-06 |  |  |  |  |
| clock | p2_off_c | 2.5375e-06 | 2.5375e-06 | 2.5579e-06 |  |  |  |  | 2.5704e-06 | 2.5455e-06 | 2.5704e-06 |  |  |  |  | 2.558e-06 | 2.5375e-06 | 2.558e-06 |  |  |  |  | 2.551e-06 | 2.551e-06 | 2.5783e-06 |  |  |  |  | 2.5783e-06 | 2.551e-06 | 2.5783e-06 |  |  |  |  |
| clock | p2_off_d | 2.5493e-06 | 2.5493e-06 | 2.5765e-06 |  |  |  |  | 2.5932e-06 | 2.56e-06 | 2.5932e-06 |  |  |  |  | 2.5766e-06 | 2.5494e-06 | 2.5766e-06 |  |  |  |  | 2.5682e-06 | 2.5682e-06 | 2.6051e-06 |  |  |  |  | 2.6051e-06 | 2.5683e-06 | 2.6051e-06 |  |  |  |  |
| clock | p2_on_a | 3.5702e-06 | 3.5702e-06 | 3.605e-06 |  |  |  |  | 3.6292e-06 | 3.5868e-06 | 3.6292e-06 |  |  |  |  | 3.6051e-06 | 3.5703e-06 | 3.6051e-06 |  |  |  |  | 3.5974e-06 | 3.5974e-06 | 3.6443e-06 |  |  |  |  | 3.6445e-06 | 3.5975e-06 | 3.6445e-06 |  |  |  |  |
| clock | p2_on_b | 3.578e-06 | 3.578e-06 | 3.6174e-06 |  |  |  |  | 3.6445e-06 | 3.5966e-06 | 3.6445e-06 |  |  |  |  | 3.6175e-06 | 3.5781e-06 | 3.6175e-06 |  |  |  |  | 3.6093e-06 | 3.6093e-06 | 3.6627e-06 |  |  |  |  | 3.6628e-06 | 3.6094e-06 | 3.6628e-06 |  |  |  |  |
| clock | p2_on_c | 3.5839e-06 | 3.5839e-06 | 3.6276e-06 |  |  |  |  | 3.6566e-06 | 3.6034e-06 | 3.6566e-06 |  |  |  |  | 3.6277e-06 | 3.5839e-06 | 3.6277e-06 |  |  |  |  | 3.6156e-06 | 3.6156e-06 | 3.6741e-06 |  |  |  |  | 3.6742e-06 | 3.6157e-06 | 3.6742e-06 |  |  |  |  |
| clock | p2_on_d | 3.5916e-06 | 3.5916e-06 | 3.6398e-06 |  |  |  |  | 3.6715e-06 | 3.613e-06 | 3.6715e-06 |  |  |  |  | 3.6399e-06 | 3.5917e-06 | 3.6399e-06 |  |  |  |  | 3.6273e-06 | 3.6273e-06 | 3.6921e-06 |  |  |  |  | 3.6922e-06 | 3.6274e-06 | 3.6922e-06 |  |  |  |  |
| clock | skew_ns | 12.407 | 12.407 | 19.679 |  |  |  |  | 24.053 | 15.191 | 24.053 |  |  |  |  | 19.679 | 12.407 | 19.679 |  |  |  |  | 17.957 | 17.957 | 28.093 |  |  |  |  | 28.093 | 17.958 | 28.093 |  |  |  |  |
| comp | i_en | -1.9856e-06 |  |  |  |  |  |  | -1.1027e-06 |  |  |  |  |  |  | -2.1746e-06 |  |  |  |  |  |  | -8.6984e-07 |  |  |  |  |  |  | -9.3663e-07 |  |  |  |  |  |  |
| comp | i_off | 1.9792e-11 |  |  |  |  |  |  | -1.2084e-10 |  |  |  |  |  |  | -1.9975e-10 |  |  |  |  |  |  | 5.6132e-11 |  |  |  |  |  |  | 3.0274e-11 |  |  |  |  |  |  |
| comp | idd_en_ua | 1.9856 |  |  |  |  |  |  | 1.1027 |  |  |  |  |  |  | 2.1746 |  |  |  |  |  |  | 0.86984 |  |  |  |  |  |  | 0.93663 |  |  |  |  |  |  |
| comp | idd_off_na | -0.019792 |  |  |  |  |  |  | 0.12084 |  |  |  |  |  |  | 0.19975 |  |  |  |  |  |  | -0.056132 |  |  |  |  |  |  | -0.030274 |  |  |  |  |  |  |
| comp | kick_n | 0.00040915 |  |  |  |  |  |  | 0.00028107 |  |  |  |  |  |  | 0.00024104 |  |  |  |  |  |  | 0.00025121 |  |  |  |  |  |  | 0.00019061 |  |  |  |  |  |  |
| comp | kick_p | 0.00040914 |  |  |  |  |  |  | 0.00028114 |  |  |  |  |  |  | 0.00024381 |  |  |  |  |  |  | 0.00025124 |  |  |  |  |  |  | 0.00019061 |  |  |  |  |  |  |
| comp | kickback_mv | 0.40915 |  |  |  |  |  |  | 0.28114 |  |  |  |  |  |  | 0.24381 |  |  |  |  |  |  | 0.25124 |  |  |  |  |  |  | 0.19062 |  |  |  |  |  |  |
| comp | resolve_ns | 126.62 |  |  |  |  |  |  | 99.56 |  |  |  |  |  |  | 139.18 |  |  |  |  |  |  | 129.09 |  |  |  |  |  |  | 141.5 |  |  |  |  |  |  |
| comp | strobe_delay_ns | 3.26 |  |  |  |  |  |  | 5.68 |  |  |  |  |  |  | 5.33 |  |  |  |  |  |  | 4.4 |  |  |  |  |  |  | 7.4 |  |  |  |  |  |  |
| comp | t_latch | 5.3006e-05 |  |  |  |  |  |  | 5.3008e-05 |  |  |  |  |  |  | 5.3008e-05 |  |  |  |  |  |  | 5.3007e-05 |  |  |  |  |  |  | 5.301e-05 |  |  |  |  |  |  |
| comp | t_out | 5.3132e-05 |  |  |  |  |  |  | 5.3108e-05 |  |  |  |  |  |  | 5.3147e-05 |  |  |  |  |  |  | 5.3136e-05 |  |  |  |  |  |  | 5.3151e-05 |  |  |  |  |  |  |
| comp | t_strobe | 5.3002e-05 |  |  |  |  |  |  | 5.3002e-05 |  |  |  |  |  |  | 5.3002e-05 |  |  |  |  |  |  | 5.3002e-05 |  |  |  |  |  |  | 5.3002e-05 |  |  |  |  |  |  |
| comp | trip_mv | -0.01 |  |  |  |  |  |  | -0.01 |  |  |  |  |  |  | -0.01 |  |  |  |  |  |  | 0.01 |  |  |  |  |  |  | -0.01 |  |  |  |  |  |  |
| ota | beta_gbw_mhz | 1.216 |  |  |  |  |  |  | 1.0097 |  |  |  |  |  |  | 0.75547 |  |  |  |  |  |  | 1.2067 |  |  |  |  |  |  | 0.754 |  |  |  |  |  |  |
| ota | beta_gbw_mhz_4 | 1.618 |  |  |  |  |  |  | 1.3537 |  |  |  |  |  |  | 1.0065 |  |  |  |  |  |  | 1.6016 |  |  |  |  |  |  | 1.0025 |  |  |  |  |  |  |
| ota | dc_gain_db | 88.04..88.04 |  |  |  |  |  |  | 86.974..86.974 |  |  |  |  |  |  | 86.955..86.955 |  |  |  |  |  |  | 87.857..87.857 |  |  |  |  |  |  | 86.683..86.683 |  |  |  |  |  |  |
| ota | dc_gain_db_4 | 88.003..88.003 |  |  |  |  |  |  | 86.911..86.911 |  |  |  |  |  |  | 86.97 |  |  |  |  |  |  | 87.803..87.803 |  |  |  |  |  |  | 86.671..86.671 |  |  |  |  |  |  |
| ota | fc1 | 1.216e+06 |  |  |  |  |  |  | 1.0097e+06 |  |  |  |  |  |  | 7.5547e+05 |  |  |  |  |  |  | 1.2067e+06 |  |  |  |  |  |  | 7.54e+05 |  |  |  |  |  |  |
| ota | fc2 | 1.1201e+07 |  |  |  |  |  |  | 9.0319e+06 |  |  |  |  |  |  | 6.5046e+06 |  |  |  |  |  |  | 1.1105e+07 |  |  |  |  |  |  | 6.5622e+06 |  |  |  |  |  |  |
| ota | fc5 | 1.618e+06 |  |  |  |  |  |  | 1.3537e+06 |  |  |  |  |  |  | 1.0064e+06 |  |  |  |  |  |  | 1.6016e+06 |  |  |  |  |  |  | 1.0025e+06 |  |  |  |  |  |  |
| ota | fc6 | 1.1751e+07 |  |  |  |  |  |  | 9.5295e+06 |  |  |  |  |  |  | 6.6245e+06 |  |  |  |  |  |  | 1.1639e+07 |  |  |  |  |  |  | 6.6789e+06 |  |  |  |  |  |  |
| ota | figures not printed | 6 |  |  |  |  |  |  | 6 |  |  |  |  |  |  | 6 |  |  |  |  |  |  | 6 |  |  |  |  |  |  | 6 |  |  |  |  |  |  |
| ota | gain_hi_db | 87.205 |  |  |  |  |  |  | 77.324 |  |  |  |  |  |  | 85.914 |  |  |  |  |  |  | 86.785 |  |  |  |  |  |  | 78.33 |  |  |  |  |  |  |
| ota | gain_hi_db_4 | 87.308 |  |  |  |  |  |  | 78.237 |  |  |  |  |  |  | 86.111 |  |  |  |  |  |  | 86.93 |  |  |  |  |  |  | 79.228 |  |  |  |  |  |  |
| ota | gain_lo_db | 87.57 |  |  |  |  |  |  | 80.985 |  |  |  |  |  |  | 86.377 |  |  |  |  |  |  | 86.595 |  |  |  |  |  |  | 84.086 |  |  |  |  |  |  |
| ota | gain_lo_db_4 | 87.546 |  |  |  |  |  |  | 80.786 |  |  |  |  |  |  | 86.365 |  |  |  |  |  |  | 86.585 |  |  |  |  |  |  | 84.024 |  |  |  |  |  |  |
| ota | idd_ua | 6.7386 |  |  |  |  |  |  | 8.8135 |  |  |  |  |  |  | 6.546 |  |  |  |  |  |  | 6.8508 |  |  |  |  |  |  | 6.6668 |  |  |  |  |  |  |
| ota | idd_ua_4 | 10.369 |  |  |  |  |  |  | 13.56 |  |  |  |  |  |  | 10.072 |  |  |  |  |  |  | 10.542 |  |  |  |  |  |  | 10.257 |  |  |  |  |  |  |
| ota | out_hi_v | 0.70001 |  |  |  |  |  |  | 0.69998 |  |  |  |  |  |  | 0.70001 |  |  |  |  |  |  | 0.69999 |  |  |  |  |  |  | 0.69998 |  |  |  |  |  |  |
| ota | out_lo_v | -0.69994 |  |  |  |  |  |  | -0.69994 |  |  |  |  |  |  | -0.69992 |  |  |  |  |  |  | -0.69995 |  |  |  |  |  |  | -0.69994 |  |  |  |  |  |  |
| ota | pc1 | -93.227 |  |  |  |  |  |  | -93.517 |  |  |  |  |  |  | -92.962 |  |  |  |  |  |  | -93.245 |  |  |  |  |  |  | -92.822 |  |  |  |  |  |  |
| ota | pc2 | -118.42 |  |  |  |  |  |  | -119.07 |  |  |  |  |  |  | -114.52 |  |  |  |  |  |  | -118.57 |  |  |  |  |  |  | -113.91 |  |  |  |  |  |  |
| ota | pc5 | -93.795 |  |  |  |  |  |  | -94.234 |  |  |  |  |  |  | -93.534 |  |  |  |  |  |  | -93.792 |  |  |  |  |  |  | -93.323 |  |  |  |  |  |  |
| ota | pc6 | -116.33 |  |  |  |  |  |  | -117.44 |  |  |  |  |  |  | -112.35 |  |  |  |  |  |  | -116.36 |  |  |  |  |  |  | -111.57 |  |  |  |  |  |  |
| ota | pm_deg | 61.584 |  |  |  |  |  |  | 60.934 |  |  |  |  |  |  | 65.479 |  |  |  |  |  |  | 61.431 |  |  |  |  |  |  | 66.091 |  |  |  |  |  |  |
| ota | pm_hold_deg | 61.584 |  |  |  |  |  |  | 60.934 |  |  |  |  |  |  | 65.479 |  |  |  |  |  |  | 61.431 |  |  |  |  |  |  | 66.091 |  |  |  |  |  |  |
| ota | pm_int_deg | 86.772 |  |  |  |  |  |  | 86.483 |  |  |  |  |  |  | 87.038 |  |  |  |  |  |  | 86.755 |  |  |  |  |  |  | 87.178 |  |  |  |  |  |  |
| ota | pm_int_deg_4 | 86.205 |  |  |  |  |  |  | 85.766 |  |  |  |  |  |  | 86.466 |  |  |  |  |  |  | 86.208 |  |  |  |  |  |  | 86.677 |  |  |  |  |  |  |
| ota | swing_gain_db | 87.205 |  |  |  |  |  |  | 77.324 |  |  |  |  |  |  | 85.914 |  |  |  |  |  |  | 86.595 |  |  |  |  |  |  | 78.33 |  |  |  |  |  |  |
| ota | swing_gain_db_4 | 87.308 |  |  |  |  |  |  | 78.237 |  |  |  |  |  |  | 86.111 |  |  |  |  |  |  | 86.585 |  |  |  |  |  |  | 79.228 |  |  |  |  |  |  |
| ota | ugf | 1.8965e+06 |  |  |  |  |  |  | 1.5736e+06 |  |  |  |  |  |  | 1.1787e+06 |  |  |  |  |  |  | 1.8824e+06 |  |  |  |  |  |  | 1.1767e+06 |  |  |  |  |  |  |
| ota | ugf4 | 2.5211e+06 |  |  |  |  |  |  | 2.1066e+06 |  |  |  |  |  |  | 1.5688e+06 |  |  |  |  |  |  | 2.4959e+06 |  |  |  |  |  |  | 1.5636e+06 |  |  |  |  |  |  |
| ota | ugf_mhz | 1.8965 |  |  |  |  |  |  | 1.5736 |  |  |  |  |  |  | 1.1787 |  |  |  |  |  |  | 1.8824 |  |  |  |  |  |  | 1.1767 |  |  |  |  |  |  |
| ota | ugf_mhz_4 | 2.5211 |  |  |  |  |  |  | 2.1066 |  |  |  |  |  |  | 1.5688 |  |  |  |  |  |  | 2.4959 |  |  |  |  |  |  | 1.5636 |  |  |  |  |  |  |
| shifter | dn_delay_ns |  | 2.564 | 2.648 |  |  | 2.564 | 2.564 |  | 3.008 | 3.116 |  |  | 3.143 | 2.541 |  | 2.571 | 2.662 |  |  | 2.662 | 2.662 |  | 3.782 | 3.933 |  |  | 3.769 | 2.932 |  | 3.781 | 3.956 |  |  | 3.915 | 2.951 |
| shifter | dn_in_f |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |
| shifter | dn_in_r |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |
| shifter | dn_out_f |  | 3.0101e-06 | 3.0102e-06 |  |  | 3.0101e-06 | 3.0101e-06 |  | 3.0105e-06 | 3.0106e-06 |  |  | 3.0106e-06 | 3.01e-06 |  | 3.0101e-06 | 3.0102e-06 |  |  | 3.0102e-06 | 3.0102e-06 |  | 3.0113e-06 | 3.0114e-06 |  |  | 3.0113e-06 | 3.0104e-06 |  | 3.0113e-06 | 3.0115e-06 |  |  | 3.0114e-06 | 3.0105e-06 |
| shifter | dn_out_r |  | 1.0018e-06 | 1.0019e-06 |  |  | 1.0018e-06 | 1.0018e-06 |  | 1.0022e-06 | 1.0023e-06 |  |  | 1.0021e-06 | 1.0021e-06 |  | 1.0018e-06 | 1.0019e-06 |  |  | 1.0019e-06 | 1.0019e-06 |  | 1.0031e-06 | 1.0029e-06 |  |  | 1.0029e-06 | 1.0025e-06 |  | 1.0031e-06 | 1.0029e-06 |  |  | 1.0027e-06 | 1.0026e-06 |
| shifter | ia_high |  | -5.4755e-13 | -1.5241e-10 |  |  | -5.4755e-13 | -5.4755e-13 |  | -1.6032e-13 | -1.1362e-10 |  |  | -1.5244e-10 | -1.1362e-10 |  | -5.608e-13 | -1.5242e-10 |  |  | -1.5242e-10 | -1.5242e-10 |  | -5.0566e-15 | -4.7361e-12 |  |  | -1.7125e-14 | -4.7726e-15 |  | -1.8635e-14 | -4.7436e-12 |  |  | -6.2731e-12 | -4.7469e-12 |
| shifter | ia_low |  | -5.4767e-13 | -1.5241e-10 |  |  | -5.4767e-13 | -5.4767e-13 |  | -1.6021e-13 | -1.1362e-10 |  |  | -1.5244e-10 | -1.1362e-10 |  | -5.6088e-13 | -1.5242e-10 |  |  | -1.5242e-10 | -1.5242e-10 |  | -5.063e-15 | -4.7361e-12 |  |  | -1.7069e-14 | -4.8691e-15 |  | -1.8618e-14 | -4.7438e-12 |  |  | -6.2731e-12 | -4.7465e-12 |
| shifter | id_high |  | -1.1484e-12 | -4.6567e-11 |  |  | -1.1484e-12 | -1.1484e-12 |  | -3.0025e-13 | -4.0096e-11 |  |  | -4.3275e-11 | -4.2673e-11 |  | -1.1484e-12 | -4.6567e-11 |  |  | -4.6567e-11 | -4.6567e-11 |  | -3.2866e-15 | -2.6756e-12 |  |  | -3.4151e-15 | -4.0127e-15 |  | -3.2865e-15 | -2.6756e-12 |  |  | -2.7146e-12 | -2.8478e-12 |
| shifter | id_low |  | -1.1484e-12 | -4.6567e-11 |  |  | -1.1484e-12 | -1.1484e-12 |  | -3.0025e-13 | -4.0096e-11 |  |  | -4.3275e-11 | -4.2673e-11 |  | -1.1484e-12 | -4.6567e-11 |  |  | -4.6567e-11 | -4.6567e-11 |  | -3.2866e-15 | -2.6756e-12 |  |  | -3.4152e-15 | -4.0127e-15 |  | -3.2865e-15 | -2.6756e-12 |  |  | -2.7146e-12 | -2.8478e-12 |
| shifter | idd_na |  | 0.0016961 | 0.19898 |  |  | 0.0016961 | 0.0016961 |  | 0.00046058 | 0.15372 |  |  | 0.19571 | 0.1563 |  | 0.0017093 | 0.19898 |  |  | 0.19898 | 0.19898 |  | 8.3496e-06 | 0.0074118 |  |  | 2.054e-05 | 8.8818e-06 |  | 2.1922e-05 | 0.0074194 |  |  | 0.0089877 | 0.0075947 |
| shifter | up_delay_ns |  | 2.564 | 3.187 |  |  | 2.564 | 2.564 |  | 3.558 | 4.144 |  |  | 3.763 | 3.616 |  | 2.702 | 3.287 |  |  | 3.287 | 3.287 |  | 4.836 | 5.518 |  |  | 4.555 | 3.854 |  | 4.976 | 5.712 |  |  | 5.186 | 4.839 |
| shifter | up_in_f |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |  | 3.0075e-06 | 3.0075e-06 |  |  | 3.0075e-06 | 3.0075e-06 |
| shifter | up_in_r |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |  | 1.0025e-06 | 1.0025e-06 |  |  | 1.0025e-06 | 1.0025e-06 |
| shifter | up_out_f |  | 3.0101e-06 | 3.0107e-06 |  |  | 3.0101e-06 | 3.0101e-06 |  | 3.0111e-06 | 3.0117e-06 |  |  | 3.0113e-06 | 3.0111e-06 |  | 3.0102e-06 | 3.0108e-06 |  |  | 3.0108e-06 | 3.0108e-06 |  | 3.0123e-06 | 3.013e-06 |  |  | 3.0121e-06 | 3.0114e-06 |  | 3.0125e-06 | 3.0132e-06 |  |  | 3.0127e-06 | 3.0124e-06 |
| shifter | up_out_r |  | 1.0035e-06 | 1.0036e-06 |  |  | 1.0035e-06 | 1.0035e-06 |  | 1.0041e-06 | 1.0042e-06 |  |  | 1.0043e-06 | 1.0036e-06 |  | 1.0036e-06 | 1.0037e-06 |  |  | 1.0037e-06 | 1.0037e-06 |  | 1.0049e-06 | 1.0049e-06 |  |  | 1.0049e-06 | 1.0041e-06 |  | 1.0049e-06 | 1.005e-06 |  |  | 1.005e-06 | 1.0042e-06 |
| startup | biasok_t |  |  |  | 0.00072998 | 1.0317e-05 |  |  |  |  |  | 0.0009241 | 1.6021e-05 |  |  |  |  |  | 0.00070482 | 1.0963e-05 |  |  |  |  |  | 0.00097286 | 1.8141e-05 |  |  |  |  |  | 0.00094435 | 1.8825e-05 |  |  |
| startup | biasok_us |  |  |  | 729.98 | 10.317 |  |  |  |  |  | 924.1 | 16.021 |  |  |  |  |  | 704.82 | 10.963 |  |  |  |  |  | 972.86 | 18.141 |  |  |  |  |  | 944.35 | 18.825 |  |  |
| startup | biasok_vdda |  |  |  | 2.6279..2.6279 | 3.6 |  |  |  |  |  | 2.7723..2.7723 | 3 |  |  |  |  |  | 2.5374..2.5374 | 3.6 |  |  |  |  |  | 2.9186 | 3 |  |  |  |  |  | 2.8331..2.8331 | 3 |  |  |
| startup | idd_ua |  |  |  | 2.3191 | 2.3191 |  |  |  |  |  | 2.6431 | 2.6431 |  |  |  |  |  | 2.0979 | 2.0979 |  |  |  |  |  | 2.1687 | 2.1687 |  |  |  |  |  | 2.0089 | 2.0089 |  |  |
| startup | iref_min |  |  |  | 2.523e-07 | 3.8219e-07 |  |  |  |  |  | 2.5034e-07 | 4.5103e-07 |  |  |  |  |  | 2.5016e-07 | 4.9522e-07 |  |  |  |  |  | 2.5085e-07 | 5.0387e-07 |  |  |  |  |  | 2.5005e-07 | 2.941e-07 |  |  |
| startup | iref_ua |  |  |  | 0.5194 | 0.5194 |  |  |  |  |  | 0.67614 | 0.67614 |  |  |  |  |  | 0.50342 | 0.50342 |  |  |  |  |  | 0.52998 | 0.52998 |  |  |  |  |  | 0.51438 | 0.51438 |  |  |
| startup | t90 |  |  |  | 0.0009 | 9e-06 |  |  |  |  |  | 0.0009 | 9e-06 |  |  |  |  |  | 0.0009 | 9e-06 |  |  |  |  |  | 0.0009 | 9e-06 |  |  |  |  |  | 0.0009 | 9e-06 |  |  |
| startup | t_half |  |  |  | 0.00025457 | 5.8455e-06 |  |  |  |  |  | 0.00026937 | 7.1279e-06 |  |  |  |  |  | 0.00022962 | 6.2927e-06 |  |  |  |  |  | 0.00033921 | 7.2276e-06 |  |  |  |  |  | 0.00031064 | 7.7123e-06 |  |  |
| startup | t_start_us |  |  |  | 0 | 0 |  |  |  |  |  | 0 | 0 |  |  |  |  |  | 0 | 0 |  |  |  |  |  | 0 | 0 |  |  |  |  |  | 0 | 0 |  |  |
| switch | ron_kohm |  | 4.1526 | 5.4548 |  |  |  |  |  | 5.8823 | 7.249 |  |  |  |  |  | 4.1526 | 5.4548 |  |  |  |  |  | 9.6957 | 11.287 |  |  |  |  |  | 9.6957 | 11.287 |  |  |  |  |
| switch | ron_mid_kohm |  | 3.1252 | 4.8041 |  |  |  |  |  | 4.2214 | 6.4526 |  |  |  |  |  | 3.1252 | 4.8041 |  |  |  |  |  | 6.2466 | 9.4658 |  |  |  |  |  | 6.2466 | 9.4658 |  |  |  |  |
| trim | branch_max_ua | 1.0696 |  |  |  |  |  |  | 1.4068 |  |  |  |  |  |  | 1.0423 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.0494 |  |  |  |  |  |  |
| trim | branch_min_ua | 1.0692 |  |  |  |  |  |  | 1.4065 |  |  |  |  |  |  | 1.0419 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.0492 |  |  |  |  |  |  |
| trim | dnl_max_lsb | 0.0071873 |  |  |  |  |  |  | 0.0071765 |  |  |  |  |  |  | 0.0075083 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.0071834 |  |  |  |  |  |  |
| trim | halfstep_lsb | -0.50015 |  |  |  |  |  |  | -0.49989 |  |  |  |  |  |  | -0.49994 |  |  |  |  |  |  |  |  |  |  |  |  |  | -0.50005 |  |  |  |  |  |  |
| trim | halfstep_mv | -0.2327 |  |  |  |  |  |  | -0.35957 |  |  |  |  |  |  | -0.35601 |  |  |  |  |  |  |  |  |  |  |  |  |  | -0.358 |  |  |  |  |  |  |
| trim | idd_ua | 0.95917 |  |  |  |  |  |  | 1.2318 |  |  |  |  |  |  | 0.92678 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.93107 |  |  |  |  |  |  |
| trim | offset_code0_mv | -7.482 |  |  |  |  |  |  | -11.536 |  |  |  |  |  |  | -11.441 |  |  |  |  |  |  |  |  |  |  |  |  |  | -11.479 |  |  |  |  |  |  |
| trim | offset_code16_mv | -0.035745 |  |  |  |  |  |  | -0.024015 |  |  |  |  |  |  | -0.044404 |  |  |  |  |  |  |  |  |  |  |  |  |  | -0.021479 |  |  |  |  |  |  |
| trim | offset_code31_mv | 6.9413 |  |  |  |  |  |  | 10.763 |  |  |  |  |  |  | 10.634 |  |  |  |  |  |  |  |  |  |  |  |  |  | 10.715 |  |  |  |  |  |  |
| trim | offset_gain_ota1 | 2.499 |  |  |  |  |  |  | 2.4989 |  |  |  |  |  |  | 2.4987 |  |  |  |  |  |  |  |  |  |  |  |  |  | 2.4987 |  |  |  |  |  |  |
| trim | offset_gain_ota2 | 1.2499 |  |  |  |  |  |  | 1.2499 |  |  |  |  |  |  | 1.2499 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.2499 |  |  |  |  |  |  |
| trim | offset_gain_ota3 | 1.2497 |  |  |  |  |  |  | 1.2496 |  |  |  |  |  |  | 1.2495 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.2495 |  |  |  |  |  |  |
| trim | offset_gain_ota4 | 1.0001 |  |  |  |  |  |  | 1.0002 |  |  |  |  |  |  | 1.0002 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.0002 |  |  |  |  |  |  |
| trim | out_code0_mv | 18.824 |  |  |  |  |  |  | 28.927 |  |  |  |  |  |  | 28.751 |  |  |  |  |  |  |  |  |  |  |  |  |  | 28.769 |  |  |  |  |  |  |
| trim | out_code16_mv | 0.21277 |  |  |  |  |  |  | 0.15709 |  |  |  |  |  |  | 0.26966 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.13477 |  |  |  |  |  |  |
| trim | out_code31_mv | -17.225 |  |  |  |  |  |  | -26.801 |  |  |  |  |  |  | -26.417 |  |  |  |  |  |  |  |  |  |  |  |  |  | -26.696 |  |  |  |  |  |  |
| trim | out_dnl_max_lsb | 0.0071874 |  |  |  |  |  |  | 0.0071768 |  |  |  |  |  |  | 0.0075085 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.0071837 |  |  |  |  |  |  |
| trim | out_gain | 2.4994 |  |  |  |  |  |  | 2.4992 |  |  |  |  |  |  | 2.4991 |  |  |  |  |  |  |  |  |  |  |  |  |  | 2.4991 |  |  |  |  |  |  |
| trim | out_step_mv | 1.1629 |  |  |  |  |  |  | 1.7977 |  |  |  |  |  |  | 1.7796 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.7892 |  |  |  |  |  |  |
| trim | step_min_lsb | 0.99626 |  |  |  |  |  |  | 0.99617 |  |  |  |  |  |  | 0.99614 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.99621 |  |  |  |  |  |  |
| trim | step_mv | 0.46527 |  |  |  |  |  |  | 0.7193 |  |  |  |  |  |  | 0.71209 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.71594 |  |  |  |  |  |  |
