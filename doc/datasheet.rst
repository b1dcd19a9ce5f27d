Gostrel audio output channel
============================

Gostrel turns two streams of 33-level codes into a differential voltage across a
balanced-armature receiver. You feed it a coarse and a fine ones count every frame,
a 49.92 MHz master clock and a power-down pin, and it drives the receiver (100 Ohm in
series with 2 mH) from its two bridge outputs. The output is::

   Vout = 0.8 x code x VDD,   code = (2 m_c - 32)/32 + (2 m_f - 32)/256

where m_c and m_f are the ones counts of the coarse and fine sub-DACs (0 to 32).
Full scale (code 1) is 1.44 V differential at 1.8 V, and the whole transfer is
ratiometric to the supply. Idle is m_c = m_f = 16, which gives zero output.

Inside, the logic rotates each code through its 32-element sub-DAC once per MCLK
cycle (dynamic element matching) and chops it at 384 kHz. The capacitive DAC of
cap_mim_m3_1 units drives the summing nodes of a capacitively-coupled chopper
amplifier (CCCA) with a gain of 1/2, whose output is held through the one-cycle
dead-band of every frame. A two-integrator class-D loop compares the CCCA output with
the bridge output through resistors in the ratio 1.6, and a 4.992 MHz differential
triangle and two comparators turn the loop filter output into 3-level PWM for the
H-bridge. At idle both half-bridges switch in phase, so the receiver carries no
carrier current.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 58

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - One supply for the analog blocks, the DAC reference and the bridge
   * - PD
     - input
     - CMOS
     - Power-down, active high. Asynchronous assertion, synchronised release. Hold
       it high while VDD ramps up (see Power-up and power-down)
   * - MCLK
     - input
     - CMOS, 49.92 MHz
     - Master clock
   * - COARSE[5:0]
     - input
     - CMOS
     - Ones count of the coarse sub-DAC, 0 to 32, sampled at each frame start
   * - FINE[5:0]
     - input
     - CMOS
     - Ones count of the fine sub-DAC, 0 to 32, sampled at each frame start
   * - FRAME
     - output
     - CMOS
     - High for one MCLK cycle at each frame start, for the code source
   * - OUTP, OUTN
     - output
     - 0 to VDD
     - Bridge outputs to the receiver

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -20 C
     - 27 C
     - 85 C
   * - MCLK frequency
     -
     - 49.92 MHz
     -
   * - MCLK edges, 10 to 90 %
     -
     - 1 ns
     -
   * - Receiver
     -
     - 100 Ohm in series with 2 mH
     -

Every figure below comes from the four sign-off corners: tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot
(1.98 V, 85 C, low R and C). The combinations that these corners leave out are in
the crossed-corner report (Crossed corners).

Timing
------

A frame is 65 MCLK cycles (1302 ns, 768 kHz). Its first cycle is the dead-band. The
rising MCLK edge that starts a frame asserts the hold, loads the new codes into both
DEM registers and toggles the chop, and the next rising edge releases the hold. In
cycles 1 to 64 both registers rotate by one element per cycle, so every element is
on for exactly m/32 of the frame. The element bits and chopper phases run on a
register clock that an analog delay cell places 1 to 3 ns behind the MCLK pin, so
every transition lands inside the hold.

FRAME is high through the dead-band cycle of every frame. The codes are sampled on
the register clock at the rising edge that starts the frame, the same edge that
raises FRAME, and they reach the DAC at once. Drive COARSE and FINE from registers on
MCLK, so that each pin changes between 0.5 and 4 ns after an MCLK edge; the logic is
routed and timed for exactly that, with hold delay on the code inputs for the
register clock's lag. A source that loads the next codes when it sees FRAME high
gives them the whole frame to arrive. The output settles to 0.5 % of a full-scale
step within 250 ns of the dead-band.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Timing
     - Value
     - Run
   * - MCLK pin to hold asserted, tt
     - 1.64 ns
     - ``frame_timing`` on 6b0523d, schematic
   * - element and chopper edges after the hold opens, logic at zero delay
     - 1.16 to 2.79 ns
     - ``frame_timing``, four corners, CI run on 50b2f4f, schematic
   * - CCCA settling to 0.5 % after the dead-band, with an ideal 10 uA bias current
     - 40.1 to 57.8 ns
     - ``ccca_settle``, four corners, CI run on 50b2f4f, extracted

Power-up and power-down
-----------------------

