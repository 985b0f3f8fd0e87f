# SKY130 amplifier: feedback forms at every point

Written by studies/feedback/table.tcl (make -C studies/feedback) from the runs of d913398 on the schematic of designs/bpamp_sky130 with each form's fgn side. Do not edit. Every point is at 1.80 V with res and cap nom, but for the lower corner, gain and upper corner, which are at cap low. The design note "SKY130 amplifier: the feedback element's junctions" describes the forms and the methods.

## Each form against the choice's limits

| Form | fraction, least (at least 0.5) | tone shift, largest (at most 10 mV) | f_low at fs_85, cap low (at most 20 Hz) | THD of the farthest sample (at most 1%) |
|---|---|---|---|---|
| vref | 0.006 at sf_85, missed | -191.8 at ss_27, missed | 55.2 at fs_85, missed | 36.23 at sf_85, missed |
| vout | 1.0 at fs_27, holds | 184.0 at fs_27, missed | 18.6 at fs_85, holds | 0.799 at sf_85, holds |
| lowpass | 0.977 at sf_85, holds | -186.9 at sf_27, missed | 18.9 at fs_85, holds | 0.291 at tt_85, holds |
| follower | 0.01 at sf_85, missed | no level at sf_85, missed | 17.1 at fs_85, holds | 47.418 at sf_27, missed |
| middle | 0.224 at sf_85, missed | no level at sf_85, missed | 10.4 at fs_85, holds | 47.173 at tt_85, missed |

## Form vref

| Point | fraction | f_low (Hz) | gain (dB) | f_high (Hz) | THD (%) | vout quiet (V) | vout with the tone (V) | tone shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.3570 | 0.0329 | 40.048 | 8217 | 0.016 | 0.8500 | 0.6585 | -191.5 |
| tt_85 | 0.1526 | 4.04 | 40.036 | 7552 | 0.242 | 0.8500 | 0.7074 | -142.6 |
| ss_27 | 0.1823 | 0.0124 | 40.042 | 8294 | 0.015 | 0.8500 | 0.6582 | -191.8 |
| ss_85 | 0.0673 | 1.51 | 40.031 | 7591 | 0.146 | 0.8500 | 0.6912 | -158.8 |
| ff_27 | 0.5806 | 0.0859 | 40.052 | 8142 | 0.020 | 0.8500 | 0.6591 | -190.9 |
| ff_85 | 0.3040 | 10.4 | 40.041 | 7512 | 0.438 | 0.8500 | 0.7217 | -128.3 |
| sf_27 | 0.0171 | 0.000624 | 40.037 | 8441 | 0.016 | 0.8500 | 0.6597 | -190.3 |
| sf_85 | 0.0057 | 0.115 | 40.032 | 7701 | 0.087 | 0.8500 | 0.6703 | -179.7 |
| fs_27 | 0.8997 | 0.58 | 40.051 | 8005 | 0.067 | 0.8500 | 0.6605 | -189.5 |
| fs_85 | 0.6837 | 55.2 | 40.041 | 7450 | 0.987 | 0.8500 | 0.7345 | -115.5 |

| Samples | vout - vref mean (mV) | sigma (mV) | least (mV) | greatest (mV) | fg_offset greatest (mV) | farthest | THD there (%) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.05 | 1.74 | -2.67 | 5.01 | 1.197 | seed 6 | 0.017 |
| tt_85 | 0.01 | 4.08 | -6.87 | 11.63 | 1.190 | seed 6 | 0.203 |
| sf_27 | -94.29 | 202.21 | -522.89 | 72.66 | 1.194 | seed 3 | 32.926 |
| sf_85 | -181.13 | 249.29 | -533.94 | 109.18 | 1.186 | seed 21 | 36.230 |

| Cold recovery at -40 C | powerup (mV) | overload (mV) |
|---|---|---|
| tt | 0.0647 | 0.0440 |
| ss | 0.0019 | 0.0137 |
| ff | 0.0217 | 0.0147 |
| sf | 0.0077 | 0.0113 |
| fs | 0.0130 | 0.0135 |

