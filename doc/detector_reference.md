# saruwb detector bench against its reference

The sign-off's detector bench (bench/detector.sp) holds each of the six tone levels for 40 ns on a fixed 10 ps step, and its post extrapolates each level from its settling. Its reference is the bench as it stood at commit 4d0e0e3, with each level held for 160 ns, run on a fixed 2.5 ps step at a relative tolerance of 1e-6 (bench/reference/detector_tight.sp). Both run on the same extracted core.

This page was written on 2026-12-25 by `python -m saruwb.reference build/reference`, the last step of `make detector-reference`, from the runs that it makes with `signoff sim` on the extracted core, the detector's on commit 4545e0c (reference on commit 4545e0c) and the side-by-side runs on commit 9cfa5d8. The cheaper bench ran at tt with its 20 mismatch samples, at ss_hot and at the detector's six crossings of signoff/crossings.toml, and the reference at tt, at ss_hot, at the mismatch sample and at the crossing where the cheaper bench reads the least slope, and at the samples before that one.

## Slopes

| Run | Bench | Step 1 (mV/dB) | Step 2 (mV/dB) | Step 3 (mV/dB) | Step 4 (mV/dB) | Step 5 (mV/dB) | Least (mV/dB) |
|---|---|---|---|---|---|---|---|
| tt | reference | 8.082 | 11.491 | 15.189 | 18.451 | 22.058 | 8.082 |
| tt | sign-off | 8.000 | 11.462 | 15.173 | 18.223 | 20.879 | 8.000 |
| tt | difference | -0.082 | -0.029 | -0.016 | -0.229 | -1.179 | -0.082 |
| ss_hot | reference | 5.328 | 7.752 | 10.641 | 13.361 | 15.401 | 5.328 |
| ss_hot | sign-off | 5.264 | 7.742 | 10.656 | 13.388 | 15.265 | 5.264 |
| ss_hot | difference | -0.064 | -0.011 | +0.015 | +0.027 | -0.135 | -0.064 |
| tt, mismatch sample 17 | reference | 6.781 | 9.594 | 12.635 | 15.418 | 18.663 | 6.781 |
| tt, mismatch sample 17 | sign-off | 6.709 | 9.566 | 12.607 | 15.185 | 17.565 | 6.709 |
| tt, mismatch sample 17 | difference | -0.072 | -0.028 | -0.029 | -0.233 | -1.098 | -0.072 |
| ff_hot_low_supply | reference | 4.375 | 6.687 | 9.746 | 13.371 | 16.808 | 4.375 |
| ff_hot_low_supply | sign-off | 4.393 | 6.663 | 9.735 | 13.406 | 16.835 | 4.393 |
| ff_hot_low_supply | difference | +0.018 | -0.024 | -0.011 | +0.035 | +0.027 | +0.018 |

The least slopes differ by at most 0.082 mV/dB, within the 0.2 mV/dB that the cheaper bench must hold, and any one step by at most 1.179 mV/dB (step 5 at tt). Steps 4 and 5 differ by more than 0.2 mV/dB somewhere, the top ones, where the 10 ps step under-reads the harmonics of a clipping buffer (doc/design_notes.md, Detector bench too slow for CI on a slower machine).

The cheaper bench's least slope over the 20 samples at tt is 6.709 mV/dB and over the six crossings 4.393 mV/dB.

## Settling

Each level of the tight reference settles within 0.1 mV of its reading after the tone steps to it, as below. The production test can use these times as its least wait at each level.

| Run | Level 1 (ns) | Level 2 (ns) | Level 3 (ns) | Level 4 (ns) | Level 5 (ns) | Level 6 (ns) |
|---|---|---|---|---|---|---|
| tt | 59 | 53 | 54 | 53 | 52 | 52 |
| ss_hot | 65 | 57 | 59 | 59 | 56 | 84 |
| ff_hot_low_supply | 54 | 43 | 47 | 49 | 48 | 46 |

## Run time

Each bench of the sign-off ran beside its copy as it stood at commit 4d0e0e3 (bench/reference/), the two at once, with at most eight runs on the machine. The times are those of `signoff sim`, which extracts the core before it simulates.

| Bench | Corner | Figure | Before | Now | Wall before (s) | Wall now (s) | Ratio |
|---|---|---|---|---|---|---|---|
| detector | tt | slope_min_mv_per_db | 8.06198 | 7.99952 | 397 | 73 | 5.4 |
| main | tt | gain_db | 14.9817 | 14.9816 | 113 | 36 | 3.1 |
| main | ss_cold | gain_db | 13.883 | 13.882 | 116 | 41 | 2.9 |
| biaskick | tt | ring_ratio_max | 0.1 | 0.1 | 107 | 28 | 3.8 |
| biaskick | ss_cold | ring_ratio_max | 0.1 | 0.1 | 110 | 28 | 4.0 |
| iip3 | tt | iip3_dbm | -15.661 | -15.6748 | 65 | 24 | 2.7 |
| iip3 | ss_cold | iip3_dbm | -16.9754 | -16.9946 | 64 | 26 | 2.5 |

The detector bench runs 5.4 times faster than before. The figures of the other benches are those that their rows judge.
