.. ---------------------------------------------------------------- design_review.rst
.. Tusca design review table

===================
Tusca design review
===================

1. Scope
========

The plan of the channel was reviewed before design by readers who had only the specification and the
plan. They worked concrete cases through it at the worst corner and reported faults that they could show.
Each fault is listed below with its failing case, its severity, the fix that the design carries, and the
test or run that covers it. A second reading of the plan later added the cases of section 3. A case whose
test does not exist yet says so.

2. First review
===============

The table below lists the faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A search that keeps a bit only above 128 ones truncates, so +400 fF ends one code short (+12 fF at
       cap high). A saturated first step biases the next count, and 256 ones wrap an 8-bit counter.
     - serious
     - A bit is kept at 126 or more ones of 256, which rounds to the nearest code. The integrator is reset at
       each step and the counter has 9 bits.
     - Offset bench (the search keeps a bit at a density of 126/256 or more). Row logic_bench (trim_sar on
       the model) and fault logic_fault (a bit kept at 128 ones).
   * - 2
     - The density budget summed to 0.045 with no line for the model, and a count of 9 of 64 at -200 fF
       already fails.
     - serious
     - The integrator reset is released at the first counted cycle, and the model's offset and gain have their
       own lines. The total is 0.039.
     - Rows density_typical, density and model_agreement (channel bench).
   * - 3
     - A regular pfet_01v8 input needs 1.19 V of Vsg at ss -40 C, which leaves 20 mV for the converter's
       current source at 1.62 V.
     - serious
     - Converter inputs and every PMOS in a signal path or cascode stack are pfet_01v8_lvt.
     - Row converter_thd at every corner (converter bench).
   * - 4
     - Two separate 200 kOhm resistors halve the converter's transconductance and give a density of 0.70 at
       +200 fF.
     - serious
     - One R_conv of 200 kOhm between the two follower sources, output (I_p - I_n)/8.
     - Converter bench prints gm_ua_per_v (1.25 planned). Row density_typical.
   * - 5
     - A search that changes the code through alterparam and reset may redraw the mismatch at every trial.
     - serious
     - The offset deck drives the code from DC sources changed with alter and never resets. It measures the
       untrimmed offset before and after the search and stops with an error if they differ by more than
       0.5 fF.
     - Offset bench, every sample (repeat_ff).
   * - 6
     - A one-sided trim array made the input common-mode step depend on the code, worth 14 fF of offset at
       typical and 50 fF at slow.
     - serious
     - Every trim step is a pair of 5 fF cells driven in opposite senses on the two inputs, and each input
       carries 4.0 pF of compensation driven against com.
     - Channel bench at cimb = +400 fF. The offset bench prints the front-end gain at the codes of both
       imbalances on one mismatch draw, held by the project row trim_gain_shift (at most 0.5%). The
       earlier reading of 0.963 at code 24 against 0.929 at code 104 came from the bench's own
       single-ended probe (section 4, case 3).
   * - 7
     - The reference loop has a zero-current state, so the channel may never start.
     - serious
     - A start-up leg in current_dac injects current until the reference passes about 20%.
     - Row startup, from 0 V with no .ic or .nodeset, at every corner.
   * - 8
     - A gain code computed at the corner's own temperature skips the drift that the specification holds it
       across.
     - serious
     - The channel bench computes the gain code at 27 C and 1.8 V on the corner's process, res and cap.
     - Channel bench prints the gain code and the conditions of its calibration.
   * - 9
     - A 12 pF integrator swings 0.4 V and leaves 0.23 V for the converter's output cascode at fast-hot.
     - minor
     - C_int = 15 pF.
     - Crossing run fast-hot at 1.62 V: not run yet.
   * - 10
     - The converter integrated through the non-overlap gap while the DAC lost it, so the window ratio moved
       with gate delay.
     - minor
     - conv and rz are now one window (section 3, case 1), so their ratio is exactly one.
     - Rows density at slow and fast.
   * - 11
     - Gain follows the clock's duty cycle as D/(1 - D).
     - minor
     - Removed by case 1 of section 3.
     - Datasheet states the remaining sensitivity: not written yet.
   * - 12
     - Autozero leaves the charge amplifier's offset at unity gain.
     - minor
     - The gain stage samples the charge amplifier in both phases, which removes its offset; the trim removes
       the rest.
     - Row offset_untrimmed reports it.
   * - 13
     - Switched-capacitor common-mode feedback starts discharged and needs about 21 cycles.
     - minor
     - It is precharged while reset is asserted.
     - Channel bench: reset covers two cycles and the integrator is released after eight.
   * - 14
     - The 0.03 of model_agreement is under two counts of 64.
     - minor
     - The model and the transistors count from the same integrator reset.
     - Row model_agreement (the model runs on the channel bench's own record).
   * - 15
     - The offset rows were planned at every corner.
     - minor
     - None needed: rows with samples run at the typical corner only.
     - CPU plan.
   * - 16
     - Cf in MIM moves the gain by +13% and -10.7% across the corners.
     - minor
     - The nominal gain is centred between codes 3 and 4.
     - Channel bench prints the gain code at each corner.
   * - 17
     - A gain stage with regular PMOS inputs at 0.6 V leaves 0.09 V on its tail.
     - minor
     - Gain stage inputs are lvt.
     - Row gain_stage_stability.

3. Second review
================

The cases below came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With conv in phi1 and rz in phi2 the gain goes as D/(1 - D). A 51% clock adds 0.016 of density error
       at 200 fF, past the budget, and every bench hides it with an exact 50% clock.
     - serious
     - conv and rz are one window inside phi1, so the converter and the DAC integrate for the same time. The
       DAC applies the decision latched at the start of the previous phi2, and the first DAC pulse after an
       integrator reset is skipped.
     - Channel bench, and the duty-cycle runs at 45% and 55% of ``make duty`` (datasheet section 7).
   * - 2
     - The start-up row passes when the reference never starts, because leakage-level currents are settled
       too.
     - serious
     - The startup bench also prints the final reference current against vref/R_dac, and repeats the start
       with a 1 ms supply ramp.
     - Startup bench.
   * - 3
     - Converter distortion is judged on the schematic although the specification asks for the extracted
       layout.
     - serious
     - The drawn core gets a configuration of kind analog with row converter_thd on its extracted netlist.
     - signoff/tusca_core.toml (DRC, LVS, extraction, row converter_thd on the extracted core).
   * - 4
     - The trim search can start before the bias is up, and has no way to reset the integrator.
     - serious
     - The channel has an input clear that resets the integrator and leaves the amplifiers running. trim_sar
       holds it for 32 cycles after reset before its first count.
     - Rows logic_bench and logic_reset, and the co-simulated search of the verification document,
       section 5.

4. Findings on the first transistor-level channel
=================================================

The cases below came from reading the waveforms of the channel and its blocks at typical, slow and fast,
and from the benches added to hold them. Figures are from the schematic of the front end, comparator and
clock_gen with the core extracted from its layout, unless the case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator undoes its decisions. v(int) wandered from 0.58 to 1.67 V at typical, sawed from 0.9 to
       1.3 V at slow and sat at 1.89 V at fast, where row density read 0.697.
     - serious
     - No circuit change. The flips came from the simulator: the default trapezoidal rule and charge
       tolerance let a latch flip inside one long step. The comparator deck and the counted channel run use
       Gear integration, trtol = 1, chgtol = 1e-16 and steps of at most 20 ns, checked against runs held
       to 0.5 ns steps.
     - Comparator bench (row comparator_decisions, every corner) and row int_excursion (channel bench, every
       corner).
   * - 2
     - The front-end gain was centred 7% low: typical computed gain code 6 and slow needed more than the end
       code 7. The front end was still settling when the integration window opened in phi1.
     - serious
     - The gain stage capacitors are halved, which raises its unity-gain frequency to 0.6 MHz, and the
       nominal gain is 1.92. Typical, slow and fast compute gain codes 3, 6 and 1.
     - Channel bench, which prints the gain code and its calibration densities at each corner.
   * - 3
     - The front-end gain read 0.929 at code 104 and 0.963 at code 24. The offset bench probed the gain by
       adding 100 fF to sense_p alone, and the common-mode half of that probe met the sensor's own
       imbalance. The circuit's gain moves by under 0.1% between the two codes.
     - serious (bench)
     - The probe moves C1 and C2 in opposite senses, as the sensor does. The densities behind the gain and
       the residual use a 50 ns step, because a 500 ns step moved them by 0.001.
     - Project row trim_gain_shift (offset bench, 10 samples at each imbalance).
   * - 4
     - At fast the supply current followed the input (26.5 uA at cin = -200 fF, 41.2 uA at cin = 0).
     - minor
     - No circuit change. The same artefact held the StrongARM balanced through phi2 when int sat within a
       millivolt of vref. With the settings of case 1 the fast corner draws 26.6 to 26.9 uA at all three
       inputs.
     - Row supply_current at typical; the channel bench prints supply_ua at every corner.
   * - 5
     - With device mismatch the converter's THD read -47 dB in one sample of ten, from mirrors in moderate
       inversion whose threshold offsets give a ratio that moves with the current.
     - serious
     - Loop, output and pmos mirrors in weak inversion (W/L = 32/4), wider cascodes at the same density.
       The worst of ten samples reads -64.2 dB.
     - Project row converter_thd_mismatch (converter bench, 10 samples at typical).
   * - 6
     - The estimated 20 fF wire load on ib_cv inside core is an ideal element, which LVS of the drawn core
       refuses.
     - minor
     - Removed: the extracted core carries its own wiring.
     - LVS of the core configuration.
   * - 7
     - The start-up fault with the pull-up gate on vdd is not caught on the extracted core, because supply
       coupling through the wiring starts the reference loop.
     - minor
     - None in the circuit. A second fault, a leg that never turns off, is caught on the extracted core,
       and the first stays as a listed miss in signoff/pending.
     - Faults startup_leg_gate (listed miss) and startup_leg_stuck.
   * - 8
     - The com, comp and trim drivers pull down before they pull up, so comp and the trim plates reach
       -0.55 to -0.70 V for about 20 ns at every delayed-phase edge.
     - serious
     - Fixed. Fast NMOS pull-ups on the rising side removed the dips but drew a 7 pC pulse from vref that
       moved the offset search (12.5 fF residual in one sample), so each driver pair now drives its plate
       through a resistor that sets both edges to about 0.17 us (design note 1.26).
     - Project rows front_end_low and front_end_high (edge bench, every corner).
   * - 9
     - The density per volt of the core varies by 2.7% over three mismatch draws (2% sigma over 20 offset
       samples), while the front end varies by 0.04%. A gain code per process corner cannot remove it, and the
       density rows run without mismatch.
     - minor
     - None yet. The converter's output mirrors and the DAC units are the first suspects.
     - Offset bench (front_end_gain over 10 samples at each imbalance).
   * - 10
     - The gain rises 2.15% from 27 C to -40 C at slow, which is 0.0086 of density at 200 fF against the
       plan's 0.006 line. About 1.3% of it is the core's own step response at the start of the window.
     - minor
     - None yet. Opening the conv and rz window 1 to 2 us later in phi1 would remove most of the front end's
       part.
     - Row density at slow.

5. Findings on the whole channel in CI
======================================

The cases below came from a CI run of the whole channel on a second 8-core machine and from the reading
of its figures that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The counted channel run, with Gear, trtol = 1, chgtol = 1e-16 and 20 ns steps over all 73 cycles,
       took more than 57 CPU-minutes on the second machine, so every channel run was stopped at its
       60-minute limit and rows density, density_typical, int_excursion and supply_current had no figure.
       The sign-off run took 7616 s, the offset bench 9849 s and the comparator bench up to 872 s a corner,
       and the bench-time table under-reported stopped runs.
     - serious
     - Gear with chgtol = 1e-15, steps of up to 1 us, and breakpoints every 0.25 ns around both strobe
       edges with a 2 ns grid after each clk edge, placed from the strobe delays of a short clock_gen run
       at the run's corner (design note 1.27). The runs are about 2.5 times faster, short of the 4 aimed
       at, which stays listed (channel_run_time). The bench-time table times each run from its command file to
       its last file and counts a run that printed no figures as stopped, at its bench's limit.
     - Row comparator_decisions (comparator bench on the same settings, every corner), the channel
       comparisons in the verification document, and the bench times that CI prints.
   * - 2
     - At every phi1d and phi2d edge comp and the trim plates reach -0.55 to -0.70 V and the sense nodes
       -0.2 V for about 20 ns, at every corner, so NMOS drain junctions conduct.
     - serious
     - Fixed by series resistors of 21 kOhm (com, comp) and 120 kOhm (trim drivers) between each driver pair
       and its plate, so that the falling and rising plates move together (design note 1.26). The previous
       drivers read -0.634 V on the edge bench at typical.
     - Project rows front_end_low (at least -0.2 V) and front_end_high (at most 0.2 V above vdd) on the edge
       bench at every corner, and row offset_residual.
   * - 3
     - At the fast, hot, 1.62 V crossing the stability bench reads the reference loop at 113 dB and
       -107 deg at 1 Hz and -180 deg below 0.1 Hz, while the loop regulates in a transient.
     - minor
     - Fixed. A run found the cause in the circuit: the reference amplifier's tail current was mirrored
       from its own output, a positive-feedback loop whose gain reaches 1 at DC at that crossing. The tail
       is now a 600 kOhm resistor from the pair's sources, set by vref and not by the loop (design note
       1.28).
     - Row reference_stability at every corner, and the stability bench at the four crossings (make
       crossings), which reads 54.4 deg at the fast, hot, 1.62 V crossing.