Hold PD high while VDD ramps up, and release it once VDD is within its operating
range. The logic has no power-on reset of its own and PD is its reset. With PD low
through the ramp its registers start in whatever state they power up in, and the
channel can start unmuted, without the wake sequence. If PD comes from a register of
the SoC, give that register a reset value of 1.

While PD is high the logic is in reset, every analog bias is off and the bridge holds
both outputs low. When PD falls, the logic synchronises it to MCLK and holds reset
and mute for 8 frames (10.4 us) while the bias and VCM settle. Both sub-DACs hold the
idle code through reset and at the boundary that releases it, so the feedback
capacitors are never cleared with a live code on the DAC, and the first live code
reaches the DAC one frame after reset falls. Reset falls 10.46 us after the PD
release at every corner. At idle code the output stays within 2 mV of its final value
from the release on, and the pop is tens of microvolts, as the wake-up curve below
shows.

PD can be asserted at any time. It resets the logic at once, in the middle of a frame
too, and the bridge goes low. Releasing PD always starts a complete wake sequence.

Results
-------

The figures come from a local run of ``.ci/run`` on a clean clone of commit 50b2f4f
(``signoff run signoff/gostrel.toml``), with the logic co-simulated in every
whole-channel run. It ended SIGNOFF OPEN, with every failure on the pending list.
The rows are the specification's:

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - dynamic range, A-weighted (model)
     - at least 88 dB
     - 92.85
     - 92.21
     - 90.63
     - 92.99
     - met
   * - THD+N at -3 dBFS (model, stretch)
     - at most -80 dB
     - -58.60
     - -57.98
     - -56.85
     - -60.28
     - not met
   * - CCCA noise referred to the DAC at 384 kHz, nV/rtHz (estimate, extracted)
     - at most 20
     - 14.5
     - 13.3
     - 17.8
     - 17.7
     - met
   * - CCCA settling after the dead-band, ns, with an ideal 10 uA bias current
       (extracted)
     - at most 250
     - 48.9
     - 57.8
     - 54.1
     - 40.1
     - met
   * - gain at +0.5 FS, %
     - within 2
     - -0.59
     - -0.94
     - -0.77
     - -0.47
     - met
   * - wake-up at idle, us
     - at most 30
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - met
   * - pop during wake-up, mV
     - at most 20
     - 0.00
     - 0.03
     - 0.08
     - 0.13
     - met
   * - supply current at idle, mA (analog and logic)
     - at most 2.4
     - 1.85
     -
     -
     -
     - met
   * - power-down current, uA (stretch)
     - at most 1
     -
     -
     -
     - 113.1
     - not met
   * - staircase, worst level error, % FS (typical row)
     - at most 2
     - 0.30
     -
     -
     -
     - met
   * - staircase, worst level error, % FS
     - at most 2
     - 0.30
     - 0.60
     - 0.57
     - 0.26
     - met
   * - CCCA phase margin, worse hold state, deg
     - at least 60
     - 77.4
     - 70.8
     - 74.4
     - 78.4
     - met
   * - CCCA common-mode phase margin, deg
     - at least 45
     - 64.0
     - 67.1
     - 68.8
     - 63.9
     - met
   * - loop filter amplifier phase margin, deg
     - at least 60
     - 77.9
     - 68.7
     - 80.4
     - 74.5
     - met
   * - loop filter common-mode phase margin, deg
     - at least 45
     - 83.2
     - 85.9
     - 81.6
     - 78.8
     - met
   * - class-D loop phase margin, deg (model)
     - at least 45
     - 60.8
     - 63.5
     - 62.3
     - 56.8
     - met
   * - bias start-up, us
     - at most 5
     - 0.57
     - 0.70
     - 0.71
     - 0.52
     - met
   * - model against its transistor hold at +0.5 FS, %
     - within 1
     - 0.07
     - 0.31
     - 0.07
     - -0.08
     - met
   * - wake-up and pop, three mismatch samples at tt
     - 30 us, 20 mV
     - 0.0, 11.0 and 0.0 us; 0.29, 0.19 and 0.03 mV
     -
     -
     -
     - met
   * - logic bench failures and reset test unknown outputs
     - 0 and 0
     - 0 and 0
     -
     -
     -
     - met
   * - routed logic: setup slack (slow), hold slack (fast), violations
     - at least 0 ns, 0 ns, 0
     - 1.395 ns, 0.232 ns, 0
     -
     -
     -
     - met

