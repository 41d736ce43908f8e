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
5. The settle. SciPy's least_squares moves the reference resistor, the I2 sink width and the amplifier's tail resistor until the period, the charge and discharge times and the amplifier current at tt are met, on schematic transients of the whole oscillator. The reference current may lie within budget.branch_margin_pct (20%) of its step 1 value either way, the amplifier current may not pass its budget (2 uA), the sink stays within half and twice its step 4 width and the tail resistor within four times its step 4 length. The supply current is checked against the limit of the configuration (80 uA). When the settle misses a target with a variable at a bound, it stops with the bound and the configuration key that sets it.
6. The netlists, each with a first line that names its generator, and the sizes file. The latch and the logic of the comparators (inverters, the boost switch) are held at their drawn sizes.
7. The prediction table (doc/prediction/pwm800k.md): the tool's hand values of I1, I2, the rise and fall times and the supply current beside the schematic transients at tt, ff_bcs and ss_wcs.

Each transient of the tool holds the release, a first cycle and three settled cycles at the longest period that the run can have, which is the hand period of step 7 (or the target, if longer) plus prediction.tolerance_pct (25%). The figures are averaged over the cycles after the first. For pwm800k this makes the prediction runs 7.5 us (ff_bcs), 7.7 us (tt) and 9.1 us (ss_wcs) long, where they were 4.2 us before.

The settle runs only in `make size`. In CI, `make pwm800k` runs `python -m kohtrim size configs/pwm800k.toml --check`, which repeats steps 1 to 4, simulates the committed sizes and prints the prediction table, and fails when the committed comparator sizes differ from those of step 4, when a target at tt is missed, when a branch that the tool sizes passes its supply budget by more than 20%, or when a prediction is more than 25% off. signoff's `rebuilt` check holds the netlists written from the committed sizes equal to the committed ones.

Every ngspice run goes through one executor: a process pool over the cores, each run in its own folder with one thread, results collected by key. The last run of `make size`, which wrote the committed sizes after the cascode went into ramp_core, ran with `--workers 4` on the 8 cores while other simulations shared them:

| step | ngspice runs | wall time (s) |
|---|---|---|
| 2, square law | 2 | below 1 |
| 3, gm/ID tables | 54 | about 12 |
| 5, settle (6 evaluations of least_squares) | 21 | 252.4 |
| 7, prediction | 6 | 21.5 |
| all | 83 | 286.1 |

The `--check` run in CI makes 62 ngspice runs (steps 2, 3 and 7).

### Configurations

Each variant is one configuration, configs/NAME.toml, and NAME names all that the tool writes for it: the top cell NAME_osc (which also holds the master devices in the sizes file), configs/NAME.sizes.toml, netlist/NAME and doc/prediction/NAME.md. A copied configuration therefore never writes over the files of the one it was copied from. A configuration without a sizes file starts the settle from the sizes of step 4, with the logic of the comparators and the latch taken from kohtrim/held.toml, which holds the drawn sizes of pwm800k.

The configuration is checked whole when it is loaded, before any ngspice run. Every key must be one that a step reads. An unknown key fails with its name and section, and a missing key names a key of the same section that looks like a misspelling of it. The load also refuses what the cells cannot build, and names the limit and the value:

| refused | because |
|---|---|
| timing.discharge_us not shorter than timing.charge_us | the I2 sink is built of at least two of the units that carry I1 |
| load.ramp_ff, load.comparator_ff and load.wiring_ff at or above capacitor.total_pf | no room for the tiles |
| design.level_v at or above thresholds.vh | a wrong dump level must step RAMP down at the peak |
| a current of step 1 past its branch of budget.supply_ua by more than budget.branch_margin_pct | the reference current, the master current at the top code, the I1 leg with the steered I1, the steered I2 and the level stack |
| the branches of budget.supply_ua above budget.supply_limit_ua | the branches could not all be met |
| name not the file's name, or not a lower-case identifier | make takes the file's name as CONFIG, and NAME names cells |

The key reference.current_ua went out of the configuration, because no step read it; the reference current follows from the period equation (5.115 uA for pwm800k).

### Results of the settle

The settle starts from the sizes of step 4 at a period of about 1.29 us, mostly because the real ramp is about 6% larger than VH - VL. It ended at 18.94 um for the reference resistor segments, 2.95 um for the I2 sink units and 28.67 um for the tail resistor segments. Before the cascode the sink units were 3.11 um: the dump held NS near VDD during the charge, and the sink then came into the discharge with its drain high and carried about 5% more than its width ratio. The tiles are 6.75 um square, sized for the 2 pF less the 50 fF outside load, 150 fF for the comparator inputs on RAMP and the 64.7 fF of RAMP wiring that extraction gives in the drawn top (configs/pwm800k.toml, load). The tool's oscillator runs carry that wiring as one capacitor on RAMP. Before the top was drawn the tiles were 6.875 um, and the rerun of `make size` for the wiring changed only the tiles and the tail resistor segments (28.675 um, 5 nm longer).

| figure at tt (schematic) | value | target |
|---|---|---|
| period | 1.2503 us | 1.25 us within 1% |
| charge time (trough to peak) | 1.1496 us | 1.15 us within 1% |
| discharge time (peak to trough) | 0.1000 us | 0.1 us within 1% |
| supply | 51.8 uA | 80 uA |

The ramp of the osc bench on these sizes runs from 0.530 to 1.739 V at tt (Whole oscillator, below).

### Prediction table

The hand values of step 7 sit beside schematic transients at tt, ff_bcs and ss_wcs. The rise and fall times run from one loop delay under VL to one loop delay over VH, with the delays of the budget (20 ns at VH, 4 ns at VL). The supply adds, to the steady branches, the charge that each comparator draws as RAMP crosses its threshold and the CLK load swung across the supply, once a cycle. Over about 1/(gm/ID) of input both sides of a pair conduct, so the load copy and the second mirror carry up to copy_units times the tail, for the time that RAMP takes to cross that range. This is 2 x 3 x 4 uA for 49 ns at VH (1.2 pC) and 2 x 2 x 38.5 uA for 7 ns at VL (1.1 pC). The comparator biases are copies of the master current, so the hand values scale them with the master current of the corner.

| figure | tt before | tt | ff_bcs before | ff_bcs | ss_wcs before | ss_wcs |
|---|---|---|---|---|---|---|
| I1 | +0.1% | +0.1% | +0.1% | +0.1% | +0.0% | +0.0% |
| I2 | +1.0% | +1.0% | +1.0% | +1.0% | +0.9% | +0.9% |
| rise time | -2.6% | +3.3% | -2.9% | +4.3% | -2.4% | +2.6% |
| fall time | -6.9% | -1.2% | -7.7% | -0.9% | -6.6% | -1.9% |
| supply | -6.7% | -2.2% | -9.0% | -3.0% | -4.5% | -1.6% |

The errors are those of `python -m kohtrim size configs/pwm800k.toml --check` on the committed sizes, before and after the two terms went in, and the table is in doc/prediction/pwm800k.md.

The rest of the error was traced in schematic transients of 7 us at the same three corners, with a 0 V source in the supply of each block (scratch decks outside the tool).

- The hand RAMP capacitance is 2.5% above the simulated one (2.000 against 1.950 pF at tt, from the slopes). The comparator inputs load RAMP with about 96 fF in the schematic, against 150 fF in load.comparator_ff. This is most of the rise error.
- The effective delays, the overshoot over C/I, are 18.2 ns at VH and 3.2 ns at VL at tt, near the budgets. The comparators themselves switch the currents off 11.8 and 2.4 ns after the crossings, and the charge injected by the I2 switch makes up the rest. With the measured delays the fall would be 3.5% low.
- Per cycle at tt, the comp_high copies draw 1.14 pC (1.2 by hand), the comp_low second mirror 1.07 pC (1.07 by hand), and the latch 0.76 pC, which is 230 fF over VDD, of which the hand values count the 100 fF of CLK. The kick of the comp_low boost tail (0.62 pC) and the crowbar current of the comparator output stages (0.69 pC) are left out.
- The hand amplifier current is 0.59 uA high at tt, because the tables have no body effect and the vi_ref pair sits 1.45 V under its well.

