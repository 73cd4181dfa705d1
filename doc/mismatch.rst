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
| tt     | 300     | +5.59     | 2.51       | +13.62             | 1      |
+--------+---------+-----------+------------+--------------------+--------+
| slow   | 300     | -0.33     | 2.45       | -8.15              | 18     |
+--------+---------+-----------+------------+--------------------+--------+
| fast   | 300     | +15.17    | 2.59       | +23.64             | 1      |
+--------+---------+-----------+------------+--------------------+--------+

Trim range
----------

The step, the systematic offset and the shorter of the two reaches come from the trim bench
at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover
4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.

+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |
+========+===========+=================+=================+=================+==============+=======+
| tt     | 2.038     | 31.59           | +5.72           | 17.02           | 22.54        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| slow   | 1.313     | 20.35           | -0.26           | 11.28           | 16.66        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| fast   | 2.695     | 41.77           | +15.27          | 26.95           | 30.01        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
