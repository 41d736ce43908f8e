Design review findings
======================

The findings R1 to R8 of the design review of the plan, each with the case that failed, the fix taken and where it is covered. A stage named in the last column is a later stage of the plan, and the finding stays open until that stage lands.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Seven corners of four benches that each trim again come to about 200 extracted transients, which is more simulation than CI has on two cores.
     - serious
     - One osc bench trims once for each corner and reuses the code, the code is predicted from a period model, the SciPy settle stays out of CI, and every stage has a time budget.
     - ``.ci/run`` prints the wall time of each stage (the sizes check among them) and the ngspice run count now, and the sizing tool prints the runs and wall time of each step. One osc transient of 3.4 us on the extracted top took 89 s on one core (26 s a simulated microsecond), over the 20 s asked for a 4 us run; it is timed in doc/design.md (Top cell, Cost), and the run count of the later trimmed benches is to be cut first. With the RST holds, the power-up benches and the I2 fault, ``.ci/run`` took 55 min 33 s on 2 cores, and the faults stage passed its 10 minutes; the proposed cut is in the same section.
   * - R2
     - An optimiser stop in CI can round widths to other grid points on another machine, so CI would sign off netlists that differ from the committed ones.
     - serious
     - The settled sizes file is committed and is the source of netlists and layouts, CI compares the regenerated netlists byte for byte, and pool results are collected by key.
     - The ``[[rebuilt]]`` entry in ``signoff/pwm800k.toml`` holds the netlists written from the committed sizes file equal to the committed ones, byte for byte. ``tests/test_kohtrim_spice.py::test_shuffled_completion_gives_the_serial_results_by_key`` runs six decks through an executor whose jobs finish in a shuffled order and compares the results with a serial run. The settle runs only in ``make size``.
   * - R3
     - With the reference amplifier biased from its own output, zero current is a valid solution at power-up, and no bench starts from 0 V.
     - serious
     - The amplifier tail is fed from its own rppd resistor to VDD. A power-up bench starts every node at 0 V, and a nodeset operating point looks for a second solution.
     - The vi_ref netlist that the sizing tool writes feeds the amplifier tail from its own rppd resistor (XRT) to VDD, and the drawn vi_ref keeps it. The row ``vi_ref_powerup`` (``benches/vi_ref.sp``) powers the extracted cell up from 0 V. On the extracted top at all seven corners, the powerup bench (``benches/powerup.sp``) ramps VDD, VH and VL together from 0 V in 1 us with every node at 0 V, and its rows ``powerup_reference``, ``powerup_clk`` and ``powerup_cycle`` hold the reference within 2% by 2 us, CLK risen and fallen by 5 us and the first cycle inside the ramp limits by 6 us. The row ``powerup_second_solution`` (``benches/nodeset.sp``) compares an operating point nodeset to zero current with the default one. That search alone missed the zero-current state of a planted self-biased vi_ref (``tests/faults/vi_ref_self_biased.patch``), so the row ``powerup_zero_start`` (``benches/zero_start.sp``) holds the reference at zero current in an operating point and releases it; the planted netlist stays at zero there. ``tests/test_startup.py`` runs both benches on the clean and the planted schematic, the nodeset case as a listed miss. The 1 ms power-up ran outside CI at ss_wcs, at -40 C and at 125 C, on the schematic (doc/design.md, Top cell, Slow power-up); on the extracted top it stays listed in ``open:study:corner_crossings``.
   * - R4
     - The discharge-end delay lengthens the period 12.5 times over, so slow comparators push the slow corner past code 31.
     - serious
     - The trim range comes from simulated corner periods with 2% left at each end, the spread of the comp_low delay is capped at 1.5 ns, the comparators are biased from the trimmed master current, and the osc bench fails when the search ends at code 0 or 31.
     - The ``comp_low_delay`` row and the ``comp_low_delay_spread`` goal in ``signoff/pwm800k.toml`` (``benches/comp_low.sp``) hold the delay and its spread over all seven corners now. The code figure comes with the osc bench (stage 5).
   * - R5
     - The trim residual left out the DNL, so a DAC that only meets the DNL row can leave the period 1.6% off at the low codes.
     - moderate
     - The residual is budgeted as (1 + DNL)/2 of a step, the unit sources are sized for 0.25 LSB at 4 sigma, and B is about 50.
     - The trim residual study of 40 mismatch samples at ff_bcs and ss_bcs (stage 4), listed as ``open:study:trim_residual``.
   * - R6
     - RST pulled RAMP to 0 V, so the first charge ran to 1.74 us and the state of the switches with S and R both high was undefined.
     - moderate
     - The I1 switch is driven from Q and the I2 switch from QB, so with S and R both high under RST both switches are off. RST asserted while the block runs leaves RAMP just under VL. Held from power-up, it leaves RAMP near VSS, and the first charge after that release takes about 1.4 times a normal one.
     - The rs_latch rows in ``signoff/pwm800k.toml`` (``benches/rs_latch.sp``): both drives off with S and R high under RST, RST asserted mid-charge and mid-discharge, and release into a charge. On the extracted top the osc bench holds RST for 2 us from mid-charge and from mid-discharge at every corner, and the rows ``rst_settle``, ``rst_edges``, ``rst_switches_off``, ``rst_ramp_under_vl``, ``rst_ramp_depth`` and ``rst_supply`` hold RAMP at VL with both switches off; the stretch row ``first_cycle`` takes the longer first cycle after the two releases, 1.05 to 1.52 us untrimmed. No bench releases RST held from power-up (design notes, Top cell, RST on the whole block). ``tests/test_kohtrim_osc.py`` holds the hold figures on made-up runs.
   * - R7
     - At ss_wcs and 125 C the comparators are 30 to 40% slower, and the ramp reaches the upper limit, but the crossing list paired slow only with cold.
     - moderate
     - ss_wcs at 125 C, at 3.3 V and at 3.0 V, joins the crossings, and the drift runs print the ramp amplitude and the discharge time.
     - The cell benches at ss_wcs, -40 C and 125 C, 3.0 V (doc/design.md, Crossings). There the resized comparators miss two budgets at 125 C: comp_high takes 20.9 ns against 20 ns, and comp_low draws 7.8 uA against 6 uA because its RAMP-side input still conducts hot while the boost tail is on. Both are open. The oscillator crossings come with stage 6, listed as ``open:study:corner_crossings``.
   * - R8
     - The supply table counted I2, whose charge is the charge that I1 delivered, and named the wrong worst corner, and the drift at 125 C was underestimated.
     - moderate
     - Both tables were corrected in the plan, and the margins still hold.
     - The comparator supply rows now (each averaged over one ramp cycle). The supply_current row of the osc bench on the extracted top at every corner (47.2 to 58.8 uA at the nominal code). The drift runs come with the trim (``open:stretch:temp_drift``).

