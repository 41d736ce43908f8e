# kohtrim design notes

## Loop cells

The loop of the oscillator is closed by two comparators and a NOR latch. comp_high resets the latch when RAMP rises through VH (1.72 V), and comp_low sets it when RAMP falls through VL (0.57 V). The latch drives the I1 switch from Q, the I2 switch from QB and the CLK output from a buffered Q.

| cell | ports | job |
|---|---|---|
| comp_high | INP INN IBN OUT VDD VSS | NMOS input, OUT high while INP (RAMP) is above INN (VH) |
| comp_low | INP INN IBP OUT VDD VSS | PMOS input, OUT high while INP (VL) is above INN (RAMP) |
| rs_latch | S R RST CLK CHGB DIS VDD VSS | Q = NOR(R, RST, QB), QB = NOR(S, Q); CHGB is the I1 switch gate (low while charging), DIS the I2 switch gate (high while discharging), CLK is Q buffered for 100 fF |

Both comparators take their tail current from a bias input. comp_high sinks a current into IBN through an NMOS diode, and comp_low draws a current out of IBP through a PMOS diode, because the top cell will feed one from a PMOS and the other from an NMOS copy of the trimmed master current. The benches use 0.5 uA into IBN and 1 uA out of IBP.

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

The comparators are symmetrical OTAs. The input pair works into two diode loads, and the diode currents are mirrored to a high-impedance output node that swings rail to rail, followed by two inverters. A first version of comp_high with a mirror load and a second common-source stage gave a charge-end delay of about 98 ns, because its first-stage output saturated near a rail and had to slew back at a few uA. The diode loads keep the inner nodes within a few hundred mV, and only the output node travels far.

For a ramp of slope s at the input, the output current grows as B gm s t, where B is the output mirror ratio, so the output node of capacitance C reaches the inverter threshold ΔV after t = sqrt(2 C ΔV / (B gm s)).

| quantity | comp_high | comp_low |
|---|---|---|
| bias in, tail | 0.5 uA, 2 uA | 1 uA, 6 uA |
| input pair W/L (um) | 4/0.5 | 4/0.5 |
| overdrive at half the tail (square law) | 48 mV | 149 mV |
| gm at balance, square law and weak-inversion bound | 42 uS, 30 uS | 40 uS, 89 uS |
| diode load W/L (um), overdrive | 0.5/1 PMOS, 343 mV | 0.5/0.5 NMOS, 236 mV |
| output mirror ratio B | 1.3 | 2 |
| output node C, threshold | 4 fF, 1.0 V | 8 fF, 1.65 V |
| estimated output delay | 14 ns | 3.6 to 5.4 ns |

The comp_high input pair sits at the edge of weak inversion, so its gm is the weak-inversion value (1 uA / (n UT) with n = 1.3). The comp_high output inverter is skewed (0.6 um NMOS, 0.3 um PMOS) so that it trips near 1 V, which the output node reaches sooner from its low rest. comp_low needed short mirrors (L = 0.5 um): with 1 um mirrors the delay was 5.9 ns at tt, and 0.5 um brought it to 2.5 ns. Its tail was then raised from 5 to 6 units for margin at 125 C, which the average supply allows, because the output branch only carries current while RAMP is below VL.
