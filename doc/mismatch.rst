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
| tt     | 300     | +6.38     | 2.51       | +14.54             | 152    |
+--------+---------+-----------+------------+--------------------+--------+
| slow   | 300     | +0.79     | 2.72       | +10.64             | 28     |
+--------+---------+-----------+------------+--------------------+--------+
| fast   | 300     | +15.31    | 3.41       | +24.09             | 292    |
+--------+---------+-----------+------------+--------------------+--------+

Trim range
----------

The step, the systematic offset and the shorter of the two reaches come from the trim bench
at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover
4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.

+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |
+========+===========+=================+=================+=================+==============+=======+
| tt     | 2.163     | 33.52           | +6.45           | 17.77           | 25.50        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| slow   | 1.114     | 17.26           | +1.11           | 13.34           | 13.99        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| fast   | 3.045     | 47.20           | +15.15          | 30.48           | 32.44        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
