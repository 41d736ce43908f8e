# kohtrim design notes

## Loop cells

The loop of the oscillator is closed by two comparators and a NOR latch. comp_high resets the latch when RAMP rises through VH (1.72 V), and comp_low sets it when RAMP falls through VL (0.57 V). The latch drives the I1 switch from Q, the I2 switch from QB and the CLK output from a buffered Q.

| cell | ports | job |
|---|---|---|
| comp_high | INP INN IBN OUT VDD VSS | NMOS input, OUT high while INP (RAMP) is above INN (VH) |
| comp_low | INP INN IBP DIS OUT VDD VSS | PMOS input, OUT high while INP (VL) is above INN (RAMP); DIS turns the boost tail on |
| rs_latch | S R RST CLK CHGB DIS VDD VSS | Q = NOR(R, RST, QB), QB = NOR(S, Q); CHGB is the I1 switch gate (low while charging), DIS the I2 switch gate (high while discharging), CLK is Q buffered for 100 fF |

Both comparators take their tail current from a bias input. comp_high sinks a current into IBN through an NMOS diode, and comp_low draws a current out of IBP through a PMOS diode, because ramp_core feeds one from a PMOS and the other from an NMOS copy of the master current. The benches use 0.25 uA into IBN and 0.5 uA out of IBP at every corner. In the oscillator these currents follow the trimmed master current, which is about 10% lower at the cap_bcs corners and 10% higher at cap_wcs. The top cell wires DIS from rs_latch to comp_low.

### Budgets

| cell | figure | budget | bench |
|---|---|---|---|
| comp_high | RAMP rising through VH at 1 mV/ns to CHGB rising (comparator and latch) | 20 ns | benches/comp_high.sp |
| comp_high | supply of the cell and its bias input, averaged over one ramp cycle | 6 uA | benches/comp_high.sp |
| comp_high | offset, sigma over 40 mismatch samples | 4 mV | benches/comp_offset.sp |
| comp_low | RAMP falling through VL at 11.5 mV/ns to DIS falling (comparator, latch and driver) | 4 ns | benches/comp_low.sp |
| comp_low | spread of that delay over the corners | 1.5 ns | goal comp_low_delay_spread |
| comp_low | supply with its bias and both tails, averaged over one ramp cycle | 6 uA | benches/comp_low.sp |
| comp_low | S from DIS rising (boost on) until RAMP reaches VL | 0.33 V (VDD/10) | benches/comp_low.sp |
| comp_low | S pulses for one VL crossing | exactly 1 | benches/comp_low.sp |
| comp_low | CLK high and DIS low after the S pulse | holds | benches/comp_low.sp |
| comp_low | offset with both tails on, sigma over 40 mismatch samples | 4 mV | benches/comp_offset.sp |
| comp_low | DIS edges while RST is high for 2 us with RAMP below VL | 0 | benches/comp_low_rst.sp |
| comp_low | supply under RST | 30 uA | benches/comp_low_rst.sp |
| comp_low | RST released: CHGB low, CLK high, DIS low | holds | benches/comp_low_rst.sp |
| rs_latch | set, reset, RST dominance, both drives off with S and R high under RST | all hold | benches/rs_latch.sp |
| rs_latch | S rising to DIS falling | 1 ns | benches/rs_latch.sp |

The spread is bounded over all seven corners (the largest delay less the least), which holds the tt to ss_wcs spread as well. The comparator benches drive RAMP from an ideal triangle of the nominal shape (1.15 us up, 0.1 us down, 20 mV over VH and 46 mV under VL) and load CLK with 100 fF and each switch drive with 10 fF. The comp_low bench closes the DIS loop through rs_latch, as the oscillator does, so the boost tail turns on at the R pulse and off once S has set the latch. Its S pulse count, glitch level and set check are read from the waveform by benches/comp_low_post.py (kohtrim/waves.py), and so are the DIS edges and the release of the RST bench.

## First sizes

