# umbraslicer

umbraslicer is a duty-cycled, self-calibrating single-ended data receiver on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -20 to 85 C). A self-biased complementary amplifier after Bazes slices
400 Mb/s data against a reference near 0.6 V. At every wake-up a successive-approximation search
trims its input offset with a 5-bit signed current DAC, and the code is kept in an always-on
register for short sleeps.

This is a first cut. Every block exists as transistors and the whole receiver calibrates and slices
at the typical and fast corners. The slow corner, the drawn core, the behavioural model and the
logic's flow are still open, and `signoff/pending` lists each of them.

## Block diagram

```
             +------------+ inp +-------------------+ so  +---------------+
 pad ---R----| input_mux  |---->|    bazes_stage    |---->| output_driver |----> out (50 fF)
             |            | inm | sb, pg, ng        |     | out = NOT so  |
 vref --R----|  (TGs)     |---->| so clamped high   |     |  one inverter |
             +------------+     |  while en = 0     |     +---------------+
                  ^ en, cal     +-------------------+
                  |                  ^ pg, sb, so
                  |             +-----------+
                  |      vref ->| trim_dac  |<-- trim[4:0], cal
                  |             +-----------+       ^
  clk, rst_n ---+ |                                 |
  en, cal_req --+-+-- umbraslicer_cal (always on) --+<------- out
```

| Block | File | Function |
|---|---|---|
| bazes_stage | circuits/bazes_stage.spice | Shared PMOS and NMOS tails, two branches, self-bias node sb switched onto the tail gates by transmission gates, sleep pulls and a clamp that holds so at vdd |
| trim_dac | circuits/trim_dac.spice | 8, 4, 2 and 1 units and a half unit, each a 1/20 replica of the stage's PMOS half-branch, steered into so (sign = 1, trip point rises) or sb |
| input_mux | circuits/input_mux.spice | Data gate from pad to inp, calibration gate from vref to inp, and matching gates on inm |
| output_driver | circuits/output_driver.spice | One inverter into the 50 fF next stage |
| umbraslicer_analog | circuits/umbraslicer_analog.spice | The top, with kit inverters for enb and calb |
| umbraslicer_cal | rtl/umbraslicer_cal.sv | Trial register, two code banks, en and slice synchronisers, about 22 clock cycles a calibration |

The logic runs in ngspice through d_cosim and Verilator (`benches/logic.inc`), and every one of its
outputs reaches the analog blocks through a kit buffer.

## Results

All figures are from the schematic, simulated by
`signoff run signoff/umbraslicer.toml` (the whole sign-off) unless a `signoff sim` run is named.
Offsets after trim are over the 8-sample mismatch set at each corner. The schematics carry plain
capacitors on their longer nets as wire-load estimates, and the kit's sg13_lv subcircuits compute
each device's junction areas from its width and finger count.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Offset after calibration, worst of 8 samples (mV) | at most 4 | 0.75 | 0.49 | 1.10 |
| Offset before trim, signed, 8 samples (mV), reported | | -3.95 to 5.95 | -4.54 to 1.81 | -0.43 to 13.8 |
| Enable to first correct bit (us) | at most 1.5 | 1.10 | no correct run | 1.10 |
| Enable to valid output, stored code (ns) | at most 15 | 0.56 | 0.86 | 0.43 |
| tpLH + tpHL at vref 0.6 V (ns) | at most 1.0 | 0.77 | 3.52 | 0.50 |
| tpLH + tpHL at vref 0.55 V (ns) | at most 1.5 | 0.85 | 2.47 | 0.53 |
| tpLH + tpHL at vref 0.65 V (ns) | at most 1.5 | 0.75 | no crossing | 0.47 |
| Pulse-width distortion (ps), stretch | at most 150 | 29 | 666 | 7 |
| Supply current at 400 Mb/s (uA) | at most 400 | 126 | | |
| Disabled current of the analog blocks (nA) | at most 200 | | | 99 |
| Leakage of the logic as kit cells (nA), reported | | | | 1164 |
| Self-bias settling after enable, from either rail (ns) | at most 10 | 0.86 | 3.65 | 0.54 |
| PRBS7 bits of 127 after calibration | 127 | 127 | 80 | 127 |
| Logic bench failures and reset unknowns | 0 | 0 and 0 | | |

The trim bench gives a step of 1.41 to 1.58 mV at tt over the three reference levels, 0.64 to
0.67 mV at slow and 2.31 to 2.70 mV at fast. The reach from the untrimmed trip point, in the
shorter direction, is 17.7 to 19.8 mV at tt, 7.6 to 9.1 mV at slow and 26.7 to 31.6 mV at fast.
A `signoff sim signoff/umbraslicer.toml trim --corner tt` run puts the systematic offset at
1.04 mV. The supply current at tt with codes +15 and -15 is 132 and 144 uA.

The blocks alone, from their own benches in the same run: the input mux takes 72 ps (tpLH + tpHL)
at tt, 176 ps at slow and 42 ps at fast against an 80 ps share, and leaks 27 nA at fast. The output
driver takes 218, 319 and 153 ps against a 300 ps share.

The slow corner is not met. At ss, 1.08 V and -20 C the PMOS inputs see no more than their
threshold, and the stage draws about 4 uA. The model figure, the extracted rows and the logic's
slack are not measured yet.

## Running it

You need the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45
with its XSPICE code models, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the
IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

Run the main job, the receiver calibrating and then slicing PRBS7 at the typical corner:

    make function

Run the tests and the whole sign-off of every configuration in `signoff/`:

    make test

`make test` builds the d_cosim library, the logic benches and the logic's gate netlist (Yosys
onto sg13g2_stdcell, written as SPICE by `scripts/gate_netlist.py` for the sleep bench), runs pytest, runs `signoff run` on
each configuration and prints `signoff/pending`. CI runs the same through `.ci/run`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| rtl/ | The calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks for the sign-off rows, the logic include and the generated PRBS7 sources |
| scripts/ | The PRBS7 generator and the bit measurements that the calib and function benches run after ngspice |
| tests/ | pytest tests, the Verilator logic bench, the Icarus reset test, planted faults and test cases |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review table and design notes |
