Design review
=============

The plan was reviewed before any design work, by reading and arithmetic alone. A second reading of
the plan added three cases (S1 to S3). The table gives each failing case, its severity, the fix, and
the test or run that covers it now. Figures in this table and in the first-cut review below come
from the clean-clone sign-off run at commit 9068750, with the core extracted and the other blocks on
the schematic, unless an entry says that a figure is the first cut's. The trim DAC was rebuilt after
that run twice (see the reviews of the finished receiver and of the finger DAC, at the end), and
the figures of the last review come from the clean-clone run that the README names under Results.
Work that waits for a later stage stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the half unit always on, trials sit at half steps and the search returns the level
       nearer zero, leaving up to one whole step.
     - high
     - The half unit is off while cal is high, so trials fall on whole steps and the sign is decided
       at zero. It turns on in the stored code, which lands midway.
     - Logic bench, residual sweep over +-16 steps in 0.01-step increments (3201 wakes, worst
       residual 0.50 step). calib at every corner: at most 1.01 mV after trim over 8 samples.
   * - R2
     - DAC units on pg stay saturated while the tail is in triode, so the step moves 2 to 10 times
       over corners.
     - high
     - Each unit is a 1/20 replica of the PMOS half-branch (a device on pg in series with a device
       gated by vref). A DC check of one unit gave 0.76 mV (ss, -20 C) to 2.66 mV (ff, 85 C).
     - trim at every corner and vref: a step of 1.95 to 2.17 mV at tt, 0.93 to 1.13 mV at slow
       and 2.67 to 3.22 mV at fast. The crossings are in the design notes.
   * - R3
     - The slow-corner delay split does not close with a tapered driver behind a slow so edge.
     - high
     - The driver is one inverter (see the design notes), and the clamp sits on so.
     - driver and slice benches at every corner: tpLH + tpHL is 0.544, 0.993 and 0.387 ns at tt,
       slow and fast.
   * - R4
     - Sleep or a stopped clock during a search leaves cal high and a trial code stored.
     - high
     - A trial register, two code banks and a select flop. en low clears cal and the search
       asynchronously, with a synchronised release.
     - Logic bench: en dropped after every edge of a search and of the commit, with the clock kept
       and stopped (376 wakes), then a wake with cal_req low. The abort bench runs the same case
       on transistors at tt.
   * - R5
     - valid_ns and first_bit were undefined or blind to a lost code.
     - medium
     - valid_ns is the last moment out is outside its band within 50 ns of en, and a run fails if
       out is wrong at the window's end. A third wake case stores +15 with the pad midway between
       the +0 and +15 trip points. first_bit uses running data and en 1 ns after a clock edge.
     - wake at every corner: worst 2.60, 3.85 and 2.08 ns at tt, slow and fast. tests/test_settle.py checks the wake and
       start-up measurement on known answers (a clean edge, a doubled delay, a glitch, no crossing,
       a wrong level, a late settle), and tests/test_bits.py checks the bit measurement. The planted
       fault wake_pg_held opens the switches to the PMOS tail gate, and the wake row must fail.
   * - R6
     - The DAC's full scale and LSB contradicted, and no run saw the DAC current.
     - medium
     - The unit is sized from the step. slice reports the current at codes +15 and -15.
     - slice at tt: 356 uA at +0, 412 and 350 uA at codes +15 and -15.
   * - R7
     - A calibrating wake connected the data pin for two to three cycles.
     - low-medium
     - cal rises combinationally with en and a latched cal_req, and ready falls with it.
     - Logic bench (cal with no clock edge). calib at every corner prints pad_charge_fc (0.17,
       0.15 and 0.79 fC at tt, slow and fast) and cal_asleep_v.
   * - R8
     - Output polarity, clamp and trim sign were unstated.
     - low
     - so is held at vdd in sleep, out = NOT so, and sign = 1 raises the trip point.
     - The rows output_phase (slice) and sleep_output_low (sleep) hold the phase and the clamp at
       every corner, and trim shows +1 above -1. The logic bench reads the sign from a DC run of
       the receiver at codes +1 and -0.
   * - R9
     - offset_before carried the half unit, and sigma from 8 samples is loose.
     - medium-low
     - offset_before is the mean of the +0 and -0 trip points.
     - calib at tt, nominal: 1.03 mV on the first cut, which was the systematic offset of the
       driver's threshold (the trim bench gave 1.04 mV). ``make mismatch`` records sigma over 300
       samples: 2.42, 2.42 and 2.47 mV at tt, slow and fast.
   * - S1
     - A cal_req pulse during a calibrating wake drops cal while the search keeps running on live
       data, and raising cal_req during reception cuts the data.
     - high
     - cal_req passes a latch that is open while en is low and holds while en is high.
     - Logic bench: cal_req dropped 300 ns into a wake, and raised during reception.
   * - S2
     - Leakage between pad and vref in sleep bypasses vdd, so an idd figure cannot see it.
     - medium
     - idd_analog_na adds every terminal (vdd, vref, pad) whose mean current flows inward, at each
       pad state.
     - sleep at the fast corner: 125 to 144 nA over the three pad states.
   * - S3
     - en falling at the copy edge can leave a mixed stored code with ready high.
     - high
     - Two code banks and a single select flop that en does not clear, with ready a cycle later.
     - Logic bench drops en at every commit cycle. A two-state simulation cannot place en inside a
       flop's setup window, so that part rests on the structure.

