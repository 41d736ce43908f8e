# Prediction table

Made by `python -m kohtrim size configs/pwm800k.toml --check` at 3.3 V and 27 C, at the corners tt (tt, res typ, cap typ), ff_bcs (ff, res bcs, cap bcs), ss_wcs (ss, res wcs, cap wcs).

The predicted values are hand equations of the sizing tool. The reference current is VL over the
rppd resistance of the corner, and mirrors copy it by their width ratios with gds/ID from the gm/ID
tables. The rise and fall times move the tiles, the RAMP loads and the RAMP wiring from one loop delay
of I2 under VL to one loop delay of I1 over VH, with the delays of budget.loop_delay_low_ns and
budget.loop_delay_high_ns. The predicted supply counts the steady branches, the comparator currents
scaled with the master current of the corner, and the charge drawn once a cycle by the load copies
of each comparator as RAMP crosses its threshold and by the CLK load. It leaves out the nodes inside
the latch, the kick of the comp_low boost tail and the crowbar current of the comparator outputs.

The simulated values come from a schematic transient of the whole oscillator at the nominal code, with
a capacitor in place of the RAMP wiring of the extracted top. They are averaged over the cycles after
the first, and the rise and fall times are measured trough to peak and peak to trough.

| figure | tt predicted | ff_bcs predicted | ss_wcs predicted | tt simulated | ff_bcs simulated | ss_wcs simulated | tt error % | ff_bcs error % | ss_wcs error % |
|---|---|---|---|---|---|---|---|---|---|
| I1 (uA) | 2.055 | 2.285 | 1.866 | 2.053 | 2.282 | 1.866 | +0.1 | +0.1 | +0.0 |
| I2 (uA) | 24.716 | 27.476 | 22.457 | 24.466 | 27.217 | 22.247 | +1.0 | +1.0 | +0.9 |
| rise time (us) | 1.188 | 0.989 | 1.406 | 1.150 | 0.948 | 1.371 | +3.3 | +4.3 | +2.6 |
| fall time (us) | 0.099 | 0.082 | 0.117 | 0.100 | 0.083 | 0.119 | -1.2 | -0.9 | -1.9 |
| supply (uA) | 50.669 | 56.380 | 45.995 | 51.824 | 58.122 | 46.740 | -2.2 | -3.0 | -1.6 |

The largest error is +4.3% (rise time (us) at ff_bcs).

At tt the simulated period is 1.2498 us, the ramp runs from 0.530 V to 1.739 V,
and 4 whole cycles after the first were averaged.
