umbraslicer datasheet
=====================

umbraslicer is a single-ended data receiver for IHP SG13G2 that trims its own input offset at every
wake-up. It slices 400 Mb/s data against a reference near mid-supply (vref 0.55 to 0.65 V) and
drives a 50 fF next stage, from 1.08 to 1.32 V and -20 to 85 C, on sg13_lv devices. A
self-biased complementary amplifier after Bazes compares the data pin with vref, and one inverter
turns its output into full logic levels. The trim DAC is mirrored from the amplifier's tail bias:
a positive code sources current into the amplifier's output node from copies of its PMOS half-branch,
a negative code sinks current from it through copies of its NMOS tail, each bit behind one small
switch. A
successive-approximation search in always-on logic sets the 5-bit signed code in about 22 cycles of
a 20 MHz clock, and keeps the code for short sleeps, so that a wake with the stored code needs no
clock.

The PMOS half of the amplifier, the DAC's PMOS copies, the mux's PMOS devices and the driver's PMOS sit
in one n-well, which a well bias forward-biases while the receiver is awake. The bias is largest at
the slow, cold corner, where the PMOS devices starve, and smallest at the fast, hot corner. In sleep
the well is at vdd and every junction is off.

Key figures
-----------

The worst case over the corners and the 8-sample mismatch set of the clean-clone CI run at commit
96c0f50 (``.ci/run``, which ends in ``signoff run`` on each configuration, SIGNOFF PASS), with the
core (amplifier and trim DAC) drawn and extracted and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - Figure
     - Value
     - Limit
   * - Input offset after calibration, vref 0.6 V
     - 1.82 mV
     - at most 4 mV
   * - tpLH + tpHL at vref 0.6 V, +-150 mV swing, 50 fF, code +0
     - 0.893 ns
     - at most 1.0 ns
   * - tpLH + tpHL at vref 0.6 V, largest over codes -15 to +15
     - 0.935 ns
     - at most 1.0 ns
   * - tpLH + tpHL at vref 0.55 and 0.65 V, largest over codes -15 to +15
     - 1.237 ns
     - at most 1.5 ns
   * - Enable to first correct bit, calibration included
     - 1.10 us
     - at most 1.5 us
   * - Enable to valid output with the stored code
     - 10.72 ns
     - at most 15 ns
   * - Supply current at 400 Mb/s, typical, code +0
     - 342 uA
     - at most 400 uA
   * - Supply current at 400 Mb/s, typical, codes -7 to +7
     - 377 uA
     - at most 400 uA
   * - Disabled current of the analog blocks, ff, 1.32 V, 85 C, codes -15 and +15
     - 168 nA
     - at most 200 nA

Pins
----

The receiver is the analog top umbraslicer_analog and the calibration logic umbraslicer_cal. You
join the logic's trim and cal outputs to the analog top, and its slice input to out.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - pad
     - input
     - Data, through the bus's 50 ohm. Never loaded while calibrating
   * - vref
     - input
     - Reference, 0.55 to 0.65 V, through 50 ohm
   * - out
     - output
     - Sliced data, out high when pad is above vref. Held low while en is low
   * - en
     - input
     - Wake (1) or sleep (0). Acts on the analog blocks directly, with no clock
   * - cal_req
     - input
     - Calibrate at this wake. Sampled while en is low and held while en is high
   * - clk
     - input
     - Calibration clock, 20 MHz, needed only while calibrating
   * - rst_n
     - input
     - Asynchronous reset, low active. Clears both code banks to +0, cal and ready
   * - ready
     - output
     - High once a calibration has finished. Falls as a calibrating wake starts
   * - cal, trim4 to trim0
     - logic to analog
     - Calibration state and trim code (trim4 is the sign, 1 raises the trip point)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V. The logic's supply must stay up in sleep to keep the code

Modes and sequencing
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 6 8 64

   * - Mode
     - en
     - cal_req
     - Behaviour
   * - Sleep
     - 0
     - any
     - Amplifier tails and DAC off, data gate open, inp tied to vref, out low. The logic keeps the
       stored code and ready, and the clock may stop.
   * - Wake with the stored code
     - 1
     - 0
     - The analog blocks wake at once and the mux connects the data pin. out is valid within
       10.72 ns at the worst corner (code -15 stored, pad 8 mV above its trip point). The code is
       valid near the vdd and vref of its calibration.
   * - Wake with calibration
     - 1
     - 1
     - cal rises with en, so the data pin stays disconnected, and ready falls. The logic
       synchronises en, lets the amplifier settle, decides the sign and the four magnitude bits,
       stores the code, drops cal and raises ready. The first correct bit follows 1.10 us after en.

A calibration cut short by sleep, with or without a clock, leaves the last complete code and ready
as they were. The code is written into the idle one of two banks and selected a cycle later, so
sleep at any clock edge leaves a complete code. cal_req can neither start nor stop a search while
en is high. Hold en high until ready rises if you need a fresh code, and keep the logic's supply up
in sleep.

Electrical characteristics
--------------------------