| Cost | tt_27 | fs_85 |
|---|---|---|
| supply current (uA) | 4.545 | 4.585 |
| input-referred noise, 10 Hz to 10 kHz (uV) | 4.047 | 4.874 |

Added area, estimated: 0 um2.

## Form vout

| Point | fraction | f_low (Hz) | gain (dB) | f_high (Hz) | THD (%) | vout quiet (V) | vout with the tone (V) | tone shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.0000 | 0.0439 | 39.988 | 8279 | 0.164 | 0.8500 | 1.0338 | 183.8 |
| tt_85 | 1.0000 | 17.7 | 39.978 | 7617 | 0.795 | 0.8500 | 1.0243 | 174.3 |
| ss_27 | 1.0000 | 0.0438 | 39.985 | 8348 | 0.164 | 0.8500 | 1.0336 | 183.6 |
| ss_85 | 1.0000 | 17.7 | 39.980 | 7648 | 0.795 | 0.8500 | 1.0243 | 174.3 |
| ff_27 | 1.0001 | 0.0442 | 39.990 | 8210 | 0.165 | 0.8500 | 1.0335 | 183.5 |
| ff_85 | 1.0000 | 17.8 | 39.981 | 7577 | 0.794 | 0.8500 | 1.0242 | 174.2 |
| sf_27 | 1.0003 | 0.0432 | 39.987 | 8484 | 0.160 | 0.8500 | 1.0334 | 183.4 |
| sf_85 | 1.0000 | 17.5 | 39.982 | 7757 | 0.797 | 0.8500 | 1.0241 | 174.1 |
| fs_27 | 0.9997 | 0.0496 | 39.990 | 8073 | 0.167 | 0.8500 | 1.0340 | 184.0 |
| fs_85 | 1.0000 | 18.6 | 39.976 | 7466 | 0.800 | 0.8500 | 1.0243 | 174.3 |

| Samples | vout - vref mean (mV) | sigma (mV) | least (mV) | greatest (mV) | fg_offset greatest (mV) | farthest | THD there (%) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.03 | 0.57 | -1.00 | 1.20 | 1.200 | seed 6 | 0.164 |
| tt_85 | 0.03 | 0.57 | -1.02 | 1.19 | 1.191 | seed 6 | 0.796 |
| sf_27 | 0.02 | 0.56 | -0.99 | 1.20 | 1.197 | seed 6 | 0.160 |
| sf_85 | 0.03 | 0.57 | -1.01 | 1.19 | 1.192 | seed 6 | 0.799 |

| Cold recovery at -40 C | powerup (mV) | overload (mV) |
|---|---|---|
| tt | 0.0034 | 0.0137 |
| ss | 0.0107 | 0.0097 |
| ff | 0.0153 | 0.0203 |
| sf | 0.0038 | 0.0071 |
| fs | 0.0971 | 0.0231 |

| Cost | tt_27 | fs_85 |
|---|---|---|
| supply current (uA) | 4.545 | 4.585 |
| input-referred noise, 10 Hz to 10 kHz (uV) | 4.047 | 4.781 |

Added area, estimated: 2 um2.

## Form lowpass