The variant pwm500k (below) shows the same picture at a longer period.

### Variant pwm500k

pwm500k is the first variant: 500 kHz from the same 2 pF and the same cells, with 1.84 us up and 0.16 us down, the 8% discharge of pwm800k. Its configuration is a copy of pwm800k's with the timing, the branch budgets and the supply limit restated for the lower currents (reference 4 uA, trim DAC 4 uA, I1 3 uA, steered I2 16 uA, level 2 uA, 60 uA in all). Step 1 gives 1.25 uA for I1, 14.375 uA for I2 (23 sink units again), 2.5 uA of master current and 3.197 uA of reference current into 178.3 kOhm.

At 0.625 uA a unit the NMOS mirror units need three 10 um devices in series (2.62 um wide), where pwm800k has two. The master and the PMOS source stay single 10 um devices (3.12 um). The whole `make size CONFIG=pwm500k` ran with `--workers 4` on the 8 cores, starting without a sizes file:

| step | ngspice runs | wall time (s) |
|---|---|---|
| 2, square law | 2 | 0.1 |
| 3, gm/ID tables | 54 | 8.9 |
| 5, settle (6 evaluations of least_squares, runs of 12.3 us) | 21 | 513.8 |
| 7, prediction | 6 | 57.9 |
| all | 83 | 580.7 |

The settle ended at 18.805 um for the reference resistor segments (18 of them), 2.72 um for the sink units and 28.67 um for the tail resistor segments. A first run of the same command, before the overshoot and switching terms went into the hand values, ended on the same sizes.

| figure at tt (schematic) | value | target |
|---|---|---|
| period | 2.0000 us | 2.0 us within 1% |
| charge time (trough to peak) | 1.8399 us | 1.84 us within 1% |
| discharge time (peak to trough) | 0.1601 us | 0.16 us within 1% |
| supply | 35.98 uA | 60 uA |

The hand values lie within 0.2% (I1) and 0.5% (I2) of the schematic, the rise within +2.3 to +3.5% and the fall within -0.1 to -0.7%, and the supply is 0.6 to 2.1% low (doc/prediction/pwm500k.md). pwm500k is neither drawn nor signed off. CI runs its check, `make size-check CONFIG=pwm500k` (62 ngspice runs, 62 s on 8 cores), which simulates the committed sizes at tt, ff_bcs and ss_wcs, and the unit tests hold its committed netlists equal to those written from its sizes file.

## Ramp core

ramp_core holds one NMOS mirror and one PMOS mirror. The master current IM (4 uA at the nominal code) flows into four NMOS units of 1 uA. Two units carry I1 into the PMOS diode, 23 sink units form the I2 sink, and a half-width unit biases comp_low (0.5 uA out of IBP). The PMOS diode of two units feeds the I1 source of two units and the comp_high bias (0.25 uA into IBN). Every NMOS unit is a stack of two 10 um devices, because the I1 leg (2 uA against 4 uA) needs 0.027 uA/um2 or less for 0.5% and a single 10 um device at gm/ID 5 gives about twice that.

Each source is steered rather than stopped. A weak dump switch holds the I1 source drain near VSS while CHGB is high, and the I2 path below its switch is dumped to a level LV while DIS is low (I2 path, below), so neither source leaves saturation. In the first ramp_core, which had only the two ramp switches, the sink fell into the linear region while its switch was open, and the change of its channel charge was pushed onto the shared gate IM. In the schematic transients of the settle of that version, IM rose by about 100 mV at each start of the discharge, I2 reached 37 uA against 23 uA, and I1 started each charge about 40% high. Steering costs I2 during the charge, about 24 uA of average supply, which the plan's supply table did not have, and the configuration now budgets it (22 uA, branch i2_steered).

| group | devices | W/L (um) |
|---|---|---|
| master diode, I1 leg | 4 + 2 stacks of 2 | 2.795/10 |
| comp_low bias | 1 stack of 2 | 1.395/10 |
| I2 sink | 23 stacks of 2 | 2.95/10 |
| PMOS diode, I1 source and the level stack's unit | 2 + 2 + 1 | 4.99/10 |
| comp_high bias | 1 | 1.25/10 |
| I1 switch (PMOS), I2 switch (NMOS) | 1 each | 1.125/0.5, 1.84/0.5 |
| I1 dump switch (NMOS) | 1 | 0.3/0.5 |
| I2 cascode XMC (NMOS, gm/ID 17 at the I2 of code 31) | 1, 4 fingers | 31.84/0.5 |
| I2 dump XDM2 (PMOS, well on LV, 40 mV at the I2 of code 31 from 1.35 V) | 1, 2 fingers | 12.3/0.5 |
| level follower XLF (NMOS, gm/ID 15 at the I2 of code 31) | 1, 3 fingers | 21.255/0.5 |
| replica diode XLR, cascode bias diode XCB and LV sink XLB (NMOS) | 1, 1 stack of 2, 1 stack of 2 | 0.59/1, 0.95/10, 0.95/10 |
| VCAS decoupling XCD (NMOS gate) | 1 | 10/10 |

### I2 path

The first whole oscillator, assembled from the six extracted cells, stepped RAMP up by 62 to 78 mV when DIS rose and missed the ramp peak-to-peak row at every corner run (1.252 to 1.277 V). The I2 sink drain NS carries 97.5 fF of wiring, the old PMOS dump held it near VDD - 0.45 V during the charge, and the I2 switch put that charge onto RAMP. ramp_core now keeps the long NS route still and dumps only a short node.

- An NMOS cascode XMC sits beside the I2 switch, between NS and the switch node NX. NS stays a cascode Vgs under VCAS in both phases, so its wiring moves no charge and its drain-gate coupling no longer kicks the master gate IM.
- During the charge the PMOS XDM2 dumps NX to the level LV. Its well is tied to LV, so it has no body effect and passes the whole steered I2 of code 31 (about 31 uA) with 37 to 43 mV of drop.
- LV comes from the follower XLF. Its gate VG sits on a stack fed by one PMOS source unit XPV (1 uA at the nominal code): the replica diode XLR on top of the cascode bias diode XCB, whose gate is VCAS. XLB copies XCB and keeps 1 uA in XLF while the dump is off, and the gate XCD decouples VCAS against the cascode's own drain coupling. Every level follows the master current, and nothing is taken from the VH port.

The sizing tool sizes these devices in step 4 from the gm/ID tables: the cascode and the follower at their gm/ID at the I2 of code 31, the dump as a switch for its drop from LV, XCB for VCAS = 1.25 V and XLR for LV = 1.35 V at the nominal code (configs/pwm800k.toml, design), and XCD for 100 um2 of gate.

LV sits 0.25 to 0.5 V under the peak, where the plan dumped near the peak. As DIS rises it turns the dump off and couples NX upward through the dump's gate, before the switch closes. In schematic runs of the step bench while the circuit was chosen, a level of about 1.55 V at code 31 gave a step of up to 7.5 mV at ss and 3.6 V, and about 1.4 V gave up to 3.9 mV. A level under the peak can only take charge from RAMP, and the 4.2 fF of wiring on NX in the drawn cell makes that less than 2 mV. A lower VG also leaves XPV more room under a 3.0 V supply (Crossings, below). The dump is a PMOS on DIS and not an NMOS on an inverted DIS, because an inverter would add its delay to the gap at the trough in which neither the switch nor the dump conducts.

That gap is the weak point of the circuit. When DIS falls, the switch opens before the dump closes, NX falls for a fraction of a nanosecond, and NS and IM follow. This dip sets both the sink margin and the IM ripple figures of the step bench (below).

## Reference and top cell

vi_ref forces VL across a bent rppd resistor (0.5 um wide, 11 segments of 18.94 um, about 110 kOhm) with a PMOS-input amplifier and an NMOS follower, and the follower current flows out of a PMOS diode of four 6.38/10 um units, whose gate PB biases every PMOS copy of the reference. The amplifier's tail is an rppd resistor from VDD (65 segments of 28.67 um), so the amplifier draws current whenever VDD is up and does not depend on the current it sets. The input pair has its bulk on VDD; the body effect raises the tail node to about 1.84 V, which leaves room above the follower gate at about 1.40 V.

