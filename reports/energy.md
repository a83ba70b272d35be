# Wire energy under an ideal ramp

Written by `obwire check energy` from commit 2b3bc9f. Each extracted wire is driven at its root by an ideal ramp of VDD, at rise times from 0.01 to 1000 equivalent time constants, and ngspice integrates the power of every resistor until the slowest mode has decayed below 1e-09 of its start. The modal energy must match within 3 percent or 1 fJ, whichever is larger. The paper's first-order model (eq. 14) and its simplified form (eq. 15) are reported against the modal energy, without a bound.

| Wire | T / tau_eq | T (ps) | ngspice (fJ) | modal (fJ) | modal error | eq. 14 error | eq. 15 error | |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| met1_w0p14_l100 | 0.01 | 0.002652 | 12.9126 | 12.9125 | -0.000 % | +0.81 % | +0.64 % | pass |
| met1_w0p14_l100 | 0.0316228 | 0.008385 | 12.6515 | 12.6513 | -0.002 % | +2.16 % | +1.63 % | pass |
| met1_w0p14_l100 | 0.1 | 0.02652 | 12.0658 | 12.0655 | -0.003 % | +4.73 % | +3.09 % | pass |
| met1_w0p14_l100 | 0.316228 | 0.08385 | 10.9190 | 10.9183 | -0.006 % | +7.95 % | +3.29 % | pass |
| met1_w0p14_l100 | 1 | 0.2652 | 8.8178 | 8.8166 | -0.014 % | +8.99 % | -1.24 % | pass |
| met1_w0p14_l100 | 3.16228 | 0.8385 | 5.4636 | 5.4633 | -0.005 % | +5.41 % | -7.38 % | pass |
| met1_w0p14_l100 | 10 | 2.652 | 2.3129 | 2.3129 | -0.002 % | +1.64 % | -5.89 % | pass |
| met1_w0p14_l100 | 31.6228 | 8.385 | 0.7961 | 0.7961 | -0.000 % | +0.48 % | -2.41 % | pass |
| met1_w0p14_l100 | 100 | 26.52 | 0.2582 | 0.2582 | -0.000 % | +0.15 % | -0.82 % | pass |
| met1_w0p14_l100 | 316.228 | 83.85 | 0.0823 | 0.0823 | -0.000 % | +0.05 % | -0.27 % | pass |
| met1_w0p14_l100 | 1000 | 265.2 | 0.0261 | 0.0261 | -0.000 % | +0.01 % | -0.09 % | pass |
| met1_w0p14_l500 | 0.01 | 0.06623 | 64.4930 | 64.4927 | -0.000 % | +0.81 % | +0.64 % | pass |
| met1_w0p14_l500 | 0.0316228 | 0.2094 | 63.1889 | 63.1882 | -0.001 % | +2.16 % | +1.63 % | pass |
| met1_w0p14_l500 | 0.1 | 0.6623 | 60.2642 | 60.2625 | -0.003 % | +4.73 % | +3.09 % | pass |
| met1_w0p14_l500 | 0.316228 | 2.094 | 54.5362 | 54.5329 | -0.006 % | +7.95 % | +3.29 % | pass |
| met1_w0p14_l500 | 1 | 6.623 | 44.0418 | 44.0357 | -0.014 % | +8.99 % | -1.24 % | pass |
| met1_w0p14_l500 | 3.16228 | 20.94 | 27.2885 | 27.2870 | -0.005 % | +5.41 % | -7.38 % | pass |
| met1_w0p14_l500 | 10 | 66.23 | 11.5521 | 11.5520 | -0.001 % | +1.64 % | -5.89 % | pass |
| met1_w0p14_l500 | 31.6228 | 209.4 | 3.9762 | 3.9762 | -0.001 % | +0.48 % | -2.41 % | pass |
| met1_w0p14_l500 | 100 | 662.3 | 1.2897 | 1.2897 | -0.000 % | +0.15 % | -0.82 % | pass |
| met1_w0p14_l500 | 316.228 | 2094 | 0.4111 | 0.4111 | -0.000 % | +0.05 % | -0.27 % | pass |
| met1_w0p14_l500 | 1000 | 6623 | 0.1303 | 0.1303 | +0.000 % | +0.01 % | -0.09 % | pass |
| met1_w0p14_l2000 | 0.01 | 1.022 | 264.4620 | 264.4596 | -0.001 % | +2.20 % | +2.03 % | pass |
| met1_w0p14_l2000 | 0.0316228 | 3.231 | 257.2270 | 257.2229 | -0.002 % | +4.32 % | +3.78 % | pass |
| met1_w0p14_l2000 | 0.1 | 10.22 | 244.0780 | 244.0709 | -0.003 % | +7.49 % | +5.81 % | pass |
| met1_w0p14_l2000 | 0.316228 | 32.31 | 220.5330 | 220.5190 | -0.006 % | +10.97 % | +6.18 % | pass |
| met1_w0p14_l2000 | 1 | 102.2 | 178.6750 | 178.6505 | -0.014 % | +11.68 % | +1.19 % | pass |
| met1_w0p14_l2000 | 3.16228 | 323.1 | 111.8360 | 111.8301 | -0.005 % | +6.92 % | -6.05 % | pass |
| met1_w0p14_l2000 | 10 | 1022 | 47.8082 | 47.8075 | -0.001 % | +2.10 % | -5.46 % | pass |
| met1_w0p14_l2000 | 31.6228 | 3231 | 16.5077 | 16.5077 | -0.000 % | +0.61 % | -2.29 % | pass |
| met1_w0p14_l2000 | 100 | 10216 | 5.3592 | 5.3592 | -0.000 % | +0.19 % | -0.78 % | pass |
| met1_w0p14_l2000 | 316.228 | 32306 | 1.7086 | 1.7086 | -0.000 % | +0.06 % | -0.25 % | pass |
| met1_w0p14_l2000 | 1000 | 102160 | 0.5417 | 0.5417 | +0.000 % | +0.02 % | -0.08 % | pass |
| met1_w0p42_l100 | 0.01 | 0.0009614 | 14.0455 | 14.0454 | -0.000 % | +0.81 % | +0.64 % | pass |
| met1_w0p42_l100 | 0.0316228 | 0.003040 | 13.7615 | 13.7613 | -0.002 % | +2.16 % | +1.63 % | pass |
| met1_w0p42_l100 | 0.1 | 0.009614 | 13.1244 | 13.1241 | -0.003 % | +4.73 % | +3.09 % | pass |
| met1_w0p42_l100 | 0.316228 | 0.03040 | 11.8770 | 11.8763 | -0.006 % | +7.95 % | +3.29 % | pass |
| met1_w0p42_l100 | 1 | 0.09614 | 9.5915 | 9.5902 | -0.014 % | +8.99 % | -1.24 % | pass |
| met1_w0p42_l100 | 3.16228 | 0.3040 | 5.9429 | 5.9426 | -0.005 % | +5.41 % | -7.38 % | pass |
| met1_w0p42_l100 | 10 | 0.9614 | 2.5159 | 2.5158 | -0.002 % | +1.64 % | -5.89 % | pass |
| met1_w0p42_l100 | 31.6228 | 3.040 | 0.8660 | 0.8659 | -0.000 % | +0.48 % | -2.41 % | pass |
| met1_w0p42_l100 | 100 | 9.614 | 0.2809 | 0.2809 | -0.000 % | +0.15 % | -0.82 % | pass |
| met1_w0p42_l100 | 316.228 | 30.40 | 0.0895 | 0.0895 | -0.000 % | +0.05 % | -0.27 % | pass |
| met1_w0p42_l100 | 1000 | 96.14 | 0.0284 | 0.0284 | -0.000 % | +0.01 % | -0.09 % | pass |
| met1_w0p42_l500 | 0.01 | 0.02397 | 70.0192 | 70.0189 | -0.000 % | +0.81 % | +0.64 % | pass |
| met1_w0p42_l500 | 0.0316228 | 0.07579 | 68.6034 | 68.6025 | -0.001 % | +2.16 % | +1.63 % | pass |
| met1_w0p42_l500 | 0.1 | 0.2397 | 65.4280 | 65.4262 | -0.003 % | +4.73 % | +3.09 % | pass |
| met1_w0p42_l500 | 0.316228 | 0.7579 | 59.2092 | 59.2057 | -0.006 % | +7.95 % | +3.29 % | pass |
| met1_w0p42_l500 | 1 | 2.397 | 47.8156 | 47.8090 | -0.014 % | +8.99 % | -1.24 % | pass |
| met1_w0p42_l500 | 3.16228 | 7.579 | 29.6267 | 29.6251 | -0.005 % | +5.41 % | -7.38 % | pass |
| met1_w0p42_l500 | 10 | 23.97 | 12.5420 | 12.5418 | -0.001 % | +1.64 % | -5.89 % | pass |
| met1_w0p42_l500 | 31.6228 | 75.79 | 4.3169 | 4.3169 | -0.000 % | +0.48 % | -2.41 % | pass |
| met1_w0p42_l500 | 100 | 239.7 | 1.4002 | 1.4002 | -0.000 % | +0.15 % | -0.82 % | pass |
| met1_w0p42_l500 | 316.228 | 757.9 | 0.4463 | 0.4463 | -0.000 % | +0.05 % | -0.27 % | pass |
| met1_w0p42_l500 | 1000 | 2397 | 0.1415 | 0.1415 | +0.000 % | +0.01 % | -0.09 % | pass |
| met1_w0p42_l2000 | 0.01 | 0.3696 | 287.0200 | 287.0176 | -0.001 % | +2.20 % | +2.03 % | pass |
| met1_w0p42_l2000 | 0.0316228 | 1.169 | 279.1680 | 279.1637 | -0.002 % | +4.32 % | +3.78 % | pass |
| met1_w0p42_l2000 | 0.1 | 3.696 | 264.8980 | 264.8898 | -0.003 % | +7.49 % | +5.81 % | pass |
| met1_w0p42_l2000 | 0.316228 | 11.69 | 239.3440 | 239.3290 | -0.006 % | +10.97 % | +6.18 % | pass |
| met1_w0p42_l2000 | 1 | 36.96 | 193.9160 | 193.8892 | -0.014 % | +11.68 % | +1.19 % | pass |
| met1_w0p42_l2000 | 3.16228 | 116.9 | 121.3760 | 121.3691 | -0.006 % | +6.92 % | -6.05 % | pass |
| met1_w0p42_l2000 | 10 | 369.6 | 51.8862 | 51.8854 | -0.001 % | +2.10 % | -5.46 % | pass |
| met1_w0p42_l2000 | 31.6228 | 1169 | 17.9158 | 17.9157 | -0.000 % | +0.61 % | -2.29 % | pass |
| met1_w0p42_l2000 | 100 | 3696 | 5.8163 | 5.8163 | -0.000 % | +0.19 % | -0.78 % | pass |
| met1_w0p42_l2000 | 316.228 | 11687 | 1.8544 | 1.8544 | -0.000 % | +0.06 % | -0.25 % | pass |
| met1_w0p42_l2000 | 1000 | 36958 | 0.5879 | 0.5879 | -0.000 % | +0.02 % | -0.08 % | pass |
| met2_w0p14_l100 | 0.01 | 0.002440 | 11.8799 | 11.8798 | -0.001 % | +0.81 % | +0.64 % | pass |
| met2_w0p14_l100 | 0.0316228 | 0.007715 | 11.6396 | 11.6395 | -0.001 % | +2.16 % | +1.63 % | pass |
| met2_w0p14_l100 | 0.1 | 0.02440 | 11.1008 | 11.1005 | -0.003 % | +4.73 % | +3.09 % | pass |
| met2_w0p14_l100 | 0.316228 | 0.07715 | 10.0457 | 10.0451 | -0.006 % | +7.95 % | +3.29 % | pass |
| met2_w0p14_l100 | 1 | 0.2440 | 8.1126 | 8.1115 | -0.014 % | +8.99 % | -1.24 % | pass |
| met2_w0p14_l100 | 3.16228 | 0.7715 | 5.0266 | 5.0264 | -0.005 % | +5.41 % | -7.38 % | pass |
| met2_w0p14_l100 | 10 | 2.440 | 2.1280 | 2.1279 | -0.001 % | +1.64 % | -5.89 % | pass |
| met2_w0p14_l100 | 31.6228 | 7.715 | 0.7324 | 0.7324 | -0.000 % | +0.48 % | -2.41 % | pass |
| met2_w0p14_l100 | 100 | 24.40 | 0.2376 | 0.2376 | -0.000 % | +0.15 % | -0.82 % | pass |
| met2_w0p14_l100 | 316.228 | 77.15 | 0.0757 | 0.0757 | -0.000 % | +0.05 % | -0.27 % | pass |
| met2_w0p14_l100 | 1000 | 244.0 | 0.0240 | 0.0240 | -0.000 % | +0.01 % | -0.09 % | pass |
| met2_w0p14_l500 | 0.01 | 0.06093 | 59.3343 | 59.3340 | -0.000 % | +0.81 % | +0.64 % | pass |
| met2_w0p14_l500 | 0.0316228 | 0.1927 | 58.1345 | 58.1338 | -0.001 % | +2.16 % | +1.63 % | pass |
| met2_w0p14_l500 | 0.1 | 0.6093 | 55.4437 | 55.4422 | -0.003 % | +4.73 % | +3.09 % | pass |
| met2_w0p14_l500 | 0.316228 | 1.927 | 50.1740 | 50.1709 | -0.006 % | +7.95 % | +3.29 % | pass |
| met2_w0p14_l500 | 1 | 6.093 | 40.5190 | 40.5134 | -0.014 % | +8.99 % | -1.24 % | pass |
| met2_w0p14_l500 | 3.16228 | 19.27 | 25.1057 | 25.1044 | -0.005 % | +5.41 % | -7.38 % | pass |
| met2_w0p14_l500 | 10 | 60.93 | 10.6281 | 10.6279 | -0.001 % | +1.64 % | -5.89 % | pass |
| met2_w0p14_l500 | 31.6228 | 192.7 | 3.6581 | 3.6581 | -0.000 % | +0.48 % | -2.41 % | pass |
| met2_w0p14_l500 | 100 | 609.3 | 1.1865 | 1.1865 | -0.000 % | +0.15 % | -0.82 % | pass |
| met2_w0p14_l500 | 316.228 | 1927 | 0.3782 | 0.3782 | -0.000 % | +0.05 % | -0.27 % | pass |
| met2_w0p14_l500 | 1000 | 6093 | 0.1199 | 0.1199 | +0.000 % | +0.01 % | -0.09 % | pass |
| met2_w0p14_l2000 | 0.01 | 0.9399 | 243.3080 | 243.3056 | -0.001 % | +2.20 % | +2.03 % | pass |
| met2_w0p14_l2000 | 0.0316228 | 2.972 | 236.6520 | 236.6478 | -0.002 % | +4.32 % | +3.78 % | pass |
| met2_w0p14_l2000 | 0.1 | 9.399 | 224.5550 | 224.5478 | -0.003 % | +7.49 % | +5.81 % | pass |
| met2_w0p14_l2000 | 0.316228 | 29.72 | 202.8920 | 202.8798 | -0.006 % | +10.97 % | +6.18 % | pass |
| met2_w0p14_l2000 | 1 | 93.99 | 164.3830 | 164.3604 | -0.014 % | +11.68 % | +1.19 % | pass |
| met2_w0p14_l2000 | 3.16228 | 297.2 | 102.8910 | 102.8849 | -0.006 % | +6.92 % | -6.05 % | pass |
| met2_w0p14_l2000 | 10 | 939.9 | 43.9840 | 43.9834 | -0.001 % | +2.10 % | -5.46 % | pass |
| met2_w0p14_l2000 | 31.6228 | 2972 | 15.1873 | 15.1872 | -0.000 % | +0.61 % | -2.29 % | pass |
| met2_w0p14_l2000 | 100 | 9399 | 4.9305 | 4.9305 | -0.000 % | +0.19 % | -0.78 % | pass |
| met2_w0p14_l2000 | 316.228 | 29722 | 1.5719 | 1.5720 | +0.000 % | +0.06 % | -0.25 % | pass |
| met2_w0p14_l2000 | 1000 | 93988 | 0.4984 | 0.4984 | +0.000 % | +0.02 % | -0.08 % | pass |
| met2_w0p42_l100 | 0.01 | 0.0008664 | 12.6576 | 12.6576 | -0.000 % | +0.81 % | +0.64 % | pass |
| met2_w0p42_l100 | 0.0316228 | 0.002740 | 12.4017 | 12.4015 | -0.002 % | +2.16 % | +1.63 % | pass |
| met2_w0p42_l100 | 0.1 | 0.008664 | 11.8276 | 11.8273 | -0.003 % | +4.73 % | +3.09 % | pass |
| met2_w0p42_l100 | 0.316228 | 0.02740 | 10.7034 | 10.7027 | -0.006 % | +7.95 % | +3.29 % | pass |
| met2_w0p42_l100 | 1 | 0.08664 | 8.6437 | 8.6425 | -0.014 % | +8.99 % | -1.24 % | pass |
| met2_w0p42_l100 | 3.16228 | 0.2740 | 5.3557 | 5.3554 | -0.005 % | +5.41 % | -7.38 % | pass |
| met2_w0p42_l100 | 10 | 0.8664 | 2.2673 | 2.2672 | -0.001 % | +1.64 % | -5.89 % | pass |
| met2_w0p42_l100 | 31.6228 | 2.740 | 0.7804 | 0.7804 | -0.000 % | +0.48 % | -2.41 % | pass |
| met2_w0p42_l100 | 100 | 8.664 | 0.2531 | 0.2531 | -0.000 % | +0.15 % | -0.82 % | pass |
| met2_w0p42_l100 | 316.228 | 27.40 | 0.0807 | 0.0807 | +0.000 % | +0.05 % | -0.27 % | pass |
| met2_w0p42_l100 | 1000 | 86.64 | 0.0256 | 0.0256 | +0.000 % | +0.01 % | -0.09 % | pass |
| met2_w0p42_l500 | 0.01 | 0.02160 | 63.0942 | 63.0940 | -0.000 % | +0.81 % | +0.64 % | pass |
| met2_w0p42_l500 | 0.0316228 | 0.06830 | 61.8184 | 61.8177 | -0.001 % | +2.16 % | +1.63 % | pass |
| met2_w0p42_l500 | 0.1 | 0.2160 | 58.9571 | 58.9555 | -0.003 % | +4.73 % | +3.09 % | pass |
| met2_w0p42_l500 | 0.316228 | 0.6830 | 53.3534 | 53.3502 | -0.006 % | +7.95 % | +3.29 % | pass |
| met2_w0p42_l500 | 1 | 2.160 | 43.0866 | 43.0806 | -0.014 % | +8.99 % | -1.24 % | pass |
| met2_w0p42_l500 | 3.16228 | 6.830 | 26.6966 | 26.6952 | -0.005 % | +5.41 % | -7.38 % | pass |
| met2_w0p42_l500 | 10 | 21.60 | 11.3016 | 11.3014 | -0.002 % | +1.64 % | -5.89 % | pass |
| met2_w0p42_l500 | 31.6228 | 68.30 | 3.8900 | 3.8899 | -0.001 % | +0.48 % | -2.41 % | pass |
| met2_w0p42_l500 | 100 | 216.0 | 1.2617 | 1.2617 | -0.000 % | +0.15 % | -0.82 % | pass |
| met2_w0p42_l500 | 316.228 | 683.0 | 0.4022 | 0.4022 | +0.000 % | +0.05 % | -0.27 % | pass |
| met2_w0p42_l500 | 1000 | 2160 | 0.1275 | 0.1275 | -0.000 % | +0.01 % | -0.09 % | pass |
| met2_w0p42_l2000 | 0.01 | 0.3330 | 258.6300 | 258.6277 | -0.001 % | +2.20 % | +2.03 % | pass |
| met2_w0p42_l2000 | 0.0316228 | 1.053 | 251.5550 | 251.5506 | -0.002 % | +4.32 % | +3.78 % | pass |
| met2_w0p42_l2000 | 0.1 | 3.330 | 238.6960 | 238.6887 | -0.003 % | +7.49 % | +5.81 % | pass |
| met2_w0p42_l2000 | 0.316228 | 10.53 | 215.6690 | 215.6562 | -0.006 % | +10.97 % | +6.18 % | pass |
| met2_w0p42_l2000 | 1 | 33.30 | 174.7350 | 174.7109 | -0.014 % | +11.68 % | +1.19 % | pass |
| met2_w0p42_l2000 | 3.16228 | 105.3 | 109.3700 | 109.3641 | -0.005 % | +6.92 % | -6.05 % | pass |
| met2_w0p42_l2000 | 10 | 333.0 | 46.7539 | 46.7533 | -0.001 % | +2.10 % | -5.46 % | pass |
| met2_w0p42_l2000 | 31.6228 | 1053 | 16.1437 | 16.1436 | -0.000 % | +0.61 % | -2.29 % | pass |
| met2_w0p42_l2000 | 100 | 3330 | 5.2410 | 5.2410 | -0.000 % | +0.19 % | -0.78 % | pass |
| met2_w0p42_l2000 | 316.228 | 10531 | 1.6709 | 1.6709 | -0.000 % | +0.06 % | -0.25 % | pass |
| met2_w0p42_l2000 | 1000 | 33302 | 0.5298 | 0.5298 | -0.000 % | +0.02 % | -0.08 % | pass |