Second review
-------------

Two cases found later by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - C1
     - The line shift row has only a maximum, so a signed difference T(3.6 V) - T(3.0 V) passes a period that falls 3% at one end and rises 3% at the other (the difference is -6%), and also one that shifts +3% at both ends (the difference is 0).
     - The osc bench prints line_shift_pct as the larger of abs(T(3.0 V) - T(3.3 V)) and abs(T(3.6 V) - T(3.3 V)) over T(3.3 V), in percent, at the code trimmed at 3.3 V, as the locked row describes. Its tests take both signs and both ends shifted the same way.
     - Not built yet. The osc bench comes with stage 5 and the row stays in ``signoff/pending`` as ``pwm800k:spec:line_shift*``.
   * - C2
     - The trim range keeps 2% beyond the worst corner for all mismatch outside the DAC (reference amplifier offset, mirrors, comparators), and no bench trims a mismatch sample of the whole oscillator at the slow end.
     - The 3 sigma untrimmed period spread of vi_ref, the mirrors and the comparators is added to both ends of the trim range, and whole-oscillator mismatch trims run at ss_wcs and ff_bcs.
     - Comparator part met, the rest open. The first comparators had sigma of 8.8 mV (comp_high) and 24.4 mV (comp_low), 6.4% of the period at 3 sigma. Resized by the sizing tool for the 4 mV budget of each, the extracted cells give 2.51 mV and 3.17 mV over 40 samples at tt (rows ``comp_high_offset`` and ``comp_low_offset``, statistic sigma, binding; doc/design.md, Offset). vi_ref, the mirrors and the DAC are not built yet, and the trim range is settled with the DAC (``open:study:trim_residual``, ``pwm800k:spec:period_error*``).

Review of the comparator change
-------------------------------