6. Review of the landed circuits
================================

The cases below came from a reading of the landed netlists, the channel, the model and the sign-off
figures, and from the runs that followed the repairs. Findings 27, 28 and 30 (comparator offset, trim rounding and a trim made at
one temperature) are not repaired yet and are not in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The loop gain scatters about 3% one sigma over mismatch (front_end_gain 0.986 to 1.074 over ten
       draws). The gain code is set once for each corner, so each die keeps its error, 0.012 of density at
       200 fF one sigma.
     - serious
     - DAC units and the reference on regular-Vt devices of 16/20 and bias devices of 10/20, converter
       mirrors on regular-Vt devices in point-symmetric rows, reference amplifier and loop compensation
       redesigned for them (design note 1.31). The spread read 0.66% before the input common-mode servo
       and 1.31% with it, still over 1%.
     - Row loop_gain_spread (offset bench, statistic sigma, 10 samples at each imbalance), listed in
       signoff/pending with its three attempts; row reference_stability at every corner.
   * - 29
     - The gain follows the sensor's total capacitance through the input common mode in phi2: 1.91% of gain
       and 7.40 fF of trimmed offset for both halves moved by 200 fF.
     - serious
     - Input common-mode servo in charge_amp that sets the level of a plate on each sense node (design note
       1.30).
     - Rows sensor_cm_gain (at most 0.3%), sensor_cm_offset (at most 1 fF) and servo_cycle_gain on the
       sensor_cm bench, row servo_stability, at every corner.
   * - 31
     - The window opened while the gain stage settled, which cost 3.6% of gain at typical, more at slow and
       with capacitance at the sense nodes, and moved with temperature.
     - serious
     - conv and rz open together 2.2 to 2.9 us into phi1 from an RC delay in clock_gen and close as before.
       Nominal gain re-centred at 1.77 (design note 1.29).
     - Row settling_loss (window bench, at most 0.2%) at every corner, the window bench at the four
       crossings, and the gain codes with 5 and 15 pF on each sense node in the verification document.
   * - 32
     - The noise estimate at fast read 0.108 of 0.12 fF, and the shorter window raises the white part of the
       converter's and DAC's noise against the signal.
     - minor
     - The noise bench adds the white floor's excess for the window. The larger DAC and mirror devices
       lower their flicker noise.
     - Row noise at every corner.
   * - 33
     - The co-simulated search runs 1.5 times slower a clock period than a plain channel run.
     - minor
     - None in the circuit. Any XSPICE instance with an analog input holds the steps short after each
       clock edge (design note 1.33). The search runs on three threads with the schematic core.
     - The co-simulation record in the verification document.
   * - 34
     - With the servo and the later window, the gain codes are 3, 7 and 0 at typical, slow and fast: the
       MIM corner of Cf against the off-chip sensor takes the whole range of the gain code.
     - serious
     - None yet. Row density holds with 1.55% left at slow (design note 1.32).
     - Gain codes of the model bench at each corner, in the verification document.
   * - 35
     - The datasheet's trim-code table cited the sign-off run but held an earlier run's codes.
     - minor
     - Codes taken from the sign-off run; other runs named.
     - No check compares documents with run records.