The project's own rows, from the same run, guard the CCCA's summing nodes, its output
stage, the comparators and the frame timing:

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - CCCA raw offset for 5 mV of pair offset, mV
     - within 50
     - 4.94
     - 1000.00
     - 4.92
     - 4.90
     - not met at ss_cold (check tripped, prints 1000)
   * - summing-node common mode from leakage, wells in, mV
     - within 25
     - -0.1
     - -7.1
     - -22.6
     - -0.1
     - met
   * - input pair tail vds - vdsat, wells in, mV
     - at least 0
     - 179
     - 54
     - 70
     - 314
     - met
   * - summing nodes inside the rails, full scale held, mV
     - at least 0
     - 119
     - 96
     - 88
     - 108
     - met
   * - summing-node drift, 20 frames of full scale, walk accelerated, mV
     - within 10
     -
     -
     - 0.34
     -
     - met
   * - tail vds - vdsat in that run, mV
     - at least 0
     -
     -
     - 85.5
     -
     - met
   * - summing-node common mode where the charge per chop period balances, mV
     - within 10
     - -2.46
     - -4.17
     - -3.91
     - -1.31
     - met
   * - output stage vds - vdsat at code 1.125, mV
     - at least 0
     - 41.1
     - 46.0
     - 30.9
     - 28.9
     - met
   * - comparator delay at full scale, rising, ns
     - at most 8
     - 2.05
     - 2.52
     - 2.43
     - 1.95
     - met
   * - comparator delay at full scale, falling, ns
     - at most 8
     - 1.51
     - 2.52
     - 2.02
     - 1.01
     - met
   * - earliest element edge after the hold opens, ns
     - at least 1
     - 1.37
     - 2.05
     - 2.21
     - 1.16
     - met
   * - latest element edge after the hold opens, ns
     - at most 3
     - 1.66
     - 2.57
     - 2.79
     - 1.36
     - met

Model figures come from the real-number model, whose block parameters come from
block simulations at the same corner in the same run. Transistor figures come from
the schematics, with the CCCA as its schematic devices plus the capacitance extracted
from its drawn layout. The block benches that need a bias current, and the block runs
from which the model takes its parameters, feed each block an ideal 10 uA in place of
the bias block, whose output is 7.43 uA at ss_cold and 13.97 uA at ff_hot
(``bias_start``, ``signoff sim`` on 9d63ad9, schematic), so in the channel the CCCA
settles more slowly at ss_cold than the settling row shows. The noise figure is an
estimate from ``.noise`` at the stopped-chopper operating point, because ngspice has
no periodic noise analysis.

Supply current
--------------

At idle code the channel draws its analog current from the whole-channel ``wake``
run, averaged over the last 26 PWM periods, plus the logic's power from the stock
flow's report on the routed logic (the sky130hd cells at tt_025C_1v80, 49.92 MHz on
both clocks, activity from a gate-level run of four idle frames). The logic draws
nothing in the co-simulation, so the ``wake`` bench adds the report's power divided
by the supply, and fails where the report is missing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog (mA)
     - Logic (mA)
     - Total (mA)
   * - tt
     - 1.670
     - 0.178
     - 1.848
   * - ss_cold
     - 1.215
     - 0.198
     - 1.413
   * - ss_hot
     - 1.580
     - 0.198
     - 1.778
   * - ff_hot
     - 2.435
     - 0.162
     - 2.597

The specification's limit of 2.4 mA applies at tt. The logic's power is the one tt
report at every corner, divided by that corner's supply, so its share at the other
corners is only indicative. The analog figures are from the same CI run as the
results table.

The logic's 321 uW is 234 uW internal, 87 uW switching and 3 nW leakage, and its clock
tree takes 97 uW of it. Most of the rest is the clock pins of its 85 registers.

With PD high every bias is off and the bridge holds both outputs low. The
``power_down_split`` bench puts each block on its own supply in that state, and its
blocks add up to the whole channel's ``power_down`` figure within 0.01 % (commit
fe710c9, schematics with the CCCA's extracted capacitance):

.. list-table::
   :header-rows: 1

   * - Block
     - ff_hot (uA)
     - tt (uA)
   * - bridge, high-side switches
     - 102.9
     - 0.27
   * - bridge, gate drivers
     - 1.0
     - 0.01
   * - CDAC plate drivers
     - 3.5
     - 0.02
   * - CCCA
     - 3.0
     - 0.01
   * - triangle
     - 1.1
     - 1.37
   * - comparators, filter, clock delay and bias
     - 1.6
     - 0.01
   * - total
     - 113.1
     - 1.68

