# Prediction table

Made by `python -m kohtrim size configs/pwm800k.toml` at 3.3 V and 27 C, at the corners tt (tt, res typ, cap typ), ff_bcs (ff, res bcs, cap bcs), ss_wcs (ss, res wcs, cap wcs).

The predicted values are hand equations of the sizing tool. The reference current is VL over the
rppd resistance of the corner, mirrors copy it by their width ratios with gds/ID from the gm/ID tables,
and the rise and fall times move the tiles, the RAMP loads and the RAMP wiring from VL to VH. The
simulated values come from a schematic transient of the whole oscillator at the nominal code, with a
capacitor in place of the RAMP wiring of the extracted top. The rise and fall times are measured
trough to peak and peak to trough, so they include the overshoots of both loop delays, which the
prediction leaves out. The predicted supply counts the steady branches and the static
currents of the comparators, and leaves out the switching current of the latch and the comparators.

| figure | tt predicted | ff_bcs predicted | ss_wcs predicted | tt simulated | ff_bcs simulated | ss_wcs simulated | tt error % | ff_bcs error % | ss_wcs error % |
|---|---|---|---|---|---|---|---|---|---|
| I1 (uA) | 2.055 | 2.285 | 1.866 | 2.053 | 2.282 | 1.866 | +0.1 | +0.1 | +0.0 |
| I2 (uA) | 24.716 | 27.476 | 22.457 | 24.466 | 27.217 | 22.247 | +1.0 | +1.0 | +0.9 |
| rise time (us) | 1.120 | 0.921 | 1.338 | 1.150 | 0.948 | 1.371 | -2.6 | -2.9 | -2.4 |
| fall time (us) | 0.093 | 0.077 | 0.111 | 0.100 | 0.083 | 0.119 | -6.9 | -7.7 | -6.6 |
| supply (uA) | 48.345 | 52.887 | 44.628 | 51.798 | 58.100 | 46.732 | -6.7 | -9.0 | -4.5 |

The largest error is -9.0% (supply (uA) at ff_bcs).

At tt the simulated period is 1.2505 us, the ramp runs from 0.530 V to 1.739 V,
and 2 whole cycles were averaged.
