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
| tt     | 300     | +5.21     | 2.42       | +12.13             | 247    |
+--------+---------+-----------+------------+--------------------+--------+
| slow   | 300     | -0.88     | 2.42       | -8.75              | 111    |
+--------+---------+-----------+------------+--------------------+--------+
| fast   | 300     | +15.15    | 2.47       | +22.07             | 247    |
+--------+---------+-----------+------------+--------------------+--------+

Trim range
----------

The step, the systematic offset and the shorter of the two reaches come from the trim bench
at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover
4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.

+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |
+========+===========+=================+=================+=================+==============+=======+
| tt     | 2.163     | 33.52           | +5.32           | 16.20           | 25.50        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| slow   | 1.122     | 17.40           | -0.76           | 11.68           | 13.99        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| fast   | 3.045     | 47.20           | +15.23          | 26.32           | 32.49        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