The first sizes come from the square law, I = (K'/2)(W/L)(Vgs - Vth)^2, with K' and Vth read from one ngspice operating point of a 10 um / 1 um device at |Vgs| = 1.2 V and |Vds| = 3.3 V (tt, 27 C).

| device | K' (uA/V^2) | Vth (V) |
|---|---|---|
| sg13_hv_nmos | 108 | 0.60 |
| sg13_hv_pmos | 34 | 0.67 |

## Comparators

Both comparators are symmetrical OTAs. The input pair works into two diode loads. One load is copied straight onto the output node O2, the other through a second mirror of the other device type, so O2 flips where the two copies are equal and only O2 travels far. The side that carries the tail at rest is the one copied straight: with RAMP far from its threshold the other side is off, O2 sits at a rail, and no copy draws current. That is the INN (VH) side in comp_high and the INP (VL) side in comp_low.

In comp_high O2 rests at VDD and falls at the VH crossing. It drives a PMOS against two bias units (0.5 uA), which trips about a PMOS threshold below VDD, so O2 does not have to swing far; two small inverters follow. A skewed inverter (0.3/1 NMOS, 1/0.45 PMOS) in its place was 4.2 ns slower on the schematic at ss_wcs (17.1 against 12.9 ns, scratch runs before the tail was raised to 16 units). In comp_low O2 rests at VSS and drives an inverter skewed the other way (2/0.45 NMOS, 0.3/2 PMOS), then the output inverter.

comp_low has two tails. A standing tail of one bias unit (0.5 uA) is always on, which keeps S defined while charging and under RST. A boost tail of five PMOS devices (38 uA by their width ratio) is switched onto the tail node by DIS through a PMOS switch and an inverter, so it flows from the R pulse at the VH crossing until S has set the latch after the VL crossing. The offset and the delay that count are those with both tails on.

### Sizing from the offset budget

The sizing tool sizes the pair, the loads with their copies and the second mirror of each comparator for an offset sigma of 3.4 mV, the 4 mV of the rows less a 15% margin. The offset is the threshold spread of the pair plus the ratio errors of the two load copies and of the second mirror, each over the gm/ID of the pair. The loads are never compared with each other. Each group gets the least gate area by the Pelgrom law (AVT 7 and 4.5 mV um, Abeta 0.5 and 0.4 % um). The pair is sized first for half of the variance, and at its gm/ID it often carries more area than that asks; what it leaves is split between the copies (0.35) and the second mirror (0.15). The gm/ID tables then give the shortest length that carries the group's current at its gm/ID with that area. The tables gained the lengths 0.75, 1.5 and 3 um for this, because the step from 1 to 2 um doubled the load capacitance of comp_low.

Matched devices are at least 0.75 um long and 0.5 um wide. At 0.5 um the kit's 3 nm length spread also moves the threshold. Operating points of 150 single PMOS devices of 7.42/0.5 um gave a Vgs sigma of 2.97 mV against 2.34 mV by the area law, and of 11.13/1 um 1.41 mV against 1.35 mV. A comp_low with a 0.5 um pair gave 3.9 mV on the schematic against 2.7 mV by hand. Narrow devices behave the same way: a comp_high with 0.275 um loads gave 4.3 mV against 3.5 mV by hand.

Speed follows from the same law. At a fixed gm/ID and length, more current only widens every device, so the node time constants stay the same. The loads and the second mirror therefore run at low gm/ID (2.5 in comp_low, 3 in comp_high), where the area that a ratio error asks for grows with (gm/ID)^2 while the time constant grows only with gm/ID. The comp_high pair runs at gm/ID 20, which sets how fast the current difference on O2 grows at 1 mV/ns.

| group | comp_high | comp_low |
|---|---|---|
| bias diode, tail and output sink units | 1 + 16 + 2 of 0.37/2 NMOS (gm/ID 10), 0.25 uA each | 1 + 1 of 0.47/2 PMOS (gm/ID 5), 0.5 uA each |
| boost tail | none | 5 of 7.155/2 PMOS, switch 4/0.45 |
| input pair, two devices a side | 8.815/1.5 NMOS, gm/ID 20 | 25.995/0.75 PMOS (3 fingers), gm/ID 12 |
| diode loads and copies | 2 + 2 x 3 of 0.665/2 PMOS, gm/ID 3 | 2 + 2 x 2 of 0.81/1.5 NMOS, gm/ID 2.5 |
| second mirror | 2 of 0.76/3 NMOS, gm/ID 3 | 2 of 3.21/0.75 PMOS, gm/ID 2.5 |
| output | PMOS 1/0.45 on O2, inverters 0.3/1 and 1/0.45 with 2/0.45 | inverters 2/0.45 with 0.3/2, then 1/0.45 with 2/0.45 |
| offset sigma by hand (the tool, step 4) | 2.44 mV | 2.87 mV |

The boost tail was set by schematic runs of the comp_low bench, in a scratch copy of the project that is not committed, against its two limits, the 4 ns delay and the 6 uA supply. With 30, 35, 40 and 50 uA, the delay at the slowest corner was 3.21, 3.07, 2.57 and 2.39 ns, and the average supply 4.83, 5.46, 6.12 and 7.48 uA. 38 uA is the most that leaves room under 6 uA. Each 10 uA of boost costs about 1.3 uA of average supply in this bench, whose cycle is 1.38 us. The bias diode of comp_low is narrow (0.47 um) against the boost devices, so the boost current is below its width ratio: 32 uA at ss and 3.0 V in an operating point, 6.4 uA a device.

comp_high's tail was raised from 14 to 16 units after the first extraction, for delay margin. With 14 units the extracted delay was 19.8 ns at ss_wcs and the supply 5.0 uA; with 16 it is 19.1 ns and 5.6 uA.

## Offset

The offset bench (benches/comp_offset.sp) finds both trip points from a DC sweep of RAMP, with DIS high so that both tails of comp_low are on. A positive offset is a late trip, past the threshold in the direction that RAMP travels there. The rows hold the sigma of 40 mismatch samples at tt on the extracted netlists, and two stretch rows print the mean beside them. The mean is the same on every die and only moves the nominal trim code. From `make check` (the sign-off run, spec/values.csv):

| comparator | mean (mV) | sigma (mV) | sigma by hand (mV) | 3 sigma period shift |
|---|---|---|---|---|
| comp_high | -1.15 | 2.51 | 2.44 | 0.65% |
| comp_low | -5.76 | 3.17 | 2.87 | 0.83% |

Both meet the 4 mV of the plan, which is 1% of the period at 3 sigma. The hand values of the sizing tool lie within 10% of the Monte Carlo sigma. The schematic runs of the same 40 seeds gave 2.33 and 2.63 mV (`signoff sim signoff/pwm800k.toml comp_offset --schematic --samples 40`); the extracted netlists number their devices differently, so the samples are not the same dies. The first comparators had 8.8 and 24.4 mV.

## Sizing tool

The sizes of every cell come from `python -m kohtrim size configs/pwm800k.toml`, which writes configs/pwm800k.sizes.toml and the netlists in netlist/pwm800k. The configuration holds the targets (VH, VL, 1.15 us up, 0.1 us down, 2 pF in 25 tiles, 3.0 to 3.6 V), the corners and the budgets of the plan. The tool runs seven steps.

1. I1 and I2 from T = C(VH - VL)/I1 + C(VH - VL)/I2 with the charge and discharge split: 2.0 uA and 23.0 uA.
2. A first W/L of every biased device by the square law, with K' and Vth from one operating point of a 10/1 um device at |Vgs| = 1.2 V and |Vds| = 3.3 V (tt): 108.7 uA/V^2 and 0.604 V for sg13_hv_nmos, 34.1 uA/V^2 and 0.674 V for sg13_hv_pmos. The overdrive is 2/(gm/ID) of the device's role.
3. gm/ID tables of both devices at tt, ff and ss, swept by the tool over Vgs (20 mV steps), Vds (0.1 V steps) and nine lengths from 0.5 to 10 um, written to build/kohtrim/pwm800k/gmid. gm/ID is taken from the slope of the drain current against Vgs.
4. Sizes from the tables. Mirrors run at gm/ID 5 and the longest length that the table gives is used only where the mismatch budget needs it: the current per gate area must stay under the limit that keeps every stage of the mirror within its sigma (0.5% a stage, 0.3% from the reference to the master) with the kit's Pelgrom coefficients (AVT 7 mV um and 4.5 mV um, Abeta 0.5% um and 0.4% um). Past 10 um, devices are stacked in series on one gate. The input pair of the reference amplifier runs at gm/ID 15 and its loads at gm/ID 6, each with the gate area that keeps the offset within 2 mV. Switches are sized for a 20 mV drop in the linear region. The comparators are sized from their offset budget (Comparators, above).
5. The settle. SciPy's least_squares moves the reference resistor, the I2 sink width and the amplifier's tail resistor until the period, the charge and discharge times and the amplifier current at tt are met, on schematic transients of the whole oscillator. The reference and amplifier currents are bounded by their budgets (the reference within 20% either way, the amplifier at most 2 uA), and the supply current is checked against the 80 uA limit.
6. The netlists, each with a first line that names its generator, and the sizes file. The latch and the logic of the comparators (inverters, the boost switch) are held at their drawn sizes.
7. The prediction table (doc/prediction.md): the tool's hand values of I1, I2, the rise and fall times and the supply current beside the schematic transients at tt, ff_bcs and ss_wcs.

The settle runs only in `make size`. In CI, `make pwm800k` runs `python -m kohtrim size configs/pwm800k.toml --check`, which repeats steps 1 to 4, simulates the committed sizes and prints the prediction table, and fails when the committed comparator sizes differ from those of step 4, when a target at tt is missed, when a branch that the tool sizes passes its supply budget by more than 20%, or when a prediction is more than 25% off. signoff's `rebuilt` check holds the netlists written from the committed sizes equal to the committed ones.

Every ngspice run goes through one executor: a process pool over the cores, each run in its own folder with one thread, results collected by key. The last run of `make size` on 8 cores, which wrote the committed sizes, made these runs (other simulations shared the cores during the settle):

| step | ngspice runs | wall time (s) |
|---|---|---|
| 2, square law | 2 | 0.1 |
| 3, gm/ID tables | 54 | 10.2 |
| 5, settle (7 evaluations of least_squares) | 25 | 290.5 |
| 7, prediction | 6 | 25.9 |
| all | 87 | 326.8 |

The `--check` run in CI makes 62 ngspice runs (steps 2, 3 and 7).

### Results of the settle

The settle started from the sizes of step 4 at a period of 1.292 us, mostly because the real ramp is about 6% larger than VH - VL. It ended at 18.965 um for the reference resistor segments, 3.11 um for the I2 sink units and 28.67 um for the tail resistor segments. The tiles are 6.875 um square, sized for the 2 pF less the 50 fF outside load and 150 fF for the comparator inputs on RAMP (configs/pwm800k.toml, load).

| figure at tt (schematic) | value | target |
|---|---|---|
| period | 1.2506 us | 1.25 us within 1% |
| charge time (trough to peak) | 1.1496 us | 1.15 us within 1% |
| discharge time (peak to trough) | 0.1000 us | 0.1 us within 1% |
| ramp | 0.530 to 1.754 V | |
| supply | 51.3 uA | 80 uA |

The ramp of 1.224 V peak to peak is 18 mV under the 1.242 V limit of the specification on the schematic, against 1.216 V in the plan's budget. The slower comparators account for most of the growth: the trough moved from 0.557 to 0.530 V and the peak from 1.750 to 1.754 V. The osc bench will hold this on the extracted netlist (row ramp_pp, pending).

The predicted I1 lies within 0.1% of the simulated one at all three corners, I2 within 5.5%, and the rise and fall times within 2.8% and 12.4%, which is the overshoot of the loop delays that the hand values leave out. The predicted supply is 5 to 10% low because it leaves out the switching current of the comparators and the latch. The whole table is in doc/prediction.md.

## Ramp core

ramp_core holds one NMOS mirror and one PMOS mirror. The master current IM (4 uA at the nominal code) flows into four NMOS units of 1 uA. Two units carry I1 into the PMOS diode, 23 units form the I2 sink, and a half-width unit biases comp_low (0.5 uA out of IBP). The PMOS diode of two units feeds the I1 source of two units and the comp_high bias (0.25 uA into IBN). Every NMOS unit is a stack of two 10 um devices, because the I1 leg (2 uA against 4 uA) needs 0.027 uA/um2 or less for 0.5% and a single 10 um device at gm/ID 5 gives about twice that.

Each source is steered rather than stopped. A weak dump switch holds the I1 source drain near VSS while CHGB is high and the I2 sink drain near VDD while DIS is low, so neither leaves saturation. In the first ramp_core, which had only the two ramp switches, the sink fell into the linear region while its switch was open, and the change of its channel charge was pushed onto the shared gate IM. In the schematic transients of the settle of that version, IM rose by about 100 mV at each start of the discharge, I2 reached 37 uA against 23 uA, and I1 started each charge about 40% high. Steering costs I2 during the charge, about 24 uA of average supply, which the plan's supply table did not have, and the configuration now budgets it (22 uA, branch i2_steered).

| group | devices | W/L (um) |
|---|---|---|
| master diode, I1 leg | 4 + 2 stacks of 2 | 2.795/10 |
| comp_low bias | 1 stack of 2 | 1.395/10 |
| I2 sink | 23 stacks of 2 | 3.11/10 |
| PMOS diode and I1 source | 2 + 2 | 4.99/10 |
| comp_high bias | 1 | 1.25/10 |
| I1 switch (PMOS), I2 switch (NMOS) | 1 each | 1.125/0.5, 1.84/0.5 |
| dump switches (NMOS on the I1 side, PMOS on the I2 side) | 1 each | 0.3/0.5, 0.305/0.5 |

## Reference and top cell

vi_ref forces VL across a bent rppd resistor (0.5 um wide, 11 segments of 18.965 um, about 110 kOhm) with a PMOS-input amplifier and an NMOS follower, and the follower current flows out of a PMOS diode of four 6.38/10 um units, whose gate PB biases every PMOS copy of the reference. The amplifier's tail is an rppd resistor from VDD (65 segments of 28.67 um), so the amplifier draws current whenever VDD is up and does not depend on the current it sets. The input pair has its bulk on VDD; the body effect raises the tail node to about 1.84 V, which leaves room above the follower gate at about 1.40 V.

pwm800k_osc places vi_ref, ramp_core, cap_array, both comparators and the latch. Until the trim DAC is built, the master current comes from four PMOS devices of 4.99/10 um on PB, the copy of the reference that the DAC gives at the nominal code, (47 + 14)/(47 + 31) of full scale. The ports TRIM4 to TRIM0 join the top cell with the DAC.

cap_array is 25 cap_cmim tiles of 6.875 by 6.875 um, 72.0 fF each by the hand value (1.5 fF/um2 and 0.04 fF/um of edge), between RAMP and VSS.

## Supply

At tt the schematic oscillator draws 51.3 uA (57.6 uA at ff_bcs), within the 80 uA limit and above the 33 uA of the plan. The branches measured at tt in the prediction run of `make size` are the reference 5.2 uA, the amplifier 1.5 uA, the master 4.1 uA, the I1 leg and I1 3.9 uA, the steered I2 24.4 uA, and the comparators and latch 12.3 uA (15 uA budget).

## Simulation settings

The tool's oscillator transients use Gear integration with reltol 1e-4. With the default trapezoidal steps, two of the first settles stopped with "timestep too small" where the latch switches. In a probe outside the project, 24 transients with perturbed sizes stopped 5 times with Gear steps alone and never with Gear and reltol 1e-4.

## Layout

`klayout -zz -r layout/devices.py` writes one static copy of the kit's nmosHV, pmosHV, rppd (with its bends) and cmim PCells for every size in the netlists that the tool writes to build/netlist/pwm800k, plus the ptap1 and ntap1 tiles of the guard rings, to build/devices/devices.gds. One gdstk script for each cell places these devices and writes build/gds/CELL.gds. rs_latch, ramp_core, cap_array and vi_ref are drawn by scripts of their own in layout/, and both comparators by the shared builder layout/comparator.py from the floorplans in layout/comp_high.py and layout/comp_low.py. Sizes are read from those netlists, so a change of the sizes file needs no edit of the scripts. `make pwm800k` runs all of them.

- NMOS rows sit in ptap rings and PMOS rows in ntap rings, with the NWell tied to VDD. Signals run on Metal1 tracks in a channel between the rings and reach the devices on Metal2.
- A ring may hold more than two rows. Only the row next to the channel connects to signal nets, and every row has a rail on its side away from the channel. The local nets of a ring (TAIL, and BT of the comp_low boost tail) run on tracks between its two inner rows, and the bias bars of several rows meet on one Metal2 riser.
- The input pairs are interleaved as ABBA, the tail units are placed on both sides of the bias diode, the loads alternate with their copies, and every matched group shares one orientation with a shorted dummy at each end.
- Every port is labelled on metal in the top cell.
- The channel tracks are packed by a depth-first search with pruning. The earlier search over every order of the nets ran 7 minutes on the ten channel nets of the new comp_low without an answer.

Every drawn cell is extracted with R and C (`parasitics = "rc"`). Magic's resistance extraction also served cap_array, which has no MOS, so no cell keeps "c". The areas and wiring capacitances below come from the sign-off run of `.ci/run` on the merge of the three new cells.

| cell | area (um^2) | wiring (fF) | devices |
|---|---|---|---|
| comp_high | 1506 | 76.3 | 38 and dummies |
| comp_low | 1466 | 91.6 | 26 and dummies |
| rs_latch | 660 | 63.4 | 20 |
| ramp_core | 8838 | 654.0 | 69 and dummies |
| cap_array | 1792 | 44.4 | 25 cmim tiles |
| vi_ref | 4499 | 230.0 | 9 MOS and dummies, 2 rppd |

The comparators are two to three times the area of the first ones (747 and 524 um^2), from the offset budget: the comp_low pair alone is 4 x 26/0.75 um, and comp_high has 19 bias-sized units in one row. The first layout of the resized comp_high, with 10 um long tail units in five rows, had 106 fF of wiring and gave 26.1 ns at ss_wcs; shorter units (0.37/2 um at gm/ID 10) in one row took it to 23.5 ns before the output stage was changed.

## Results

Extracted netlists at the seven corners of the specification (3.3 V, 27 C), from `make check` (the sign-off run, spec/values.csv).

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | budget |
|---|---|---|---|---|---|---|---|---|
| comp_high delay (ns) | 17.97 | 19.07 | 16.90 | 19.07 | 16.90 | 17.85 | 18.10 | 20 |
| comp_high supply (uA) | 5.50 | 5.39 | 5.64 | 5.39 | 5.64 | 5.48 | 5.53 | 6 |
| comp_high release (ns) | 39.06 | 38.85 | 39.31 | 38.85 | 39.31 | 38.78 | 39.36 | 50 |
| comp_low delay (ns) | 2.94 | 3.18 | 2.70 | 3.18 | 2.70 | 3.01 | 2.87 | 4 |
| comp_low supply (uA) | 5.75 | 5.72 | 5.80 | 5.72 | 5.80 | 5.76 | 5.75 | 6 |
| comp_low S before the VL crossing (mV) | 13.3 | 12.4 | 14.4 | 12.4 | 14.4 | 14.4 | 12.6 | 330 |
| comp_low S pulses, set completed | 1, yes | 1, yes | 1, yes | 1, yes | 1, yes | 1, yes | 1, yes | 1, yes |
| comp_low under RST: DIS edges, supply (uA) | 0, 2.22 | 0, 2.21 | 0, 2.24 | 0, 2.21 | 0, 2.24 | 0, 2.22 | 0, 2.22 | 0, 30 |
| rs_latch S to DIS (ns) | 0.38 | 0.44 | 0.34 | 0.44 | 0.34 | 0.39 | 0.38 | 1 |

The comp_low delay spreads by 0.47 ns over all corners (limit 1.5 ns), and it meets 4 ns without a designed input offset. Its mean offset of -5.8 mV, a trip about 0.5 ns early, is not designed in; its cause was not traced. On the schematic the delays are 13.0 ns (comp_high) and 2.59 ns (comp_low) at ss_wcs, so extraction adds about 6 ns and 0.6 ns. comp_high keeps 0.9 ns and 0.36 uA of margin, comp_low 0.8 ns and 0.2 uA. Every rs_latch function row holds at every corner.

### RST

The RST bench (benches/comp_low_rst.sp) holds RST high for 2 us with RAMP 50 mV below VL, with DIS fed back to the boost tail. DIS shows no edge at any corner. comp_low then runs on its standing tail and bias alone and draws 2.2 uA, against 30 uA in the row. Released, the latch starts a charge: 50 ns later CHGB is low, CLK high and DIS low at every corner.

## ramp_core

The sizes are those of the Ramp core section. The cell is drawn by layout/ramp_core.py.

- The NMOS bank is six rows of five stacks in one ptap ring. The two devices of a stack sit side by side, and a Metal1 bridge joins the source strip of the upper device to the drain strip of the lower one, so no middle net reaches a routing track. Every device has the same orientation, and every row has a shorted dummy at each end.
- The master diode stacks sit in rows 2 and 3 at columns 1 and 3, the two I1 leg stacks at (1, 2) and (4, 2), and the comp_low bias stack at (2, 2). The diode and the leg share one centroid, and the centroid of the sink is 0.02 of a row away from it.
- A row of ptap tiles lies between every two rows. The drains of each row land on tracks beside it, and Metal2 risers at the right end of the rows carry them up to the channel. One Metal2 riser joins the IM bars of all rows. Grounded tracks keep NS away from the IM bar and from the PD tracks.
- The PMOS row in its ntap ring holds a dummy, XPS1, XPD1, XPD2, XPS2 and a dummy, then XPBH and the switches. The switches of both rings sit at the right end, next to RAMP.

The bench (benches/ramp_core.sp) feeds 4 uA into IM, forces RAMP with a voltage source and drives CHGB and DIS as the latch does. I1 is IM/2 through two stages and I2 is IM x (23 x 3.11)/(4 x 2.795) = 25.59 uA through one. The bounds hold the systematic error of each stage within its 3-sigma mismatch budget of 1.5%, so I1 stays within 1.94 to 2.06 uA and I2 within 25.21 to 25.97 uA. The swing rows take I1 and I2 from 0.524 V (VL less the 46 mV undershoot) to 1.74 V (VH plus the 20 mV overshoot) at VDD 3.0 V. A VDD step of 0.6 V moves the drain-source voltage of the I1 source as 0.6 V of RAMP would, so a change of x% over the 1.216 V swing moves the charge time, 92% of the period, by 0.45x%. Half of the 1% line budget then allows 1.1%. I2 takes the same bound, which a sink that left saturation at the trough would exceed many times over. The leakage is the current into RAMP with both switches off, bounded by a tenth of the 0.27% that the trim leaves to the period row. Each mirror stage is printed as 100 times its current ratio over the width and count ratio, so the sigma of 40 samples is in percent of the mean.

Extracted netlist at the seven corners (3.3 V, 27 C, the swing rows at 3.0 V), from the sign-off run of `.ci/run` on the merge of the three new cells. The cell holds no rppd or cmim, so ss_bcs equals ss_wcs and ff_wcs equals ff_bcs.

| figure | tt | ss_wcs | ff_bcs | sf | fs | bounds |
|---|---|---|---|---|---|---|
| I1 at VL (uA) | 2.0121 | 2.0106 | 2.0138 | 2.0122 | 2.0121 | 1.94 to 2.06 |
| I1 at VH (uA) | 2.0114 | 2.0100 | 2.0129 | 2.0113 | 2.0114 | 1.94 to 2.06 |
| I2 at VL (uA) | 25.680 | 25.669 | 25.692 | 25.675 | 25.686 | 25.21 to 25.97 |
| I2 at VH (uA) | 25.837 | 25.825 | 25.851 | 25.831 | 25.844 | 25.21 to 25.97 |
| I1 change over the swing (%) | 0.060 | 0.052 | 0.069 | 0.064 | 0.056 | 1.1 |
| I2 change over the swing (%) | 0.669 | 0.660 | 0.677 | 0.665 | 0.674 | 1.1 |
| leakage at VL (% of I1) | 6.1e-7 | 9.1e-8 | 1.4e-5 | 2.8e-6 | 1.4e-7 | 0.027 |
| leakage at VH (% of I1) | 6.6e-8 | 7.7e-8 | 1.2e-7 | 5.5e-8 | 6.6e-8 | 0.027 |

Over 40 mismatch samples at tt the stage ratios have a sigma of 0.319% (IM to the I2 sink), 0.405% (IM to the I1 leg) and 0.350% (the PMOS diode to the I1 source), against 0.5% a stage. The leg stage has the least margin. A run of 300 samples of the extracted cell at tt (`signoff sim signoff/pwm800k.toml ramp_core --samples 300`, during the layout work) gave 0.46% for it, so a 40-sample draw can come near the row when the extracted devices are ordered differently. The unit tests compare I1, I2 and the leg current on the schematic at tt with IM times the ratios read from the netlist, within 2%.

The extracted NS carries about 130 fF, of which 97.5 fF is wiring, and it sits near VDD - 0.45 V while the dump switch holds it during the charge. In a transient run outside the benches during the layout work (tt, the extracted cell, an ideal 2 pF on RAMP, ideal switch drives and 4 uA into IM), RAMP rose by 58 mV in the 2 ns after DIS rose, against 6 mV on the schematic, and the discharge ended 84 mV higher. This kick lowers the trough and raises the ramp amplitude in the oscillator, where the ramp_pp and discharge_time rows of the osc bench will hold it. Dumping NS nearer to VH would reduce it, and it is left for the top cell.

## cap_array

cap_array is drawn by layout/cap_array.py as a 5 by 5 array of the kit's cmim PCell, one placement for each tile of the netlist. The MIM plates are 1.2 um apart, twice Mim.b. At that pitch the Metal5 bottom plates of the PCells meet, and one Metal5 sheet under the whole array carries VSS. The TopMetal1 top plates are 1.775 um apart, above TM1.b (1.64 um), and every plate is strapped to each of its neighbours by TopMetal1 2 um wide. A tile at the edge differs from an inner one only in its number of straps. The array is one capacitor with nothing to match inside it, so it has no ring of dummy tiles.

The bench (benches/cap_array.sp) charges RAMP from an ideal 2 uA source and takes the capacitance as I x dt/dV between VL and VH. The hand value is 25 x (1.5 fF/um^2 x 6.875^2 um^2 + 0.04 fF/um x 27.5 um) = 1.800 pF. The row allows the 10% of the cap_cmim corners either way, and 45 fF (2.5%) of wiring above, so 1.62 to 2.025 pF. On the schematic at tt the bench reads 1.800 pF, and a unit test holds it within 2% of the hand value.

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| capacitance (pF) | 1.828 | 2.005 | 1.651 | 1.651 | 2.005 | 1.828 | 1.828 | 1.62 to 2.025 |

These are extracted values from the sign-off run of `.ci/run` on the merge of the three new cells. Extraction adds 28 fF on RAMP at tt (21.7 fF to VSS and 6.6 fF to the substrate), 1.6% of the tiles. The configuration counts no wiring on RAMP, so this 1.6% is not budgeted yet. The kit scales only the area term with the cap corner, so the extracted corners lie 0.2% inside the 10% of the hand value.

The planted fault cmim_spacing_cut moves the second tile 0.7 um toward the first, which leaves 0.5 um between the two MIM plates. LVS still matches, and DRC fails on Mim.b, as the faults check of the sign-off run shows.

## vi_ref

vi_ref is drawn by layout/vi_ref.py. The tail resistor XRT sits in a ptap ring of its own at the left. To its right, one column holds the NMOS ring with the two diode loads, the follower and the reference resistor XR turned by 90 degrees, then the channel, then an ntap ring of two rows: the input pair with its dummies next to the channel, and the four PB diodes with their dummies above it, with a VDD rail between the rows. The pair and the loads are placed side by side by fingers (AABB), each group in one orientation with a dummy at each end. Both resistors are the kit's rppd PCells, which draw their own EXTBlock, and they lie outside every NWell inside a ptap ring, which ties their bulk to VSS.

The bench (benches/vi_ref.sp) measures the reference current with a copy of one PB diode in the testbench, whose drain is held at V(PB), so it carries exactly a quarter of the current at equal gate and drain voltages. The amplifier current is the cell's supply less the reference current. From the kit's rppd model, the effective length of XR is (b + 1) x l + b x (2/1.85 x (w + 6 nm) + 0.18 um) = 215.9 um on a width of 0.512 um, which with the end resistances gives 109.77 kOhm and 5.19 uA at tt. The sizing tool's value of 111.4 kOhm is 1.5% high. The ratio row divides the reference current by VL over this hand resistance at the sheet resistance of each corner, and allows the 0.35% that the 2 mV offset budget takes of VL. The current row allows the rppd corners (4.72 and 5.77 uA) and 1% more at each end. The line row gives the reference a quarter of the 1% period budget from 3.0 V to 3.6 V, and the amplifier row holds the 2 uA of the supply table at every corner.

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| reference current (uA) | 5.185 | 4.715 | 5.761 | 5.761 | 4.715 | 5.185 | 5.185 | 4.674 to 5.826 |
| against VL/R by hand | 0.9986 | 0.9986 | 0.9986 | 0.9986 | 0.9986 | 0.9986 | 0.9986 | 0.9965 to 1.0035 |
| change from 3.0 to 3.6 V (%) | 0.017 | 0.016 | 0.023 | 0.019 | 0.018 | 0.020 | 0.018 | -0.25 to 0.25 |
| amplifier supply (uA) | 1.500 | 1.320 | 1.719 | 1.602 | 1.416 | 1.526 | 1.473 | 2 |
| power-up reaches the current | yes | yes | yes | yes | yes | yes | yes | yes |

These are extracted values from the sign-off run of `.ci/run` on the merge of the three new cells. Over 40 mismatch samples at tt, the amplifier offset V(FB) - V(VL) has a sigma of 1.34 mV (row 2 mV) and a mean of -0.39 mV. During the layout work, the sigma of the same bench moved between 1.34 and 1.60 mV with the device order of three layouts, and runs of 300 samples at tt (`signoff sim signoff/pwm800k.toml vi_ref_offset --samples 300`, with and without `--schematic`) gave 1.62 mV extracted and 1.72 mV on the schematic, so the margin is about 15%. The unit tests hold the reference current within 0.5% of VL/R by hand on the schematic at tt and the amplifier current within 1% of (VDD - V(TAIL))/R_T.

The power-up run ramps VDD and VL together from 0 V in 1 us with every node at 0 V (uic), and the reference current comes within 2% of its operating point at every corner by the end of the 20 us run. This run cannot show that no second solution exists. With every node at 0 V, PB also starts at 0 V and turns the PMOS devices on, so a tail biased from the reference itself would start here as well. The nodeset search for a zero-current solution comes with the powerup bench of the top cell.

The reference current of 5.19 uA at tt is 4% above the 5 uA of the plan's supply table. The 20% branch margin of the configuration covers it.

## Crossings

The four cell benches were run once on the extracted netlists at ss_wcs, at -40 C and 125 C, with VDD at 3.0 V:

    signoff sim signoff/pwm800k.toml comp_high comp_low comp_low_rst rs_latch --corner ss_wcs --at temp=-40,125 --at vdd=3.0

| figure | -40 C, 3.0 V | 125 C, 3.0 V | budget |
|---|---|---|---|
| comp_high delay (ns) | 18.04 | 20.92 | 20 |
| comp_high supply (uA) | 5.19 | 5.52 | 6 |
| comp_high release (ns) | 35.60 | 38.13 | 50 |
| comp_low delay (ns) | 3.10 | 2.12 | 4 |
| comp_low supply (uA) | 5.17 | 7.78 | 6 |
| comp_low under RST: DIS edges, supply (uA) | 0, 2.21 | 0, 2.15 | 0, 30 |
| rs_latch S to DIS (ns) | 0.42 | 0.56 | 1 |

Two budgets are missed at 125 C and 3.0 V, which the rows at 27 C do not hold. comp_high is 0.9 ns over 20 ns. comp_low draws 7.8 uA over the cycle: hot, the RAMP-side input devices still conduct with RAMP 0.43 V above VL (1.1 uA each in an operating point at ss, 3.0 V and RAMP at 1.0 V, against 2 nA at 27 C), and this current is copied into both output branches while the boost tail is on. The function rows of comp_low and of rs_latch hold at both points. The other crossings of the plan (ss_wcs at 125 C and 3.3 V, ff_bcs at 125 C and 3.0 V, and the slow power-up) belong to the oscillator and were not run on these cells.

The benches of the three new cells were run the same way on the extracted netlists at ss_wcs, with VDD at 3.0 V where the bench uses it:

    signoff sim signoff/pwm800k.toml ramp_core vi_ref --corner ss_wcs --at temp=-40,125 --at vdd=3.0
    signoff sim signoff/pwm800k.toml cap_array --corner ss_wcs --at temp=-40,125

| figure | -40 C | 125 C | bounds at 27 C |
|---|---|---|---|
| I1 at VL, VH (uA) | 2.008, 2.008 | 2.008, 2.007 | 1.94 to 2.06 |
| I2 at VL, VH (uA) | 25.68, 25.85 | 25.64, 25.79 | 25.21 to 25.97 |
| I1, I2 change over the swing (%) | 0.047, 0.707 | 0.061, 0.734 | 1.1 |
| leakage at VL, VH (% of I1) | 6.5e-8, 5.0e-8 | 2.8e-4, 1.7e-4 | 0.027 |
| stage sigma, sink, leg, source (%, 40 samples) | 0.349, 0.444, 0.395 | 0.258, 0.324, 0.284 | 0.5 |
| reference current (uA) | 4.760 | 4.620 | 4.674 to 5.826 |
| reference against VL/R at 27 C | 1.0083 | 0.9785 | 0.9965 to 1.0035 |
| reference change from 3.0 to 3.6 V (%) | 0.012 | 0.029 | -0.25 to 0.25 |
| amplifier supply (uA) | 1.090 | 1.163 | 2 |
| power-up reaches the current | yes | yes | yes |
| cap_array capacitance (pF) | 2.005 | 2.006 | 1.62 to 2.025 |

The reference current follows the rppd temperature coefficients (170 ppm/K and 0.4 ppm/K^2), which make R about 2% higher at 125 C and 1% lower at -40 C. That puts the current 1.2% under the lower bound of the 27 C row at ss_wcs and 125 C, and moves the ratio to the 27 C hand value by the same amount. Both are the R·C drift of the plan's "Supply and temperature", which the trim does not follow and the temp_drift row of the osc bench will hold. The leg stage of ramp_core reaches 0.444% at -40 C, which is its least margin of all the runs.


## Whole oscillator

The osc bench (benches/osc.sp) runs pwm800k_osc with ideal VH and VL, 50 fF on RAMP and 100 fF on CLK. RST is high until 0.2 us while an ideal switch in the bench holds RAMP 20 mV under VL, as in the oscillator runs of the sizing tool, and the transient runs to 3.4 us with Gear steps, reltol 1e-4 and a 0.5 ns maximum step. The deck measures the period between the second and third rising edges of CLK at VDD/2 and writes RAMP, CLK, DIS, the supply current, the levels and RST to an ASCII raw file. `python3 -m kohtrim.osc` reads that file, prints the figures below and draws RAMP, CLK and DIS to osc.png in the run folder.

| figure | taken as |
|---|---|
| period_us | mean interval between the rising crossings of RAMP about (VH+VL)/2 after the release, interpolated between samples |
| period_meas_us | the period of the deck's .meas; the command fails where the two differ by more than 1% |
| period_first_us, period_last_us, period_settle_pct | the first and last interval, and the first against the last in % |
| ramp_peak_v, ramp_trough_v, ramp_pp_v | greatest peak, least trough and their difference, from the raw samples with the steps |
| charge_us, discharge_us | longest trough to next peak, longest peak to next trough |
| supply_ua | VDD current averaged from the first to the last rising crossing |
| step_mv | largest rise of RAMP within 5 ns after DIS crosses VDD/2 upward |
| first_cycle_us | RST falling to the trough of the first discharge whose peak lies within VH to VL + 1.242 V and whose trough lies within VH - 1.242 V to VL |

The 1.242 V is read from the ramp_pp row of the limits. Until the top cell is laid out, signoff holds ramp_pp, discharge_time and supply_current on its schematic. At the fixed nominal master current the period at ss_wcs and ff_wcs is 1.49 us, so their runs hold two rising crossings and one interval, and the only charge time ends at the peak after the last crossing.

Schematic at the seven corners (3.3 V, 27 C), from `signoff run signoff/pwm800k.toml --only spec`:

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| period, crossings (us) | 1.2506 | 1.4944 | 1.0287 | 1.0329 | 1.4894 | 1.2516 | 1.2496 | |
| period, .meas (us) | 1.2497 | 1.4934 | 1.0278 | 1.0324 | 1.4874 | 1.2507 | 1.2486 | |
| first interval against the last (%) | 0.157 | one interval | 0.178 | 0.096 | one interval | 0.151 | 0.157 | |
| ramp peak, trough (V) | 1.754, 0.530 | 1.749, 0.533 | 1.758, 0.527 | 1.752, 0.523 | 1.753, 0.536 | 1.754, 0.530 | 1.753, 0.531 | |
| ramp peak-to-peak (V) | 1.223 | 1.217 | 1.231 | 1.229 | 1.217 | 1.224 | 1.222 | 1.058 to 1.242 |
| charge time (us) | 1.150 | 1.375 | 0.945 | 0.950 | 1.369 | 1.151 | 1.149 | |
| discharge time (us) | 0.1000 | 0.1189 | 0.0825 | 0.0827 | 0.1187 | 0.1001 | 0.1001 | 0.13 |
| supply (uA) | 51.3 | 46.3 | 57.6 | 57.0 | 46.8 | 51.4 | 51.3 | 80 |
| step on RAMP when DIS rises (mV) | 20.5 | 17.1 | 23.6 | 16.4 | 22.1 | 20.9 | 19.9 | |
| first cycle (us) | 1.237 | 1.480 | 1.015 | 1.016 | 1.478 | 1.237 | 1.237 | 2 |

The tt figures agree with the settle of the sizing tool (1.2506 us, 1.1496 us, 0.1000 us, 51.3 uA, 0.530 to 1.754 V). The .meas period spans the last whole cycle and lies within 0.01% of the last interval where there are two. The crossing mean is 0.04 to 0.14% above it, because the first interval after the release is 1.0 to 2.0 ns longer; at ss_wcs and ff_wcs the only interval is that first one. The ten-cycle run that compares the first settled period with cycles 5 to 10 (review E2) was not made. The steps of 16 to 24 mV are those of the ramp_core on these schematics, without the cascode and dump level of the architecture's section "Ramp amplitude".

At ss_wcs and ss_bcs the operating point converges only through ngspice's transient fallback, which signoff notes; the sizing tool's prediction run at ss_wcs does the same. RAMP starts at the held 0.55 V with DIS and CLK low in both.

One osc transient at tt on the schematic took 13.9 and 14.6 s of wall time in two runs of ngspice on one thread, 4.1 to 4.3 s for each simulated microsecond, and 15.5 s through `signoff sim` with the figures.
