Behavioural model
=================

The behavioural model of the receiver is the Verilog-A module umbraslicer in model/umbraslicer.va.
OpenVAF compiles it to build/model/umbraslicer.osdi (``make model``, part of ``make all``), and
ngspice loads it with ``osdi`` in a .spiceinit. Its ports are those of umbraslicer_analog, so the
logic drives it as it drives the transistors::

    N1 pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd vss umbraslicer_model
    .model umbraslicer_model umbraslicer offset=5.44e-3 step_plus=1.02e-3 step_minus=1.67e-3
    + half_plus=0.757 half_minus=0.477 gain=357 ...

The model is continuous in time and holds no events. Every control input is read as a logic level
at vdd/2 through a tanh of width vlogic.

Equations
---------

The trip point follows the trim code, with magnitude m = 8 trim3 + 4 trim2 + 2 trim1 + trim0.
Each side of the DAC has its own step and its own half unit, which is on only while cal is low.
Codes of sign 1 (trim4 high) source current into so and raise the trip point, and codes of sign 0
sink it and lower the trip point::

    trip = vref + offset + step_plus * (m + half_plus * (1 - cal))      sign 1
    trip = vref + offset - step_minus * (m + half_minus * (1 - cal))    sign 0

The two lines are blended by the logic level of trim4, so the model stays smooth. Code +0 has the
sourcing half unit on and code -0 the sinking one, and with cal high both give vref + offset.

The input mux senses the pad only while en is high and cal is low, and vref otherwise::

    sensed = vref + en * (1 - cal) * (pad - vref)

The stage is a transconductance into its capacitance, with an output conductance that sets its DC
gain and soft rails at +-vdd/2. Its node rises as the pad rises::

    tau * d(stage)/dt = (sensed - trip) - stage / stage_gain - clamp(stage)

The output inverter drives out through rout into the 50 fF load, towards a tanh of the stage whose
slope makes the DC gain from pad to out equal to gain. While en is low it drives out low::

    target = en * vdd * (1 + tanh(2 * gain * stage / (vdd * stage_gain))) / 2

Because the stage integrates its overdrive between its rails, the delay falls as the swing grows,
as the transistors' sums do, by a factor of 1.5 to 1.9 from +-75 mV to +-300 mV. A first-order lag
that settles to a level set by the swing crosses mid-swing a fixed time after a step, whatever the
swing, so it cannot follow them.

Parameters
----------

+------------+-------+-------------------------------------------------------------------------------+
| Parameter  | Unit  | Taken from                                                                    |
+============+=======+===============================================================================+
| offset     | V     | Mean of the trip points at codes +0 and -0 less vref                          |
+------------+-------+-------------------------------------------------------------------------------+
| step_plus  | V     | Rise of the trip point from code +0 to code +15, over 15                      |
+------------+-------+-------------------------------------------------------------------------------+
| step_minus | V     | Rise of the trip point from code -15 to code -0, over 15                      |
+------------+-------+-------------------------------------------------------------------------------+
| half_plus  | steps | Code-0 point of the sign-1 line less the offset, over step_plus               |
+------------+-------+-------------------------------------------------------------------------------+
| half_minus | steps | Offset less the code-0 point of the sign-0 line, over step_minus              |
+------------+-------+-------------------------------------------------------------------------------+
| gain       |       | Slope of out against pad at the trip point of code +0                         |
+------------+-------+-------------------------------------------------------------------------------+
| stage_gain |       | Slope of so against pad at the same point, sign dropped                       |
+------------+-------+-------------------------------------------------------------------------------+
| tau        | s     | Fitted with rout, so that the model's tpLH + tpHL meets the transistors' at   |
|            |       | +-75 mV and +-300 mV                                                          |
+------------+-------+-------------------------------------------------------------------------------+
| rout       | ohm   | Fitted with tau                                                               |
+------------+-------+-------------------------------------------------------------------------------+
| vlogic     | V     | Fixed at 20 mV                                                                |
+------------+-------+-------------------------------------------------------------------------------+
| vrail      | V     | Fixed at 10 mV                                                                |
+------------+-------+-------------------------------------------------------------------------------+

Trim fit
--------

The model bench takes the trim from the transistors' trip points at codes -15, -1, -0, +0, +1 and
+15, all with cal low. Each side is fitted as a straight line in the magnitude. Its step is the
slope of the chord from code 0 to code 15 of that sign, and the line is placed midway between
that chord and its parallel through the trip point at code 1. The errors at codes 0, 1 and 15 are
then equal in size and alternate in sign, which is the smallest worst error that a straight line
can give on three codes, and they vanish when the steps are even. On transistors the first step
of each side is longer than the chord, so the model's trip points lie beyond the transistors' at
codes 0 and 15 and short of them at code 1.

With cal low the half units are on, so these six trip points cannot tell the offset apart
from the half units. The offset is taken as the mean of the trip points at +0 and -0 less vref,
which is how the mismatch record defines a sample's offset, and each half unit is what remains of
its side's code-0 point. Where the two half units move the trip point by different amounts, half of
the difference goes into the offset and into the model's search trials, while the six trip points
are still met. You can see this in the half units below, which come out near equal in volts and
not in steps.

The model then runs the same six DC sweeps itself (model/trip.sp, with the model in place of the
receiver), and model_trim_step_mv is the largest difference of its trip points from the
transistors' over the six codes. The row model_trim_step holds it within 0.5 mV at vref 0.6 V.
The bench also reports how far the model's run lies from its own equation, a few microvolts.

Model bench
-----------