84 of 132 rows lie where 3 percent is less than 1 fJ, so the floor decides them. Their largest relative error is -0.014 percent (met1_w0p14_l100 at 1 tau_eq).

energy: PASS, 132 rows on 12 wires within 3 percent or 1 fJ of ngspice

## Against the paper's own claims

The paper's claims are reported here and are not our bounds. Section V gives no spread of element values, and the errors of the ladder models grow with the spread, so every claim is reported against it. The ladders are of order 2 to 10. Uniform ladders are one per order, because every uniform ladder of an order has the same errors at the same rise time over tau_eq. The other ladders have R and C log-uniform over the spread named, 1800 at each spread (seed 1, 200 per order), and every spread stretches the same draws. Each ladder is swept over 81 rise times from 0.0001 to 10000 equivalent time constants, against the modal energy.

A ladder's worst error is its error of largest magnitude over rise time. The largest error is the worst of these, the 99th percentile is taken by nearest rank over their magnitudes, and a ladder is past a claim when its worst error is at or beyond the claim. The largest mean error is the mean magnitude over the ladders at each rise time, largest over rise time. The histograms of 0.5 decade, 1 decade and 2 decades are in `energy_histograms.png`.

| Claim | Paper | Random ladders | Our wires | |
|---|---:|---|---:|---|
| eq. 10 against eq. 9, largest error over the whole argument | below 12 % | -12.231 % at x = 2.688 | | does not hold |
| eq. 14, largest error | below 25 % | holds up to 0.75 decade (largest error), holds up to 1 decade (99th percentile) | +12.02 % | holds on our wires |
| eq. 14, largest mean error over rise time | below 8 % | holds up to 1 decade (largest mean error) | 10.09 % | does not hold on our wires |
| eq. 15, largest error | within 15 % | holds up to 0.75 decade (largest error), holds up to 1 decade (99th percentile) | -7.75 % | holds on our wires |
| eq. 15, largest mean error over rise time | typically 8 % | fails on uniform ladders already (largest mean error) | 7.41 % | holds on our wires |

