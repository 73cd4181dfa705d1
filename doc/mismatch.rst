Mismatch record
===============

The untrimmed offset is the mean of the trip points at codes +0 and -0 less vref, from the
trip bench at vref 0.6 V, one mismatch sample a run. Sample N is drawn with the
simulator seed N. The record was made with::

    make mismatch MISMATCH_CORNERS='tt slow fast' MISMATCH_SAMPLES=300

You can calibrate one sample again, for example the one with the largest offset, with::

    make calib-sample CORNER=slow SAMPLE=N

+--------+---------+-----------+------------+--------------------+--------+
| Corner | Samples | Mean (mV) | Sigma (mV) | Largest offset (mV)| Sample |
+========+=========+===========+============+====================+========+
| tt     | 300     | +5.67     | 2.41       | +11.37             | 219    |
+--------+---------+-----------+------------+--------------------+--------+
| slow   | 300     | -0.31     | 2.36       | -6.03              | 73     |
+--------+---------+-----------+------------+--------------------+--------+
| fast   | 300     | +15.29    | 2.51       | +21.72             | 11     |
+--------+---------+-----------+------------+--------------------+--------+

Trim range
----------

The step, the systematic offset and the shorter of the two reaches come from the trim bench
at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover
4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.

+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |
+========+===========+=================+=================+=================+==============+=======+
| tt     | 2.001     | 31.01           | +5.70           | 16.53           | 22.62        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| slow   | 1.287     | 19.94           | -0.28           | 10.92           | 16.65        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| fast   | 2.648     | 41.05           | +15.25          | 26.55           | 30.90        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
