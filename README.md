# Gostrel audio output channel

Gostrel is a digital-input audio output macro for a SKY130 hearing-aid SoC. Two
streams of 33-level codes drive a segmented capacitive DAC, which is read by a
capacitively-coupled chopper amplifier (CCCA) with a gain of 1/2. A two-integrator
class-D loop compares the CCCA output with the bridge output through resistors in the
ratio 1.6, and a differential triangle with two comparators turns the loop filter
output into 3-level PWM for an H-bridge that drives a balanced-armature receiver. The
output is 0.8 x code x VDD, from a single 1.62 to 1.98 V supply over -20 to 85 C.

```
 COARSE[5:0] FINE[5:0]  MCLK 49.92 MHz  PD
        |                  |            |
   +----v------------------v------------v-----+
   | gostrel_logic: DEM rotation, digital     |--- chop, hold, reset, mute, triclk, frame
   | chop, dead-band, wake sequence           |
   +----+--------------------------------------+
        | 64 element bits
   +----v-----+ summing +--------------------+  held   +--------------+   +------------+   +---------+
   | cdac     |========>| ccca: OTA, CMFB,   |========>| filter: two  |==>| comparator |==>| bridge  |==> OUTP/OUTN
   | 2 x 33 lv|  nodes  | choppers, C_GAIN,  | outputs | integrators  |   | A and B    |   | + mute  |   100 Ohm + 2 mH
   +----------+         | hold               |         +--^-------^---+   +-----^------+   +----+----+
                        +--------------------+            |       +-- R_fb -----|---------------+
   gostrel_bias: beta multiplier, start-up, VCM ----------+        triangle ----+
```

Every block is a hand-written SPICE subcircuit on the SKY130 kit's devices, one block
a file in `spice/`. The logic is synthesisable SystemVerilog in `rtl/`, co-simulated in
the whole-channel decks through ngspice's d_cosim and Icarus Verilog.

## Results

