Design review
=============

The plan of mace-driver was reviewed before design work by reviewers who had only the
requirements and the plan, and who reported only faults that they could show with a failing
case. The table keeps each finding, its severity, the fix, and the test or run that covers it
with its result. Each row names its run and whether the figure comes from the schematic or
from the extracted ota_core, which every bench of ``signoff run signoff/mace_driver.toml``
simulates since the core was drawn. The other blocks stay schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Slow corner, OTA step near 0.5 mV, an offset 0.95 step above a code. Keep-or-clear
       truncates, so up to a whole step is left, 0.84 mV with the other terms against a
       budget of 0.55 mV.
     - Serious
     - A rounding unit of Iu shifts every comparison by half a step while cal is high
       (trim_dac round input, tied to cal).
     - offset_calibrated row, 20 samples at each corner (``signoff run``, extracted core):
       worst 0.19 mV, met (0.21 mV on the first cut's schematic). Logic bench
       (``make logic``): with the rounding unit's half step modelled, an offset of c + 0.49
       steps ends on c and one of c + 0.51 steps on c + 1, for every c from 0 to 62 (126
       cases, 0 failures). model_offset is not built yet (signoff/pending).
   * - R2
     - Offsets budgeted at the OTA while the row and the step are at the driver input. An
       OTA offset appears 1.5 times larger there, so 0.84 mV becomes 1.26 mV.
     - Serious
     - Every offset and step figure is referred to the driver input. OTA step 0.24 to
       0.33 mV, untrimmed OTA offset sigma under 2 mV.
     - Driver bench prints offset_untrimmed_mv and offset_mv at the input. The step bench
       measures the step at the input from operating points at codes 31 and 32, and the
       project rows trim_step (every corner) and trim_step_slow (20 samples at slow) hold
       it to 0.5 mV. ``signoff run``, extracted core: 0.324 to 0.417 mV over the corners,
       0.473 mV worst of the slow samples. Met. Untrimmed offset over 80 samples at most
       3.5 mV at the input, well inside the trim range of about 10 mV at the fast corner.
   * - R3
     - slow_cold, a bit whose residual rails the outputs, then a bit with a quarter-step
       residual. Charge left on the Miller capacitors pulls the output back toward the old
       rail and the decision is wrong.
     - Serious
     - eq also shorts the two first-stage outputs (ota, xme1 and xme2).
     - ``make review-r3`` at slow_cold, extracted core: 5.748 uA into a first-stage node
       (15.75 codes of the corner's 0.1825 uA unit). The MSB decision rails, the second
       decision sees a quarter step, and the search ends on code 16 with 0.086 mV at the
       input. Passed. The first cut's schematic gave code 16 and 0.093 mV.
   * - R4
     - startup_us read the calibration and the input step, about 60 us at every corner.
     - Serious
     - startup_us counts from the end of the ramp to the last entry into 10 mV of vocm
       before rst_n rises, and gives no figure if the common mode is outside then.
     - startup row at each corner (driver bench, benches/startup.py with its tests),
       extracted core: 0.39 us worst, at slow. Met.
   * - R5
     - vocm at 0 V when rst_n rises. The CMFB pulls both outputs to the floor, all decisions
       agree, the code ends at a rail with done high and nothing flagged.
     - Serious
     - saturated rises with done when the code ends at 000000 or 111111. The power-up rule
       has rst_n rise only once vdd, vddl and vocm are valid.
     - ``make review-r5`` at typical, extracted core. vocm held at 0 V: code 0, saturated 1,
       done 1. Passed. vocm arriving at 30 us: code 15, 6.0 mV at the input, saturated 0,
       done 1. This is a failure that the power-up rule excludes, and the README states the
       rule. Logic bench: a comparator stuck at 1 or at 0 gives 63 or 0 with saturated 1.
   * - R6
     - 84 whole-driver transients plus 180 short runs would take 40 to 65 minutes on
       8 cores.
     - Serious
     - Shorter timeline (rst_n at 6.25 us, stop at 65 us), binary DAC weights with m, drift
       by op, planted circuit faults aimed at rows without samples.
     - One driver run at typical takes 69 s of CPU with the extracted core (55 s with its
       schematic), inside the 90 s budget. CI on a clean clone (.ci/run, 8 cores) took
       707 s, of which ``signoff run signoff/mace_driver.toml`` took 680 s.
   * - R7
     - calb and eqb had no driver.
     - Minor
     - level_up gives out and outb.
     - unit_level_up at four corners: both outputs full-swing, works = 1.
   * - R8
     - Peak load current 35 uA per side at 200 kHz, 75 uA at 2 MHz, against 23 uA planned.
     - Minor
     - Second stages at 180 uA a side.
     - ota.spice, 180 uA PMOS loads a side (four 54 um fingers). Power 2.16 mW at typical
       (driver bench, extracted core).
   * - R9
     - The loop gain at 200 kHz assumed a GBW that the plan did not target.
     - Minor
     - Targets of 40 MHz typical and 30 MHz slow.
     - openloop on the extracted core: 43.1 MHz typical, 33.8 MHz slow. loop: 36.8 dB at
       200 kHz, typical.
   * - R10
     - The 2 MHz stretch row missed at slow with 120 uA second stages.
     - Minor
     - As R8, and the stretch row is judged by the model.
     - Waits for the Volterra model (signoff/pending).
   * - R11
     - The reset code 100000 is half a step of trim, not zero.
     - Minor
     - Stated in the plan. offset_untrimmed is reported at that code.
     - Driver bench averages offset_untrimmed_mv from 5 to 6.2 us, while the logic holds
       100000.
   * - R12
     - rst_n rose on a clock edge, and the logic had no reset synchroniser.
     - Minor
     - Benches release rst_n at 6.25 us. cal_sar resets asynchronously and releases through
       two flops.
     - unit_cosim: done at 57.0 us at every corner. Driver bench: done is high at 58 us at
       every corner. Logic bench: reset mid-run gives the reset values, 0 unknown outputs.
   * - R13
     - At the fast corner devices see 3.6 V, beyond the 3.3 V of the hv models.
     - Minor
     - Stack where cheap, and record the rest.
     - The DAC's rounding dump is clamped below 3.2 V. Devices left at up to 3.6 V are listed
       in the design notes.

Second round
------------

The layout of ota_core and the model were added to the plan after the first cut had landed,
and were reviewed in the same way for what breaks between layout, extraction, the model and
sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - The driver bench read the input pair's gm and a DAC unit's current by device probes.
       The extracted core is flat with renumbered devices, so the run would be void at every
       corner and sample, taking function, startup, power and offset_calibrated with it.
     - Serious
     - No bench that a row uses probes a device inside ota_core. The trim step is measured
       at the driver input from operating points at codes 31 and 32 (step bench).
     - ``signoff run signoff/mace_driver.toml`` on the extracted core: all 84 driver runs
       and every other bench of the transistor rows ran, and every transistor row is met.
       trim_step 0.417 mV worst (slow), trim_step_slow 0.473 mV worst of 20 samples. Met.
   * - L2
     - A signed model error passes a model that reads low (-120 dBc against -106.1 dBc
       gives -13.9 dB against a maximum of 3).
     - Serious
     - hd3_error_db is the magnitude of the difference.
     - tests/test_volterra_model.py, test_error_db_either_side: a model 5 dB low and one
       5 dB high both give 5. Passed. ``signoff run signoff/mace_driver.toml``, row
       model_agreement: the magnitude of the error is 0.52, 0.72, 0.53 and
       0.42 dB at typical, slow, slow_cold and fast (model HD3 0.4 to 0.7 dB below the
       transistors). Met.
   * - L3
     - The drawn core's configuration included a locked file that did not exist, so its
       run ended in an error.
     - Serious
     - The locked ota_core limits exist before the cell is drawn, and the project keeps an
       equal copy.
     - The lock check of both configurations in ``signoff run``: 2 of 2 locked files equal,
       in each. Passed.
   * - L4
     - Every PMOS well tied to vdd put the bodies of both pairs, which sit on their tails,
       on the wrong net in LVS.
     - Serious
     - The input pair and the CMFB's error pair each sit with their dummies in an n-well of
       their own, tied to the pair's tail.
     - lvs check of ``signoff run signoff/ota_core.toml``: the layout matches the
       schematic. Passed. The planted layout fault (a Miller capacitor's bottom plate on
       the wrong first-stage output) is caught by the same check.
   * - L5
     - About 104 extracted units with generated names replace the schematic's devices, so
       the model's shares would be per drawn unit and unnamed.
     - Minor
     - The model groups extracted devices by model and by their four nets and reports each
       share under the schematic device's name.
     - tests/test_netlist.py, test_units_named_after_schematic_devices: drawn units written
       drain or source first are named after their schematic device and a dummy after none.
       Passed. The model bench in ``signoff run signoff/mace_driver.toml``: the 104 units of
       the extracted core fall under 29 schematic devices, each with as many units as its m,
       and 6 dummies, and the shares are printed under names such as xcore.xota.xm7. Passed.

Third round: beyond the specification
-------------------------------------

Background recalibration, programmable gain and the drawn periphery were reviewed in the same
way once every row of the specification was met on the extracted core. The figures below come
from ``signoff run signoff/mace_driver.toml`` at the revision named in the README's Results
section, on the extracted ota_core with the other blocks as schematics, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - B1
     - Slow, a carry step 10 % wide and a residual of +0.220 mV at code 31. With thresholds at
       half a step the code moves 31, 32, 31 every four windows, a 0.46 mV jump every second
       frame.
     - Serious
     - The tracking rounding current is 1.5 units, so the thresholds sit at 0.75 of a step
       and the deadband is wider than the widest step.
     - Rows track_deadband and track_deadband_slow (step bench, the deadband over the step
       between codes 31 and 32): 1.52 to 1.53 steps at the four corners and 1.42 to 1.63 over the 20 samples at slow (CI at revision 12bdecd), within 1.25 to 1.75. Met. Row carry_changes_model (model_offset, code
       changes in windows 3 to 8 with the residual swept from -1.5 to +1.5 steps at codes 31
       and 32): 0 in all 80 samples (CI at revision 12bdecd). Met. tests/test_offset_model.py: the same sweep with one
       unit of rounding on a DAC whose carry step is 10 % wide gives 3 changes. Row
       track_late_changes (track bench): 0 at every corner. Met. The planted fault
       track_round_one_unit (the half unit's gate on vdd) brings the deadband to
       1.00 carry steps at slow (step bench on a patched copy) and is caught by track_deadband.
   * - B2
     - Nominal devices have no offset at any temperature, so a tracker that never moves
       passes every row of a bench that starts from the corner's own code.
     - Serious
     - The track bench loads the corner's own code plus two and holds the final code within
       one of the own code, settled by window 4.
     - Rows track_code and track_settled (track bench): loaded at code 33, every corner ends on 32, one from its own code 31, and the code last moves in window 2 (CI at revision 12bdecd). Met.
       tests/test_track.py, test_frozen_tracker_stays_two_away: a code held at its start
       gives a distance of 2, which fails track_code. Passed.
   * - B3
     - Slow, gain 1: an OTA step that gives 0.417 mV at gain 2 gives 0.556 mV at the input,
       and the worst slow sample 0.631 mV.
     - Serious
     - The DAC unit current is cut by a quarter, with the units lengthened from 20 um to
       27 um so that their current matching holds, and the step bench runs at gain 1 as a
       row.
     - Rows trim_step_g1 and trim_step_g1_slow (step bench at gain 1, benches/step_g1.sp):
       0.415 mV at slow without mismatch and 0.435 mV at worst over the 20 samples at slow
       (sample 14), against 0.311 mV and 0.327 mV at gain 2 (``signoff run
       signoff/mace_driver.toml -j 8`` at revision dc189d2). Met. Covered.
   * - B4
     - The CPU table left out the drawn DAC's cost in the short benches, which takes CI to
       about 30.6 minutes.
     - Minor
     - The CPU table is rebased on measured runs, the track bench runs six windows from two
       codes off, and the new faults aim at the logic bench and at short rows.
     - The README records one track run, one driver run and CI's wall time on a clean
       clone: one track run at typical takes 171 s of CPU and one driver run 75 s (revision 12bdecd), and CI took 1331 s, 22.2 minutes, on a clean clone of 12bdecd. The DAC fault that moved a model figure now aims at the model's
       calibration without mismatch (4 runs instead of 80).
   * - B5
     - vocm missing during a window: the CMFB pulls both outputs low, the comparator
       repeats its decision, and the code walks one step every two windows without a flag.
     - Minor
     - The datasheet states that vdd, vddl and vocm stay valid from the track edge until
       busy falls.
     - Recorded case, not a row: ``make review-b5`` (track bench at typical, vocm at 0 V
       from 7.5 us, before the first window) loaded code 33 and ended on 30 after the six
       windows (33, 32, 32, 31, 31, 30), one step down every two windows with saturated low,
       so it passed the corner's own code (31) in window 6, as the review found.
   * - B6
     - A perfect DAC reads 2 in units of the step between codes 31 and 32, so a window of
       0.5 to 1.5 would fail it.
     - Minor
     - The drawn DAC's figure is the change of differential current divided by two unit
       currents, held to 0.8 to 1.2 over 20 samples.
     - Row carry_ratio of signoff/trim_dac.toml (bench trim_dac_carry on the extracted DAC,
       vbdac servoed to the unit current): 0.946 to 1.092 over the 20 samples at every corner
       (``signoff run signoff/trim_dac.toml`` at revision da2ec85). Met. Without mismatch the
       bench gives 0.9996 to 0.9998 at the four corners (``signoff sim``, same revision).


Fourth round: CI's cost, the gain network's calibration path, the periphery and the macro
-----------------------------------------------------------------------------------------

CI's budget in CPU time, the programmable gain's calibration path, the periphery's rows and the
assembled macro were reviewed against the landed design at afe865b. C1 is covered by the cost
cut, C2 by the gain network, C4 will be covered with the macro and C5 with the drawn periphery.
C3 is not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - One agreeing run does not prove a looser tolerance. At reltol 1e-3 the per-node
       tolerance (about 1.2 mV) exceeds the differential output that a residual near its
       threshold gives, so a decision may flip on some sample, and every netlist change redraws
       the samples.
     - Serious
     - The driver bench prints the signed differential output at each of the six strobes. A
       looser setting is kept only where every run agrees with signoff's tolerance within bounds
       set before the runs: strobe voltages within 1 mV, the same code and flags, offsets within
       2 uV, gain within 1e-4, start-up within the larger of the two runs' time steps at the
       entry, power within 0.1 %, common-mode error within 10 uV, and for the track bench the
       same codes, offset within 2 uV and settling time within 20 ns. ``make tolerance-compare``
       reruns the comparison.
     - Kept: trtol 7 (``set xtrtol=7``), a 100 ns maximum step and 20 ns clock edges, against
       trtol 1, 50 ns and 2 ns. Ruled out because a run stopped in the supply ramp: reltol 5e-4
       (typical sample 17) and reltol 3e-4 (typical with 0.26 uA of offset current of either
       sign). Over CI's 84 driver runs every figure stayed within its bound but one start-up
       time (slow sample 13, a common mode that grazes the 10 mV band, explained in the design
       notes). Largest strobe difference 0.102 mV, the same code on all 84. One more seed
       (``--seed 7``, 42 runs at slow_cold and fast) and the track bench's four runs stayed
       within every bound. With the last bit's residual 0.05 step from its threshold
       (offset_ua of -0.26 and 0.26 uA at typical) both settings gave the same codes (32 and
       31) and last strobe voltages of -8.789 and 8.870 mV within 0.2 uV. With the gain network
       (revision 5247257) the 84 runs were compared again: the same codes, strobes within
       0.19 mV, and two sample start-up times beyond one step (design notes, Tolerance
       comparison). Covered.
   * - C2
     - Calibration reads the driver's input through rin and rf, because the series switches
       isolate only the gates. A differential input held during the search or a window pushes
       (vinp - vinn)/(rin + rf) into the open-loop outputs.
     - Serious
     - Every rf branch switch open while cal is high, with the gain network. Until then the
       README and datasheet state that the inputs sit at zero differential during the search
       and the windows.
     - Before the fix, ``make review-c2`` at revision 0b0ca25 (no mismatch): with 0.4 V held
       the driver ended on code 31 instead of 32 at typical and at slow, and tracking from 33
       ended on 31 instead of 32, a shift of 0.60 of a step at typical (0.163 mV at the input)
       and 0.56 at slow (0.175 mV). With every branch of the gain network open while cal is
       high (rows driver_held_code_g1, driver_held_offset_g1, track_held_code_g1,
       track_held_offset_g1 and the same at gain 2, at typical, ``signoff run
       signoff/mace_driver.toml -j 8`` at revision dc189d2): with 0.8 V held at gain 1 and
       0.4 V at gain 2 the search ended on 32 and tracking from 33 ended on 32, as with the
       input at vocm, one from the reference code 31, and the offsets after the input returned
       were 0.181 mV and 0.136 mV, the same as with the input at vocm to the last printed
       digit. Covered.
   * - C3
     - The budget did not close with every leaf drawn: 237 run-minutes at afe865b, and CI past
       its 120-minute limit on 2 cores.
     - Serious
     - The budget is .ci/run's wall time on a clean clone confined to 2 cores (75 minutes after
       this step, 100 with every step in) and on 8 cores (25 minutes). Groups that need no
       per-unit draw are multi-finger devices, leaves keep only the dummies that matching
       needs, and the simulated DAC netlist leaves out its 60 shorted dummies.
     - The README's CPU section: 76.6 minutes and 152 CPU minutes on 2 cores at revision
       9285b68, against 127.5 minutes and 253 CPU minutes at afe865b, 1.6 minutes over the
       75-minute aim, and 23.2 minutes (158 CPU minutes) on 8 idle cores at e0a254b,
       within 25 minutes. Not yet covered: the 2-core aim is missed by 2 %.
   * - C4
     - The macro was never simulated, and its LVS netlist was not what the flow writes.
     - Serious
     - Rows on the extracted macro with rst_n held low, each top-level net's capacitance
       against its estimate, and a netlist with the flow's fillers in a folder of the macro's
       own.
     - Not yet covered: the macro is not built.
   * - C5
     - Two periphery rows could not fail because of layout (a heavier gate_p wire, a vdd line
       coupled into vbdac).
     - Serious
     - Rows that wiring can move, one for each drawn leaf.
     - Not yet covered: the comparator, bias, level shifters and calibration switches are not
       drawn yet.
   * - C6
     - The documents called comp low before the first strobe, left the gain network out of the
       devices above 3.3 V, and gave PSRR without its trim code of 32.
     - Minor
     - Documents corrected.
     - Documents only, no run.