The power-down current misses the stretch row of 1 uA at ff_hot. Its bulk is the
channel leakage of the bridge's two high-side pfets (1600 um of minimum-length pfet
each, sized for 3 Ohm at ss_cold), whose gates are fully off. Meeting 1 uA needs a
supply switch or another switch device in the bridge. At tt most of the 1.68 uA is the
triangle amplifier, whose output pfet's gate floats in power-down.

Static transfer
---------------

Each of the 64 DAC elements is its own capacitor, so DEM shapes their mismatch out of
the band. The fine sub-DAC's units are 2 um x 2 um and the coarse ones 5.93 um x
5.93 um, so their area ratio is 8 but the MIM's edge term moves the ratio over the
capacitor corners. The ``model`` bench measures the fine-to-coarse weight (1.0 is
exact) at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Weight
     - Static error at m_f = 32 (% FS)
   * - tt
     - 0.998
     - -0.03
   * - ss_cold
     - 1.054
     - +0.68
   * - ss_hot
     - 1.054
     - +0.68
   * - ff_hot
     - 0.942
     - -0.72

The weights are from ``signoff sim`` of the ``model`` bench on commit 03cf7c4, whose
CDAC and CCCA netlists are those of the results table.

In normal use the second modulator carries the coarse residue, so a weight error only
leaks its noise-shaped residue into the band. A held fine code other than 16 carries
it as a static error of (weight - 1) x (2 m_f - 32)/256 of full scale, up to 0.72 % of
full scale at m_f = 32 at ff_hot. The held-code gain row uses m_f = 16, which carries
none of it.

The whole channel's static levels come from ``make full-scale``, eight levels from
-FS to +FS in one 94.2 us run at tt on commit dd78853 (the netlists of the present
CCCA, transistors with the CCCA's extracted capacitance). The CCCA's own error is in
% of its full scale (0.9 V at 1.8 V).

.. list-table::
   :header-rows: 1

   * - Level
     - Expected
     - Window mean
     - Error (% FS)
     - CCCA output
     - CCCA error
   * - -FS
     - -1440.0 mV
     - -1425.3 mV
     - +1.02
     - -890.5 mV
     - +1.05 %
   * - -0.75 FS
     - -1080.0 mV
     - -1072.2 mV
     - +0.54
     - -670.4 mV
     - +0.51 %
   * - -0.5 FS
     - -720.0 mV
     - -718.5 mV
     - +0.10
     - -448.4 mV
     - +0.18 %
   * - -0.25 FS
     - -360.0 mV
     - -359.3 mV
     - +0.05
     - -224.7 mV
     - +0.03 %
   * - +0.25 FS
     - 360.0 mV
     - 359.2 mV
     - -0.05
     - 223.7 mV
     - -0.14 %
   * - +0.5 FS
     - 720.0 mV
     - 715.9 mV
     - -0.29
     - 447.4 mV
     - -0.29 %
   * - +0.75 FS
     - 1080.0 mV
     - 1071.3 mV
     - -0.60
     - 669.6 mV
     - -0.60 %
   * - +FS
     - 1440.0 mV
     - 1423.4 mV
     - -1.15
     - 889.6 mV
     - -1.16 %

Every window moved by at most 0.13 % of full scale in its last frame. The channel's
error follows the CCCA's output at every level, so the transfer bends in the CCCA
and the class-D loop adds almost nothing. Fitted to the levels at 0.5 and 1.0 FS, the
odd part is a linear -0.16 % with a cubic of about -0.93 % of full scale. The
``model`` bench takes the same cubic from the CCCA's frame means in a chopped block
run (-0.931 % at tt).

Model
-----

The real-number model in ``model/`` runs the logic of ``rtl/gostrel_logic.sv`` at the
MCLK step with the CDAC and CCCA, the loop filter's two integrators and zero, the
triangle and comparators, the bridge and the receiver written as their equations. A
sixth-order modulator with 33 levels drives the coarse sub-DAC, and a second-order
one drives the fine sub-DAC with the coarse modulator's own error. Every parameter
comes from block simulations at the same corner in the same run of the ``model``
bench: the CCCA's frame-mean transfer at nine codes (the cubic k1 c + k2 c^2 + k3 c^3,
each code taken through a chop edge), its settling, the fine-to-coarse weight, the
noise densities from ``.noise``, the filter's resistors and capacitors, the
triangle's amplitude, the comparator and bridge delays, the switch resistance and the
filter's transfer from the bridge to its outputs. Dynamic range is measured by the
-60 dBFS method, A-weighted, and THD+N at -3 dBFS unweighted from 20 Hz to 20 kHz,
each on 13.1 ms of the output's mean over every MCLK step.

