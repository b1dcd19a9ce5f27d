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

Each figure below says where it comes from. Transistor figures come from the blocks'
schematics, with the CCCA as its schematic devices plus the capacitance extracted from
its drawn layout. Model figures come from the real-number model in `model/`, whose
parameters come from block simulations at the same corner in the same run. Rows not
met or not built stand in `signoff/pending`.

### Sign-off rows

The figures come from a local run of `.ci/run` on a clean clone of commit 72cf695 with
an empty HOME (`signoff run signoff/gostrel.toml`), with the logic co-simulated in every
whole-channel run. It ended SIGNOFF OPEN, with every failure on the pending list. The
transistor figures repeat those of the run on 944285c, which had the same netlists. Own rows are the
project's, not the specification's. Model rows come from the real-number
model on block runs at the corner; every other row comes from transistors.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| dynamic range, A-weighted (model) | at least 88 dB | 92.85 | 92.21 | 90.63 | 92.99 | met |
| THD+N at -3 dBFS (model, stretch) | at most -80 dB | -58.60 | -57.98 | -56.85 | -60.28 | not met, see Full scale |
| class-D loop phase margin (model) | at least 45 deg | 60.8 | 63.5 | 62.3 | 56.8 | met |
| model against its transistor hold at +0.5 FS | within 1 % | -0.09 % | +0.48 % | +0.04 % | -0.25 % | met |
| function_typical, worst level error | at most 2 % FS | 0.30 % | | | | met |
| function, worst level error | at most 2 % FS | 0.30 % | 0.60 % | 0.57 % | 0.26 % | met |
| gain at +0.5 FS | within 2 % | -0.59 % | -0.94 % | -0.77 % | -0.47 % | met |
| wake-up at idle | at most 30 us | 0 us | 0 us | 0 us | 0 us | met |
| pop during wake-up | at most 20 mV | 0.00 mV | 0.03 mV | 0.08 mV | 0.13 mV | met |
| wake-up and pop, three mismatch samples at tt | 30 us, 20 mV | 0, 11.0, 0 us; 0.29, 0.19, 0.03 mV | | | | met |
| supply current at idle | at most 2.4 mA | 1.67 mA analog | | | | open: the logic's share from the flow is missing |
| CCCA noise referred to the DAC, at 384 kHz (estimate) | at most 20 nV/rtHz | 14.5 | 13.3 | 17.8 | 17.7 | met |
| CCCA settling after the dead-band | at most 250 ns | 48.9 ns | 57.8 ns | 54.1 ns | 40.1 ns | met |
| CCCA phase margin, worse hold state | at least 60 deg | 77.4 | 70.8 | 74.4 | 78.4 | met |
| CCCA common-mode phase margin, worse hold state | at least 45 deg | 64.0 | 67.1 | 68.8 | 63.9 | met |
| loop filter amplifier phase margin | at least 60 deg | 77.9 | 68.7 | 80.4 | 74.5 | met |
| loop filter common-mode phase margin | at least 45 deg | 83.2 | 85.9 | 81.6 | 78.8 | met |
| bias start-up | at most 5 us | 0.57 us | 0.70 us | 0.71 us | 0.52 us | met |
| power-down current (stretch, ff_hot) | at most 1 uA | | | | 113 uA | not met |
| CCCA DC feedback, raw offset for 5 mV (own) | within 50 mV | 4.94 mV | 1000 (check tripped) | 4.92 mV | 4.90 mV | not met at ss_cold |
| summing-node common mode from leakage, wells in (own) | within 25 mV | -0.06 mV | -7.1 mV | -22.6 mV | -0.15 mV | met |
| input pair tail vds - vdsat, wells in (own) | at least 0 | 179 mV | 54 mV | 70 mV | 314 mV | met |
| summing nodes inside the rails, full scale held (own) | at least 0 | 119 mV | 96 mV | 88 mV | 108 mV | met |
| comparator delay at full scale, rise and fall (own) | at most 8 ns | 2.05, 1.51 ns | 2.52, 2.52 ns | 2.43, 2.02 ns | 1.95, 1.01 ns | met |
| element and chopper edges after the hold opens (own) | 1 to 3 ns | 1.37 to 1.66 ns | 2.05 to 2.57 ns | 2.21 to 2.79 ns | 1.16 to 1.36 ns | met |
| summing-node drift over 20 frames of full scale, walk accelerated (own) | within 10 mV | | | 0.34 mV | | met |
| input pair tail vds - vdsat in that run (own) | at least 0 | | | 85.5 mV | | met |
| summing-node common mode where the charge per chop period balances (own) | within 10 mV | -2.46 mV | -4.17 mV | -3.91 mV | -1.31 mV | met |
| output stage vds - vdsat with code 1.125 held (own) | at least 0 | 41.1 mV | 46.0 mV | 30.9 mV | 28.9 mV | met |