pwm800k_osc places vi_ref, ramp_core, cap_array, both comparators and the latch. Until the trim DAC is built, the master current comes from four PMOS devices of 4.99/10 um on PB, the copy of the reference that the DAC gives at the nominal code, (47 + 14)/(47 + 31) of full scale. The ports TRIM4 to TRIM0 join the top cell with the DAC.

cap_array is 25 cap_cmim tiles of 6.75 by 6.75 um, 69.4 fF each by the hand value (1.5 fF/um2 and 0.04 fF/um of edge), between RAMP and VSS.

## Supply

At tt the schematic oscillator draws 51.8 uA (58.1 uA at ff_bcs), within the 80 uA limit and above the 33 uA of the plan. The branches measured at tt in the prediction run of `make size` are the reference 5.2 uA, the amplifier 1.5 uA, the master 4.1 uA, the I1 leg and I1 3.9 uA, the steered I2 22.8 uA, the level stack and the LV sink 2.1 uA (2.5 uA budget), and the comparators and latch 12.3 uA (15 uA budget).

## Simulation settings

The tool's oscillator transients use Gear integration with reltol 1e-4. With the default trapezoidal steps, two of the first settles stopped with "timestep too small" where the latch switches. In a probe outside the project, 24 transients with perturbed sizes stopped 5 times with Gear steps alone and never with Gear and reltol 1e-4.

The tool's runs and the cell benches keep a 0.5 ns maximum step. The benches of the extracted top (osc, powerup, zero_start) take 1 ns, which ran the osc bench of 3.4 us at tt 2.7 times faster with every figure within 0.01% of the period and 0.5 ns of the discharge time. At 2 ns three runs stopped with "timestep too small" at the end of a discharge (the osc bench at tt and ff_bcs, the power-up at ff_bcs), at the same moment with itl4 = 100 and with maxord = 2, and all three ran through at 1 ns. On the extracted top at tt the osc bench at 0.5 ns gives the figures of the 1 ns run within 0.01% of the period, 0.4 ns of the discharge time and first cycle, 0.2 mV of the ramp and 0.1 mV of the held RAMP (runs outside CI on the sign-off netlists of this change).

## Layout

`klayout -zz -r layout/devices.py` writes one static copy of the kit's nmosHV, pmosHV, rppd (with its bends) and cmim PCells for every size in the netlists that the tool writes to build/netlist/pwm800k, plus the ptap1 and ntap1 tiles of the guard rings, to build/devices/devices.gds. One gdstk script for each cell places these devices and writes build/gds/CELL.gds. rs_latch, ramp_core, cap_array and vi_ref are drawn by scripts of their own in layout/, both comparators by the shared builder layout/comparator.py from the floorplans in layout/comp_high.py and layout/comp_low.py, and the top cell by layout/top.py from the six cell layouts (Top cell). Sizes are read from those netlists, so a change of the sizes file needs no edit of the scripts. `make pwm800k` runs all of them.

- NMOS rows sit in ptap rings and PMOS rows in ntap rings, with the NWell tied to VDD. Signals run on Metal1 tracks in a channel between the rings and reach the devices on Metal2.
- A ring may hold more than two rows. Only the row next to the channel connects to signal nets, and every row has a rail on its side away from the channel. The local nets of a ring (TAIL, and BT of the comp_low boost tail) run on tracks between its two inner rows, and the bias bars of several rows meet on one Metal2 riser.
- The input pairs are interleaved as ABBA, the tail units are placed on both sides of the bias diode, the loads alternate with their copies, and every matched group shares one orientation with a shorted dummy at each end.
- Every port is labelled on metal in the top cell.
- The channel tracks are packed by a depth-first search with pruning. The earlier search over every order of the nets ran 7 minutes on the ten channel nets of the new comp_low without an answer.

Every drawn cell is extracted with R and C (`parasitics = "rc"`). Magic's resistance extraction also served cap_array, which has no MOS, so no cell keeps "c". The areas and wiring capacitances below come from the sign-off run of `.ci/run` on the merge of the three new cells, those of ramp_core from the sign-off run of `make check` on the merge of the redrawn ramp_core, which had 8838 um^2 and 654.0 fF before the cascode, and those of cap_array (1792 um^2 and 44.4 fF with the first tiles) and pwm800k_osc from the sign-off run of `make check` on the tiles sized for the wiring.

| cell | area (um^2) | wiring (fF) | devices |
|---|---|---|---|
| comp_high | 1506 | 76.3 | 38 and dummies |
| comp_low | 1466 | 91.6 | 26 and dummies |
| rs_latch | 660 | 63.4 | 20 |
| ramp_core | 10028 | 747.0 | 78 and dummies |
| cap_array | 1739 | 44.2 | 25 cmim tiles |
| vi_ref | 4499 | 230.0 | 9 MOS and dummies, 2 rppd |
| pwm800k_osc | 35822 | 1468.5 | the six cells, 4 MOS and 2 dummies |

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
- A row of ptap tiles lies between every two rows. The drains of each row land on tracks beside it, and Metal2 risers at the right end of the rows carry them up to the channel. One Metal2 riser joins the IM bars of all rows. Grounded tracks keep NS away from the IM bar and from the PD tracks. XDM1 sits at the right end of the top row.
- The I2 switch block is a ptap ring of its own to the right of the bank, its top level with the bank's. XMC (four fingers) and XSW2 sit 1 um apart, and XDM2 lies beside them in an NWell of its own on LV, with an ntap ring on LV that also carries its sources, 7.2 um from the VDD NWell. NX is the two drains of XMC, the source of XSW2 and the drain of XDM2, joined by one Metal2 line of about 9 um under them. NS reaches XMC from the bank's NS riser over a channel track of about 10 um. XCD lies below, and its gate runs up the ring's side into the gate bar of XMC.
- The level ring is a ptap ring at the upper left, above the channel. The XCB stack lies between dummies in the row next to the channel, and the XLB stack, in the same cell and orientation, between dummies in the row above it at the same x, with a VSS rail between the rows. XLR and XLF sit beside them, and the drains of XLF reach the VDD bar of the PMOS ring on Metal2. One row for both stacks with their dummies would be 65 um long.
- The PMOS row in its ntap ring holds XPV, a dummy, XPS1, XPD1, XPD2, XPS2 and a dummy, then XPBH and XSW1.
- The channel between the rings carries IM with NS, VCAS, PD, VG with IBN, IBP, LV, PS, RAMP, CHGB and DIS, from the bottom, so the quiet nets lie away from RAMP and DIS.

The bench (benches/ramp_core.sp) feeds 4 uA into IM, forces RAMP with a voltage source and drives CHGB and DIS as the latch does. I1 is IM/2 through two stages and I2 is IM x (23 x 2.95)/(4 x 2.795) = 24.28 uA through one. The bounds hold the systematic error of each stage within its 3-sigma mismatch budget of 1.5%, so I1 stays within 1.94 to 2.06 uA and I2 within 23.91 to 24.64 uA. The I2 bounds were 25.21 to 25.97 uA for the sink of 3.11 um before the cascode, by the same rule. The swing rows take I1 and I2 from 0.524 V (VL less the 46 mV undershoot) to 1.74 V (VH plus the 20 mV overshoot) at VDD 3.0 V. A VDD step of 0.6 V moves the drain-source voltage of the I1 source as 0.6 V of RAMP would, so a change of x% over the 1.216 V swing moves the charge time, 92% of the period, by 0.45x%. Half of the 1% line budget then allows 1.1%. I2 takes the same bound, which a sink that left saturation at the trough would exceed many times over. The leakage is the current into RAMP with both switches off, bounded by a tenth of the 0.27% that the trim leaves to the period row. Each mirror stage is printed as 100 times its current ratio over the width and count ratio, so the sigma of 40 samples is in percent of the mean. The PD leg is the VDD current with RAMP at VDD less the IBN copy and less the source unit XPV, which the bench pulls into a source of its own by tying VG to VSS through a switch for that one operating point.