First-cut review
----------------

The first cut was reviewed as it landed, by a whole sign-off run, by reading the slow-corner
waveforms and by runs at the crossings of the supply and temperature ranges. The plan was then
changed for body bias, delay, offset and trim, start-up and stability, and the mux sequencing. The
table gives each finding and the test or run that covers it now. Delay, wake, pulse-width,
stability and trim figures come from runs with the drawn core extracted (slicer_core, wiring
capacitance) and the other blocks on the schematic, and so do the crossings. Figures marked
schematic come from the schematic with estimated wire loads. A run named "corner" is ``signoff
sim signoff/umbraslicer.toml BENCH --corner CORNER``, and the crossings are the runs listed in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Finding
     - Severity
     - Fix
     - Test or run
   * - F1
     - The slow corner starves the stage (3.52 ns, no crossing at vref 0.65 V, 80 of 127 bits, no
       first bit).
     - high
     - well_bias forward-biases the n-well of the PMOS tail, inputs, DAC copies, mux PMOS devices
       and the driver's PMOS while awake. The stage was resized and the DAC's units share a switch
       pair a bit.
     - slice at slow, extracted core: 0.993 ns at vref 0.6 V, 1.19 and 1.27 ns at 0.55 and
       0.65 V (0.893 ns at vref 0.6 V on the schematic, before the DAC's sleep pulls). function at slow: 127 bits. calib at slow
       (schematic): first bit at 1.10 us.
   * - F2
     - The slow process at 85 C misses the delay row too (1.40 ns).
     - high
     - Closed with F1. well_bias still gives 0.50 V of bias at ss and 85 C.
     - Crossing ss, 1.08 V, 85 C, extracted core: 0.764 ns. The project row delay_vref600_slow_hot keeps it.
   * - F3
     - The systematic offset moves 8 mV over corners.
     - medium
     - Not closed. The aim of 2 mV is missed (-0.76, +5.32 and +15.23 mV at slow, tt and fast at
       vref 0.6 V, from the trim runs of the mismatch record), because the driver's threshold does
       not follow sb and the short inputs give little gain. The trim range carries it (see F4), and the
       design notes record the attempts.
     - trim at every corner prints systematic_offset_mv at the three reference levels (row
       trim_systematic_offset).
   * - F4
     - The trim range at slow is thin for a 300-sample set.
     - medium
     - The DAC unit is 1/20 of the stage's PMOS half, which sets the step at 1.11 mV at slow.
     - ``make mismatch``: 300 samples at each corner (the mismatch record). At slow, 4.5 sigma
       plus the systematic offset is 11.68 mV against 17.40 mV for 15.5 steps and 13.99 mV for the
       shorter reach. ``make calib-sample`` took the worst slow sample (111, -8.78 mV) to 0.83 mV
       at code +7, and the worst fast sample (247, +22.07 mV) to 0.78 mV at code -9, each with a
       first correct bit 1.10 us after en. The model bench holds the range at every corner (row
       model_trim_range: 9.30, 2.30 and 6.15 mV to spare at tt, slow and fast), and the planted
       fault dac_units_half, DAC units at half width, fails it. ``make yield`` calibrated the model
       10,000 times a corner within 2 mV.
   * - F5
     - The wake bench's operating point falls back to a transient.
     - medium
     - No fallback is left in the wake deck's logs at tt, slow and fast. The calib deck's mismatch
       samples at slow fell back through a floating stack node in well_bias, which now has a sleep
       pull of its own. With the extracted core, four of the eight fell back again. The node
       shunt went from 1e14 to 1e13 ohm (100 fA at 1 V), which showed that the DAC's drain nodes
       float in sleep: the shunt alone set them, and through the well they slowed nw's settling.
       Each now has a sleep pull to vdd (design notes).
     - The sign-off run: no "Transient op finished" in the logs of any bench, and no fallback note.
   * - F6
     - The self-bias loop's stability is not shown.
     - medium
     - The stage brings the tail-gate side of sb out as sbt, and the stability bench breaks the
       loop there with Middlebrook's double injection.
     - bias_loop_stability at every corner and vref: 63.5 to 76.4 degrees at tt, 51.3 to 60.3 at
       slow, 62.7 to 73.5 at fast.
   * - F7
     - The calibration clock bypasses a real source.
     - low
     - The clock passes a kit buffer in calib, function and abort.
     - calib and function at every corner.
   * - F8
     - The logic's sleep leakage is twelve times the analog blocks'.
     - low
     - Reported by group on the flow's final netlist: the code register, the search and the
       synchronisers each draw through a source of their own.
     - ``signoff sim signoff/umbraslicer.toml sleep --corner fast``, the flow's netlist on the kit's
       cell SPICE without wiring: 1737 nA for the logic, of which 775 nA in the code register, 815 nA
       in the search and 147 nA in the synchronisers (1164 nA on the Yosys-mapped cells before).
   * - G1
     - The biased stage still needs 2.5 times the speed within the typical current.
     - high
     - The split was closed step by step (design notes, six recorded attempts), and the driver's
       PMOS joined nw once the core was extracted. The typical current is about 355 uA of 400 uA.
     - slice at slow and tt. The aim of 0.85 ns at slow is missed (0.893 ns on the schematic),
       and the row holds on the extracted core (0.993 ns against 1.0 ns).
   * - G2
     - Sleep at the commit edge mixes the stored code.
     - medium
     - Already handled by the two code banks and the select flop.
     - Logic bench, en dropped at every commit cycle.
   * - G3
     - The data pin conducts at the start of a calibrating wake.
     - low
     - The mux's decode delays the data gate's turn-on by a slow-rising chain and opens the
       calibration gate only after the data gate has closed.
     - mux at every corner: break_before_make_ps at the wake and both ends of a calibration. calib
       at every corner: pad_charge_fc, the data gate's drive and inp against vref.
   * - G4
     - nw cannot settle in 5 ns on a 20 uA output.
     - low
     - well_bias boosts nw at wake and releases the boost on a sensing copy of its diode.
     - well_bias at every corner (well_settle and well_overshoot): 4.05 ns at slow with the
       driver's PMOS on nw and the DAC's sleep pulls. The wake and start-up benches print nw_settle_ns for each case.
   * - G5
     - Inverter geometry alone cannot hold the systematic offset to 2 mV.
     - low
     - As F3. Skewed drivers were measured and not taken. The driver's PMOS on nw was taken later for
       delay, and F3 gives the systematic offset with it.
     - trim and the range check of the mismatch record.

The transistor-level case of R4 is the abort bench: at tt a calibration cut by sleep while the 8 bit
is on trial, then two stored-code wakes, keeps the earlier code and slices correctly (rows
wake_after_abort and wake_after_abort_valid). The trim sign of R8 is now read by the logic bench
from a DC run of the receiver at codes +1 and -0.

Review of the finished receiver
-------------------------------

The receiver as first signed off was reviewed again, by what-if runs of the slice bench at slow on
the extracted core, by checks of the trim range at every reference level and by the cost of its CI.
The trim DAC was rebuilt for it as extra fingers of the input pair (design notes, "Trim DAC rebuilt
for delay and range"). Figures in this table come from the clean-clone run at commit 994af49 with
that finger DAC, unless an entry names another run. The finger DAC was in turn replaced by the DAC
mirrored from the tail bias, and the review of the finger DAC below gives the figures of the
receiver as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Finding
     - Severity
     - Fix
     - Test or run
   * - H1
     - The slow delay held only at code +0, by 7 ps. A positive code joined DAC drains to so, and
       +15 gave 1.107 ns.
     - high
     - The DAC's units are extra fingers of the input pair on the sb side, and nothing of the DAC
       sits on so. slice measures tpLH + tpHL at codes -15, -7, +0, +7 and +15, each with the data
       centred on its own trip point.
     - Rows delay_trim_range (1.0 ns at vref 0.6 V) and delay_trim_range_drift (1.5 ns at 0.55 and
       0.65 V) at every corner: the largest is 0.545, 0.924 and 0.385 ns at tt, slow
       and fast at 0.6 V, and 1.166 ns at slow and 0.55 V.
   * - H2
     - The mux, driver and top still carry estimated wire, and 10 fF more on each of so, out and
       inp adds about 100 ps at slow.
     - high
     - The core was redrawn with so's tail-node stripes outside, half contact coverage on the pair
       and the clamp in a row of its own, which took so's extracted wiring from 15.7 to 9.0 fF.
     - delay_trim_range at slow: 0.924 ns at code -15 and 0.884 ns at +0, against the 1.0 ns
       row, leaves 76 ps for the drawn path's wire at vref 0.6 V. The rest of the path is not drawn yet.
   * - H3
     - CI would take about 105 minutes on two cores.
     - high
     - The calib search runs on a 50 MHz clock and ends soon after ready, first bit moved to the
       function bench, and the slice, wake, start-up, sleep and function decks take longer time
       steps where the figures do not move (design notes).
     - /usr/bin/time on the clean-clone CI: 8,036 CPU seconds (user and system) and 26 minutes
       on 8 cores (7,947 s and 23 minutes at bab2c3d, alone on the machine), against 6,000 s. The design notes ("Cost of the CI") give each bench's share
       and the cuts that were measured and not taken.
   * - H4
     - A deeper well bias through a smaller diode settles late and leaks when hot.
     - medium
     - Not taken then, because the delay closed without it. The mirrored DAC's receiver later
       deepens the cold bias with a resistor under the diode, which stays shallow when hot (L3).
     - well_settle at every corner: 1.04, 4.28 and 1.26 ns at tt, slow and fast against 5 ns.
   * - H5
     - A code stored at vref 0.6 V is up to 8.7 mV off at 0.55 V.
     - medium-low
     - The datasheet gives the trip point's move with vref at a fixed code, and a calibrating wake
       follows a change of vref.
     - trim at every corner and vref (trip points at codes +0 and -0): the mean of the two moves from vref 0.6 V to 0.55 and
       0.65 V by +3.3 and -4.6 mV at tt, +2.9 and -2.2 mV at slow, and +9.2 and -5.8 mV at fast.
   * - H6
     - At fast and vref 0.55 V code -15 reached only the systematic offset.
     - high
     - The finger DAC's sourcing side reaches further, with sourcing switches sized for the
       headroom between ps and sb at that corner.
     - Row trim_margin at every corner and vref 0.55, 0.6 and 0.65 V, from the trim bench's trip
       points at -15 and +15 and sigma of the mismatch record: 0.25 mV to spare at fast and vref 0.55 V, the
       least, and 1.44 mV at slow and 0.65 V. ``make calib-sample SAMPLE=72
       CORNER=fast VREF=0.55``, the record's largest positive sample at fast: +31.39 mV before trim,
       0.54 mV after at code -10 (extracted core). The planted fault dac_units_half, every unit at
       half width, fails trim_margin.
   * - J1
     - The delay levers alone could not pay for the code and the drawn path.
     - high
     - As H1. The code dependence is now that of the stage running off its balance, about 2 to 3 ps
       a millivolt of trip-point shift at slow.
     - slice at slow, extracted core: 0.884 ns at +0, 0.924 ns at -15 and 0.915 ns at +15
       (31 ps from +0 to +15, against the aim of about 30 ps). The largest over the trim range
       misses the 0.90 ns aim by 24 ps and stands on the pending list.
   * - J3
     - The CPU budget did not close with both ranges.
     - medium-high
     - As H3, with the per-bench cost in the design notes.
     - /usr/bin/time on the clean-clone CI (H3): about 2,000 CPU seconds more than the 1.2 V
       range's share. The calib deck's 27 runs take 2,930 s of it, and the 1.8 V range's share
       of 4,000 s is not free yet.
   * - J4
     - The first-bit row read the calib bench, which would then time a faster search.
     - medium
     - The function bench calibrates at 20 MHz with en 1 ns after a clock edge and data running,
       and bits_ok.py prints first_bit_us by the definition the calib bench used. calib prints no
       first bit.
     - first_bit at every corner from the function bench: 1.100 us at tt, slow and fast. tests/test_bits.py checks the
       measurement on known answers.

Review of the finger DAC
------------------------

The receiver with the finger DAC signed off, but its DAC was not the one that the specification
asks for, and it gave back the offset after calibration. The DAC was rebuilt as copies of the tail
bias (design notes, "Trim DAC mirrored from the tail bias"), and the core drawn again. Figures come
from the clean-clone run that the README names under Results unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Finding
     - Severity
     - Fix
     - Test or run
   * - K1
     - The DAC's units took a share of the tail's current with their gates at vref, which is not
       a DAC mirrored from the tail bias.
     - high
     - A positive bit sources into so from copies of the PMOS half-branch (a device at vref above
       a copy of the tail on pg), a negative bit sinks from so through copies of the NMOS tail on
       ng under a device at vref. Nothing of the DAC sits on sb, ps or ns.
     - The netlist (circuits/trim_dac.spice) read against the specification's words, and the rows
       of K2 to K4.
   * - K2
     - Each finger moved the trip point less than the one before, up to 5.7 mV a step near zero
       at fast, and the offset after calibration rose to 2.60 mV.
     - high
     - Copies of the tails give even steps. The sourcing side's wide switches for bits 3 and 2
       keep it monotonic at ff, 1.08 V and 85 C.
     - Row trim_step_max at every corner (vref 0.6 V, both sides of zero and of every binary
       carry): at most 2.32, 1.33 and 3.00 mV at tt, slow and fast, monotonic. offset_trimmed_stretch over the 8-sample set: at most 1.21, 0.84 and 1.82 mV at tt, slow and fast, within the 2 mV stretch.
   * - K3
     - The supply at tt moved from 316 to 506 uA with the code, and a comment claimed that the code
       left the tails' bias alone.
     - medium-high
     - The units are copies of the tails into so, and slice prints the supply at codes -7, +0 and +7.
       Comments say what a run showed.
     - Row supply_current_trim_range at tt: 376.5 uA at -7, 342.2 uA at +0 and 360.1 uA at +7 (415.4 uA at +15 and -15, outside the row).
   * - K4
     - The record's sigma rose by 15% with no cause found, and the range margin was 0.25 mV.
     - medium
     - The group study (design notes, "Share of the mismatch by device group") found the input
       pairs carrying the whole sigma, and the same pair instances giving 2.25 to 2.52 mV on other
       seeds, so the rise was the sample set's. trim_margin now holds 1 mV.
     - Row trim_margin at 1.0 mV at every corner and vref 0.55, 0.6 and 0.65 V: 3.48 mV at the least (slow, 0.55 V). The
       mismatch record on the final core: 2.41, 2.36 and 2.51 mV at tt, slow and fast.
   * - K5
     - The model carried one step, so the yield record did not describe the DAC.
     - medium
     - The model carries each side's step and half unit, fitted so that its trip points match
       the transistors' at codes -15, -1, -0, +0, +1 and +15.
     - Row model_trim_step (0.5 mV) at every corner: 0.113, 0.081 and 0.172 mV at tt, slow and fast. ``make yield`` again (doc/yield.rst).
   * - K6
     - The CI's CPU time depends on the host, and the 1.2 V range was about 2,000 s over its
       budget on the machine that submits.
     - medium-high
     - calib drops its stored-code wake, its ramps before the calibrating wake and its three
       nominal runs, the drift rows run codes -15, +0 and +15 only, and the sleep bench's second
       code averages over two periods.
     - /usr/bin/time on the clean-clone CI: 4,574 CPU seconds and 16.5 minutes on this machine's 8 cores, alone. The design notes ("Cost of the CI") give
       each bench's share.
   * - K7
     - ``make function``, the README's first command, failed in a fresh clone for want of the
       layout.
     - medium
     - The target draws the layout first, and .ci/run runs it before ``make test``.
     - .ci/run in the clean clone.
   * - L1
     - The sleep row was measured at code +15, and at -15 the receiver drew 201.3 nA at fast.
     - high
     - en gates every DAC switch, so the DAC draws the same asleep at every code. The sleep bench
       holds codes -15 and +15, each with the pad at 0 V, at vdd and toggling, and the wake bench
       wakes with -15 stored as well as +15.
     - Row sleep_current at fast, the largest of six cases: 167.6 nA. wake_stored: 10.72 ns at slow, from the case with -15 stored.
   * - L2
     - A sinking half unit of 0.4 left up to 0.6 of a step after calibration.
     - high
     - Each half unit is one finger of its side's unit, and trim prints its move against the
       code-0 trip point with cal high.
     - Rows trim_half_unit_sourcing and trim_half_unit_sinking (0.45 to 0.55) at every corner:
       0.511 to 0.519 of a step.
   * - L3
     - The candidate's switch drains on so would leave about 50 ps for the drawn path.
     - medium-high
     - Each side's switches share so's drain strips where the rules allow, the tail nodes' sources
       run on a comb under each device, and a deeper cold well bias (design notes) pays for the
       rest.
     - Row delay_trim_range at slow, extracted core: 0.935 ns (code +15) against the 1.0 ns row and the
       0.90 ns aim, which stays on the pending list.
   * - L4
     - With the 1.2 V range over its share, the 1.8 V range would have about 2,000 s.
     - medium-high
     - As K6.
     - As K6.
   * - L5
     - Stored codes were trusted across vdd, which moves trip points.
     - medium
     - The datasheet ties a code to its calibration's vdd and vref.
     - CI and crossings runs, ss, -20 C, 0.55 V: +2.42 mV (1.08 V), +10.55 mV (1.32 V).