Every row of the sign-off configurations at every corner, from the same CI run, whose commit the Run
column names. The corners are tt (typical process, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast
(ff, 1.32 V, 85 C). Worst is the value with the smallest margin over the vref levels and mismatch
samples that the row runs, and margin is the distance from the limit in the row's unit (negative
when missed). Stretch rows gate nothing, and reported rows have no limit. Source says what was
simulated: the extracted core is slicer_core (amplifier and DAC) from its drawn layout with wiring
capacitance, with the mux, driver, well bias and kit cells on the schematic. The logic bench and the
flow each run once (the flow times the slow and fast corners itself), and the logic's leakage is
that of the flow's placed cells on the kit's cell SPICE, without wiring.

.. include:: datasheet_rows.rst

Sensitivities
~~~~~~~~~~~~~

The trip point at a fixed code follows the reference less than one to one, because the systematic
offset moves with vref. The table gives the mean of the trip points at codes +0 and -0 less vref
(trim bench, extracted core, same CI run). A code stored at vref 0.6 V is therefore off by up to
+9.0 mV at fast once vref has drifted to 0.55 V, about 1.8 mV for each 10 mV. The trip point at a
fixed code also follows vdd, so a stored code holds the offset only near the supply at which it was
found. At ss, -20 C and vref 0.55 V the systematic offset is +2.42 mV at 1.08 V (the slow corner of
the table) and +10.55 mV at 1.32 V (the crossings run in the design notes, "Crossings with the
mirrored DAC", extracted core, outside CI). A calibrating wake trims at the vdd and vref it sees.
Wake with calibration after vdd or vref has moved.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - vref 0.55 V (mV)
     - vref 0.6 V (mV)
     - vref 0.65 V (mV)
   * - tt
     - +9.02
     - +5.70
     - +1.37
   * - slow
     - +2.42
     - -0.28
     - -2.54
   * - fast
     - +24.21
     - +15.25
     - +9.61

tpLH + tpHL at slow and vref 0.6 V rises by 46 ps for each 10 mV that vdd falls below 1.08 V at code
+0 (0.893 ns at 1.08 V in the CI run, 0.939 ns at 1.07 V), and the largest over the trim range by
59 ps (0.935 and 0.994 ns), on the extracted core. The run at 1.07 V was::

    signoff sim signoff/umbraslicer.toml slice --corner slow --at vref=0.6 --at vdd=1.07 --out build/sens/vdd_1.07 -j 1

The PMOS inputs run near their threshold at slow, so the delay is steep at the bottom of the
supply range: at this rate the largest delay over the trim range reaches the 1.0 ns row about 11 mV
below 1.08 V.

Behavioural model
-----------------

The Verilog-A model model/umbraslicer.va has the ports of umbraslicer_analog, so the logic drives
it as it drives the transistors. OpenVAF compiles it (``make model``), and ngspice loads it through
OSDI. It carries the input offset, each trim side's step with its half unit while cal is low, the gain of
the stage and of the whole receiver, and a stage time constant and output resistance that set the
delay. It is continuous in time, with no events. The model's guide (Behavioural model) gives its
equations and limits. It has no supply current and no wake-up dynamics, so it serves calibration
and slicing of an awake receiver.

The model bench fits the parameters at each corner from runs of the extracted core with the other
blocks on the schematic. The trip points at codes -15, -1, -0, +0, +1 and +15 give the offset and
each side's step and half unit, and the model's own trip points at those codes are held within
0.5 mV of the transistors' (row model_trim_step). DC slopes give the gains, and the delays at +-75 and +-300 mV give the time
constant and the output resistance. The model then calibrates with the logic through d_cosim and
slices +-150 mV data, a swing that the fit never saw, and its tpLH + tpHL is held within 10% of the
transistors' (rows model_delay and the model rows in the table above).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Model bench, sign-off run
     - tt
     - slow
     - fast
   * - Offset, trip points at +0 and -0 less vref (mV)
     - +5.70
     - -0.28
     - +15.25
   * - Step of sign 1 (mV)
     - 1.439
     - 1.177
     - 1.969
   * - Step of sign 0 (mV)
     - 2.096
     - 1.066
     - 2.658
   * - Half unit of sign 1 (steps of sign 1)
     - 0.778
     - 0.623
     - 0.755
   * - Half unit of sign 0 (steps of sign 0)
     - 0.543
     - 0.686
     - 0.576
   * - Model's trip points against the transistors' (mV), at most 0.5
     - 0.113
     - 0.081
     - 0.172
   * - Gain, out against pad
     - 359
     - 484
     - 262
   * - Stage gain, so against pad
     - 17.9
     - 21.4
     - 15.4
   * - Stage time constant (ps)
     - 25.2
     - 68.6
     - 15.8
   * - Output resistance (kohm)
     - 2.11
     - 2.89
     - 1.35
   * - tpLH + tpHL at +-150 mV, model after calibration (ns)
     - 0.522
     - 0.868
     - 0.377
   * - tpLH + tpHL at +-150 mV, extracted core (ns)
     - 0.521
     - 0.893
     - 0.375
   * - Model's delay error (%), at most 10
     - 0.18
     - 2.82
     - 0.65
   * - Shorter trim reach less 4.5 sigma and the systematic offset (mV), at least 0
     - 6.07
     - 5.75
     - 4.35

Calibration yield
-----------------

``make yield`` calibrates the model 10,000 times at each corner, each wake with an input offset
drawn from the mean and sigma of the 300-sample mismatch record at that corner (fixed seed), with
the parameters of a model bench run at that corner. The offset after trim comes from the model's
equation with the final code. The record (Calibration yield on the model) lists the distribution
and every failure.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 18 18

   * - Corner
     - Wakes
     - Within 4 mV (%)
     - Within 2 mV (%)
     - Worst after trim (mV)
     - First bit, worst (us)
   * - tt
     - 10,000
     - 100.00
     - 100.00
     - -1.14
     - 1.1005
   * - slow
     - 10,000
     - 100.00
     - 100.00
     - +0.73
     - 1.1005
   * - fast
     - 10,000
     - 100.00
     - 100.00
     - -1.53
     - 1.1005

The worst offset after trim is the larger of the two parts into which a half unit splits its side's
first step, with each side's own step and half unit (fitted steps of 1.44 and 2.10 mV at tt, 1.18
and 1.07 mV at slow and 1.97 and 2.66 mV at fast, signs 1 and 0). In one wake at tt and one at fast
of the 30,000 the code differed by one from the search worked through on the model's equation,
with a trial's trip point within microvolts of vref, and both wakes still ended within 1.2 mV.

