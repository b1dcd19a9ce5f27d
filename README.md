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

### Sign-off rows

The figures come from `signoff run signoff/gostrel.toml` on the schematic, with the
whole channel as transistors and the logic co-simulated. The function and gain rows
come from `signoff sim signoff/gostrel.toml function --corner C` on the same netlists,
after that run had lost the staircase's record (see the design notes). Worst
means the worst of tt, ss_cold, ss_hot and ff_hot.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_typical, worst level error | at most 2 % FS | 1.06 % | | met |
| function, worst level error | at most 2 % FS | 1.06 % | 1.23 % (ff_hot) | met |
| gain at +0.5 FS | within 2 % | +1.84 % | +2.13 % (ss_hot) | not met at ss_hot |
| wake-up at idle | at most 30 us | 0 us | 0 us | met |
| pop during wake-up | at most 20 mV | 0.048 mV | 0.048 mV (tt) | met |
| wake-up and pop, three mismatch samples | 30 us, 20 mV | | 10.5 us, 3.4 mV | met |
| supply current at idle | at most 2.4 mA | 1.70 mA analog | | open: the logic's share from the flow is missing |
| CCCA noise referred to the DAC, at 384 kHz | at most 20 nV/rtHz | 18.8 | 22.7 (ff_hot) | not met at ss_hot and ff_hot |
| CCCA settling after the dead-band | at most 250 ns | 21.3 ns | 25.5 ns (ss_cold) | met |
| CCCA phase margin | at least 60 deg | 82.9 | 78.4 (ss_cold) | met |
| CCCA common-mode phase margin | at least 45 deg | 76.3 | 66.0 (ff_hot) | met |
| loop filter amplifier phase margin | at least 60 deg | 72.6 | 66.6 (ss_cold) | met |
| loop filter common-mode phase margin | at least 45 deg | 80.3 | 76.0 (ff_hot) | met |
| bias start-up | at most 5 us | 0.57 us | 0.71 us (ss_hot) | met |
| power-down current (stretch) | at most 1 uA at ff_hot | | 166 uA (ff_hot) | not met |
| CCCA DC feedback, raw offset for 5 mV (own row) | within 50 mV | 5.5 mV | 24.2 mV (ss_cold) | met |
| comparator delay at full scale (own rows) | at most 8 ns | 2.9 ns | 5.2 ns (ss_cold) | met |

The model rows (dynamic range, THD+N, class-D loop phase margin, model agreement),
the logic's bench and reset test, and the flow's slack and violations have no figure
yet, because those parts are not built. The summing nodes swing by up to 964 mV from
their common mode at a chop edge with full scale held (`ccca_settle`, ff_hot).

### Simulation time

At tt under the CI load of eight parallel runs, the 32.2 us staircase took 41 CPU-minutes
and the 36.2 us wake-up 46 CPU-minutes, about 50 CPU-minutes for 40 us. That is over
the architecture's budget of 8 CPU-minutes. A 0.6 us run sharing the machine with five
others took 30 CPU-seconds, about 33 CPU-minutes for 40 us. The last local CI run, with four more
whole-channel runs beside it, took 83 minutes of its 120.

### Blocks at tt

Each figure is from the schematic at tt, printed by `signoff sim signoff/gostrel.toml BENCH --corner tt`.

| Block | Bench | Figures at tt |
|---|---|---|
| gostrel_cdac | `cdac_delay` | delay 1.74 to 1.90 ns (coarse), 1.36 to 1.66 ns (fine), edges 109 ps, P to N skew 50 ps, 35 uA while rotating |
| gostrel_ccca | `ccca_offset` | 5.5 mV raw offset for 5 mV of pair offset, chopper stopped |
| gostrel_opamp | `opamp_ac` | 73.2 dB, 36.3 MHz, 33.6 nV/rtHz at 1 kHz, 219 uA |
| gostrel_triangle | `triangle_amp` | peak differential 0.496 VDD |
| gostrel_comparator | `comparator_delay` | 2.1 ns at idle, 2.9 ns at full scale, 78 uA |
| gostrel_bridge | `bridge_switch` | 2.1 Ohm (pfet), 2.0 Ohm (nfet), dead time 1.3 to 1.5 ns, 71 uA switching |
| gostrel_bias | `bias_start` | 10 uA a branch, 0.57 us start-up |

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

`make demo` takes about an hour and a half of CPU time. `make full-scale` runs the
whole channel at +FS and -FS, which is too long for CI. `make check` is what CI runs through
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