The CCCA rows, the walk rows and the CCCA inside every whole-channel run use the
CCCA's schematic devices with the capacitance extracted from its drawn layout. The
other blocks are schematics. The two rows marked "wells in" come from `ccca_offset`,
the only bench that reads the bias element's well diodes (see the pending list).

At ss_cold the stopped-chopper operating point of `ccca_offset` leaves the summing
nodes 4.84 mV from the raw outputs against the bench's 1 mV check, so the DC feedback
row prints 1000. The bias element conducts about 6e-15 S there, and the operating
point does not resolve its inner nodes, as in most ss_cold mismatch samples. It read
0.08 mV on the same CCCA before the CDAC and chop-buffer change, and it stands on the
pending list.

The summing-node kick row comes from `ccca_settle`, which holds full scale for three
chop edges after a full-scale step; the excursion is 785, 739, 725 and 855 mV at tt,
ss_cold, ss_hot and ff_hot, against 1182 mV at ff_hot before the plate drivers were
slowed. The walk row comes from `ccca_charge`, which holds full scale for eight chop
periods and finds the summing-node common mode where the net charge per chop period
through the reset switches and the bias element crosses zero; the element's replicas
are sped up by a threshold shift and their charge is scaled back by the speed-up.

Under mismatch the wake-up is the unmute at 10.46 us plus the loop's settling onto
the sample's offset (final values of 0.88, 0.67 and 1.01 mV); two samples never leave
the 2 mV band. The wake-up at the corners reads 0 us because the 26-period mean of
the idle output stays within 2 mV of its final value from the release on. The bench
fails unless reset falls (10.46 us after the release at every corner) and the bridge
runs in the last window (26 rising edges of OUTP, common mode 0.49 to 0.50 of the
supply). Every settled staircase window moved by at most 0.08 % of full scale against
the window one frame earlier. The idle analog current is 1.67 mA at tt, 1.21 at
ss_cold, 1.58 at ss_hot and 2.43 at ff_hot.

The gain at +0.5 FS moved by -0.1 to -0.2 % against the run before the kick repair
(-0.49, -0.72, -0.61 and -0.29 %), with the larger reservoirs and the slower plates;
which of the two moved it was not run apart. The logic's bench and reset test and
the flow's slack and violations have no figure yet, because those parts are not
built.

### Real-number model