The step bench (benches/ramp_core_step.sp) loads RAMP with an ideal 2 pF and drives CHGB and DIS as the latch does, at the master currents of code 0 and code 31 (47/61 and 78/61 of the 4 uA). RAMP charges from 50 mV under the peak, CHGB and DIS rise at 1.74 V, and a latch in the bench ends the discharge when RAMP falls through 0.524 V. A DC sweep of RAMP with both drives high finds the knee where I2 has fallen 1% below its value at 1.0 V.

| figure | taken as | bounds |
|---|---|---|
| step on RAMP (mV) | highest RAMP in the 10 ns after DIS rises, less RAMP at that moment | at most 10, the step budget of the ramp amplitude |
| dump level (V) | NX 1 ns before CHGB rises | 1.0 to 1.74: under the peak, and far above NS |
| dump drop (mV), code 31 | LV less NX at that moment | at most 50 |
| sink margin (V) | least NS over the cycle, switch edges included, less NS at the knee | at least 0 |
| IM ripple (mV) | peak-to-peak of IM over the cycle | at most 5; an NS that swings with RAMP gives about 18 |
| headroom (V), code 31 | 0.524 V less RAMP at the knee | at least 0 |

Extracted netlist at the seven corners (3.3 V, 27 C, the swing rows at 3.0 V), from the sign-off run of `make check` on the merge of the redrawn ramp_core. The cell holds no rppd or cmim, so ss_bcs equals ss_wcs and ff_wcs equals ff_bcs.

| figure | tt | ss_wcs | ff_bcs | sf | fs | bounds |
|---|---|---|---|---|---|---|
| I1 at VL (uA) | 2.0121 | 2.0106 | 2.0138 | 2.0122 | 2.0121 | 1.94 to 2.06 |
| I1 at VH (uA) | 2.0114 | 2.0100 | 2.0129 | 2.0113 | 2.0114 | 1.94 to 2.06 |
| I2 at VL (uA) | 24.252 | 24.242 | 24.262 | 24.247 | 24.257 | 23.91 to 24.64 |
| I2 at VH (uA) | 24.264 | 24.255 | 24.274 | 24.260 | 24.269 | 23.91 to 24.64 |
| I1 change over the swing (%) | 0.061 | 0.052 | 0.068 | 0.064 | 0.056 | 1.1 |
| I2 change over the swing (%) | 0.090 | 0.097 | 0.083 | 0.093 | 0.087 | 1.1 |
| leakage at VL (% of I1) | 5.4e-7 | 3.0e-8 | 1.4e-5 | 2.8e-6 | 6.2e-8 | 0.027 |
| leakage at VH (% of I1) | 1.4e-7 | 1.5e-7 | 3.0e-8 | 1.3e-7 | 1.5e-7 | 0.027 |
| step on RAMP, code 0 / 31 (mV) | 2.28 / 2.54 | 2.46 / 2.67 | 2.05 / 2.35 | 2.54 / 2.76 | 2.00 / 2.23 | 10 |
| dump level, code 0 / 31 (V) | 1.268 / 1.437 | 1.317 / 1.491 | 1.216 / 1.379 | 1.296 / 1.469 | 1.238 / 1.403 | 1.0 to 1.74 |
| dump drop, code 31 (mV) | 34.4 | 37.2 | 32.0 | 31.1 | 38.1 | 50 |
| sink margin, code 0 / 31 (V) | 0.075 / 0.056 | 0.069 / 0.049 | 0.081 / 0.062 | 0.073 / 0.053 | 0.078 / 0.058 | 0 |
| IM ripple, code 0 / 31 (mV) | 1.21 / 2.09 | 1.22 / 2.21 | 1.18 / 2.00 | 1.22 / 2.16 | 1.20 / 2.03 | 5 |
| headroom, code 31 (V) | 0.117 | 0.107 | 0.126 | 0.112 | 0.121 | 0 |

The cascode took the I2 change over the swing from 0.67% to 0.09%. Over 40 mismatch samples at tt the stage ratios have a sigma of 0.225% (IM to the I2 sink), 0.387% (IM to the I1 leg) and 0.307% (the PMOS diode to the I1 source), against 0.5% a stage. The leg stage has the least margin. A run of 300 samples of the earlier extracted cell at tt (`signoff sim signoff/pwm800k.toml ramp_core --samples 300`) gave 0.46% for it, so a 40-sample draw can come near the row when the extracted devices are ordered differently. The unit tests compare I1, I2 and the leg current on the schematic at tt with IM times the ratios read from the netlist, within 2%.

The extracted NX carries 4.2 fF of wiring, against about 18 fF that the plan's review allows on a node dumped near VDD, and NS still carries about 98 fF, which the cascode now holds still. On the schematic, run through the unit tests' deck runner at tt, ss and ff, the same bench gives steps of 3.4 to 4.3 mV and sink margins of 0.018 to 0.044 V, so the wiring of the drawn cell helps both. The wiring holds NX up while the switch and the dump hand over at the trough. The least NS of a cycle comes in that handover, a dip of about 0.15 V shorter than a nanosecond, and so does most of the IM ripple. `tests/test_ramp_core_step.py` plants the old case, an NX dumped at VDD with 97.5 fF of route on it, which steps RAMP by more than 10 mV, and checks that the same route on an NX dumped at LV stays within the row. It also shows that a sink without the cascode fails the IM ripple rows and a VCAS pulled low fails the sink margin and headroom rows.

## cap_array

cap_array is drawn by layout/cap_array.py as a 5 by 5 array of the kit's cmim PCell, one placement for each tile of the netlist. The MIM plates are 1.2 um apart, twice Mim.b. At that pitch the Metal5 bottom plates of the PCells meet, and one Metal5 sheet under the whole array carries VSS. The TopMetal1 top plates are 1.775 um apart, above TM1.b (1.64 um), and every plate is strapped to each of its neighbours by TopMetal1 2 um wide. A tile at the edge differs from an inner one only in its number of straps. The array is one capacitor with nothing to match inside it, so it has no ring of dummy tiles.

The bench (benches/cap_array.sp) charges RAMP from an ideal 2 uA source and takes the capacitance as I x dt/dV between VL and VH. The hand value is 25 x (1.5 fF/um^2 x 6.75^2 um^2 + 0.04 fF/um x 27 um) = 1.736 pF. The row allows the 10% of the cap_cmim corners either way, and 45 fF (2.6%) of wiring above, so 1.562 to 1.954 pF. With the 6.875 um tiles of the first layout the same rule gave 1.62 to 2.025 pF. A unit test holds the schematic bench at tt within 2% of the hand value, and the hand value within 5 fF of the 2 pF less the RAMP loads and wiring of the configuration.

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| capacitance (pF) | 1.764 | 1.935 | 1.593 | 1.593 | 1.935 | 1.764 | 1.764 | 1.562 to 1.954 |

These are extracted values from the sign-off run of `make check` on the tiles sized for the wiring. Extraction adds about 28 fF on RAMP at tt (21.7 fF to VSS and 6.6 fF to the substrate on the first tiles), 1.6% of the tiles. `python3 -m kohtrim.wiring`, which sums the extracted capacitors with one end on a net, reads 28.2 fF on RAMP in the extracted cap_array of that first sign-off run, against the 28.3 fF that the bench gives as extracted less schematic. The wiring is now budgeted with the rest of the RAMP wiring of the top (Top cell). The kit scales only the area term with the cap corner, so the extracted corners lie 0.2% inside the 10% of the hand value.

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
| I2 at VL, VH (uA) | 24.23, 24.24 | 24.23, 24.27 | 23.91 to 24.64 |
| I1, I2 change over the swing (%) | 0.047, 0.055 | 0.061, 0.363 | 1.1 |
| leakage at VL, VH (% of I1) | 9.7e-9, 1.0e-7 | 2.8e-4, 1.7e-4 | 0.027 |
| stage sigma, sink, leg, source (%, 40 samples) | 0.246, 0.425, 0.342 | 0.183, 0.311, 0.255 | 0.5 |
| reference current (uA) | 4.760 | 4.620 | 4.674 to 5.826 |
| reference against VL/R at 27 C | 1.0083 | 0.9785 | 0.9965 to 1.0035 |
| reference change from 3.0 to 3.6 V (%) | 0.012 | 0.029 | -0.25 to 0.25 |
| amplifier supply (uA) | 1.090 | 1.163 | 2 |
| power-up reaches the current | yes | yes | yes |
| cap_array capacitance (pF) | 2.005 | 2.006 | 1.62 to 2.025 |