The command bench ``model`` (scripts/model_bench.py) runs at each corner on the extracted core, with
the mux, the well bias, the driver and the kit's cells on the schematic:

1. DC sweeps of the pad at codes -15, -1, -0, +0, +1 and +15 give the trip points, and a fine sweep
   about the trip point of +0 the two gains. The trim fit above gives the offset and each side's
   step and half unit.
2. One transient drives two periods of 1010 at 400 Mb/s with 0.5 ns edges at each of +-75, +-150
   and +-300 mV through 50 ohm, and measures tpLH + tpHL on the second period of each, as the
   slice bench does.
3. Newton steps on the logarithms of tau and rout, each a model run of the same transient, meet
   the transistors' sums at +-75 and +-300 mV within 0.1%.
4. The model runs the six DC sweeps of step 1, which give model_trim_step_mv.
5. The model then calibrates with the logic through d_cosim (20 MHz clock through a kit buffer,
   a calibrating wake with data running), and slices +-150 mV data. Its tpLH + tpHL after
   calibration is compared with the transistors' at +-150 mV, which the fit never saw
   (row model_delay, at most 10%).

The same bench holds the trim range. The shorter of the two reaches from the untrimmed trip point
to codes +15 and -15, on transistors, less 4.5 sigma of the mismatch record at that corner and the
size of the systematic offset, must be at least 0 mV (row model_trim_range). The planted fault
dac_units_half draws and specifies the DAC units at half their widths and fails this row.

A bench run takes about 50 s a corner on one core with the extracted core. The figures below come
from the model bench of the clean-clone CI run at commit 96c0f50 (``signoff run``), with the core
extracted and the other blocks on the schematic.

+-----------------------------------------------------------------+--------+--------+--------+
| Figure                                                          | tt     | slow   | fast   |
+=================================================================+========+========+========+
| Offset, trip points at +0 and -0 less vref (mV)                 | +5.70  | -0.28  | +15.25 |
+-----------------------------------------------------------------+--------+--------+--------+
| Step of sign 1, step_plus (mV)                                  | 1.439  | 1.177  | 1.969  |
+-----------------------------------------------------------------+--------+--------+--------+
| Step of sign 0, step_minus (mV)                                 | 2.096  | 1.066  | 2.658  |
+-----------------------------------------------------------------+--------+--------+--------+
| Half unit of sign 1, half_plus (steps)                          | 0.778  | 0.623  | 0.755  |
+-----------------------------------------------------------------+--------+--------+--------+
| Half unit of sign 0, half_minus (steps)                         | 0.543  | 0.686  | 0.576  |
+-----------------------------------------------------------------+--------+--------+--------+
| Model's trip points against the transistors' (mV), at most 0.5  | 0.113  | 0.081  | 0.172  |
+-----------------------------------------------------------------+--------+--------+--------+
| Gain, out against pad                                           | 359    | 484    | 262    |
+-----------------------------------------------------------------+--------+--------+--------+
| Stage gain, so against pad                                      | 17.9   | 21.4   | 15.4   |
+-----------------------------------------------------------------+--------+--------+--------+
| tau (ps)                                                        | 25.2   | 68.6   | 15.8   |
+-----------------------------------------------------------------+--------+--------+--------+
| rout (kohm)                                                     | 2.11   | 2.89   | 1.35   |
+-----------------------------------------------------------------+--------+--------+--------+
| Transistors, tpLH + tpHL at +-75 mV (ns), fitted                | 0.640  | 1.220  | 0.450  |
+-----------------------------------------------------------------+--------+--------+--------+
| Transistors, tpLH + tpHL at +-300 mV (ns), fitted               | 0.427  | 0.670  | 0.311  |
+-----------------------------------------------------------------+--------+--------+--------+
| Transistors, tpLH + tpHL at +-150 mV (ns), judged               | 0.521  | 0.893  | 0.375  |
+-----------------------------------------------------------------+--------+--------+--------+
| Model with the logic, tpLH + tpHL at +-150 mV (ns)              | 0.522  | 0.868  | 0.377  |
+-----------------------------------------------------------------+--------+--------+--------+
| Model's error (%), at most 10                                   | 0.18   | 2.82   | 0.65   |
+-----------------------------------------------------------------+--------+--------+--------+
| Code after calibration                                          | -2     | +0     | -5     |
+-----------------------------------------------------------------+--------+--------+--------+
| Shorter trim reach on transistors (mV)                          | 22.61  | 16.65  | 30.90  |
+-----------------------------------------------------------------+--------+--------+--------+
| Reach less 4.5 sigma and the systematic offset (mV), at least 0 | 6.07   | 5.75   | 4.35   |
+-----------------------------------------------------------------+--------+--------+--------+

Limits of the model
-------------------

The trim is linear on each side of the model. On transistors each side's first step is longer
than its mean step to full scale (at fast in the same run, 2.23 against 1.97 mV on sign 1 and 3.00
against 2.66 mV on sign 0), so a straight line per side leaves the differences that model_trim_step_mv
reports at the six codes. The codes between them are not compared, and the range row takes the
reach from the transistors.

The six trip points fix the offset and the half units only together, so the model's trip point with
cal high at code 0, where the search starts, is the mean of the trip points at +0 and -0. Where the
two half units move the trip point by different amounts, the transistors' trip point with cal high
lies off that mean by half of the difference, and every search trial with it. A wake whose offset
lies near a decision can then end on a neighbouring code in the model.

The model is symmetric, so its tpLH and tpHL are equal, and only their sum is judged. It has no
supply current and no wake-up dynamics (self-bias start-up, well settling), so it serves the
calibration and the slicing of a settled receiver, not the wake or supply rows.
