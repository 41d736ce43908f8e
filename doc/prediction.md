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
| I1 (uA) | 2.113 | 2.350 | 1.919 | 2.116 | 2.353 | 1.922 | -0.1 | -0.1 | -0.1 |
| I2 (uA) | 25.864 | 28.748 | 23.504 | 24.593 | 27.284 | 22.406 | +5.2 | +5.4 | +4.9 |
| rise time (us) | 1.116 | 0.907 | 1.346 | 1.150 | 0.938 | 1.384 | -3.0 | -3.4 | -2.7 |
| fall time (us) | 0.091 | 0.074 | 0.110 | 0.100 | 0.082 | 0.120 | -8.8 | -9.4 | -8.2 |
| supply (uA) | 51.850 | 56.321 | 48.191 | 60.867 | 68.424 | 54.758 | -14.8 | -17.7 | -12.0 |

The largest error is -17.7% (supply (uA) at ff_bcs).

At tt the simulated period is 1.2504 us, the ramp runs from 0.557 V to 1.750 V,
and 2 whole cycles were averaged.
