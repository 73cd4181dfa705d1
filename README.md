# umbraslicer

umbraslicer is a duty-cycled, self-calibrating single-ended data receiver on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -20 to 85 C). A self-biased complementary amplifier after Bazes slices
400 Mb/s data against a reference near 0.6 V. At every wake-up a successive-approximation search
trims its input offset with a 5-bit signed current DAC, and the code is kept in an always-on
register for short sleeps.

Every block exists as transistors. The receiver calibrates and slices at the typical, slow and fast
corners, and slices and trims at the four crossings of the supply and temperature ranges that the
corners leave out. The PMOS half of the stage, the DAC's copies of it, the mux's PMOS devices and the driver's
PMOS sit in one n-well, nw, which well_bias forward-biases while the receiver is awake and ties to
vdd in sleep. The core (stage and trim DAC) is drawn in Magic and its extracted netlist, with
wiring capacitance, stands in every sign-off row that uses it. The logic is placed and routed by
the kit's stock OpenROAD flow, and the sleep bench runs the flow's final netlist on the kit's cell
SPICE. A Verilog-A model of the receiver (model/umbraslicer.va, compiled with OpenVAF) takes its
offset, trim step, gain and delay from block runs at each corner, calibrates with the logic through
d_cosim, and carries `make yield`, the calibration-yield record in doc/yield.rst. The 1.8 V input
range is not built yet, two aims of the architecture are missed, and `signoff/pending` lists each of them.

## Block diagram

```
             +------------+ inp +-------------------+ so  +---------------+
 pad ---R----| input_mux  |---->|    slicer_core    |---->| output_driver |----> out (50 fF)
             |            | inm | bazes_stage and   |     | out = NOT so  |
 vref --R----|  (TGs)     |---->| trim_dac          |     |  one inverter |
             +------------+     | so clamped high   |     +---------------+
               ^ en, cal  ^     |  while en = 0     |            ^
               |          |     +-------------------+            |
               |          |       ^ trim[4:0], cal  ^ nw         | nw
               |          +-------|-----------------+------------+
               |                  |          +-----------+
               |                  |          | well_bias |<-- en
               |                  |          +-----------+
  clk, rst_n --+--- umbraslicer_cal (always on) <------------------ out
  en, cal_req -+
```

| Block | File | Function |
|---|---|---|
| bazes_stage | circuits/bazes_stage.spice | Shared PMOS and NMOS tails, two branches, self-bias node sb switched onto the tail gates through sbt by transmission gates, sleep pulls and a clamp that holds so at vdd. The PMOS tail and inputs sit in nw |
| trim_dac | circuits/trim_dac.spice | 8, 4, 2 and 1 units and a half unit, each a 1/20 replica of the stage's PMOS half-branch in nw, the units of a bit behind one switch pair, steered into so (sign = 1, trip point rises) or sb, and a sleep pull on each bit's drain node |
| slicer_core | circuits/slicer_core.spice, layout/slicer_core.tcl | The stage and the DAC as one cell, the part that is drawn: a Magic script places and wires it, and `signoff` runs DRC, LVS and extraction on it |
| well_bias | circuits/well_bias.spice | One PMOS diode below vdd, which sets nw about 0.59 V below vdd at ss and -20 C and less where the PMOS threshold is lower; a wake boost released by a sensing copy of the diode; nw at vdd in sleep |
| input_mux | circuits/input_mux.spice | Data gate from pad to inp, calibration gate from vref to inp, matching gates on inm, and a decode that breaks before it makes at the wake and at both ends of a calibration. Its PMOS devices sit in nw |
| output_driver | circuits/output_driver.spice | One inverter into the 50 fF next stage, its PMOS in nw |
| umbraslicer_analog | circuits/umbraslicer_analog.spice | The top, with kit inverters for enb and calb |
| umbraslicer_cal | rtl/umbraslicer_cal.sv | Trial register, two code banks, en and slice synchronisers, about 22 clock cycles a calibration |

The logic runs in ngspice through d_cosim and Verilator (`benches/logic.inc`), and every one of its
outputs reaches the analog blocks through a kit buffer.

![slicer_core as drawn](doc/slicer_core_layout.png)

## Results

