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
| tt     | 300     | +5.35     | 2.28       | +11.85             | 268    |
+--------+---------+-----------+------------+--------------------+--------+
| slow   | 300     | -0.76     | 2.22       | -8.48              | 229    |
+--------+---------+-----------+------------+--------------------+--------+
| fast   | 300     | +15.31    | 2.37       | +21.66             | 268    |
+--------+---------+-----------+------------+--------------------+--------+

Trim range
----------

The step, the systematic offset and the shorter of the two reaches come from the trim bench
at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover
4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.

+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |
+========+===========+=================+=================+=================+==============+=======+
| tt     | 2.162     | 33.51           | +5.32           | 15.59           | 25.50        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| slow   | 1.113     | 17.26           | -0.78           | 10.79           | 13.98        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| fast   | 3.045     | 47.20           | +15.23          | 25.91           | 32.49        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