Four findings of the review of the change that budgets mismatch outside the DAC and gives comp_low a standing tail and a boost tail. The plan was changed for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The range ratio was taken from R and C alone (1.49) and lost the loop-delay spread that the corners add (1.556). A DAC with B = 53 then spans 1.585, about 4% short, and an ss_wcs die at +3 sigma is still about 1.9% long at code 31.
     - serious
     - The range is the simulated corner spread times the 3 sigma mismatch factor at each end, which gives B of about 47 (dac.base_units in the configuration), and the DAC units are sized for 0.15 LSB at the low codes.
     - Not built yet. The tool's arithmetic for B and its unit test come with the trim DAC (``open:cell:trim_dac``, ``open:kohtrim:trim``); the two fixed dies of D4 come with the osc bench (``pwm800k:spec:period_error*``).
   * - D2
     - The mismatch table left out the DAC's own current path: the sum of the units at the nominal code and the mirror from vi_ref into the unit array also move the untrimmed period, and the DNL row does not see them. The total rose from 2.8% to 3.3%.
     - moderate
     - Both are in the table, and the reference device sits inside the common centroid of the unit array (sigma 0.3% or less), which brings the total to about 3.0%.
     - Not built yet: the Monte Carlo bench of the trim DAC, which prints the spread of the whole output current (``pwm800k:spec:dac_dnl*``, ``open:cell:trim_dac``), and the fixed dies of D4.
   * - D3
     - comp_low alone took 3.4 ns at ss_wcs on the schematic, and extraction added about 1.2 ns to the first cell, which uses the whole 4 ns of comparator, latch, driver and switch. At ss the ramp would then reach its 1.242 V limit once the rest of the loop takes 1.7 ns.
     - moderate
     - The boost tail is raised until the extracted loop delay meets 4 ns without a designed offset, within the 6 uA supply row. With 38 uA of boost the extracted delay is 3.18 ns at ss_wcs, and the spread over the corners 0.47 ns.
     - The rows ``comp_low_delay`` and ``comp_low_supply`` and the goal ``comp_low_delay_spread`` at seven corners on the extracted netlist (``benches/comp_low.sp``, with DIS fed back from rs_latch). The ramp_pp row of the osc bench on the extracted top holds the amplitude of the whole loop at every corner (1.213 to 1.235 V at the nominal code).
   * - D4
     - The study trims 40 samples, which include a die beyond +3 sigma only about 5% of the time, so the expected worst sample (about 2.2 sigma) passes even where the range is short, and both of its corners were at the low-code end.
     - moderate
     - The study runs at ss_wcs and ff_bcs, and two fixed dies with every budgeted offset and mirror ratio at +3 sigma and at -3 sigma must each trim to 1.5% with a bracketed code there. The study is a score and the fixed dies are the gate.
     - Not built yet: the fixed-die cases of the osc bench (``pwm800k:spec:period_error*``) and the trim study (``open:study:trim_residual``).

Review of the top-cell change
----------------------------

