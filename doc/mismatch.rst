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
| tt     | 300     | +5.22     | 2.49       | +11.70             | 226    |
+--------+---------+-----------+------------+--------------------+--------+
| slow   | 300     | -0.95     | 2.41       | -9.11              | 279    |
+--------+---------+-----------+------------+--------------------+--------+
| fast   | 300     | +15.37    | 2.63       | +22.87             | 72     |
+--------+---------+-----------+------------+--------------------+--------+

Trim range
----------

The step, the systematic offset and the shorter of the two reaches come from the trim bench
at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover
4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.

+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |
+========+===========+=================+=================+=================+==============+=======+
| tt     | 3.924     | 60.82           | +5.33           | 16.53           | 35.95        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| slow   | 2.058     | 31.90           | -0.84           | 11.70           | 17.67        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
| fast   | 5.245     | 81.30           | +15.44          | 27.25           | 50.81        | yes   |
+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+
