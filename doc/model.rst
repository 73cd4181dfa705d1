Behavioural model
=================

The behavioural model of the receiver is the Verilog-A module umbraslicer in model/umbraslicer.va.
OpenVAF compiles it to build/model/umbraslicer.osdi (``make model``, part of ``make all``), and
ngspice loads it with ``osdi`` in a .spiceinit. Its ports are those of umbraslicer_analog, so the
logic drives it as it drives the transistors::

    N1 pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd vss umbraslicer_model
    .model umbraslicer_model umbraslicer offset=5.3e-3 step=2.15e-3 half=0.5 gain=358 ...

The model is continuous in time and holds no events. Every control input is read as a logic level
at vdd/2 through a tanh of width vlogic.

Equations
---------

The trip point follows the trim code, with sign s = +1 while trim4 is high and magnitude
m = 8 trim3 + 4 trim2 + 2 trim1 + trim0. The half unit adds half a step of the same sign while cal
is low::

    trip = vref + offset + step * s * (m + half * (1 - cal))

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
| step       | V     | Mean of the one-code steps from -1 to -0 and from +0 to +1                    |
+------------+-------+-------------------------------------------------------------------------------+
| half       | steps | Trip point at +0 less that at -0, over two steps                              |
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

Model bench
-----------

The command bench ``model`` (scripts/model_bench.py) runs at each corner on the extracted core, with
the mux, the well bias, the driver and the kit's cells on the schematic:

1. DC sweeps of the pad at codes -15, -1, -0, +0, +1 and +15 give the trip points, and a fine sweep
   about the trip point of +0 the two gains. These trip points agree with the trim bench's slow
   triangles within 0.03 mV.
2. One transient drives two periods of 1010 at 400 Mb/s with 0.5 ns edges at each of +-75, +-150
   and +-300 mV through 50 ohm, and measures tpLH + tpHL on the second period of each, as the
   slice bench does.
3. Newton steps on the logarithms of tau and rout, each a model run of the same transient, meet
   the transistors' sums at +-75 and +-300 mV within 0.1%.
4. The model then calibrates with the logic through d_cosim (20 MHz clock through a kit buffer,
   a calibrating wake with data running), and slices +-150 mV data. Its tpLH + tpHL after
   calibration is compared with the transistors' at +-150 mV, which the fit never saw
   (row model_delay, at most 10%).

The same bench holds the trim range. The shorter of the two reaches from the untrimmed trip point
to codes +15 and -15, on transistors, less 4.5 sigma of the mismatch record at that corner and the
size of the systematic offset, must be at least 0 mV (row model_trim_range). The planted fault
dac_units_half draws and specifies the DAC units at half their widths and fails this row.

A bench run takes about 50 s a corner on one core. The figures below come from the model bench
runs that ``make yield`` made with ``signoff sim signoff/umbraslicer.toml model --corner CORNER``,
on the extracted core.

+-----------------------------------------------------------------+-------+-------+--------+
| Figure                                                          | tt    | slow  | fast   |
+=================================================================+=======+=======+========+
| Offset, trip points at +0 and -0 less vref (mV)                 | +5.32 | -0.79 | +15.22 |
+-----------------------------------------------------------------+-------+-------+--------+
| Step (mV)                                                       | 2.154 | 1.133 | 2.975  |
+-----------------------------------------------------------------+-------+-------+--------+
| Half unit (steps)                                               | 0.505 | 0.468 | 0.535  |
+-----------------------------------------------------------------+-------+-------+--------+
| Gain, out against pad                                           | 358   | 475   | 264    |
+-----------------------------------------------------------------+-------+-------+--------+
| Stage gain, so against pad                                      | 17.9  | 21.1  | 15.5   |
+-----------------------------------------------------------------+-------+-------+--------+
| tau (ps)                                                        | 27.8  | 80.6  | 16.7   |
+-----------------------------------------------------------------+-------+-------+--------+
| rout (kohm)                                                     | 2.12  | 3.04  | 1.37   |
+-----------------------------------------------------------------+-------+-------+--------+
| Transistors, tpLH + tpHL at +-75 mV (ns), fitted                | 0.674 | 1.377 | 0.466  |
+-----------------------------------------------------------------+-------+-------+--------+
| Transistors, tpLH + tpHL at +-300 mV (ns), fitted               | 0.444 | 0.724 | 0.320  |
+-----------------------------------------------------------------+-------+-------+--------+
| Transistors, tpLH + tpHL at +-150 mV (ns), judged               | 0.544 | 0.993 | 0.387  |
+-----------------------------------------------------------------+-------+-------+--------+
| Model with the logic, tpLH + tpHL at +-150 mV (ns)              | 0.545 | 0.958 | 0.389  |
+-----------------------------------------------------------------+-------+-------+--------+
| Model's error (%), at most 10                                   | 0.21  | 3.54  | 0.67   |
+-----------------------------------------------------------------+-------+-------+--------+
| Code after calibration                                          | -2    | +0    | -5     |
+-----------------------------------------------------------------+-------+-------+--------+
| Shorter trim reach on transistors (mV)                          | 25.50 | 13.98 | 32.49  |
+-----------------------------------------------------------------+-------+-------+--------+
| Reach less 4.5 sigma and the systematic offset (mV), at least 0 | 9.29  | 2.30  | 6.15   |
+-----------------------------------------------------------------+-------+-------+--------+

Limits of the model
-------------------

The trim is linear in the model. On transistors the first steps of sign 0 are 13 to 23% smaller than those
of sign 1 and both shrink towards full scale, so the shorter reach is 25.5, 14.0 and 32.5 mV at tt,
slow and fast, against 33.4, 17.6 and 46.1 mV for 15.5 model steps. The range row therefore takes
the reach from the transistors, and the model's residual after trim at large codes, where its
steps are larger than the transistors', is pessimistic.

The model is symmetric, so its tpLH and tpHL are equal, and only their sum is judged. It has no
supply current and no wake-up dynamics (self-bias start-up, well settling), so it serves the
calibration and the slicing of a settled receiver, not the wake or supply rows.