Four findings of the review of the change that followed the first whole oscillator from the six extracted cells, which missed the ramp peak-to-peak row because of a step on RAMP when the I2 switch closes. The plan was changed for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At 15 to 17 s of one core for each simulated microsecond, seven corners of six trim searches and runs, searches for the two fixed dies and a search for the I2 half-width fault came to 61 to 67 minutes of CI.
     - serious
     - The trim searches run outside CI and commit their codes, CI runs the committed code and its neighbour, the I2 fault is caught by the one osc transient at each corner, and the top with the DAC is timed on 2 cores before the trimmed benches are written.
     - In part. The osc bench (``benches/osc.sp``) runs one transient at each corner on the extracted top, now 11.0 to 11.7 us with its two RST holds, and the closing note of each landing that adds a bench gives the 2-core ``.ci/run`` time (doc/design.md, Top cell, Cost). The planted fault ``discharge_half_width`` is caught by that one transient at each corner in the faults check: the discharge takes 0.175 to 0.251 us against 0.13 us. The trim and the bracket bench come with later stages (``open:kohtrim:trim``).
   * - E2
     - With RST released at 0.2 us, a run to 3.0 or 3.2 us holds one period interval, not two, and the period row has 0.27% of margin after the trim.
     - serious
     - Every osc transient runs to 3.4 us, and a ten-cycle run at each corner outside CI shows that the first settled period equals the mean of cycles 5 to 10 within 0.05%.
     - The osc bench runs to 3.4 us and prints the first and the last period interval. The crossing code is tested on a waveform whose first interval differs (``tests/test_kohtrim_osc.py``). The ten-cycle runs at tt, ss_wcs and ff_bcs are in doc/design.md (Whole oscillator).
   * - E3
     - The cascode gave a 16 mV step on the schematic, and a cascode in the sink bank puts the 97.5 fF route on the switch node, where each fF dumped near VDD adds about 0.54 mV. The headroom table counted two devices at the trough.
     - serious
     - The cascode sits beside the I2 switch so the long route stays on NS, the switch node NX is dumped to a level under the peak, and sink, cascode and switch share the trough at the current of code 31.
     - The ramp_core_step rows on the extracted ramp_core at every corner (``benches/ramp_core_step.sp``): the step on RAMP, the NX level, the sink margin and the IM ripple at the master currents of code 0 and code 31, and the headroom at 0.524 V with the current of code 31. ``tests/test_ramp_core_step.py`` plants the 97.5 fF on an NX dumped at VDD, which fails the step row, and on an NX dumped at the level, which does not. The ramp_pp row of the osc bench holds the whole loop on the extracted top at every corner, with 0.15 to 0.36 mV of step when DIS rises (doc/design.md, Top cell).
   * - E4
     - The 1.66 V dump level was shown only with an ideal level, and the 0.305/0.5 um PMOS dump with its well on VDD passes about 5 to 10 uA from 1.66 V against about 29 uA of I2.
     - serious
     - The level is made inside ramp_core from a source unit, never from the VH port, and the dump is a PMOS with its well on its own source, sized for the I2 of code 31.
     - The rows ramp_core_dump_level_code0, ramp_core_dump_level_code31 and ramp_core_dump_drop (at most 50 mV at code 31), and the crossing runs of the step bench at ss_wcs at 3.0 V, 3.6 V, -40 C and 125 C in doc/design.md (I2 path).

Found with the power-up benches
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The operating point with the follower gate, FB and PB nodeset to zero current converged to the normal solution on a planted vi_ref whose amplifier tail copies the PB diodes, although that netlist stays at zero current for 3 us once released from there. The nodeset search of R3 alone therefore cannot show that no second solution exists.
     - serious
     - The zero_start bench holds the follower gate and FB at 0 V and PB at VDD in the operating point of a transient and releases them, and its row needs the reference back within 2% by 2 us. The nodeset row stays as the plan has it.
     - The row ``powerup_zero_start`` on the extracted top at every corner (0.09 to 0.11 us). ``tests/test_startup.py`` runs both benches on the schematic with ``tests/faults/vi_ref_self_biased.patch``: the zero_start run stays at zero, and the nodeset case is a listed miss.

Found while sizing
------------------

Two faults found in the schematic transients of the sizing tool's settle.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With only the two ramp switches, the I2 sink fell into the linear region while its switch was open, and its channel charge moved the shared master gate by about 100 mV at each start of the discharge. I2 reached 37 uA against 23 uA, and I1 started each charge about 40% high.
     - serious
     - Both sources are steered: a dump switch keeps each one in saturation while its ramp switch is open. This costs I2 during the charge, about 24 uA of average supply, inside the 80 uA limit.
     - The prediction table of ``python -m kohtrim size --check`` in ``make pwm800k``, which fails when the simulated I2 lies more than 25% from the hand value (doc/prediction/pwm800k.md). Since the cascode went in, the rows ramp_core_sink_margin_code0 and ramp_core_sink_margin_code31 hold the sink in saturation over a whole cycle, switch edges included, and the rows ramp_core_im_ripple_code0 and ramp_core_im_ripple_code31 bound the kick on the master gate IM, both on the extracted ramp_core at every corner (``benches/ramp_core_step.sp``).
   * - S2
     - Transients of the whole oscillator stopped with "timestep too small" where the latch switches: twice in the first settles with the default trapezoidal steps, and 5 times in 24 runs with perturbed sizes with Gear steps alone.
     - moderate
     - The tool's oscillator deck uses Gear steps with reltol 1e-4.
     - Every transient of the tool fails the step that ran it when ngspice stops; 17 runs of the settle and 3 of the prediction ran in the committed ``make size``.

Found on the ports of the top cell
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Kickback through a series resistance on VH and VL can widen the ramp past its limit.
     - moderate
     - README and design notes require low-impedance sources.
     - Documents only. No bench adds that resistance.