| Point | fraction | f_low (Hz) | gain (dB) | f_high (Hz) | THD (%) | vout quiet (V) | vout with the tone (V) | tone shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.9919 | 0.0415 | 41.543 | 5287 | 0.016 | 0.8500 | 0.6928 | -157.2 |
| tt_85 | 0.9914 | 10.9 | 44.375 | 35 | 0.224 | 0.8490 | 0.7427 | -106.3 |
| ss_27 | 0.9919 | 0.0267 | 44.437 | 0 | 0.015 | 0.8500 | 0.6643 | -185.7 |
| ss_85 | 0.9895 | 6.33 | 48.405 | 10 | 0.172 | 0.8488 | 0.7386 | -110.3 |
| ff_27 | 0.9926 | 0.045 | 40.457 | 7373 | 0.016 | 0.8500 | 0.7298 | -120.2 |
| ff_85 | 0.9919 | 15.9 | 42.002 | 3856 | 0.314 | 0.8489 | 0.7476 | -101.4 |
| sf_27 | 0.9868 | 0.0107 | 51.466 | 0 | 0.016 | 0.8500 | 0.6631 | -186.9 |
| sf_85 | 0.9772 | 2.75 | 55.355 | 3 | 0.152 | 0.8482 | 0.7279 | -120.2 |
| fs_27 | 0.9919 | 0.0497 | 40.083 | 7944 | 0.010 | 0.8500 | 0.7353 | -114.7 |
| fs_85 | 0.9921 | 18.9 | 40.708 | 6143 | 0.434 | 0.8487 | 0.7534 | -95.3 |

| Samples | vout - vref mean (mV) | sigma (mV) | least (mV) | greatest (mV) | fg_offset greatest (mV) | farthest | THD there (%) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.15 | 0.87 | -1.31 | 1.73 | 1.200 | seed 23 | 0.016 |
| tt_85 | -0.81 | 0.93 | -2.31 | 0.90 | 1.191 | seed 22 | 0.291 |
| sf_27 | 0.81 | 1.39 | -1.63 | 3.94 | 1.209 | seed 24 | 0.014 |
| sf_85 | -1.41 | 2.28 | -5.65 | 2.98 | 1.192 | seed 18 | 0.146 |

| Cold recovery at -40 C | powerup (mV) | overload (mV) |
|---|---|---|
| tt | 0.0142 | 0.0210 |
| ss | 0.0094 | 0.0137 |
| ff | 0.0109 | 0.0436 |
| sf | 0.0284 | 0.0105 |
| fs | 0.0696 | 0.0038 |

| Cost | tt_27 | fs_85 |
|---|---|---|
| supply current (uA) | 4.595 | 4.636 |
| input-referred noise, 10 Hz to 10 kHz (uV) | 4.047 | 4.783 |

Added area, estimated: 2915 um2.

## Form follower

| Point | fraction | f_low (Hz) | gain (dB) | f_high (Hz) | THD (%) | vout quiet (V) | vout with the tone (V) | tone shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.9514 | 0.00842 | 40.124 | 8156 | 0.016 | 0.8500 | 0.6576 | -192.4 |
| tt_85 | 0.8120 | 0.732 | 40.112 | 7493 | 0.099 | 0.8270 | 0.6498 | -177.2 |
| ss_27 | 0.8953 | 0.00376 | 40.120 | 8229 | 0.015 | 0.8500 | 0.6584 | -191.6 |
| ss_85 | 0.5157 | 0.224 | 39.786 | 7735 | 13.753 | 0.4428 | 0.4734 | 30.6 |
| ff_27 | 0.9772 | 0.0203 | 40.128 | 8080 | 0.017 | 0.8500 | 0.6578 | -192.2 |
| ff_85 | 0.9250 | 2.17 | 40.116 | 7449 | 0.177 | 0.8410 | 0.6794 | -161.6 |
| sf_27 | 0.4257 | 0.000709 | 40.119 | 8366 | 0.011 | 0.8937 | 0.7008 | -192.8 |
| sf_85 | 0.0105 | 2.03e+05 | -14.522 | 1567726 | 46.438 | no level within the supply | no level within the supply | none |
| fs_27 | 0.9970 | 0.171 | 40.134 | 7934 | 0.024 | 0.8500 | 0.6586 | -191.4 |
| fs_85 | 0.9889 | 17.1 | 40.122 | 7340 | 0.543 | 0.8483 | 0.7236 | -124.8 |