The figures come from a local run of `.ci/run` on a clean clone of commit 50b2f4f
with an empty HOME (`signoff run` on each configuration), with the logic co-simulated
in every whole-channel run. `signoff/gostrel.toml` ended SIGNOFF OPEN, with every
failure on the pending list `signoff/pending`, and `signoff/ccca.toml` (the drawn
CCCA's DRC, LVS and own gain row) ended SIGNOFF PASS. Model rows come from the
real-number model on block runs at the corner. Every other row comes from
transistors, the blocks' schematics with the CCCA as its schematic devices plus the
capacitance extracted from its drawn layout, except the logic rows, which come from
Icarus and the stock OpenROAD flow.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| dynamic range, A-weighted (model) | at least 88 dB | 92.85 | 92.21 | 90.63 | 92.99 | met |
| THD+N at -3 dBFS (model, stretch) | at most -80 dB | -58.60 | -57.98 | -56.85 | -60.28 | not met |
| CCCA noise referred to the DAC at 384 kHz, nV/rtHz (estimate, extracted) | at most 20 | 14.5 | 13.3 | 17.8 | 17.7 | met |
| CCCA settling after the dead-band, ns, with an ideal 10 uA bias current (extracted) | at most 250 | 48.9 | 57.8 | 54.1 | 40.1 | met |
| gain at +0.5 FS, % | within 2 | -0.59 | -0.94 | -0.77 | -0.47 | met |
| wake-up at idle, us | at most 30 | 0.0 | 0.0 | 0.0 | 0.0 | met |
| pop during wake-up, mV | at most 20 | 0.00 | 0.03 | 0.08 | 0.13 | met |
| supply current at idle, mA (analog and logic) | at most 2.4 | 1.85 |  |  |  | met |
| power-down current, uA (stretch) | at most 1 |  |  |  | 113.1 | not met |
| staircase, worst level error, % FS (typical row) | at most 2 | 0.30 |  |  |  | met |
| staircase, worst level error, % FS | at most 2 | 0.30 | 0.60 | 0.57 | 0.26 | met |
| CCCA phase margin, worse hold state, deg | at least 60 | 77.4 | 70.8 | 74.4 | 78.4 | met |
| CCCA common-mode phase margin, deg | at least 45 | 64.0 | 67.1 | 68.8 | 63.9 | met |
| loop filter amplifier phase margin, deg | at least 60 | 77.9 | 68.7 | 80.4 | 74.5 | met |
| loop filter common-mode phase margin, deg | at least 45 | 83.2 | 85.9 | 81.6 | 78.8 | met |
| class-D loop phase margin, deg (model) | at least 45 | 60.8 | 63.5 | 62.3 | 56.8 | met |
| bias start-up, us | at most 5 | 0.57 | 0.70 | 0.71 | 0.52 | met |
| model against its transistor hold at +0.5 FS, % | within 1 | 0.07 | 0.31 | 0.07 | -0.08 | met |
| wake-up and pop, three mismatch samples at tt | 30 us, 20 mV | 0.0, 11.0, 0.0 us; 0.29, 0.19, 0.03 mV | | | | met |
| logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | | met |
| flow: setup slack (slow), hold slack (fast), violations | at least 0 ns, 0 ns, 0 | 1.395 ns, 0.232 ns, 0 | | | | met |

The run took 26 min 3 s and 175.2 CPU-minutes on eight cores, with the four planted
faults caught. The one failing row, the CCCA's DC feedback at ss_cold, is an own row
whose bench check trips where the operating point does not resolve the summing-node
bias element, and THD+N and the power-down current miss their stretch rows. Their
causes are in the datasheet under Limitations.

The datasheet (`doc/datasheet.rst`) gives the same table with the own rows, the
supply currents, the static transfer, the curves and what the channel does outside
normal use.

## Using it

You need the machine's EDA tools on the PATH (ngspice 45 with Icarus Verilog's libvvp,
Icarus Verilog, Verilator with a C++ compiler for the model, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout), the SKY130 kit under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`, which
is a tool the project needs and does not contain. `signoff run` prints one verdict as
its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing
item is on the pending list.

```
make demo     # whole channel at tt, code staircase and wake-up, with their figures
make check    # logic lint, measurement tests, then signoff run on every configuration
```

`make check` is what CI runs through `.ci/run`, which installs the packages, prints
the pending list and reports its wall and CPU time. `make all` builds what sign-off
reads: the co-simulation's logic, the CDAC netlist, the CCCA layout and its
extraction, and the logic's routed layout with its power report. The longer sweeps
(`make full-scale`, `make accuracy`, `make mismatch`, `make crossed-corners`) are too
long for CI, and their last results are in the datasheet and the design notes.
`doc/plot_curves.py` draws the datasheet's curves from the run folders of `signoff
sim` (it needs matplotlib, which CI does not install).

## Where to read on

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the user guide: ports, timing, operating conditions, results, currents, curves and limitations |
| `doc/design_notes.rst` | each design failure with its cause and fix, the trials behind the open rows, and the run records |
| `doc/design_review.rst` | the design reviews' failing cases, their fixes and the runs that cover them |
| `doc/crossed_corners.rst` | the block benches at the corners that the four sign-off corners leave out |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf cells, the filter, the triangle and the channel top |
| `rtl/` | the channel logic, its co-simulation wrapper, and its testbench and reset test in `rtl/tests/` |
| `flow/` | the logic's configuration and constraints for the stock OpenROAD flow |
| `model/` | the real-number channel model, its two modulators and its runner |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the wake-up, pop, staircase, spectrum and loop-margin measurements in Python |
| `scripts/` | `gen_cdac.tcl` writes `spice/gostrel_cdac.spice`; the model, logic and flow benches, the CCCA's extracted netlist, deck variants and the block sweeps |
| `layout/` | the CCCA's Magic script and its plot |
| `signoff/` | the sign-off configurations, the copied locked limits and the pending list |
| `tests/` | tests of the measurements, hand-made records in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves with their generator, the design notes, the design review and the crossed corners |
