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

Figures are from schematic simulations at tt (1.8 V, 27 C) unless stated. No layout
is drawn yet, so no figure is extracted, and the real-number model does not exist yet.
Rows not met or not built stand in `signoff/pending`.

RESULTS_TABLE

## Using it

You need the machine's EDA tools on the PATH (ngspice 45 with Icarus Verilog's libvvp,
Icarus Verilog, Verilator, Yosys), the SKY130 kit under `$PDK_ROOT`, Python 3 with
NumPy and pytest, and the sign-off command `signoff`, which is a tool the project
needs and does not contain. `signoff run` prints one verdict as its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the
pending list.

```
make demo     # whole channel at tt, code staircase and wake-up, with their figures
make check    # logic lint, measurement tests, then signoff run on every configuration
```

`make demo` takes about DEMO_TIME of CPU time. `make check` is what CI runs through
`.ci/run`, which installs the Python packages, prints the pending list and reports
how long it took.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf cells, the filter, the triangle and the channel top |
| `rtl/` | the channel logic and its co-simulation wrapper |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the wake-up, pop and staircase measurements in Python |
| `scripts/gen_cdac.tcl` | writes `spice/gostrel_cdac.spice` |
| `signoff/` | the sign-off configuration, the copied locked limits and the pending list |
| `tests/` | tests of the measurements, with their hand-made records in `tests/cases/` |
| `doc/` | design notes and the design review |
