# kohtrim design notes

## Loop cells

The loop of the oscillator is closed by two comparators and a NOR latch. comp_high resets the latch when RAMP rises through VH (1.72 V), and comp_low sets it when RAMP falls through VL (0.57 V). The latch drives the I1 switch from Q, the I2 switch from QB and the CLK output from a buffered Q.

| cell | ports | job |
|---|---|---|
| comp_high | INP INN IBN OUT VDD VSS | NMOS input, OUT high while INP (RAMP) is above INN (VH) |
| comp_low | INP INN IBP OUT VDD VSS | PMOS input, OUT high while INP (VL) is above INN (RAMP) |
| rs_latch | S R RST CLK CHGB DIS VDD VSS | Q = NOR(R, RST, QB), QB = NOR(S, Q); CHGB is the I1 switch gate (low while charging), DIS the I2 switch gate (high while discharging), CLK is Q buffered for 100 fF |

Both comparators take their tail current from a bias input. comp_high sinks a current into IBN through an NMOS diode, and comp_low draws a current out of IBP through a PMOS diode, because the top cell will feed one from a PMOS and the other from an NMOS copy of the trimmed master current. The benches use 0.25 uA into IBN and 1 uA out of IBP at every corner. In the oscillator these currents will follow the trimmed master current, which is about 10% lower at the cap_bcs corners and 10% higher at cap_wcs.

### Budgets

| cell | figure | budget | bench |
|---|---|---|---|
| comp_high | RAMP rising through VH at 1 mV/ns to CHGB rising (comparator and latch) | 20 ns | benches/comp_high.sp |
| comp_high | supply of the cell and its bias input, averaged over one ramp cycle | 6 uA | benches/comp_high.sp |
| comp_low | RAMP falling through VL at 11.5 mV/ns to DIS falling (comparator, latch and driver) | 4 ns | benches/comp_low.sp |
| comp_low | spread of that delay over the corners | 1.5 ns | goal comp_low_delay_spread |
| comp_low | supply of the cell with its bias, averaged over one ramp cycle | 20 uA | benches/comp_low.sp |
| rs_latch | set, reset, RST dominance, both drives off with S and R high under RST | all hold | benches/rs_latch.sp |
| rs_latch | S rising to DIS falling | 1 ns | benches/rs_latch.sp |

The spread is bounded over all seven corners (the largest delay less the least), which holds the tt to ss_wcs spread as well. The comparator benches drive RAMP from an ideal triangle of the nominal shape (1.15 us up, 0.1 us down, 20 mV over VH and 46 mV under VL) and load CLK with 100 fF and each switch drive with 10 fF.

## First sizes