The ramp_core figures are those of the redrawn cell with the cascode (`signoff sim signoff/pwm800k.toml ramp_core --corner ss_wcs --at temp=-40,125 --at vdd=3.0`), and the vi_ref and cap_array figures those of the cells as first drawn. The reference current follows the rppd temperature coefficients (170 ppm/K and 0.4 ppm/K^2), which make R about 2% higher at 125 C and 1% lower at -40 C. That puts the current 1.2% under the lower bound of the 27 C row at ss_wcs and 125 C, and moves the ratio to the 27 C hand value by the same amount. Both are the R·C drift of the plan's "Supply and temperature", which the trim does not follow and the temp_drift row of the osc bench will hold. The leg stage of ramp_core reaches 0.425% at -40 C, which is its least margin of these runs. Hot, the I2 change over the swing grows to 0.36%, because the sink comes near its knee at the trough (below).

The step bench of ramp_core was run on the extracted cell at ss_wcs at both temperatures and both supply ends:

    signoff sim signoff/pwm800k.toml ramp_core_step --corner ss_wcs --at temp=-40,125 --at vdd=3.0,3.6

| figure | -40 C, 3.0 V | -40 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.6 V | bounds at 27 C |
|---|---|---|---|---|---|
| step on RAMP, code 0 / 31 (mV) | 1.96 / 2.05 | 2.48 / 2.58 | 2.46 / 2.55 | 3.66 / 4.22 | 10 |
| dump level, code 0 / 31 (V) | 1.293 / 1.437 | 1.307 / 1.452 | 1.340 / 1.554 | 1.354 / 1.575 | 1.0 to 1.74 |
| dump drop, code 31 (mV) | 35.3 | 34.7 | 40.9 | 40.2 | 50 |
| sink margin, code 0 / 31 (V) | 0.079 / 0.085 | 0.077 / 0.083 | 0.046 / -0.016 | 0.042 / -0.016 | 0 |
| IM ripple, code 0 / 31 (mV) | 1.01 / 1.49 | 1.18 / 1.65 | 1.64 / 4.49 | 1.82 / 4.56 | 5 |
| headroom, code 31 (V) | 0.158 | 0.161 | 0.011 | 0.020 | 0 |
| VG, code 31 (V) | 2.542 | 2.544 | 2.632 | 2.641 | |

Cold, as the plan's headroom table asks, sink, cascode and switch keep 0.158 V at the trough with the current of code 31. Hot, the knee of the sink moves up by about 0.11 V on NS, and with the current of code 31 the sink leaves saturation by 16 mV in the dip at the trough handover and keeps only 11 mV of headroom. The IM ripple comes near its 5 mV there. The trim is expected to ask for about 1.16 of the nominal current at ss_wcs, not the 1.28 of code 31, and neither temperature is a corner of the rows, so this stays a listed weakness of the crossings. The dump keeps its drop within 41 mV and its level under the peak everywhere, and VG stays at least 0.36 V under the 3.0 V supply.


## Whole oscillator

The osc bench (benches/osc.sp) runs pwm800k_osc with VH and VL from ideal sources, 50 fF on RAMP and 100 fF on CLK. In use, VH and VL must come from low-impedance sources (Top cell, Ports). RST is high from the operating point, in which an initial condition holds RAMP 20 mV under VL, and falls at 0.2 us. It rises again 450 ns into the first charge and stays high for 2 us. After the second release the oscillator runs freely until the first discharge after 6 us, and 35 ns into that discharge RST is held high for another 2 us. The run stops 2.6 us after the last release, at 11.0 us at tt and 11.7 us at ss_wcs. The transient uses Gear steps, reltol 1e-4 and a 1 ns maximum step (Simulation settings). The deck measures the period between the second and third rising edges of CLK at VDD/2 after the first hold and writes RAMP, CLK, DIS, CHGB, the supply current, the levels and RST to an ASCII raw file. `python3 -m kohtrim.osc` reads that file, prints the figures below and draws RAMP, CLK and DIS to osc.png in the run folder, with the holds shaded.

The cycle figures come from the stretch after a release that holds the most rising crossings of RAMP, which is the one between the two holds. Each hold figure is the worse of the two holds, and first_cycle_us is the longer of the two first cycles.

| figure | taken as |
|---|---|
| period_us | last whole interval between the rising crossings of RAMP about (VH+VL)/2 after the release, interpolated between samples |
| period_meas_us | the period of the deck's .meas; the command fails where the two differ by more than 1% |
| period_first_us, period_last_us, period_settle_pct | the first and last interval, and the first against the last in % |
| ramp_peak_v, ramp_trough_v, ramp_pp_v | greatest peak, least trough and their difference, from the raw samples with the steps |
| charge_us, discharge_us | longest trough to next peak, longest peak to next trough |
| supply_ua | VDD current averaged from the first to the last rising crossing |
| step_mv | largest rise of RAMP within 5 ns after DIS crosses VDD/2 upward |
| first_cycle_us | RST falling to the trough of the first discharge whose peak lies within VH to VL + 1.242 V and whose trough lies within VH - 1.242 V to VL |
| rst_settle_us | RST rising to DIS falling through VDD/2, the end of the discharge under RST |
| rst_edges | DIS and CHGB crossings of VDD/2 from that DIS edge to the release |
| rst_switches_off | 1 when DIS stays under VDD/10 and CHGB over 0.9 VDD in the held state, from 20 ns after that DIS edge to 2 ns before the release |
| rst_below_vl_least_mv, rst_below_vl_most_mv | VL less the highest and less the lowest RAMP in the held state |
| rst_supply_ua | VDD current averaged over the held state |

The 1.242 V is read from the ramp_pp row of the limits. Before the top cell was laid out, signoff held ramp_pp, discharge_time and supply_current on its schematic, which takes the schematic of every cell. They are now held on the extracted top (Top cell). At the fixed nominal master current the period at ss_wcs and ff_wcs is 1.49 us, so their runs hold two rising crossings and one interval, and the only charge time ends at the peak after the last crossing.

Schematic at the seven corners (3.3 V, 27 C, nominal code), from the sign-off run of `make check` on the merge of the redrawn ramp_core, with the 6.875 um tiles:

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| untrimmed period, crossings (us) | 1.2496 | 1.4947 | 1.0272 | 1.0322 | 1.4892 | 1.2505 | 1.2487 | |
| untrimmed period, .meas (us) | 1.2496 | 1.4941 | 1.0272 | 1.0322 | 1.4877 | 1.2505 | 1.2487 | |
| first interval against the last (%) | 0.110 | one interval | 0.124 | 0.047 | one interval | 0.106 | 0.113 | |
| ramp peak, trough (V) | 1.739, 0.530 | 1.737, 0.532 | 1.742, 0.527 | 1.742, 0.523 | 1.737, 0.535 | 1.740, 0.529 | 1.739, 0.530 | |
| ramp peak-to-peak (V) | 1.210 | 1.205 | 1.215 | 1.219 | 1.202 | 1.211 | 1.208 | 1.058 to 1.242 |
| charge time (us) | 1.150 | 1.375 | 0.945 | 0.949 | 1.369 | 1.151 | 1.149 | |
| discharge time (us) | 0.1000 | 0.1191 | 0.0827 | 0.0830 | 0.1187 | 0.1000 | 0.1000 | 0.13 |
| supply (uA) | 51.8 | 46.7 | 58.1 | 57.6 | 47.1 | 51.8 | 51.8 | 80 |
| step on RAMP when DIS rises (mV) | 6.0 | 4.8 | 7.4 | 6.1 | 5.8 | 6.5 | 5.5 | |
| first cycle (us) | 1.235 | 1.478 | 1.014 | 1.015 | 1.476 | 1.235 | 1.235 | 2 |

