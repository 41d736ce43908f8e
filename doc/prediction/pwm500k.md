# Prediction table

Made by `python -m kohtrim size configs/pwm500k.toml` at 3.3 V and 27 C, at the corners tt (tt, res typ, cap typ), ff_bcs (ff, res bcs, cap bcs), ss_wcs (ss, res wcs, cap wcs).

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
| I1 (uA) | 1.261 | 1.402 | 1.146 | 1.264 | 1.405 | 1.148 | -0.2 | -0.2 | -0.2 |
| I2 (uA) | 14.952 | 16.621 | 13.586 | 14.881 | 16.531 | 13.527 | +0.5 | +0.5 | +0.4 |
| rise time (us) | 1.891 | 1.568 | 2.247 | 1.840 | 1.515 | 2.196 | +2.8 | +3.5 | +2.3 |
| fall time (us) | 0.160 | 0.132 | 0.189 | 0.160 | 0.132 | 0.191 | -0.3 | -0.1 | -0.7 |
| supply (uA) | 35.517 | 39.537 | 32.226 | 35.980 | 40.402 | 32.414 | -1.3 | -2.1 | -0.6 |

The largest error is +3.5% (rise time (us) at ff_bcs).

At tt the simulated period is 2.0000 us, the ramp runs from 0.542 V to 1.733 V,
and 4 whole cycles after the first were averaged.
