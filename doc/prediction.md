# Prediction table

Made by `python -m kohtrim size configs/pwm800k.toml` at 3.3 V and 27 C, at the corners tt (tt, res typ, cap typ), ff_bcs (ff, res bcs, cap bcs), ss_wcs (ss, res wcs, cap wcs).

The predicted values are hand equations of the sizing tool. The reference current is VL over the
rppd resistance of the corner, mirrors copy it by their width ratios with gds/ID from the gm/ID tables,
and the rise and fall times move the tiles and the RAMP load from VL to VH. The simulated values come
from a schematic transient of the whole oscillator at the nominal code. The rise and fall times are
measured trough to peak and peak to trough, so they include the overshoots of both loop delays,
which the prediction leaves out. The predicted supply counts the steady branches and the static
currents of the comparators, and leaves out the switching current of the latch and the comparators.

| figure | tt predicted | ff_bcs predicted | ss_wcs predicted | tt simulated | ff_bcs simulated | ss_wcs simulated | tt error % | ff_bcs error % | ss_wcs error % |
|---|---|---|---|---|---|---|---|---|---|
| I1 (uA) | 2.052 | 2.282 | 1.864 | 2.055 | 2.285 | 1.867 | -0.1 | -0.1 | -0.1 |
| I2 (uA) | 26.080 | 28.988 | 23.700 | 24.768 | 27.481 | 22.565 | +5.3 | +5.5 | +5.0 |
| rise time (us) | 1.121 | 0.918 | 1.343 | 1.150 | 0.945 | 1.375 | -2.5 | -2.8 | -2.3 |
| fall time (us) | 0.088 | 0.072 | 0.106 | 0.100 | 0.083 | 0.119 | -11.8 | -12.4 | -11.1 |
| supply (uA) | 47.501 | 51.961 | 43.851 | 51.327 | 57.582 | 46.289 | -7.5 | -9.8 | -5.3 |

The largest error is -12.4% (fall time (us) at ff_bcs).

At tt the simulated period is 1.2506 us, the ramp runs from 0.530 V to 1.754 V,
and 2 whole cycles were averaged.