These untrimmed periods, 1.027 to 1.495 us at the nominal code, set B and the nominal code of the DAC. The ramp stays within 1.219 V at every corner, under the 1.226 V of the plan's amplitude budget. Before the cascode the same bench gave 1.217 to 1.231 V with steps of 16 to 24 mV on the schematic. The schematic, which has no wiring on NX, steps RAMP by 5 to 7 mV when DIS rises, and the extracted cells by under 1 mV (below).

![RAMP, CLK and DIS of the osc bench at tt on the schematic](osc_tt.png)

The .meas period spans the last whole cycle, and the crossing period is taken over the same interval. The first interval after the release is 0.05 to 0.12% longer than the last. Ten-cycle runs of the same deck on the schematic (13.2 us, one ngspice thread each, outside CI) compare the first settled period with the mean of cycles 5 to 10 (review E2):

| corner | first interval (us) | cycles 5 to 10 (us) | difference |
|---|---|---|---|
| tt | 1.25094 | 1.24957 | +0.110% |
| ss_wcs | 1.49466 | 1.49413 (cycles 5 to 8) | +0.035% |
| ff_bcs | 1.02845 | 1.02718 | +0.124% |

The first interval misses the 0.05% of the plan at tt and ff_bcs, and every later interval agrees with cycles 5 to 10 to the last digit printed. The period of the bench is therefore the last interval, from about 2.03 to 3.28 us, and the first one is printed beside it. Its cause, a settling of about 1.4 ns over the first cycle, was not traced. The osc bench at the cells before the cascode showed it as well (0.10 to 0.18%). At ss_wcs and ff_wcs, where the untrimmed period is 1.49 us, the single interval is the first one, 0.035% long. After the trim every corner runs at 1.25 us and holds two intervals.

The same deck was also run on the six extracted cells of that sign-off run under the schematic of pwm800k_osc, the way the first whole oscillator was assembled (3.4 us, one ngspice thread each, three runs at once, outside CI):

| figure | tt | ss_wcs | ff_bcs | before the cascode |
|---|---|---|---|---|
| ramp peak-to-peak (V) | 1.219 | 1.216 | 1.223 | 1.265, 1.252, 1.277 |
| step on RAMP when DIS rises (mV) | 0.6 | 0.5 | 0.7 | 71, 62, 78 |
| discharge time (us) | 0.1097 | 0.1295 | 0.0913 | 0.110, 0.129, 0.092 |
| supply (uA) | 52.2 | 47.0 | 58.5 | 52.0, 46.9, 58.4 |
| untrimmed period (us) | 1.2958 | 1.5483 | 1.0669 | 1.301, 1.552, 1.072 |

The ramp stays within 1.226 V at the three corners, with 3 mV to spare at ff_bcs. At ss_wcs the untrimmed discharge takes 0.1295 us against the 0.13 us of the row, which holds the trimmed code. The trim raises the master current at the slow corners and shortens that discharge.

At ss_wcs and ss_bcs the operating point converges only through ngspice's transient fallback, which signoff notes; the sizing tool's prediction run at ss_wcs does the same. RAMP starts at the held 0.55 V with DIS and CLK low in both.

One osc transient of 3.4 us at tt, with one ngspice thread pinned to one core (`taskset`) beside one other pinned run, took 23 s on the schematic (6.8 s for each simulated microsecond; 13.9 to 14.6 s before the cascode) and 76 s on the extracted cells under the schematic top (22 s for each simulated microsecond). Three extracted runs at once on the 8 cores without pinning took 59 to 63 s each.

## Top cell

pwm800k_osc is drawn by layout/top.py from the layouts of the six cells, placed whole, and the master row and every wire between the cells are drawn in the top itself. The script reads the port order of each cell from its netlist, so each wire carries the net name of the top's netlist, and it refuses a netlist that places other cells or holds other master devices. LVS flattens the top and takes only the top's own labels, so every port is labelled once in the top and no cell is a black box.

### Ports

| port | job | bench drive or load |
|---|---|---|
| VDD, VSS | supply and ground | ideal sources |
| VH | upper trip level, gate of the comp_high input pair | ideal source, 1.72 V |
| VL | lower trip level, gate of the comp_low input pair and of the vi_ref amplifier, which forces it across the reference resistor | ideal source, 0.57 V |
| RST | high forces Q low, so both switches are off once comp_low asserts S | ideal source |
| RAMP | top plate of the tiles | 50 fF |
| CLK | Q buffered | 100 fF |

VH and VL draw no DC current, but they must be driven from low-impedance sources, buffered or decoupled at the block, as the benches drive them from ideal sources. A series resistance lets the kickback of the comparators move the trip points, which widens the ramp. With ideal sources the ramp keeps only 7 mV to its limit at ss_bcs (Extracted top at the seven corners), so a small resistance can take it past the limit. No bench here drives VH or VL through a resistance.

### Floorplan

The upper row holds the loop from left to right. The tiles lie between ramp_core and the comparators, so that one short run from ramp_core's RAMP output crosses the tiles' top plate, which is RAMP itself, and ends at the comparator inputs. The comparators face left with their inputs, and the latch sits to their right with S and R a few micrometres from the comparator outputs. CHGB and DIS run back to ramp_core's left side above the upper row, and DIS also runs to comp_low's boost input below it.

| cell | lower left corner (um) | size (um) | turned |
|---|---|---|---|
| vi_ref | 5.0, 0 | 124.2 x 36.2 | flipped left to right |
| ramp_core | 5.0, 49.3 | 158.1 x 63.4 | no |
| cap_array | 167.1, 57.0 | 39.8 x 43.8 | no |
| comp_low | 211.9, 49.3 | 43.3 x 33.9 | no |
| comp_high | 211.9, 87.2 | 59.0 x 25.5 | no |
| rs_latch | 274.9, 90.4 | 29.6 x 22.3 | no |

vi_ref is flipped so that its PB diodes lie at the left, under ramp_core's IM input. The master row sits on top of vi_ref's PMOS ring: XMM1 to XMM4 between two shorted dummies in one ntap ring, turned as the PB diodes are (a half turn, once vi_ref is flipped), with PB and IM on a channel between the two rings. IM rises on Metal4 beside ramp_core to its input, 2.5 um from the ring. The lower row right of vi_ref, x from 132 to 304 um and y up to 46 um (about 7900 um^2), is kept for the trim DAC, which takes the place of the master row. Only VL on Metal3, a VDD strap on Metal5 and the tiles' ground on TopMetal2 cross it.

The bounding box is 309.8 by 115.6 um, 35822 um^2 in the sign-off run of `make check` on the tiles sized for the wiring, against the 40000 um^2 of the area row. That is without the DAC, whose 6000 um^2 of the plan fit in the kept area.

### Wiring

The cells bring their ports out on Metal1 tracks at the cell side. The top runs each track out of the cell and takes it up a via stack to Metal3, which runs horizontally, or Metal4, which runs vertically. Stacks of neighbouring tracks (0.48 um pitch) stand 0.65 um apart along the track, so that their 0.39 um pads keep the Metal2 and Metal3 spacing. The bias inputs of the comparators (IBN, IBP) and vi_ref's PB are gate bars inside the cells, and their stacks land where no Metal2 of the cell comes within 0.25 um. Before it writes the GDS, the script checks the spacing of its own shapes between nets and against every metal of the cells, and fails with the places.

Every ring bar that carries a cell's VDD or VSS label gets a via stack to Metal5 about every 12 um, away from the signal risers, under a Metal5 strap. The straps form VSS along the bottom and under the upper row and VDD along the top and over vi_ref and the master row, joined by a VSS spine at the left and a VDD spine at the right, where the ports are labelled.