Read a model figure with what the model leaves out:

- Unit capacitors match exactly, so DEM has nothing to shape. Only the fine-to-coarse
  weight departs from ideal.
- The CCCA is a cubic transfer with one settling time constant and white output
  noise. The part of the chop-edge dip that depends on the previous frame's code is
  left out, and so are the CCCA's offset, charge injection, hold droop and 1/f noise.
- Noise enters at integrator 1 only (the CCCA, R_in, R_fb and the first amplifier,
  each white at its density).
- The amplifiers have one pole each and no slew or swing limit. The triangle is ideal,
  and the comparator and bridge delays are one fixed total with no hysteresis.
- The clock has no jitter, and the bridge has no dead time or edge rate.

The ``agreement`` bench runs the model's held +0.5 FS against its own transistor hold
of the channel's analog blocks at the same corner (row ``model_agreement``, within
1 %), and fails where the transistor window still moves by more than 0.08 % of full
scale in its last frame.

Mismatch
--------

Sign-off runs the wake-up and pop rows on three fixed-seed mismatch samples at tt.
``make mismatch`` runs 30 fixed-seed samples of the block benches where matching
matters, on commit 6b0523d (the CCCA as its schematic devices plus its extracted
capacitance):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Limit
     - Worst
     - Mean
     - Sigma
   * - CCCA raw offset for 5 mV of pair offset
     - tt
     - within 50 mV
     - 8.33 mV
     - 5.08 mV
     - 1.29 mV
   * - input pair tail vds - vdsat
     - tt
     - at least 0
     - 151 mV
     - 178 mV
     - 12 mV
   * - comparator delay at full scale, rising
     - tt
     - at most 8 ns
     - 4.42 ns
     - 2.26 ns
     - 1.01 ns
   * - comparator delay at full scale, falling
     - tt
     - at most 8 ns
     - 4.00 ns
     - 2.48 ns
     - 0.83 ns
   * - bias start-up
     - tt
     - at most 5 us
     - 0.614 us
     - 0.572 us
     - 0.015 us
   * - input pair tail vds - vdsat
     - ss_cold
     - at least 0
     - 28.2 mV
     - 51.3 mV
     - 10.3 mV
   * - CCCA raw offset, the 10 samples that passed their check
     - ss_cold
     - within 50 mV
     - 6.90 mV
     - 5.10 mV
     - 1.15 mV
   * - output stage vds - vdsat at code 1.125
     - ss_hot
     - at least 0
     - 5.39 mV
     - 26.1 mV
     - 6.8 mV

At ss_cold 20 of the 30 ``ccca_offset`` samples trip the bench's check that the
summing nodes sit within 1 mV of the raw outputs, because the operating point does not
resolve the bias element's inner nodes at about 6e-15 S (see Limitations).

Layout
------

The CCCA is drawn with Magic from the kit's device generators
(``layout/gostrel_ccca.tcl``), 281.69 x 383.97 um. ``signoff run signoff/ccca.toml``
finds it DRC clean in the kit's KLayout deck and Magic's full rules and LVS matched,
and its own row, the closed-loop gain of the block with the chopper stopped, is met
on the extracted layout. Every channel bench simulates the CCCA's schematic devices
with every capacitor of Magic's extraction added. The other analog blocks are
schematics with estimated junction areas and wire loads. The logic is placed and
routed by the stock OpenROAD flow on the sky130hd cells.

Curves
------

Each curve was drawn by ``doc/plot_curves.py`` from the run named in its title, and
the PNG files are committed as generated.

.. figure:: plots/model_spectrum.png

   Output spectrum of the model at -3 dBFS and -60 dBFS, 1 kHz, at tt. The third
   harmonic at -3 dBFS is the CCCA's chop-edge curvature (see Limitations).

.. figure:: plots/staircase.png

   Code staircase of the whole channel on transistors at tt: +0.5 FS from PD release,
   then idle, then -0.4375 FS.

.. figure:: plots/wake.png

   Wake-up at idle code on transistors at tt, as the 26-period moving mean and through
   the 20 kHz second-order low-pass that the pop row uses. The band is 2 mV.