The first sizes come from the square law, I = (K'/2)(W/L)(Vgs - Vth)^2, with K' and Vth read from one ngspice operating point of a 10 um / 1 um device at |Vgs| = 1.2 V and |Vds| = 3.3 V (tt, 27 C).

| device | K' (uA/V^2) | Vth (V) |
|---|---|---|
| sg13_hv_nmos | 108 | 0.60 |
| sg13_hv_pmos | 34 | 0.67 |

The comparators are symmetrical OTAs. The input pair works into two diode loads, and the diode currents are mirrored with a ratio B to a high-impedance output node, followed by an output stage and an inverter. A first version of comp_high with a mirror load and a second common-source stage gave a charge-end delay of about 98 ns, because its first-stage output saturated near a rail and had to slew back at a few uA. The diode loads keep the inner nodes within a few hundred mV, and only the output node O2 travels far.

For a ramp of slope s at the input, the output current grows as B gm s t, so O2, with capacitance C, reaches the trip point ΔV of the output stage after t = sqrt(2 C ΔV / (B gm s)). Speed therefore costs output branch current (B times the tail), and for a given current it comes from a small C and a low trip point.

| quantity | comp_high | comp_low |
|---|---|---|
| bias in, bias diode W/L (um) | 0.25 uA, 1/4 | 1 uA, 2/1 |
| tail | 4 units of 1.5/4, 1.5 uA | 8 units of 2/1, 8 uA |
| input pair W/L for each side (um) | 2 x 2/0.5 | 2 x 2/0.5 |
| input overdrive at balance (square law) | 42 mV | 171 mV |
| gm at balance, square law and weak-inversion bound | 36 uS, 22 uS | 47 uS, 119 uS |
| diode load W/L (um), overdrive | 0.5/1 PMOS, 297 mV | 0.5/0.5 NMOS, 272 mV |
| output mirror ratio B, branch current at balance | 2, 1.5 uA | 3, 12 uA |
| O2 capacitance (devices), trip point | 4 fF, 0.65 V | 6 fF, 1.0 V |
| estimated delay of the comparator | 11 ns | 1.7 to 2.7 ns |

The comp_high input pair sits in weak inversion, so its gm is the weak-inversion value (I / (n UT) with n = 1.3). Its output stage is an NMOS (1/0.45 um) driven by O2 and loaded by a PMOS (0.5/1 um) that copies the DN diode current. While RAMP is below VH that PMOS holds NB high and the NMOS is off. As RAMP rises through VH the PMOS current falls to half the tail and the NMOS takes over near its threshold, so the stage trips at about 0.65 V, draws no static current in either state, and adds no PMOS gate to O2. A plain inverter there tripped near 1 V, and on the extracted netlist of the first layout it was 4.5 ns slower at tt (20.0 against 15.5 ns). On the way back, when RAMP falls through VH during the discharge, R falls about 15 ns later on the schematic at tt, which the comp_high_release row bounds to 50 ns.

comp_low needed short mirrors (L = 0.5 um). In a first version with a 5.4 uA tail and a mirror ratio of 2, 1 um mirrors gave 5.9 ns at tt on the schematic, and 0.5 um mirrors with a 4 um input pair gave 2.5 ns. Its first inverter is skewed (1 um NMOS, 0.5 um PMOS) to trip near 1 V. The output branch only carries current while RAMP is below VL, which is a few percent of the cycle, so the mirror ratio of 3 costs little of the average supply.

The input pairs are drawn as two devices a side, so that the layout can interleave them (ABBA) from the same device cells.

## Offset

Both comparators have a systematic input offset, and comp_low's is large. On the schematic at tt, comp_high trips 2 mV below VH and comp_low trips 25 mV above VL, so comp_low fires about 2.2 ns before RAMP reaches VL. It comes from the output mirror ratio of 3 and the low trip point of the first inverter, and it acts as the designed offset of the plan (Ramp amplitude): the comp_low delay rows include it, and its spread over the corners is inside the 1.5 ns limit. Without it the comp_low loop delay would be about 4.2 ns at tt. The undershoot it leaves is the loop delay times 11.5 mV/ns, at most 27 mV at ss_wcs, against 46 mV in the plan.

A positive offset means a late trip, past the threshold in the direction that RAMP travels there. Mismatch adds a random offset that the trim must absorb, because a comparator offset moves the ramp end that it sets, and the period scales with the ramp amplitude (about 1.2 V). The offset bench (benches/comp_offset.sp) finds both trip points from a DC sweep of RAMP, and two stretch rows hold 40 mismatch samples at tt on the extracted netlists against an own target of 12 mV at 3 sigma:

    signoff sim signoff/pwm800k.toml comp_offset --samples 40

| comparator | mean (mV) | sigma (mV) | 3 sigma period shift |
|---|---|---|---|
| comp_high | 1.4 | 8.8 | 2.2% |
| comp_low | -26.0 | 24.4 | 6.0% |

The comp_low sigma comes mostly from its diode loads (0.5/0.5 um): with mismatch on one group at a time on the schematic, the loads gave 15.1 mV, the NMOS mirrors 7.3 mV, the input pair 5.0 mV and the PMOS mirror 3.3 mV. Loads and mirrors of 0.5/1 um halved the sigma but took the comp_low delay to 4.31 ns at ss_wcs, past its 4 ns budget, so the sizes were kept. Both comparators together would take about 6.4% of the period at 3 sigma, which is more than the 2% of trim range that the plan keeps beyond the worst corner. The trim range and the comparator sizes are therefore to be settled together with the trim DAC. The two offset rows stay printed as unmet until then.

## Layout

`klayout -zz -r layout/devices.py` writes one static copy of the kit's nmosHV and pmosHV PCells for every size in the netlists, plus the ptap1 and ntap1 tiles of the guard rings, to build/devices/devices.gds. One gdstk script for each cell places these devices in rows and writes build/gds/CELL.gds. rs_latch is drawn by layout/rs_latch.py and both comparators by the shared builder layout/comparator.py from the floorplans in layout/comp_high.py and layout/comp_low.py. Sizes are read from the netlists, so a size change needs no edit of the scripts. `make pwm800k` runs all of them.

- NMOS rows sit in ptap rings and PMOS rows in ntap rings, with the NWell tied to VDD. Signals run on Metal1 tracks in a channel between the rings and reach the devices on Metal2.
- The input pairs are interleaved as ABBA, the tail units are placed on both sides of the bias diode, and the mirrors share one orientation, with a shorted dummy at each end of a row. In comp_high the right dummy of the XMN1/XMN2 pair was removed so that XMN2 can sit beside XMAN. That pair ends on XMAN on that side.
- Every port is labelled on metal in the top cell.
- The extracted capacitance of O2 in comp_high decides its delay. On the extracted netlist of the first layout at tt, removing the capacitors on O2 alone took the delay from 20.0 to 13.4 ns. The final floorplan places the XMO1 drain above the XMAN gate, so that O2 crosses the channel as one straight Metal2 line, and keeps the NB wire off O2. This brought O2 from 2.99 to 1.30 fF.

| cell | area (um^2) | wiring (fF) | devices |
|---|---|---|---|
| comp_high | 747 | 37.1 | 19 and dummies |
| comp_low | 524 | 37.6 | 27 and dummies |
| rs_latch | 660 | 63.4 | 20 |

## Results

Extracted netlists at the seven corners of the specification (3.3 V, 27 C), from `make check` (the sign-off run, spec/values.csv).

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | budget |
|---|---|---|---|---|---|---|---|---|
| comp_high delay (ns) | 11.17 | 11.93 | 10.40 | 11.93 | 10.40 | 11.49 | 10.83 | 20 |
| comp_high supply (uA) | 5.34 | 5.20 | 5.52 | 5.20 | 5.52 | 5.32 | 5.37 | 6 |
| comp_high release (ns) | 19.24 | 19.24 | 19.26 | 19.24 | 19.26 | 19.65 | 18.84 | 50 |
| comp_low delay (ns) | 1.98 | 2.31 | 1.63 | 2.31 | 1.63 | 2.06 | 1.86 | 4 |
| comp_low supply (uA) | 14.93 | 14.58 | 15.35 | 14.58 | 15.35 | 14.89 | 14.98 | 20 |
| rs_latch S to DIS (ns) | 0.38 | 0.43 | 0.34 | 0.43 | 0.34 | 0.39 | 0.38 | 1 |

The comp_low delay spreads by 0.68 ns over all corners and by 0.32 ns from tt to ss_wcs (limit 1.5 ns). Every rs_latch function row holds at every corner. The designed input offset of the plan was not needed, because comp_low meets 4 ns without it.

## Crossings

The three cell benches were run once on the extracted netlists at ss_wcs, at -40 C and 125 C, with VDD at 3.0 V:

    signoff sim signoff/pwm800k.toml comp_high comp_low rs_latch --corner ss_wcs --at temp=-40,125 --at vdd=3.0

| figure | -40 C, 3.0 V | 125 C, 3.0 V | budget |
|---|---|---|---|
| comp_high delay (ns) | 10.65 | 13.41 | 20 |
| comp_high supply (uA) | 4.94 | 5.09 | 6 |
| comp_high release (ns) | 17.38 | 19.68 | 50 |
| comp_low delay (ns) | 2.26 | 3.29 | 4 |
| comp_low supply (uA) | 13.87 | 14.41 | 20 |
| rs_latch S to DIS (ns) | 0.41 | 0.55 | 1 |

Every row of the three benches was met at both points, including all rs_latch function rows. comp_low is slowest when hot, where its weak-inversion gm falls. The other crossings of the plan (ss_wcs at 125 C and 3.3 V, ff_bcs at 125 C and 3.0 V, and the slow power-up) belong to the oscillator and were not run on these cells.