The tiles' bottom plates return on a TopMetal2 line of their own to the VSS port. In the first layout they hung on the VSS strap of the upper row, which also carries the latch's current. In an osc transient at tt with the plates probed (outside CI) they rose by 9.4 mV when the latch switched, at the peak and again at the trough, and RAMP rose with them: the peak reached 1.752 V and the ramp 1.232 V at tt, 1.2418 V at ss_bcs. With the separate return the peak at tt fell to 1.743 V, the 1.742 V of the extracted cells under the schematic top. Both runs were on the tiles before the resize for the wiring.

The wiring capacitance of the long nets, as `python3 -m kohtrim.wiring` reads it in the extracted top of the sign-off run:

| net | top (fF) | inside the cells (fF) |
|---|---|---|
| RAMP | 64.9 | 56.5 (cap_array 28.4, comp_low 13.7, comp_high 8.7, ramp_core 5.7) |
| IM | 418.4 | 400.8 (ramp_core) |
| DIS | 125.2 | 51.6 |
| CHGB | 95.4 | 41.2 |
| PB | 84.0 | 48.3 (vi_ref) |
| IBP, IBN | 52.9, 28.3 | 43.5, 20.6 |
| VL, VH | 41.5, 10.9 | 22.9, 9.4 |
| S, R | 17.0, 8.6 | 7.6, 7.2 |

RAMP carries 8.4 fF between the cells. The 64.7 fF read before the tiles were resized is the configuration's load.wiring_ff, and `make size` sized the 6.75 um tiles for it. Extraction of the whole top gives 1468.5 fF of wiring, 216 fF more than the six cells alone.

### Extracted top at the seven corners

The osc bench at the nominal code, on the extracted top (`signoff sim signoff/pwm800k.toml osc -j 7`) and on the schematic of every cell (the same with `--schematic`), at commit b02f8b6, 3.3 V and 27 C. The schematic has no wiring, so with the tiles sized for it it runs about 3% fast.

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| untrimmed period (us) | 1.2640 | 1.5086 | 1.0417 | 1.0508 | 1.4973 | 1.2647 | 1.2634 | |
| schematic period (us) | 1.2103 | 1.4473 | 0.9954 | 1.0002 | 1.4411 | 1.2112 | 1.2095 | |
| first interval against the last (%) | 0.032 | one interval | 0.038 | 0.036 | one interval | 0.032 | 0.032 | |
| ramp peak, trough (V) | 1.743, 0.520 | 1.742, 0.522 | 1.745, 0.518 | 1.747, 0.512 | 1.740, 0.527 | 1.743, 0.519 | 1.743, 0.521 | |
| ramp peak-to-peak (V) | 1.2230 | 1.2196 | 1.2273 | 1.2351 | 1.2133 | 1.2240 | 1.2221 | 1.058 to 1.242 |
| schematic peak-to-peak (V) | 1.2115 | 1.2070 | 1.2168 | 1.2206 | 1.2038 | 1.2126 | 1.2102 | |
| discharge time (us) | 0.1071 | 0.1266 | 0.0891 | 0.0902 | 0.1251 | 0.1070 | 0.1069 | 0.13 |
| schematic discharge time (us) | 0.0973 | 0.1157 | 0.0802 | 0.0810 | 0.1150 | 0.0973 | 0.0969 | |
| supply (uA) | 52.4 | 47.2 | 58.8 | 58.3 | 47.7 | 52.4 | 52.4 | 80 |
| schematic supply (uA) | 51.9 | 46.8 | 58.2 | 57.7 | 47.2 | 51.9 | 51.9 | |
| step on RAMP when DIS rises (mV) | 0.25 | 0.21 | 0.30 | 0.27 | 0.23 | 0.36 | 0.15 | |
| first cycle (us) | 1.251 | 1.494 | 1.031 | 1.036 | 1.487 | 1.251 | 1.251 | 2 |

ramp_pp, discharge_time and supply_current are met at every corner on the extracted top, so they leave signoff/pending. The ramp keeps 7 mV to its limit at ss_bcs, where the slow comp_low meets the steepest discharge and the trough falls 58 mV under VL, and 13 to 29 mV elsewhere. The discharge keeps 3.4 ns at ss_wcs at the nominal code, and the trim raises the current there. Against the schematic, the untrimmed period is 4.4% longer at tt: 3.2% from the RAMP wiring that the schematic lacks, and the rest from the longer loop delays of the extracted cells. The first interval after the release is 0.03 to 0.04% longer than the last on the extracted top, and 0.06 to 0.07% on the schematic.

At sf the operating point of the extracted top ended in NaN after gmin stepping, source stepping and the transient fallback. The bench now sets rshunt to 1e12 Ohm, which lets gmin stepping finish; at the other six corners every figure above agrees with a run without it to the fourth digit.

The planted fault ramp_input_open starts the RAMP trunk at the run from ramp_core instead of at comp_low, so comp_low's RAMP input is left on a stack of its own. LVS of the top fails on it in the faults check of the sign-off run, and `tests/test_top.py` checks that the patch removes only the lower end of the trunk.

### RST on the whole block

RST is a third input of the NOR that drives Q. Asserted mid-charge, it turns the I1 switch off and the I2 switch on, RAMP falls to VL, comp_low asserts S, and QB and with it DIS fall, so both switches stay off with RAMP just under VL. Asserted mid-discharge, the discharge goes on to VL and stops there in the same way. The osc bench holds RST for 2 us in both cases. On the extracted top, in the sign-off run of `.ci/run` on a clean clone at commit 112e439 (1 ns step):

| figure | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bounds |
|---|---|---|---|---|---|---|---|---|
| RST to the end of the discharge (ns) | 61.2 | 79.7 | 44.4 | 45.1 | 79.0 | 61.4 | 61.1 | 130 |
| DIS and CHGB edges while held | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| both switches off while held | yes | yes | yes | yes | yes | yes | yes | |
| held RAMP under VL (mV) | 46.7 to 48.6 | 44.6 to 46.7 | 49.3 to 51.0 | 55.5 to 57.0 | 39.6 to 42.0 | 47.5 to 49.3 | 46.0 to 47.9 | 0 to 92 |
| supply while held (uA) | 48.5 | 44.0 | 54.0 | 53.7 | 44.3 | 48.5 | 48.5 | 80 |
| first cycle after the release (us) | 1.277 | 1.523 | 1.054 | 1.064 | 1.511 | 1.278 | 1.276 | 2 |
| untrimmed period (us) | 1.2639 | 1.5079 | 1.0417 | 1.0507 | 1.4968 | 1.2646 | 1.2633 | |
| ramp peak-to-peak (V) | 1.2228 | 1.2194 | 1.2272 | 1.2350 | 1.2132 | 1.2238 | 1.2220 | 1.058 to 1.242 |
| discharge time (us) | 0.1065 | 0.1263 | 0.0886 | 0.0903 | 0.1253 | 0.1071 | 0.1063 | 0.13 |
| supply (uA) | 52.4 | 47.2 | 58.8 | 58.3 | 47.7 | 52.4 | 52.4 | 80 |

RAMP stops where a normal discharge stops, 40 to 57 mV under VL, and drifts by about 2 mV over the 2 us. The bound of 92 mV is the room that the ramp row leaves under VL (VH less 1.242 V), so the first charge after the release starts inside the trough window and the first cycle is a normal one. It is 12 to 15 ns (0.9 to 1.2%) longer than the settled period, which we did not trace; the held level lies 1 to 3 mV above the trough of a running cycle at tt, so it does not explain it. While held, the block draws 3.2 to 4.8 uA less than when it runs. The figures of the running oscillator agree with those of the bench before the holds (Extracted top at the seven corners) within 0.05% of the period and 0.6 ns of the discharge time.

This holds for RST asserted while the block runs. Held high from power-up, RST keeps Q low from the start, so the block never charges and RAMP never reaches VL. Once comp_low asserts S, both switches are off and RAMP rests near VSS, where the supply ramp left it. The powerup bench finds the same state with RST low, RAMP at 0.11 to 0.13 V and a first charge from there of about 1.4 normal ones (Power-up). A release of RST held from power-up starts its first charge from the same place. The first-cycle figures in these notes are for releases with RAMP just under VL, after RST asserted while running or from the initial condition of the osc bench. No bench here releases RST held from power-up, so the first_cycle row does not cover that case.