Curves
------

The curves are drawn by ``make plots`` (scripts/plots.py) from the sign-off run named above, the
mismatch record and the yield record. Each plot's title names its bench and netlist.

.. image:: plots/trim_trip_points.png
   :alt: Trip point against trim code at each corner and vref

The trip point against the trim code at each corner, trim bench, extracted core. The steps shrink
towards full scale on both sides, most at the fast corner.

.. image:: plots/slice_delay.png
   :alt: tpLH + tpHL against vref at each corner

tpLH + tpHL against vref at each corner, slice bench, extracted core, with the 1.0 ns limit at
vref 0.6 V and the 1.5 ns limit at 0.55 and 0.65 V.

.. image:: plots/slice_waveform_slow.png
   :alt: Slice waveform at the slow corner

The pad, vref and out at the slow corner, vref 0.6 V, code +0, slice bench, extracted core.

.. image:: plots/offset_trim.png
   :alt: Offset before and after trim over the mismatch set

The offset before trim over the 300 samples of the mismatch record (transistors, extracted core),
and after trim over the 8 samples of the calib bench (transistors) and the 10,000 wakes of the
yield record (model).

Layout
------

.. image:: slicer_core_layout.png
   :alt: slicer_core as drawn

slicer_core, the amplifier and the trim DAC, is drawn in Magic from the kit's device generators
(layout/slicer_core.tcl). The input pairs are common-centroid. Each side's DAC tail copies sit in
the stage's row of their type in one array, common-centroid about the weight-1 unit with dummies at
the ends, with each bit's devices at vref beside the array and the switches sharing so's drain
strips where the rules allow. The sign-off run's DRC, LVS and extraction of the core pass
(slicer_core configuration), and every row that holds the core uses the extracted netlist with its
wiring capacitance.

Open items
----------

The second, 1.8 V input range on sg13_hv devices is not built. Two aims are missed after the
recorded attempts, and no row of the specification depends on them. The systematic offset at vref
0.6 V is -0.3, +5.7 and +15.2 mV at slow, tt and fast against an aim of 2 mV, and the trim range
covers it at every corner and vref (row trim_margin, 3.48 mV to spare at the least, at slow and
vref 0.55 V). The largest tpLH + tpHL over the trim range at slow is 0.935 ns against an aim of 0.90
ns (the 1.0 ns row holds).

Four rows miss at crossings of the supply and temperature ranges that the corners leave out. The
well overshoots by 35.8 mV at wake at ss, 1.08 V, 85 C and at ff, 1.08 V, 85 C, and settles in 6.46
ns at the first (10 mV and 5 ns at the corners). At ss, 1.32 V and -20 C its forward bias reaches
0.740 V (0.7 V at the corners), and with vref at 0.55 V the trim's negative end lies 3.28 mV inside
4.5 sigma of the mismatch record, against 1 mV beyond it at the corners, because the systematic offset there is +10.55 mV. The receiver slices with the
right phase and meets every delay row at each crossing (design notes, "Crossings with the mirrored
DAC").

The supply current at 400 Mb/s moves with the code, 342 uA at tt with code +0, 377 uA at -7 and
360 uA at +7, and 415 uA at +15 and -15 (slice bench), so a receiver whose mismatch calls for a
full-scale code at tt draws a little more than the 400 uA of the row. The logic's leakage in sleep,
1738 nA at the fast corner, is about ten times that of the analog blocks and is reported, not
limited.
