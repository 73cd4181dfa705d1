Design notes
============

Each note below records a failure met while the first cut was designed, with its cause and the fix.
Figures come from schematic runs at the corner named, with estimated wire loads.

Slow corner starves the Bazes stage
-----------------------------------

At ss, 1.08 V and -20 C the PMOS inputs see at most 0.48 V of source-gate voltage at vref 0.6 V,
which is at their threshold. The self-bias then drives both tails down to the PMOS current, about
4 uA for the whole stage with 8 um inputs, and the stage takes 1.0 to 1.4 ns from inp to so. Wider
PMOS inputs raise the current almost in proportion but add their drain capacitance to so, so past
24 um the delay no longer falls. The first cut uses 24 um PMOS and 6 um NMOS inputs. The slow-corner
delay rows are not met yet and stand on the pending list.

A slice run at the slow corner and vref 0.6 V (schematic, one period of the 1010 pattern) splits the
3.5 ns of tpLH + tpHL into 0.18 ns in the mux, 2.6 ns in the stage (1.6 ns for so falling, 1.0 ns for
so rising) and 0.76 ns in the driver, which is slow because the so edges are. The falling edge is the
slower one because the NMOS tail, biased from sb at about 0.5 V, carries little more than the DC
current that the PMOS inputs allow.

Trim unit carried no current in its first test
----------------------------------------------

The first test of a trim unit left the node vref undriven, because the bench only drove inm at vref.
The unit's input device then floated and carried 17 nA. Every bench now drives the vref pin from a
source through 50 ohm.

Driver threshold shifts the trip point
--------------------------------------

The output inverter switches at 0.61 V at the typical corner while the stage balances at 0.63 V,
so out crosses mid-supply about 1 mV away from the stage's own balance. The calibration trims this
with the rest of the offset. It is reported as systematic_offset_mv by the trim bench.

Tapered driver was slower than one inverter
-------------------------------------------

A chain of three tapered inverters behind the slow so edge took 480 to 620 ps (tpLH + tpHL) at ss,
1.08 V and -20 C into 50 fF, and its inner nodes added about 20 uA at 400 Mb/s. The kit's Liberty
figure for such a chain assumes a sharp input edge. A single inverter (4 um NMOS, 10 um PMOS) gives
319 ps and 16 uA, so the driver is a chain of one.

Input mux misses its share at the slow corner
---------------------------------------------

With the channel at 0.6 V, a 0.13 um NMOS is below threshold at ss and -20 C, so the data gate rests
on its PMOS. Its own gate capacitance sets a floor near 50 ps an edge. The gate uses a 32 um PMOS and
a 6 um NMOS, both 0.2 um long, which gives 72 ps (tpLH + tpHL) at tt and 176 ps at ss against the
80 ps share.

Short NMOS does not leak least
------------------------------

At ff and 85 C the NMOS off current rises with length (1.1 nA/um at 0.13 um, 8.9 nA/um at 0.5 um),
while the PMOS current falls. A 0.3 um NMOS in the data gate gave 48 nA of pad leakage. The gate now
uses 0.2 um, which leaks 27 nA at worst.

Full-size calibration gate loaded inp
-------------------------------------

A calibration gate as large as the data gate added about 28 ps at ss through its off capacitance on
inp. It is now a quarter of the data gate, with a matching quarter-size off gate on inm. While the
pad toggles during calibration, inp then shows 4 mV peak to peak of kickback, which dies out within
0.5 ns.

Driver deck stopped on a breakpoint
-----------------------------------

The driver deck stopped with "timestep too small" at a source breakpoint, even with method=gear and
reltol=1e-4. A 5 ps maximum step in its .tran fixed it.

Control-section vectors lost between plots
------------------------------------------

In ngspice a vector made by let after an analysis belongs to that analysis's plot and is gone once
the next analysis runs. The first trim and wake decks read such vectors and gave a wrong step and a
syntax error. The decks now carry values between analyses in set variables, and the trim bench sets
each code explicitly.

Sleep clamp lifts the bias node
-------------------------------

In sleep the clamp holds so at vdd, and the input PMOS devices, which stay on, carry that level
through ps to sb. A bias node preset to vss therefore rises to about 1.1 V within a few ns. The
start-up bench raises en 0.2 ns after the start, so the low preset is still near vss (0.1 V) when the
stage wakes.

Calibration request latch at reset
----------------------------------

A cal_req latch written with a reset was mapped to a plain latch whose data and gate both switch as
rst_n rises, which could start a search at random after reset. The latch is now open during reset
as well as in sleep, and rst_n gates the request instead.

Search ran on stored-code wakes
-------------------------------

Clearing the en synchroniser on en alone let the search run on wakes with cal_req low. Its
asynchronous clear is now the latched request, so the search leaves reset only on a calibrating wake.

Gate netlist stalled the sleep operating point
----------------------------------------------

With the logic's gate netlist in the sleep bench, the operating point at ss and -20 C failed and the
transient fallback stopped with "timestep too small", because the 33 flip-flops and the request
latch are bistable. The logic's own supply now ramps up over the first nanosecond, after the
operating point, and rst_n is held low until 3 ns, so the logic powers up into reset.
