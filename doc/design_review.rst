Design review
=============

The plan was reviewed before any design work, by reading and arithmetic alone. A second reading of
the plan added three cases (S1 to S3). The table gives each failing case, its severity, the fix, and
the test or run that covers it now. Runs named "tt" are schematic runs of ``signoff sim`` at the
typical corner. Work that waits for a later stage stands on the pending list.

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
       residual 0.50 step). calib at tt: 0.29 mV after trim.
   * - R2
     - DAC units on pg stay saturated while the tail is in triode, so the step moves 2 to 10 times
       over corners.
     - high
     - Each unit is a 1/20 replica of the PMOS half-branch (a device on pg in series with a device
       gated by vref). A DC check of one unit gave 0.76 mV (ss, -20 C) to 2.66 mV (ff, 85 C).
     - trim at tt: 1.55 mV step, 19.4 mV reach. Every corner and the crossings wait for the corner
       work.
   * - R3
     - The slow-corner delay split does not close with a tapered driver behind a slow so edge.
     - high
     - The driver is one inverter (see the design notes), and the clamp sits on so.
     - driver and slice benches. At tt the sum is 0.77 ns. The slow corner is not met yet and is
       pending.
   * - R4
     - Sleep or a stopped clock during a search leaves cal high and a trial code stored.
     - high
     - A trial register, two code banks and a select flop. en low clears cal and the search
       asynchronously, with a synchronised release.
     - Logic bench: en dropped after every edge of a search and of the commit, with the clock kept
       and stopped (376 wakes), then a wake with cal_req low. A transistor-level wake after an
       aborted calibration is not run yet.
   * - R5
     - valid_ns and first_bit were undefined or blind to a lost code.
     - medium
     - valid_ns is the last moment out is outside its band within 50 ns of en, and a run fails if
       out is wrong at the window's end. A third wake case stores +15 with the pad midway between
       the +0 and +15 trip points. first_bit uses running data and en 1 ns after a clock edge.
     - wake at tt (worst 0.56 ns). tests/test_settle.py checks the wake and start-up measurement
       on known answers (a clean edge, a doubled delay, a glitch, no crossing, a wrong level, a late
       settle), and tests/test_bits.py checks the bit measurement. The planted faults on wake are
       not built yet.
   * - R6
     - The DAC's full scale and LSB contradicted, and no run saw the DAC current.
     - medium
     - The unit is sized from the step. slice reports the current at codes +15 and -15.
     - slice at tt: 126 uA at +0, up to 144 uA at full scale.
   * - R7
     - A calibrating wake connected the data pin for two to three cycles.
     - low-medium
     - cal rises combinationally with en and a latched cal_req, and ready falls with it.
     - Logic bench (cal with no clock edge). calib at tt prints pad_charge_fc (1.7 fC) and
       cal_asleep_v.
   * - R8
     - Output polarity, clamp and trim sign were unstated.
     - low
     - so is held at vdd in sleep, out = NOT so, and sign = 1 raises the trip point.
     - The rows output_phase (slice) and sleep_output_low (sleep) hold the phase and the clamp at
       every corner, and trim shows +1 above -1. The logic bench still takes the sign as stated,
       not from a DC run.
   * - R9
     - offset_before carried the half unit, and sigma from 8 samples is loose.
     - medium-low
     - offset_before is the mean of the +0 and -0 trip points.
     - calib at tt, nominal: 1.03 mV, which is the systematic offset of the driver's threshold (the
       trim bench gives 1.04 mV). The 300-sample sigma is not recorded yet.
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
     - sleep at the fast corner: 80 to 99 nA over the three pad states.
   * - S3
     - en falling at the copy edge can leave a mixed stored code with ready high.
     - high
     - Two code banks and a single select flop that en does not clear, with ready a cycle later.
     - Logic bench drops en at every commit cycle. A two-state simulation cannot place en inside a
       flop's setup window, so that part rests on the structure.
