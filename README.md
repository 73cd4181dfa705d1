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
| trim_dac | circuits/trim_dac.spice | 8, 4, 2 and 1 units and a 0.4 unit on each side, each an extra finger of the stage's input pair with its gate at vref: PMOS fingers from ps for negative codes (trip point falls) and NMOS fingers to ns for positive codes, each bit behind one switch onto sb, so that nothing of the DAC sits on so. The sourcing side's drain nodes have sleep pulls to vdd |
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

The datasheet, doc/datasheet.rst, gives every row of both sign-off configurations at every corner,
with its limit, its margin, its source (model, schematic or extracted core) and the run that made
it, and the behavioural model's figures, the calibration-yield record and the main curves. Its
figures come from one clean-clone CI run (`.ci/run`, which calls `make test` and so `signoff run`
on each configuration), on 2026-12-25 at commit 9068750, which ended in SIGNOFF PASS for slicer_core
and for umbraslicer (32 of 32 rows, 3 of 3 planted faults caught) and took 27 minutes on 8 cores.
Every bench that holds the core runs the extracted slicer_core (devices and wiring capacitance from
the drawn layout) with the other blocks on the schematic, which the sign-off report calls "met on
the schematic" because not every block is drawn. The binding rows at their worst corner:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Offset after calibration at vref 0.6 V, 8 samples | at most 4 mV | 1.01 mV | fast |
| Enable to first correct bit, calibration included | at most 1.5 us | 1.10 us | every corner |
| Enable to valid output with the stored code | at most 15 ns | 3.85 ns | slow |
| tpLH + tpHL at vref 0.6 V | at most 1.0 ns | 0.993 ns | slow |
| tpLH + tpHL at vref 0.55 and 0.65 V | at most 1.5 ns | 1.27 ns | slow |
| Supply current at 400 Mb/s | at most 400 uA | 356 uA | tt |
| Disabled current of the analog blocks | at most 200 nA | 144 nA | fast |
| Self-bias settling after enable | at most 10 ns | 5.87 ns | slow |
| Phase margin of the self-bias loop | at least 45 degrees | 51.3 degrees | slow |
| PRBS7 bits after calibration | 127 of 127 | 127 | every corner |
| Model's tpLH + tpHL against the transistors' | at most 10% | 3.54% | slow |
| Logic's routing violations, slack at slow and fast | 0, at least 0 ns | 0, 0.48 ns, 0.20 ns | one flow run |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | one run |

The logic's leakage in sleep, which is reported and not limited, is 1737 nA at the fast corner on
the flow's placed cells (775 nA in the code register, 815 nA in the search and 147 nA in the
synchronisers), about twelve times the analog blocks' 144 nA. `make yield` calibrated the model
10,000 times at each corner with offsets drawn from the mismatch record, and every wake ended
within 2 mV (worst 1.09, 0.60 and 1.59 mV at tt, slow and fast) with its first correct bit 1.10 us
after en (doc/yield.rst).

Two aims of the architecture are missed, after the recorded attempts in the design notes, and stay
on `signoff/pending`: tpLH + tpHL at slow is 0.893 ns on the schematic against an aim of 0.85 ns
(the 1.0 ns row holds on the extracted core, at 0.993 ns), and the systematic offset at vref 0.6 V
is -0.8, +5.3 and +15.2 mV at slow, tt and fast against an aim of 2 mV. The trim range covers the
systematic offset with 4.5 sigma of mismatch at every corner (row model_trim_range). The second,
1.8 V input range is later work and stands on the list too.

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
    make calib-sample CORNER=slow SAMPLE=243
    make calib-sample CORNER=fast SAMPLE=57 VREF=0.55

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

Write the datasheet's table of every row at every corner (doc/datasheet_rows.rst) from the sign-off
runs of both configurations, naming the run in its last column:

    python3 scripts/datasheet.py --pair signoff/umbraslicer.toml build/signoff/umbraslicer \
        --pair signoff/slicer_core.toml build/signoff/slicer_core --label "CI at COMMIT"

Run the tests and the whole sign-off of every configuration in `signoff/`:

    make test

`make test` builds the model, the d_cosim library and the logic benches, runs the stock OpenROAD
flow on the logic (`flow/run.sh`, about a minute on two cores) and writes its final netlist as
SPICE with `scripts/gate_netlist.py` for the sleep bench, draws the core, runs pytest, runs
`signoff run` on each configuration and prints `signoff/pending`. CI runs the same
through `.ci/run`; the run above took 27 minutes on 8 cores.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| layout/ | The Magic script that draws slicer_core, the rule measurements that the kit's DRC deck leaves out, and the picture's generator |
| rtl/ | The calibration logic and its d_cosim wrapper |
| flow/ | The logic's configuration, constraints and run script for the stock OpenROAD flow, and the OpenSTA script that times its result at each corner |
| benches/ | ngspice decks for the sign-off rows, the logic include and the generated PRBS7 sources |
| model/ | The Verilog-A model and the decks of the model bench and of the yield record |
| scripts/ | The PRBS7 generator, the gate netlist writer, the flow's figures, the measurements that benches run after ngspice (bits and first bit, settling, loop gain, trim margin, mismatch record), and the datasheet's plots and table |
| tests/ | pytest tests, the Verilator logic bench, the Icarus reset test, planted faults and test cases |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | The datasheet, the design review, the design notes, the model's guide, the mismatch and yield records, the layout picture and the datasheet's plots |