| Ladders | Count | eq. 14 largest | 99th percentile | past 25 % | largest mean | eq. 15 largest | 99th percentile | past 15 % | largest mean |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| uniform | 9 | +9.31 % | 9.31 % | 0.0 % | 6.77 % | -10.85 % | 10.85 % | 0.0 % | 8.71 % |
| 0.25 decade | 1800 | +12.64 % | 11.30 % | 0.0 % | 6.82 % | -11.71 % | 11.42 % | 0.0 % | 8.68 % |
| 0.5 decade | 1800 | +17.49 % | 14.14 % | 0.0 % | 7.00 % | -12.08 % | 11.77 % | 0.0 % | 8.59 % |
| 0.75 decade | 1800 | +23.70 % | 17.90 % | 0.0 % | 7.28 % | +14.02 % | 12.07 % | 0.0 % | 8.43 % |
| 1 decade | 1800 | +31.25 % | 23.30 % | 0.6 % | 7.64 % | +20.60 % | 14.66 % | 0.8 % | 8.25 % |
| 1.25 decades | 1800 | +40.03 % | 29.27 % | 3.1 % | 8.06 % | +28.16 % | 19.83 % | 4.1 % | 8.14 % |
| 1.5 decades | 1800 | +50.89 % | 36.23 % | 5.8 % | 8.52 % | +37.55 % | 26.68 % | 7.4 % | 8.16 % |
| 2 decades | 1800 | +84.47 % | 55.86 % | 10.5 % | 9.55 % | +66.75 % | 42.90 % | 12.3 % | 8.73 % |
| 2.5 decades | 1800 | +132.63 % | 78.52 % | 13.7 % | 10.71 % | +108.41 % | 65.56 % | 15.7 % | 9.85 % |
| 3 decades | 1800 | +199.25 % | 104.02 % | 15.5 % | 12.04 % | +167.46 % | 92.68 % | 17.8 % | 11.37 % |
| our 12 wires | 12 | +12.02 % | 12.02 % | 0.0 % | 10.09 % | -7.75 % | 7.75 % | 0.0 % | 7.41 % |

- eq. 14, largest error, below 25 %: the largest error decides, and the claim holds up to 0.75 decade (+23.70 percent there, +31.25 percent at 1 decade). By the 99th percentile it holds up to 1 decade (23.30 percent there, 29.27 percent at 1.25 decades).
- eq. 14, largest mean error over rise time, below 8 %: the largest mean error decides, and the claim holds up to 1 decade (7.64 percent there, 8.06 percent at 1.25 decades).
- eq. 15, largest error, within 15 %: the largest error decides, and the claim holds up to 0.75 decade (+14.02 percent there, +20.60 percent at 1 decade). By the 99th percentile it holds up to 1 decade (14.66 percent there, 19.83 percent at 1.25 decades).
- eq. 15, largest mean error over rise time, typically 8 %: the largest mean error decides, and the claim fails on uniform ladders already (8.71 percent there, 8.14 to 11.37 percent at the other spreads).
- eq. 14 underestimated the modal energy at 0 ladder points and 0 wire points; the paper says it always overestimates.
- The Elmore energy fell below the modal energy at 0 ladder points and 0 wire points; Section VI-A says it is an upper bound at every rise time.