The model in `model/` runs the logic of `rtl/gostrel_logic.sv` at the MCLK step, with
the CDAC and CCCA, the loop filter's two integrators and zero, the triangle and
comparators, the bridge and the receiver (100 Ohm in series with 2 mH) written as
their equations. A sixth-order modulator with 33 levels drives the coarse sub-DAC,
and a second-order one drives the fine sub-DAC with the coarse modulator's own error,
so a fine-to-coarse weight error leaks only shaped terms. `model/run_model.py` builds
it with Verilator and prints the dynamic range (A-weighted, 1 kHz, the -60 dBFS
method), THD+N at -3 dBFS or a held-code level. It records the output's mean over
every MCLK step and takes the spectrum at 49.92 MHz, because means over whole PWM
periods fold the carrier's sidebands into the band by an amount that depends on where
the periods fall (see the design notes on the record's window phase). The spectrum,
the A-weighting, THD+N and the harmonics are in `measure/audio.py`, and the class-D
loop's phase margin in `measure/loop_margin.py`, each with its tests.

The `model` bench (`scripts/model_bench.tcl`) simulates the blocks at the corner
first: the CCCA's transfer at nine codes, each held with the chopper stopped and then
taken through one chop edge (the cubic k1 c + k2 c^2 + k3 c^3 is fitted to the frame
means, the dip after the chop edge included), its settling, the fine-to-coarse
weight, the noise of the CCCA, the filter resistors and the first amplifier from `.noise` (an estimate, because
ngspice has no periodic noise analysis), the filter's resistors and capacitors, the
triangle's amplitude, the comparator and bridge delays, the switch resistance and the
filter's transfer from the bridge to its outputs. The loop gain is that transfer
times the PWM gain (VDD over the triangle's peak) and the comparator and bridge delay.
Each corner takes about 2.5 CPU-minutes of block runs and about 40 CPU-seconds to
build the model once and run it.

Read a model figure with what the model leaves out:

- Unit capacitors match exactly, so DEM has nothing to shape. Only the fine-to-coarse
  ratio departs from ideal.
- The CCCA is a cubic transfer with one settling time constant and white output
  noise. The cubic holds the frame means of held codes, so the dip after each chop
  edge is spread evenly over the frame, and the part of the dip that depends on the
  step from the previous frame's code is left out. Its offset, charge injection, hold
  droop and 1/f noise are absent.
- Noise enters at integrator 1 only: the CCCA, R_in, R_fb and the first amplifier,
  each white at its density. R2, the second amplifier, the triangle, the comparators,
  the bias and the logic are silent.
- The amplifiers have one pole each and no slew or swing limit. The triangle is ideal
  and locked to the triangle clock, and the comparator and bridge delays are one fixed
  total with no hysteresis.
- The clock has no jitter, and the bridge has no dead time or edge rate. Its switches
  are one resistance.
- The receiver is 100 Ohm in series with 2 mH and nothing more.

By hand, the ss_hot resistors and amplifier put about 217 nV/rtHz across the output,
which gives about 91.6 dB at 1.62 V. With the same four densities the model's own
equations give 202 nV/rtHz (R_in 1.6 x 89, R_fb 113, amplifier 2.6 x 34, CCCA 1.6 x 7)
and the model measures 211.5 nV/rtHz on a hand-written parameter file
(`tests/cases/model_ss_hot.txt`), the rest being the modulators' shaped floor near
20 kHz. The 217 nV/rtHz could not be rebuilt from those four densities; it is about
80 nV/rtHz larger in quadrature, which the architecture's 215 nV/rtHz for the ss_hot
resistors alone would explain. At ss_hot the block runs give 104 and 131 nV/rtHz for
the R_in and R_fb strings and 36.9 nV/rtHz for the amplifier, and the model reads
90.6 dB.

The `agreement` bench runs the model's held +0.5 FS and its own transistor hold
(`benches/agreement_hold.sp`, the channel's analog blocks with the codes, chop, hold
and reset from sources, 13.4 us) at the same corner and prints the difference of the
two 26-period means. The transistor hold leaves the element rotation out, which moves
no charge without mismatch.

### Whole-channel runs

The register clock delay (`gostrel_clock`) replaced a slow stage in each of the 64
CDAC elements. The decks add KLU, loose truncation and convergence tolerances and a
5 ns step cap (`benches/channel_speed.inc`), and each prints its CPU time as
`cpu_minutes`. Device bypass would save about a third more, but it loses charge on the
CCCA's floating summing nodes (see the design notes).

| Run | Simulated | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `function` | 42.1 us | 38.1 | 38.0 | 36.1 | 35.3 |
| `wake` | 36.2 us | 33.1 | 31.2 | 29.8 | 28.6 |

The CPU-minutes above are from the local CI run on commit 72cf695 (a clean clone,
empty HOME, nothing else on the machine), with sixteen sign-off runs started on the
eight cores. The three mismatch samples of `wake` took 30.1 to 33.6 CPU-minutes each.
The run took 65 min 34 s, of which the channel's sign-off took 59 min 48 s and its
planted faults 3 min 12 s. The run on 944285c, with the same whole-channel netlists,
took 58 min 56 s, with `function` at 34.7, 33.7, 32.6 and 30.9 and `wake` at 29.6,
28.7, 27.4 and 26.3 CPU-minutes, so the same runs took 9 to 14 % more CPU time on
the later run. The model bench's CCCA deck, which now takes each code through a chop
edge, adds about 20 CPU-seconds to each of its twelve runs. The run on 8293431 took
81 min 54 s, and the one on 8d4e82c, before the kick repair, 48 min 38 s.
The kick repair's slower plate edges, plate resistors and larger reservoirs made each
whole-channel run 24 to 35 % longer. Under Icarus the model, its fault and the
agreement bench took about 70 CPU-minutes. Under Verilator the model takes about 40
CPU-seconds a corner. Sign-off now starts twice as many runs as there are cores, so
the mismatch samples start in the first seven minutes instead of after 23. The
budget of 15 CPU-minutes per 40 us stands on the pending list. The attempts on the budget, among them an MCLK source without breakpoints that
halved the CPU time but broke the co-simulation, are in the design notes.

`make accuracy` runs the held +0.5 FS (`hold`, 22.4 us) with the decks' options and
again at ngspice's default tolerances with a 1 ns step cap. On commit f229fe8 at tt
the settled 26-period window reads 716.53 mV with the options and 716.14 mV at the
defaults, 0.39 mV or 0.027 % of full scale apart.

### Block mismatch

`make mismatch` runs 30 fixed-seed samples of the benches where matching matters: at
tt the CCCA offset, the comparator at full scale and the bias start-up, at ss_cold the
CCCA offset again for the room under the input pair, and at ss_hot the CCCA output
stage at code 1.125. The figures are from commit 6b0523d, whose netlists are those
of the local CI run, with the CCCA as its schematic devices plus Magic's extracted
capacitance.

| Figure | Corner | Limit | Worst | Mean | Sigma |
|---|---|---|---|---|---|
| CCCA raw offset for 5 mV of pair offset (`ccca_offset`) | tt | within 50 mV | 8.33 mV | 5.08 mV | 1.29 mV |
| input pair tail vds - vdsat (`ccca_offset`) | tt | at least 0 | 151 mV | 178 mV | 12 mV |
| comparator delay at full scale, rising | tt | at most 8 ns | 4.42 ns | 2.26 ns | 1.01 ns |
| comparator delay at full scale, falling | tt | at most 8 ns | 4.00 ns | 2.48 ns | 0.83 ns |
| bias start-up | tt | at most 5 us | 0.614 us | 0.572 us | 0.015 us |
| input pair tail vds - vdsat (`ccca_offset`) | ss_cold | at least 0 | 28.2 mV | 51.3 mV | 10.3 mV |
| CCCA raw offset, the 10 samples that passed their check | ss_cold | within 50 mV | 6.90 mV | 5.10 mV | 1.15 mV |
| output stage vds - vdsat at code 1.125 (`ccca_swing`) | ss_hot | at least 0 | 5.39 mV | 26.1 mV | 6.8 mV |

Misses: at ss_cold, 20 of the 30 `ccca_offset` samples trip the bench's check that
the summing nodes sit within 1 mV of the raw outputs (0.02 to 6.79 mV over all 30).
There the bias element conducts about 6e-15 S, and the operating point does not find
its inner nodes: in the worst sample one sits 0.34 V below both ends of the element
with 1e-11 A flowing into it, which is no solution, and tighter tolerances, KLU, more
gmin or source steps and nodesets did not mend it. With the two-device element that
the four-stage one replaced, 13 of 30 tripped. The misses stand on the pending list.
Before the CMFB was reworked, 2 of 30 ss_cold samples had the tail in triode
(-13.2 mV), and 10 ss_hot samples of `ccca_swing` read -9.1 to 27.1 mV (see the design
notes). The walk of the summing nodes was not run under mismatch, because the
replicas of `ccca_charge` would each draw their own; the design notes give an
estimate.

### Crossed corners

`make crossed-corners` runs each block's shortest bench at the supply, temperature
and passive corners that the four sign-off corners leave out. The table and what
failed there are in `doc/crossed_corners.rst`, from commit 6b0523d. Two figures miss
their rows: at ff, -20 C and 1.98 V the earliest element edge trails the hold opening
by 0.96 ns against the own row's 1 ns, and at ss, -20 C and 1.98 V `ccca_offset`
finds the summing nodes 3.83 mV from the raw outputs against its 1 mV check, where
the operating point no longer resolves the bias element's inner nodes. Both stand on
the pending list.

### Full scale

`make full-scale` first runs `benches/full_scale.sp`, eight levels from -FS to +FS in
quarter steps in one 94.2 us run, and then the staircase deck with -FS (m_c 0), +FS
(m_c 32) and code 1.125 (m_c 32, m_f 32), the largest code the logic passes. The
eight-level run also records the CCCA's differential output (ccp - ccn), whose window
mean is compared with 0.5 x code x VDD. Its run at tt on commit dd78853 (the netlists
of the CI run above) took 79.9 CPU-minutes and gave, from the schematic with the
CCCA's extracted capacitance:

| Level | Expected | Window mean | Error | CCCA output | CCCA error |
|---|---|---|---|---|---|
| -FS | -1440.0 mV | -1425.3 mV | +1.02 % FS | -890.5 mV | +1.05 % |
| -0.75 FS | -1080.0 mV | -1072.2 mV | +0.54 % FS | -670.4 mV | +0.51 % |
| -0.5 FS | -720.0 mV | -718.5 mV | +0.10 % FS | -448.4 mV | +0.18 % |
| -0.25 FS | -360.0 mV | -359.3 mV | +0.05 % FS | -224.7 mV | +0.03 % |
| +0.25 FS | 360.0 mV | 359.2 mV | -0.05 % FS | 223.7 mV | -0.14 % |
| +0.5 FS | 720.0 mV | 715.9 mV | -0.29 % FS | 447.4 mV | -0.29 % |
| +0.75 FS | 1080.0 mV | 1071.3 mV | -0.60 % FS | 669.6 mV | -0.60 % |
| +FS | 1440.0 mV | 1423.4 mV | -1.15 % FS | 889.6 mV | -1.16 % |

The CCCA error is in % of the CCCA's own full scale (0.9 V at 1.8 V). Every window
moved by at most 0.13 % FS in its last frame. The channel's error follows the CCCA's
output at every level, so the transfer bends in the CCCA as it runs in the channel,
chopped and held, and the class-D loop adds almost nothing. Fitted to the levels at
0.5 and 1.0 FS, its odd part is a linear -0.16 % with a cubic of about -0.93 % of
full scale. The CCCA's levels with the chopper stopped read only -0.43 % at +FS and
+0.41 % at -FS at tt, with a cubic of 0.04 %, so the `model` bench also takes each
code through one chop edge and fits its cubic to the frame means. At tt these read
-1.156 % at +FS and +1.195 % at -FS, with a cubic of -0.931 % (`signoff sim` of the
`model` bench on commit a33cf99), and the model reads -58.6 dB of THD+N at -3 dBFS
there.
Within each frame the CCCA settles nearly linearly, but when the one-cycle hold
releases 20 ns after the chop edge its output is still 480 mV low at +FS and 95 mV low
at +0.5 FS, and the filter integrates that dip for about 40 ns. The dip is the OTA
slewing to swing C_GAIN's far plates after the chop edge. A feedback chopper that
joins the two far plates in a gap after each chop edge halves that charge, and on
commit a22a800 it took the model's THD+N at tt from -58.6 to -82.3 dB, but it made
every whole-channel run 12 to 15 % slower and `function` at tt met a co-simulation
time reversal, so it was taken out again (see Chop-edge dip is slew in the design
notes).

The second part was last run on commit e24af34 at tt (27.7 CPU-minutes for 42.1 us):

| Level | Expected | Window mean | Error | Moved in the last frame |
|---|---|---|---|---|
| -FS | -1440.0 mV | -1430.4 mV | +0.66 % FS | +0.004 % FS |
| +FS | 1440.0 mV | 1429.4 mV | -0.74 % FS | +0.032 % FS |
| code 1.125 | 1620.0 mV | 1604.9 mV | -1.05 % FS | -0.148 % FS |

Code 1.125 follows +FS. Stepped straight from -FS, the bridge clips at 100 % duty for
two frames and the level is still moving in its window (see the design notes).

### Drawn CCCA

![CCCA layout](doc/ccca_layout.png)

`make layout` draws the CCCA with Magic from the kit's device generators
(`layout/gostrel_ccca.tcl`), 281.69 x 383.97 um (108,196 um2). `signoff run
signoff/ccca.toml` on the netlists of commit 09fd79e finds it DRC clean in the kit's
KLayout deck and Magic's full rules and LVS matched, with 4.70 pF of extracted wiring
capacitance. Its own row, the closed-loop gain of the block alone with the chopper
stopped, reads -0.37 % at tt, -0.36 % at ss_cold and -0.28 % at ff_hot on the
extracted layout. The planted layout fault, a missing via on one C_GAIN top-plate
strap, is caught by LVS.

The channel's benches simulate the CCCA's schematic devices with every capacitor of
Magic's extraction added (`make ccca-extracted`), because Magic renumbers the devices
and splits them into fingers, and four benches probe or shift a CCCA device by name.

### Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the
project. The missing via on one C_GAIN top-plate strap (`signoff/ccca.toml`) is caught
by LVS. The start-up device of the bias wired to the buffered power-down line makes
`bias_startup` read 30 us at tt, ss_cold and ss_hot and 6.5 us at ff_hot. The loop
filter's feedforward capacitor drawn with two units a side instead of seven moves the
filter zero from about 240 kHz to 830 kHz, and the model's class-D loop phase margin
falls to 22.4, 25.3, 25.7 and 19.1 deg at tt, ss_cold, ss_hot and ff_hot against the
45 deg row (`signoff sim` on a patched copy of the netlists before the CDAC and
reservoir changes, which the loop margin does not depend on). The logic fault waits for the logic
bench.

### Blocks at tt

Each figure is from the schematic at tt (the CCCA with its extracted capacitance), printed by `signoff sim signoff/gostrel.toml BENCH --corner tt` on the netlists of commit 6b0523d for gostrel_ccca, and of 2472f04 or earlier where a block has not changed since.

| Block | Bench | Figures at tt |
|---|---|---|
| gostrel_clock, gostrel_cdac | `frame_timing` | hold opens 1.64 ns after the MCLK pin edge, element and chopper edges 1.45 to 1.73 ns after the hold, plate edges 77 ps |
| gostrel_ccca | `ccca_offset` | 4.9 mV raw offset for 5 mV of pair offset, chopper stopped; output common mode 18 mV below VCM, tail 179 mV above saturation |
| gostrel_opamp | `opamp_ac` | 73.2 dB, 36.3 MHz, 33.6 nV/rtHz at 1 kHz, 219 uA |
| gostrel_triangle | `triangle_amp` | peak differential 0.496 VDD |
| gostrel_comparator | `comparator_delay` | 2.05 ns rising and 1.51 ns falling at full scale |
| gostrel_bridge | `bridge_switch` | 2.1 Ohm (pfet), 2.0 Ohm (nfet), dead time 1.3 to 1.5 ns, 71 uA switching |
| gostrel_bias | `bias_start` | 10 uA a branch, 0.57 us start-up |

## Using it

You need the machine's EDA tools on the PATH (ngspice 45 with Icarus Verilog's libvvp,
Icarus Verilog, Verilator with a C++ compiler for the model, Yosys, Magic, Netgen, KLayout), the SKY130
kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`, which is a tool the project
needs and does not contain. `signoff run` prints one verdict as its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the
pending list.

```
make demo     # whole channel at tt, code staircase and wake-up, with their figures
make check    # logic lint, measurement tests, then signoff run on every configuration
```

`make demo` takes about an hour of CPU time. `make full-scale` runs the whole
channel from -FS to +FS in eight levels (about 80 CPU-minutes) and then at +FS, -FS and
code 1.125, `make accuracy` the held +0.5 FS with the decks'
options and at ngspice's default tolerances, and `make mismatch` and
`make crossed-corners` the block sweeps, all too long for CI. `make check` is what CI
runs through `.ci/run`, which installs the Python packages, prints the pending list
and reports how long it took.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf cells, the filter, the triangle and the channel top |
| `rtl/` | the channel logic and its co-simulation wrapper |
| `model/` | the real-number channel model, its two modulators and its runner |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the wake-up, pop, staircase, spectrum and loop-margin measurements in Python |
| `scripts/` | `gen_cdac.tcl` writes `spice/gostrel_cdac.spice`; the model bench, the CCCA's extracted netlist, deck variants and the block sweeps |
| `layout/` | the CCCA's Magic script and its plot |
| `signoff/` | the sign-off configuration, the copied locked limits and the pending list |
| `tests/` | tests of the measurements, hand-made records in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review, the crossed corners and the layout plot |