.. figure:: plots/loop_gain.png

   Open-loop gain of the class-D loop at tt, from the loop filter's transfer in a
   block run times the PWM gain (VDD over the triangle's peak) and the comparator and
   bridge delay.

.. figure:: ccca_layout.png

   The drawn CCCA, 281.69 x 383.97 um, DRC clean and LVS matched.

Inputs outside normal use
-------------------------

The logic bench (``logic``, in Icarus around the model) drives each of these cases and
checks what the logic does. Its figures are from commit f066640.

Codes 33 to 63
   Every value from 33 to 63 on either sub-DAC loads as 32, in both chop phases: all
   32 element lines high with chop low and none with chop high. The largest code the
   channel is then asked for is 1.125 (m_c and m_f 32), which the CCCA's output stage
   holds at every corner (own row ``ccca_swing_margin``). The whole channel read it
   1.05 % of full scale low at tt (``make full-scale`` on commit e24af34).

PD asserted in the middle of a frame
   Reset and mute rise at once. Hold, FRAME, chop and the triangle clock go low, both
   sub-DACs show the idle code (16 lines high), and the bridge holds both outputs low.
   Nothing moves while PD stays high. Released in the middle
   of a cycle, PD starts a complete wake sequence: reset and mute fall at the 523rd
   register clock edge after PD falls (two synchroniser edges, one to start the first
   frame and 8 frames of 65), which is 10.457 to 10.477 us after the release.

MCLK stopped
   The logic freezes where it stands. Hold, reset and mute stay low, chop and the
   triangle clock keep their level, and the element lines keep their last state. When
   MCLK restarts, rotation and frame counting carry on exactly where they stopped,
   with no lost count. Mute stays low, so the analog blocks keep running on the last
   code: the triangle integrator sees a DC input and the class-D loop drives the last
   code's level across the receiver as DC, up to about 1.46 V and 14 mA at full
   scale. It decays only as the summing-node bias bleeds the held charge away, about
   13 minutes at ss_cold and 0.7 ms at ff_hot by a hand estimate from the bias
   element's conductance, which was not simulated. The specification does not cover this case. It is an
   open item: a clock-loss detector that asserts mute within a few microseconds and
   releases through the normal wake sequence is the first addition, and until then
   the SoC should assert PD before it stops MCLK.

Limitations
-----------

Every open item stands in ``signoff/pending`` with its reason, and CI prints that list.

THD+N at -3 dBFS
   The model reads -58.60, -57.98, -56.85 and -60.28 dB at tt, ss_cold, ss_hot
   and ff_hot against the stretch row of -80 dB.
   The cause is in the CCCA. At each chop edge the gain capacitors' far plates must
   swing by the CCCA's whole differential output (about 4.3 pC a side at +FS and
   1.8 V), the reservoirs give 38 % of that charge, and the OTA slews past the
   one-cycle hold for the rest. The dip that the filter then integrates grows about
   20 times for twice the code, which is a cubic of about -0.93 % of full scale at tt
   (the static levels above show it). A feedback chopper with a gap and a far-plate
   short read -78.1 to -86.7 dB in a trial and is the next change to the CCCA. The
   dynamic range is not affected.

Power-down current
   113 uA at ff_hot against the stretch row of 1 uA, as above.

Summing-node DC feedback at ss_cold
   The own row ``ccca_dc_feedback`` reads as failed at ss_cold because the
   stopped-chopper operating point leaves the summing nodes 4.84 mV from the raw
   outputs against the bench's 1 mV check. At about 6e-15 S the summing-node bias
   element's inner nodes are not resolved by the operating point, as in 20 of 30
   mismatch samples there. At tt, ss_hot and ff_hot the raw offset reads 4.9 mV for
   5 mV of pair offset.

Routed logic delay
   The element and chop lines of the routed logic leave 2.3 to 5.1 ns after the
   register clock at the slow corner, which the analog frame-timing bench, with the
   logic co-simulated at zero delay, does not include. The element lead over the hold
   can then exceed the designed 3 ns at the slow corner, while every transition still
   falls well inside the 20 ns hold.

Clock loss
   With PD low and MCLK stopped, the last code stays across the receiver as DC (see
   Inputs outside normal use). Assert PD before stopping MCLK.

Estimates
   The CCCA noise is an estimate from ``.noise`` at the stopped-chopper operating
   point. The logic's share of the idle current comes from the flow's power report,
   not from a transistor run. Dynamic range and THD+N come from the model, whose
   omissions are listed under Model.

Crossed corners
   At ff, -20 C and 1.98 V the earliest element edge trails the hold opening by
   0.97 ns against the own row's 1 ns, and at ss, -20 C and 1.98 V the summing-node
   check of ``ccca_offset`` trips as at ss_cold. See the crossed-corner report.