### Power-up

The powerup bench (benches/powerup.sp) ramps VDD, VH and VL together from 0 V in 1 us, with RST low and every node at 0 V (uic), and runs to 7 us. `python3 -m kohtrim.powerup` compares FB, the top of the reference resistor, with its value in an operating point at full supply with RST high, finds the first two CLK edges after VDD has reached 3.3 V and the end of the first cycle whose peak and trough lie inside the ramp limits. The nodeset bench solves one operating point of two copies of the block, one from the default start and one with the follower gate and FB nodeset to 0 V and PB to VDD, and prints the ratio of their FB. The zero_start bench holds the same three nodes at zero current in the operating point of a transient with RST high and releases them. The figures are from the same sign-off run at 112e439.

| figure, from the start of the ramp | tt | ss_wcs | ff_bcs | ss_bcs | ff_wcs | sf | fs | bound |
|---|---|---|---|---|---|---|---|---|
| reference within 2% for good (us) | 0.977 | 0.976 | 0.977 | 0.976 | 0.977 | 0.977 | 0.977 | 2 |
| CLK has risen and fallen (us) | 3.545 | 4.023 | 3.103 | 3.217 | 3.885 | 3.554 | 3.538 | 5 |
| first cycle inside the ramp limits (us) | 3.651 | 4.150 | 3.191 | 3.307 | 4.010 | 3.661 | 3.644 | 6 |
| nodeset FB against the default FB | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 0.99 to 1.01 |
| reference released from zero current (us) | 0.100 | 0.114 | 0.088 | 0.095 | 0.104 | 0.100 | 0.101 | 2 |

The reference is up as soon as the supply is. The loop is slower to start. CLK follows VDD up in the charge state, and 31 to 119 ns after VDD passes 1.65 V the latch resets, so CLK carries one pulse before VDD reaches 2.1 V. Then RAMP is below VL, so S is high and QB low, and Q can stay low with RST low only while R is high. CLK stays low until 1.77 to 2.13 us, with both switches off and RAMP at 0.11 to 0.13 V, so comp_high holds R for about 1 us after the supply is up. We did not trace why. The first charge then runs from there and takes about 1.4 times a normal one, and the first cycle inside the limits ends at 3.2 to 4.2 us. The bounds of 5 and 6 us are four and about five trimmed periods, and a stalled start misses them.

The nodeset operating point lands on the normal solution at every corner. That alone does not show that no other solution exists. With the planted patch tests/faults/vi_ref_self_biased.patch, which feeds the amplifier tail from a copy of the PB diodes, the zero_start bench on the schematic stays at zero current for the whole 3 us, but the nodeset operating point of the same netlist still converges to the normal solution, because ngspice lets the nodeset go after its first iterations. `tests/test_startup.py` holds both, the nodeset case as a listed miss, so the zero_start row carries the check of review R3. The drawn vi_ref leaves the zero-current state within 0.12 us at every corner.

The slow power-up is a crossing outside CI (Slow power-up).

### Slow power-up

The powerup bench ran outside CI with a 1 ms ramp at ss_wcs, at -40 C and at 125 C, on the schematic of every cell (`signoff sim signoff/pwm800k.toml powerup --schematic --corner ss_wcs --at temp=-40 --at ramp=1m --at stop=1.006m`, and the same at 125 C, each run again by hand in its folder with the same parameters, 1 ns step). They took 1485 s and 2112 s of one core for 1.006 ms; the second ran past signoff's 30-minute time-out.

| figure | -40 C | 125 C |
|---|---|---|
| FB within 1% of VL from VDD (V) | 1.32 | 1.56 |
| CLK toggles without a break from VDD (V) | 1.33 | 1.53 |
| stray CLK edges before that, at VDD (V) | 0.83 and 0.89 | 0.59 and 0.65 |
| rising crossings of RAMP about the middle of VH and VL | 386 | 349 |
| RAMP with VDD at 3.3 V (V) | 0.532 to 1.736 | 0.533 to 1.739 |
| untrimmed schematic period at the end (us) | 1.427 | 1.479 |

The block starts during the slow ramp at both temperatures and runs inside the ramp limits once VDD is up.

The first version of the bench took its reference from an operating point with RST low, where the running loop has no steady state. On the schematic that operating point failed gmin and source stepping at tt and ss_wcs at 27 C and at ss_wcs at -40 C and 125 C, and ngspice's transient fallback ended with FB at about -0.1 mV, which the post refused. On the extracted top it converged at every corner at 27 C. The bench now takes that operating point with RST high and RAMP started 20 mV under VL, as the osc bench does, and it converges by gmin stepping on the schematic as well. The transient is the same, so the figures of the 1 ms runs above were read by hand from waveforms of the first version. The nodeset and zero_start benches at ss_wcs, tt and ff_bcs on the schematic, at -40 C and at 125 C, give the normal solution and a release from zero current within 0.10 us.

### Planted fault discharge_half_width

tests/faults/discharge_half_width.patch halves the width of the I2 sink units in the sizes file (2.95 to 1.475 um). The fault's build writes the netlists and the layouts from it, and the faults check of the sign-off run extracts the top and runs the osc bench at each corner for the discharge_time row alone. In the faults check of this change (`signoff run signoff/pwm800k.toml --only faults`) the discharge took 0.211, 0.251, 0.175, 0.176, 0.250, 0.211 and 0.211 us at tt, ss_wcs, ff_bcs, ss_bcs, ff_wcs, sf and fs, 1.95 to 1.99 times the clean values above and outside the 0.13 us at every corner. `tests/test_faults.py` holds the patch to that one width and the netlists written from it to the sink devices of ramp_core.

### Cost

One osc transient of 3.4 us at tt on the extracted top, one ngspice thread on one otherwise idle core, took 89 s with a 0.5 ns step (26 s for each simulated microsecond, 38 MB). The extracted cells under the schematic top took 22 s a microsecond and the schematic 6.8 s.

The osc bench with its two RST holds runs 11.0 to 11.7 us with a 1 ns step. In the 2-core run below, two runs at a time, one osc transient took 159 to 193 s (about 15 s a microsecond), one powerup transient of 7 us 87 to 98 s, one zero_start transient of 3 us about 30 s and one nodeset operating point 5 to 9 s. The faults check runs the osc bench again at each corner on the top built with the half-width sink, one run at a time on 2 cores.

The whole `.ci/run` of a clean clone at commit 418e445, pinned to 2 cores (`taskset -c 0,1`), with an empty HOME, took 55 min 33 s, with 62 ngspice runs in the sizes check and 211 in the sign-off run. A single-thread ngspice run on another core (the slow power-up at 125 C) ran beside it for its first 15 minutes.

| stage | 2 cores | before this change (83b6a38) | plan's budget |
|---|---|---|---|
| installs | 2 s | 1 s | 2 min |
| sizes check, netlists, layouts | 91 s (sizes check 73 s) | 59 s | 3 min |
| variant sizes check (pwm500k) | 115 s | | |
| unit tests | 135 s | 121 s | 3 min |
| sign-off: DRC, LVS and extraction of seven cells | 64 s | about 3 min, beside the benches | 6 min |
| sign-off: cell benches, osc, powerup, nodeset and zero_start at seven corners | 1547 s | 864 s | 8 + 18 min |
| sign-off: faults | 1442 s | 27 s | 10 min |
| whole run | 3333 s | 1074 s | 55 min |

The run stays inside the 60 minutes, but it leaves 4.5 minutes in hand, not the 6 of the plan, and the faults stage passes its budget by 14 minutes, because the I2 fault runs the whole 11 us osc bench at every corner. The cut we propose for the next landing is to move the mid-discharge hold into a bench of its own, so that the osc bench, which the fault runs, ends after the mid-charge hold and two whole cycles (about 6.5 us); by our estimate that saves about 9 minutes on 2 cores. It was not made here. The same `.ci/run` on 8 cores took 1381 s at commit 112e439 (sign-off 1121 s, of which spec 482 s and faults 639 s).