The figures below come from one clean-clone CI run (`.ci/run`, which calls `make test` and so
`signoff run signoff/umbraslicer.toml`), on 2026-12-25 at commit db091ab. Every bench that holds
the core runs the extracted slicer_core (devices and wiring capacitance from the drawn layout) with the other blocks
(input_mux, well_bias, output_driver and the kit's cells) on the schematic; the sign-off report
calls such a run "met on the schematic", because not every block is drawn. The mux and driver rows
are those blocks alone, on the schematic. Each entry is the worst value at that corner (both ends
where the row has no direction). The corners are tt (27 C, 1.2 V), slow (ss, -20 C, 1.08 V) and
fast (ff, 85 C, 1.32 V); offsets after trim are over the 8-sample mismatch set at each corner.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Offset after calibration, worst of 8 samples (mV) | at most 4, stretch 2 | 1.01 | 0.44 | 1.01 |
| Offset before trim, signed, 8 samples (mV), reported | | 2.97 to 8.64 | -3.31 to 2.08 | 13.1 to 20.0 |
| Enable to first correct bit, calibration included (us) | at most 1.5 | 1.10 | 1.10 | 1.10 |
| Enable to valid output, stored code (ns) | at most 15 | 2.60 | 3.85 | 2.08 |
| tpLH + tpHL at vref 0.6 V (ns) | at most 1.0 | 0.544 | 0.993 | 0.387 |
| tpLH + tpHL at vref 0.55 and 0.65 V, worse (ns) | at most 1.5 | 0.606 | 1.266 | 0.410 |
| tpLH + tpHL at ss, 1.08 V, 85 C, vref 0.6 V (ns) | at most 1.0 | | 0.771 | |
| Pulse-width distortion (ps), stretch | at most 150 | 12 | 12 | 34 |
| Supply current at 400 Mb/s (uA) | at most 400 | 356 | | |
| Supply current at codes +15 and -15 (uA), reported | | 412 and 350 | | |
| Disabled current of the analog blocks, worst pad state (nA) | at most 200 | | | 144 |
| Leakage of the logic as kit cells (nA), reported | | | | 1164 |
| Self-bias settling after enable, from either rail (ns) | at most 10 | 2.91 | 5.87 | 2.17 |
| Phase margin of the self-bias loop, vref 0.55 to 0.65 V (degrees) | at least 45 | 63.5 to 76.4 | 51.3 to 60.3 | 62.7 to 73.5 |
| PRBS7 bits of 127 after calibration | 127 | 127 | 127 | 127 |
| out in phase with the pad, and held low asleep (V) | 1, at most 0.1 | 1, 3.5e-8 | 1, 1.5e-9 | 1, 2.1e-6 |
| nw forward bias awake (V) | 0.5 to 0.7 at slow, at most 0.7 | 0.512 | 0.589 | 0.416 |
| nw settling after enable (ns) | at most 5 | 1.23 | 4.05 | 0.90 |
| nw overshoot past its settled bias (mV) | at most 10 | 1.71 | 0.04 | 0.01 |
| vdd less nw asleep (V) | at most 0.01 | 0 | 0 | 1e-6 |
| Both mux gates off, shortest (ps) | at least 100 | 334 | 429 | 286 |
| Data gate's turn-on drive during calibration (V) | at most 0.1 | 0.010 | 0.013 | 0.015 |
| inp away from vref during calibration (mV) | at most 10 | 8.47 | 5.12 | 7.83 |
| Charge from the data pin during calibration (fC), reported | | 0.17 | 0.15 | 0.79 |
| Code kept through a search cut by sleep, and output valid after it | 1 and 1 | 1 and 1 | | |
| Trim step, vref 0.55 to 0.65 V (mV), reported | | 1.95 to 2.17 | 0.93 to 1.13 | 2.67 to 3.22 |
| Shorter trim reach, vref 0.55 to 0.65 V (mV), reported | | 23.0 to 25.5 | 11.8 to 14.0 | 24.1 to 35.4 |
| Systematic offset at vref 0.55, 0.6 and 0.65 V (mV), reported | | +8.66, +5.32, +0.71 | +2.09, -0.76, -2.93 | +24.1, +15.2, +9.51 |
| Input mux alone, tpLH + tpHL (ps), reported against an 80 ps share | | 54 | 90 | 36 |
| Input mux alone, leakage asleep (nA), reported | | 0.63 | 0.03 | 33.5 |
| Output driver alone into 50 fF, tpLH + tpHL (ps), reported against a 300 ps share | | 213 | 302 | 158 |

The logic bench (Verilator, around a model of the slicer) gives 0 failures and the Icarus reset test
0 unknown outputs.

Two aims of the architecture are missed, after the recorded attempts in the design notes, and stay on
`signoff/pending`: tpLH + tpHL at slow is 0.893 ns on the schematic against an aim of 0.85 ns (the
1.0 ns row holds on the extracted core, at 0.993 ns), and the systematic offset at vref 0.6 V is -0.8, +5.3 and
+15.2 mV at slow, tt and fast against an aim of 2 mV. The trim range covers the systematic offset
with 4.5 sigma of mismatch at every corner.

### Mismatch and crossings

`make mismatch` runs the trip bench on 300 mismatch samples at each corner and writes the mismatch
record: sigma of the untrimmed offset is 2.42 mV at tt, 2.42 mV at slow and
2.47 mV at fast, around means of +5.21, -0.88 and +15.15 mV. At slow, the corner with the smallest
step (1.12 mV), 4.5 sigma plus the systematic offset is 11.68 mV against 13.99 mV of shorter reach.
`make calib-sample` took the worst slow sample (111, -8.78 mV) to 0.83 mV at code +7 and the worst
fast sample (247, +22.07 mV) to 0.78 mV at code -9. These runs and the crossings below hold the
extracted core.

The four crossings of the supply and temperature ranges that the corners leave out were run once
with `signoff sim` (the commands and the whole table are in the design notes, "Crossings of the
supply and temperature ranges"). tpLH + tpHL at vref 0.6 V is 0.771 ns at ss, 1.08 V, 85 C, 0.507 ns
at ff, 1.08 V, -20 C, 0.465 ns at ff, 1.08 V, 85 C and 0.688 ns at ss, 1.32 V, -20 C, and every row
that holds at the corners holds there. The supply current, which the specification sets at the
typical corner alone, is 514 uA at ff, 1.08 V, 85 C and 358 uA at ff, 1.08 V, -20 C. The row delay_vref600_slow_hot keeps ss, 1.08 V, 85 C in the
sign-off.

## Running it

You need the `signoff` command, the project's sign-off tool, installed on the machine; ngspice 45
with its XSPICE code models; OpenVAF; Verilator; Icarus Verilog; Yosys with read_slang;
OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and OpenSTA; Magic and a Python with the
klayout module (`PYTHON_EXE`) for the layout; Python 3 with numpy, matplotlib and pytest; and the IHP
SG13G2 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, and `SIGNOFF FAIL` that
one does not.

Run the main job, the receiver calibrating and then slicing PRBS7 at the typical corner:

    make function

Draw the core, measure its extra rules and draw its picture:

    make layout layout-rules layout-plot

Record the mismatch set, and calibrate one sample of it again:

    make mismatch
    make calib-sample CORNER=slow SAMPLE=111

Run the model bench at each corner and then the calibration-yield record on the model, 10,000 wakes
a corner on two ngspice processes (about 27 minutes):

    make yield

Draw the datasheet's plots into doc/plots/ from the sign-off run in build/signoff/umbraslicer, the
mismatch record and the model's yield record in build/yield:

    make plots

`PLOTS_SIGNOFF` takes other folders laid out as a sign-off run, for example the `--out` folders of
`signoff sim` runs, and `PLOTS_OPTIONS=--no-yield` draws the offset after trim from the transistors
alone, which the plot then says. Each plot's title names its bench, its netlist and the kind of run,
and its PNG comment holds the command that drew it.

Run the tests and the whole sign-off of every configuration in `signoff/`:

    make test

`make test` builds the model, the d_cosim library and the logic benches, runs the stock OpenROAD flow on the
logic (`flow/run.sh`, about a minute on two cores) and writes its final netlist as SPICE with
`scripts/gate_netlist.py` for the sleep bench, draws the core,
runs pytest, runs `signoff run` on each configuration and prints `signoff/pending`. CI runs the same
through `.ci/run`; the run above took 27 minutes on 8 cores, two more than the 25 minutes aimed at.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| layout/ | The Magic script that draws slicer_core, the rule measurements that the kit's DRC deck leaves out, and the picture's generator |
| rtl/ | The calibration logic and its d_cosim wrapper |
| flow/ | The logic's configuration, constraints and run script for the stock OpenROAD flow, and the OpenSTA script that times its result at each corner |
| benches/ | ngspice decks for the sign-off rows, the logic include and the generated PRBS7 sources |
| model/ | The Verilog-A model and the decks of the model bench and of the yield record |
| scripts/ | The PRBS7 generator, the gate netlist writer, the flow's figures, the measurements that benches run after ngspice (bits, first bit, settling, loop gain, mismatch record), and the datasheet's plots and table |
| tests/ | pytest tests, the Verilator logic bench, the Icarus reset test, planted faults and test cases |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | The datasheet, the design review, the design notes, the model's guide, the mismatch and yield records, the layout picture and the datasheet's plots |
