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
| I1 (uA) | 2.075 | 2.307 | 1.884 | 2.078 | 2.310 | 1.887 | -0.1 | -0.1 | -0.1 |
| I2 (uA) | 26.367 | 29.308 | 23.962 | 25.053 | 27.797 | 22.824 | +5.2 | +5.4 | +5.0 |
| rise time (us) | 1.109 | 0.908 | 1.329 | 1.150 | 0.947 | 1.373 | -3.6 | -4.0 | -3.2 |
| fall time (us) | 0.087 | 0.072 | 0.104 | 0.100 | 0.083 | 0.119 | -12.7 | -13.3 | -12.0 |
| supply (uA) | 47.414 | 51.920 | 43.727 | 51.492 | 57.754 | 46.433 | -7.9 | -10.1 | -5.8 |

The largest error is -13.3% (fall time (us) at ff_bcs).

At tt the simulated period is 1.2504 us, the ramp runs from 0.530 V to 1.759 V,
and 2 whole cycles were averaged.