| Samples | vout - vref mean (mV) | sigma (mV) | least (mV) | greatest (mV) | fg_offset greatest (mV) | farthest | THD there (%) |
|---|---|---|---|---|---|---|---|
| tt_27 | -0.48 | 6.91 | -21.29 | 8.80 | 1.196 | seed 18 | 0.018 |
| tt_85 | -98.10 | 212.61 | -708.28 | 11.82 | 150.044 | seed 18 | 46.702 |
| sf_27 | -139.64 | 345.82 | -717.27 | 128.73 | 177.103 | seed 12 | 47.418 |
| sf_85 | -459.82 | 356.07 | -710.89 | 128.19 | 294.383 | seed 21 | 47.129 |

| Cold recovery at -40 C | powerup (mV) | overload (mV) |
|---|---|---|
| tt | 0.0202 | 0.0200 |
| ss | 0.0208 | 0.0154 |
| ff | 0.0233 | 0.0484 |
| sf | 0.0035 | 0.0107 |
| fs | 0.0011 | 0.0620 |

| Cost | tt_27 | fs_85 |
|---|---|---|
| supply current (uA) | 4.595 | 4.636 |
| input-referred noise, 10 Hz to 10 kHz (uV) | 4.069 | 4.815 |

Added area, estimated: 563 um2.

## Form middle

| Point | fraction | f_low (Hz) | gain (dB) | f_high (Hz) | THD (%) | vout quiet (V) | vout with the tone (V) | tone shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.9365 | 0.0142 | 44.744 | 0 | 0.016 | 0.8500 | 0.3675 | -482.5 |
| tt_85 | 0.8598 | 3.39 | 46.130 | 7 | 0.332 | 0.8337 | 0.2598 | -573.9 |
| ss_27 | 0.9263 | 0.0126 | 45.358 | 0 | 0.015 | 0.8500 | 0.3747 | -475.3 |
| ss_85 | 0.8217 | 2.86 | 46.709 | 5 | 0.311 | 0.8309 | 0.2388 | -592.1 |
| ff_27 | 0.9520 | 0.0167 | 43.996 | 0 | 0.018 | 0.8500 | 0.3707 | -479.3 |
| ff_85 | 0.8971 | 4.16 | 45.392 | 10 | 0.354 | 0.8370 | 0.2851 | -551.9 |
| sf_27 | 0.7374 | 0.00636 | 50.867 | 0 | 0.015 | 0.8630 | 0.7750 | -88.0 |
| sf_85 | 0.2237 | 1.95e+05 | -14.531 | 1501414 | 71.670 | no level within the supply | no level within the supply | none |
| fs_27 | 0.9891 | 0.051 | 41.807 | 4600 | 0.016 | 0.8500 | 0.4117 | -438.3 |
| fs_85 | 0.9741 | 10.4 | 42.613 | 2345 | 0.501 | 0.8460 | 0.3618 | -484.2 |

| Samples | vout - vref mean (mV) | sigma (mV) | least (mV) | greatest (mV) | fg_offset greatest (mV) | farthest | THD there (%) |
|---|---|---|---|---|---|---|---|
| tt_27 | -0.24 | 9.25 | -28.65 | 12.00 | 1.200 | seed 29 | 0.022 |
| tt_85 | -61.00 | 175.85 | -707.20 | 10.27 | 93.857 | seed 18 | 47.173 |
| sf_27 | -128.18 | 289.85 | -715.03 | 48.75 | 129.604 | seed 18 | 46.105 |
| sf_85 | -363.93 | 354.13 | -708.62 | 43.72 | 247.465 | seed 12 | 44.822 |

| Cold recovery at -40 C | powerup (mV) | overload (mV) |
|---|---|---|
| tt | 9.5792 | 0.1071 |
| ss | 9.2105 | 0.0882 |
| ff | 9.6528 | 0.1224 |
| sf | 11.1269 | 0.0502 |
| fs | 8.7466 | 0.1563 |

| Cost | tt_27 | fs_85 |
|---|---|---|
| supply current (uA) | 4.595 | 4.636 |
| input-referred noise, 10 Hz to 10 kHz (uV) | 4.047 | 4.787 |

Added area, estimated: 563 um2.
