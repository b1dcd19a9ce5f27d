Design notes
============

Each note is a failure met while building the channel, with its cause and the fix.
Figures are schematic simulations at tt unless a corner or the extracted layout is
named.

Logic and its co-simulation
---------------------------

Whole channel stalled at time zero
   The channel run made no progress past the first nanosecond. ngspice 45's Icarus
   shim stalls when several bits change at once in a d_cosim port wider than 32 bits,
   and passes only the top 32 bits of such a port. The co-simulation wrapper
   ``rtl/gostrel_logic_cosim.sv`` splits the 70 outputs into ports of 6, 32 and 32 bits.

Logic inputs lost
   With the analog-to-digital bridges at their default 1 ns delay and with an
   undefined band between their thresholds, some input changes never reached Icarus:
   PD's release and simultaneous code-pin changes were lost, so the logic stayed in
   reset with unknown codes. The channel's input bridges switch at VDD/2 with a 0.1 ns
   delay, and a run of the logic alone showed every input change arriving.

Outputs unknown with PD high from time zero
   The Icarus reset test found all 70 logic outputs unknown until the first register
   clock, about 12 ns, when PD was high from time zero with no edge on it, and hold
   stayed unknown after the first MCLK edge too. The registers' asynchronous set and
   resets are edge-triggered in simulation, so a level that is there from the start
   never reaches them. The reset net is now the OR of PD and its synchronised copy,
   written as an ``always_comb`` that evaluates once at time zero, and every output is
   known at 1 ps. Release still waits for the synchroniser. 400 random PD toggles at
   1 ps phases gave the same outputs on the old and the new logic, and the model's
   hold record is byte for byte the same.

Logic flow
----------

Register clock timed with a latency range
   The delay cell puts the register clock 1 to 3 ns behind MCLK. Timed as one clock
   with a source latency of 1 to 3 ns, every path between two registers on that clock
   got 2 ns of false hold error, because OpenSTA removes no reconvergence pessimism
   from a source latency range. Once the tree is built, the register clock is two
   physically exclusive clocks on its port, one at each end of the range.

Two clocks on one port stop the tree builder
   CTS-0114 stopped the flow with both register clocks defined. The constraints
   create the second one only once the tree is built, the flow skips its own repair
   after the tree, and a post-tree script reads the constraints again and repairs.

Hold repair out of buffers
   The codes come from registers on MCLK and reach registers on the register clock,
   up to 3 ns later, so they need almost 3 ns of hold delay at the fast corner into
   64 registers. The repair stopped at its default allowance of buffers (RSZ-0060)
   and runs with ``-max_buffer_percent 100``. It inserts 159 delay cells, which cost
   about 9 ns of setup at the slow corner and leave 1.39 ns. A multicycle hold on the
   codes, which change only once a frame, would save them, but it was not taken,
   because it would rest on the code source keeping the FRAME handshake.

Clock tree power
   With the flow's default clkbuf_16 the tree drew 199 uW at idle. Built from
   clkbuf_2 and clkbuf_4 it draws 97 uW, and the logic 321 uW in all (0.18 mA at
   1.8 V). The budget of about 0.11 mA left out that 85 registers take about 41 fJ each per
   clock cycle in the kit's data, 0.097 mA before the tree.

Activity for the power report
   OpenSTA's ``read_vcd`` matches pin names, not net names, so the gate-level idle run
   dumps the cells' pins. Icarus 13's ``$isunknown`` of a concatenation returned 1
   with every bit known, so that run checks for unknowns with a reduction XOR.

Whole channel
-------------

Operating point of the whole channel
   The channel's operating point failed gmin and source stepping and fell back to a
   transient one after about 166 CPU-seconds. The whole-channel decks start from zero
   with ``uic`` while PD is high, so every node settles in the first 200 ns.

XSPICE cuts the transient tolerance
   With XSPICE devices present, ngspice lowers trtol to 1, which doubled the number of
   time points. The whole-channel decks set KLU, ``trtol`` and ``xtrtol`` of 40 and
   ``reltol`` of 2e-3. Against ``xtrtol=7`` alone a 0.6 us run at tt fell from 83 to
   30 CPU-seconds, on a loaded machine.

Whole channel too slow for CI
   The first channel ran about 110 CPU-seconds per microsecond. The CDAC held 768 of its
   1170 MOSFETs, six inverters an element, and the amplifiers had their unit devices as
   separate instances. Each CDAC element now has four inverters, and unit devices that
   need no separate mismatch draw are one instance with ``m`` (and ``mult`` for their
   mismatch), which leaves about 910 MOSFETs. The staircase keeps the three levels of its
   row, and the +FS and -FS levels moved to ``make full-scale``.

Element delay in every element
   The first cut's CDAC gave each of its 64 elements its own slow delay stage, so 512
   of the channel's 828 MOSFETs were element drivers, and the logic and CDAC alone set
   about 41 accepted time points per MCLK cycle. The designed 1 to 3 ns now sits once,
   in ``gostrel_clock``, on the clock of the logic's element and chop registers. The
   hold register stays on the undelayed clock, so hold still opens first, and each
   element keeps only its two plate drivers (256 MOSFETs). ``frame_timing`` judges
   how far every element and chopper edge trails the hold opening at every corner.

Register clock delay costs time on the falling edge
   A symmetric long-channel inverter in the clock delay switched slowly on the MCLK
   falling edge, which no register uses, and the crowbar of the next stage held the
   time step down. A short pull-up with a long pull-down cut the Newton iterations of a
   1 us slice at tt from 10,393 to 8,323.

Loose whole-channel tolerances misplace fast edges
   With the whole-channel options (``benches/channel_speed.inc``) the frame timing
   moved the chopper edges by up to 0.7 ns and widened the plate edges from 77 to
   183 ps. ``frame_timing`` therefore runs at ngspice's default tolerances with a
   0.1 ns step cap, and agrees with a 0.05 ns run within 0.05 ns.

Device bypass broke charge conservation
   With ``.option bypass=1`` in the whole-channel decks, the idle output grew a
   chop-rate oscillation after the unmute, from 10 to 150 mV in half-frame means over
   25 us, the 26-period moving mean left the 2 mV band (``wake`` read 35.7 us at tt),
   and the summing-node common mode rose by 1.5 to 3 mV a frame. The same 22 us wake
   at tt without bypass, on the same netlist and step cap, keeps its half-frame means
   within 6 mV and its moving mean within 1.3 mV. Bypass skips a device's evaluation
   where its terminals barely move, which loses charge on the floating summing nodes.
   The decks run without it, at about 40 % more CPU time (20.0 against 14.5
   CPU-minutes for that wake, beside three other runs).

Whole channel still over its CPU budget
   Three attempts were recorded against the budget of 15 CPU-minutes per 40 us at tt.
   The register clock delay replaced the 64 element delay stages (828 to about 570
   MOSFETs). The fast falling edge in that delay cut the Newton iterations of a 1 us
   slice by a fifth. Looser reltol (4e-3) or trtol (100) each cut the iterations by
   about a tenth, but were not adopted while the comparison with ngspice's default
   tolerances has not run, and device bypass was dropped as above. In a local CI run
   with eight whole-channel runs on eight cores, the 42.1 us staircase took 32.2 to
   35.9 CPU-minutes and the 36.2 us wake-up 27.3 to 30.6, so 30 to 34 per 40 us.
   The held +0.5 FS alone on an otherwise light machine took 14.6 CPU-minutes for
   22.4 us (26 per 40 us) on commit f229fe8, and agreed with ngspice's default
   tolerances within 0.027 % of full scale (``make accuracy``); the looser settings
   above were not tried again since.
   The four-stage summing-node bias element (commit 6b0523d) adds 12 MOSFETs and six
   high-impedance nodes to every whole-channel run. In the local CI run on 8d4e82c
   the staircase took 29.4 to 33.0 CPU-minutes and the wake-up 24.5 to 27.5, about
   as on 2472f04, and CI 48 min 38 s. A run on ea3986e with the same netlists read
   5 to 9 % more (50 min 47 s), so one CI run's times move by that much from the
   next.

   ``rusage all`` on the first 16 us of ``function`` at tt (commit 53d0c71) counted
   26,720 accepted time points, about 33 for each 20 ns MCLK cycle, 5.7 Newton
   iterations a point, and 78 % of the time in device evaluation. ngspice puts a
   breakpoint on each of the MCLK pulse's four corners and restarts its step small
   after each one. Two more attempts were made on that 16 us slice (the first five
   rows below ran six at a time, the last beside two other runs):

   ========================================  ===========  ==========  ============
   Variant                                   Iterations   Points      CPU-minutes
   ========================================  ===========  ==========  ============
   decks' options (trtol 40, reltol 2e-3)    151,302      26,720      13.7
   reltol 4e-3                               133,109      23,911      12.0
   trtol and xtrtol 100                      132,775      23,373      11.9
   both                                      126,292      22,294      11.4
   method=gear                               153,171      27,669      14.1
   MCLK from a tanh-shaped B source          85,857       10,558      7.2
   ========================================  ===========  ==========  ============

   The B source (VDD/2 (1 + tanh(7 sin 2 pi f t)), 1.0 ns from 10 to 90 %) sets no
   breakpoints, and the whole ``function`` deck at tt took 19.2 CPU-minutes, where
   the last CI run had taken 41.0 (the iteration counts above do not depend on the
   machine's load, the minutes do). It was dropped. Without breakpoints at the edges,
   ngspice rejects steps after d_cosim has already moved Icarus on, and ``wake``
   printed "time reversal in Icarus Shim VPI" 3 to 11 times a run at tt and in the
   mismatch samples, which fails the run. The window means also moved: the held
   +0.5 FS (``hold``) read 715.94 mV at the decks' options and 713.50 mV with trtol
   10, where it had moved 0.37 % of full scale in its last frame, against 715.63 mV
   and 0.004 % with the pulse. A breakpoint 1.1 ns ahead of each edge still left one
   or two reversals in the mismatch samples. With the pulse, trtol 100 and reltol
   4e-3 cut the held +0.5 FS from 18.3 to 16.0 CPU-minutes but moved its mean by
   0.44 mV and its last-frame change from 0.004 to 0.059 % of full scale, and trtol
   100 alone saved 8 %, so the decks keep their options.

Full scale clips after a step from -FS
   The first full-scale record stepped from -FS straight to code 1.125. The bridge
   then sat at 100 % duty for two frames, the integrators wound up, and the frame
   means still moved between 1516 and 1613 mV in the window, which read -3.2 % FS
   with 3.35 % FS of drift in its last frame (commit 66c21da, tt). A step of 2.125 FS
   is no audio signal, so ``make full-scale`` now holds code 1.125 after +FS.

Full-scale staircase and a co-simulation time reversal
   ``make full-scale`` starts with ``benches/full_scale.sp``, eight levels from -FS to
   +FS in steps of a quarter of full scale in one 94.2 us run. Its first run at tt
   (netlists of commit fb5121b, with the earlier plate drivers) printed "time reversal
   in Icarus Shim VPI" at 75.3 us (XSPICE 45 ps behind the co-simulation), and
   ``signoff sim`` took the error line as a failed run and ran no post. ngspice had
   carried on to 94.2 us and written the whole record, which was found only later. Its
   levels read +1.03 % FS at -FS and -1.19 % FS at +FS. The rerun on dd78853, with the
   CCCA's output added to the record, finished without a reversal in 79.9 CPU-minutes.

Channel transfer bends in the running CCCA
   On dd78853 at tt the eight levels read +1.02, +0.54, +0.10 and +0.05 % FS from -FS
   to -0.25 FS and -0.05, -0.29, -0.60 and -1.15 % FS from +0.25 FS to +FS, and the
   CCCA's own output follows within 0.1 % of its full scale at every level. The
   transfer therefore bends in the CCCA as it runs in the channel, and the class-D loop
   adds almost nothing. Its odd part, fitted at 0.5 and 1.0 FS, is -0.16 % linear with
   a cubic of about -0.93 %. The CCCA's static transfer with the chopper stopped, from
   the ``model`` bench, has a cubic of 0.04 % and reads -0.43 % at +FS. An earlier
   reading of the records, which held no CCCA output, put the bend after the CCCA. With
   a cubic of -0.0093 in the tt parameter file, the model reads -58.6 dB of THD+N at
   -3 dBFS against -84.2 dB with the block run's own cubic. The model needs the
   CCCA's curvature from a chopped block run.

   The record shows where the curvature comes from. Inside a frame the CCCA's output
   settles to 896.5 mV at +FS and 447.7 mV at +0.5 FS (-0.39 and -0.51 % of its full
   scale, close to linear). At each frame start, where the chop flips, the hold opens
   for one MCLK cycle, and when it closes again at 20 ns the internal demodulated
   output has not yet recovered: the output the filter sees drops to 413 mV at +FS and
   to 349 mV at +0.5 FS, and is back within 1 mV by 100 ns. The dip grows about five
   times for twice the code, and the filter integrates it, so the frame means lose
   1.15 % and 0.6 % of full scale. The agreement bench's transistor hold deck, which
   drives the channel's analog blocks with the logic's signals from sources, was run
   by hand at tt with its hold pulse three MCLK cycles long instead of one. At +FS the
   26-period mean moved from 1423.6 to 1432.2 mV (-1.14 to -0.54 % of the level) and at
   +0.5 FS from 717.1 to 715.1 mV (-0.40 to -0.68 %), so the cubic fell from about
   -0.99 % to +0.19 % and the linear part grew. The specification's dead-band is one
   MCLK cycle, so the logic keeps its one-cycle hold. The ``model`` bench now takes
   the curvature from a chopped block run (see CCCA curvature from the chopper
   stopped), and the trials on the dip itself are in Chop-edge dip is slew.

Chop-edge dip is slew
   The feedback chopper keeps C_GAIN's far plate on the raw output of its own side, and
   the raw outputs change sign at every chop edge with a code held. Each far plate must
   therefore swing by the CCCA's full differential output, 0.9 V at +FS and 1.8 V, and
   the charge for it, C_GAIN times that swing (about 4.3 pC a side with C_GAIN at
   4.7 pF), is drawn at once from the 2.9 pF reservoir on the demodulated output. The
   reservoir alone would move the plate only 38 % of the way, so the summing nodes take
   the rest of the DAC's step as a kick (785 mV at tt in ``ccca_settle``) and the OTA
   slews. At its operating point at tt each output branch carries 49 uA (309 uA from
   the folding source less 260 uA from the pair), so a falling output sinks little more
   than that until the common-mode loop catches up, while a rising one sources up to
   about 260 uA. Below about half of full scale the OTA returns the charge inside the
   20 ns hold, and above it the filter sees the rest. The dip's odd part in the
   ``model`` bench at tt is -0.43 V ns at 0.5 FS, -3.22 V ns at 0.75 FS and -8.84 V ns
   at FS, about 20 times for twice the code.

   Four trials were run at tt, none of them adopted. Two changed sizes in a
   hand-edited copy of the netlist of the ``model`` bench's CCCA deck (commit a33cf99),
   and the model's THD+N comes from each one's frame-mean cubic:

   ==============================================  ==========  ==========  ========  =======
   Variant                                         Dip at +FS  Frame mean  Cubic     THD+N
                                                               at +FS
   ==============================================  ==========  ==========  ========  =======
   as built (extracted capacitance)                -9.20 V ns  -1.156 %    -0.931 %  -58.6 dB
   reservoirs of 54 um instead of 38 (5.8 pF)      -7.30 V ns  -0.958 %    -0.712 %  -60.9 dB
   output branches at 163 uA                       -1.90 V ns  -0.995 %    -0.274 %  -69.1 dB
   ==============================================  ==========  ==========  ========  =======

   In the last row the folding sources are 462 um wide instead of 308 and both sinks
   of each side four times as wide. The deck's supply then draws 0.947 mA at the
   operating point against 0.721 mA, and the branches' lower output resistance cuts
   the held gain at +FS from -0.43 to -0.93 % of full scale.

   The third trial, on the schematic CCCA, moved the feedback chopper to the
   summing-node side of C_GAIN, so that the far plates stay on the demodulated outputs
   and C_GAIN's charge flips by swapping the near plates. The bias element was returned
   to the raw outputs and nothing else was changed. It read +FS right before its first
   chop edge (915.7 mV, as the unchanged schematic), but the edge threw the summing
   nodes to 0.08 and 1.68 V within 0.5 ns, and the output railed for the rest of the
   run. The plate drivers, which are slowed to match the far-plate path, and the phase
   lines were not reworked for it. The fourth trial is the three-cycle hold in the
   agreement deck above, which the one-cycle dead-band of the specification does not
   allow.

   The fifth trial worked and was built into the drawn CCCA (commit a22a800), then
   taken out again. It gives the feedback chopper its own lines with a gap after each
   chop edge, and a switch joins the two far plates in the first half of the gap. The
   far plates sit at VCM - x and VCM + x before the edge and meet at VCM, so half of
   the charge moves from one gain capacitor to the other, and the reservoirs and the
   OTA return only the other half. Two cross-coupled NOR gates made the gap, each line
   waiting for the other to fall through two slow inverters of L = 1 um,
   and the short was the NOR of the falling line and its first slow stage, so it ended
   one slow stage before the incoming phase came on. With L = 2 um the wiring of the
   drawn CCCA stretched the gap to 5 ns at tt. The 34 devices grew the drawn CCCA from
   281.69 x 383.97 um to 299.69 x 406.37 um, and its extraction from 484 to 822
   capacitors. In the local CI run on it the model read:

   ==========================  ======  =======  ======  ======
   Figure                      tt      ss_cold  ss_hot  ff_hot
   ==========================  ======  =======  ======  ======
   frame-mean cubic (% FS)     -0.052  +0.013   -0.061  -0.092
   THD+N at -3 dBFS (dB)       -82.30  -86.73   -80.78  -78.14
   ==========================  ======  =======  ======  ======

   At ff_hot what is left is the CCCA's curvature with the chopper stopped. The
   summing nodes' kick kept its size, half the DAC's step during the gap (842 mV at
   tt against 785, 926 mV at ff_hot against 855), and their junction margin in
   ``ccca_settle`` fell from 119 to 80 mV at tt and from 88 to 50 mV at ss_hot. The
   incoming feedback phase came 4.2 to 8.3 ns after the hold opened, and settling
   after the dead-band fell from 48.9 to 28.7 ns at tt. The model's agreement with its
   transistor hold read +0.11, +0.16, -0.12 and -0.11 %.

   The cost was in the whole-channel runs. In the CI run on a22a800 ``wake`` took 37.1,
   35.9, 33.9 and 33.0 CPU-minutes at the four corners and ``function`` 39.4 to 43.1 at
   the three corners that finished, and the run took 77 min 51 s. Against the run on
   944285c (29.6 to 26.3 and 34.7 to 30.9) that looked like a quarter more, but the CI
   run on 72cf695, with the CCCA as before, took 33.1, 31.2, 29.8 and 28.6 for
   ``wake`` and 38.1, 38.0, 36.1 and 35.3 for ``function`` and 65 min 34 s, so the
   machine itself ran about a tenth slower in the later runs, and the change cost 12
   to 15 %. On the 16 us slice of the whole channel at tt the iterations and accepted time
   points hardly moved (151,671 against 151,302 iterations, 26,722 against 26,720
   points) while the slice took 15.20 against 13.87 CPU-minutes, so the extra time
   goes into evaluating the added devices and capacitors at every iteration. The
   slices ran two at a time beside the end of the CI run. ``function`` at tt also
   stopped on "time reversal in Icarus Shim VPI" at 13.38 us, 120 ns into a frame and
   away from any chop edge, which failed the CI run. The change was taken out for that
   failed run and its cost, and THD+N at -3 dBFS stays open (pending
   ``thd_n_stretch``) until it can be drawn with fewer crossing nets and the
   whole-channel runs can carry it.

Staircase record lost
   The first CI run of ``function`` wrote no record at any corner. The deck derived the
   code from ``v(vdd)``, but did not save that node, so the code vectors were empty.
   The deck now saves ``vdd``.

CCCA
----

Low loop gain
   Folding sources at L = 0.5 um sat at the edge of triode, so the loop gain was 39 dB
   (about 1.1 % gain error). Sources at L = 1 um and cascodes at L = 0.7 um, biased for
   about 0.32 V across the source, give about 51 dB.

CMFB railed at the first bias point
   A narrow pfet_01v8_lvt diode has about 40 mV less threshold than the wide folding
   source, so the 32:1 mirror gave 16 % less current. The source width was set by
   simulation and the fixed sink share reduced.

Flicker noise at 384 kHz
   The L = 1 um nfet sinks dominated at 31 nV/rtHz. Fixed sinks at L = 4 um with four
   times the area and the input pair at 200 uA a side give 18.8 nV/rtHz.

Common-mode phase margin
   Long CMFB-controlled sinks put a pole near 14 MHz on the control node (36 deg).
   The CMFB share is at L = 2 um with a faster diode.

Common-mode error at the corners
   A 25 uA CMFB share of 130 uA left +360 mV at ff_hot and -138 mV at ss_cold. A
   50 uA share and a 30 uA CMFB tail leave +89 and -37 mV.

Summing-node bias element
   With the well at VDD, the simulator's junction conductance outweighed the
   pseudo-resistor. Back-to-back lvt pfets with the well on their midpoint fixed it.

Chop-edge kick
   Without a reservoir on the demodulated outputs, the charge that C_GAIN needs at a
   chop edge with full scale held pushed the summing nodes past the rails. A 1.5 pF
   MIM on each demodulated output limits the swing to about 0.92 V at tt.

Summing-node kick from fast plates
   With full scale held, ``ccca_settle`` threw each summing node about 1.18 V at
   every chop edge at ff_hot, to -0.13 V and 2.17 V, so the reset switches' drains
   and the element's wells conducted for a moment. A record of the edge (scratch deck
   from ``ccca_settle`` at ff_hot) showed two parts. The CDAC plates moved in 77 ps
   and crossed 0.15 ns ahead of the chopper phases, and in that time the gain
   capacitor's far plate still hung on the old demodulated output through a switch,
   so the node followed the DAC's charge step almost whole. A slower part of about
   0.5 V followed, while the OTA recharged the far plate and the raw outputs, and
   that part stays inside the rails.

   Attempts, each at ff_hot with frames 2 to 4 of ``ccca_settle`` (low and high
   summing-node levels):

   .. list-table::
      :header-rows: 1

      * - Change
        - ff_hot
        - ss_cold
      * - none
        - -0.133, 2.167 V
        - excursion 1.105 V in ``ccca_settle``
      * - plate drivers a quarter and an eighth of their width
        - -0.026, 2.127 V and 0.162, 2.090 V
        - not run
      * - reservoirs of 38 and 60 um
        - -0.131, 2.165 V and -0.129, 2.163 V
        - not run
      * - one weak driver per plate (0.42 and 1 um)
        - 0.340, 1.851 V
        - -0.099 V at the opposite edge
      * - the same at L = 0.25 and 0.35 um
        - 0.415, 1.638 V and 0.525, 1.446 V
        - plates cross 3.4 to 4.1 ns after the frame edge, past the 3 ns bound
      * - weak drivers, a three times stronger taper and 30 um phase pfets
        - 0.259, 1.796 V
        - 0.059, 1.395 V

   The reservoirs do not help, because the kick is over before charge reaches them.
   At ss_cold the phase 0 line trailed phase 1 by 0.32 ns on its rising edge, behind
   the chopper's light taper, so the feedback chopper's nfets and pfets switched
   apart and one summing node went below ground at every second edge.

   One weak driver per plate (0.42 and 1 um, L = 0.15 um for a coarse element), one
   of them behind a light inverter of the bit, gave 0.6 ns plate edges at ff_hot and
   1.4 ns at ss_hot. The chop buffer's taper and input stage are three and two times
   wider and the phase pfets 30 um, so the lines stay together. The slower plates
   moved the latest edge at ss_hot to 3.12 ns after the hold opens, so the register
   clock's slow pull-down went from L = 12 to 10.5 um. That arrangement cost six
   MOSFETs an element instead of four, and ``function`` at tt took 47.7 CPU-minutes
   against 39.2 for the netlists before the change (two runs of this session on the
   same machine, neither alone on it), about the 22 % that the added devices are of
   the channel's 585 MOSFETs.

   Each element now has one buffer on its bit that drives the N plate through a
   res_high_po resistor (5 um long for a coarse element, 40 um for a fine one) and
   the P plate through one weak inverter (0.6 and 1.4 um for a coarse element). The
   channel is back to four MOSFETs an element. In ``ccca_settle`` both summing nodes
   now stay at least 119, 96, 88 and 108 mV inside the rails at tt, ss_cold, ss_hot
   and ff_hot (own row ``ccca_sum_junction_margin``), the excursion is 785, 739, 725
   and 855 mV, settling takes 49 to 58 ns, and ``frame_timing`` puts the edges 1.16
   to 2.79 ns after the hold opens at the four corners.

Chop delay
   Copying the CDAC's slow stage gave 3.9 ns at ss_cold behind the heavier chopper
   buffers. L = 4.5 um and a 2.1 um pfet gave 2.1 to 2.7 ns there. The stage is gone
   since the register clock carries the designed delay.

Phase margin judged with hold closed
   ``ccca_loop`` broke the loop only with hold low, where the hold switches are closed
   and the filter's input resistors and hold capacitors load the outputs. The CCCA
   settles with hold high, where only the reservoirs load the demodulated outputs, the
   unity-gain frequency rises from 46 to 68 MHz and the margin fell by 6 to 8.5 deg,
   to 62.4 deg at ss_cold. The bench now breaks the loop in both hold states and
   prints the worse. Reservoirs of 33 um gave 64.7 deg with hold open at ss_cold and
   38 um (about 2.9 pF) 66.9 deg. Settling grew to about 51 ns at ss_cold, against
   250 ns, and the noise at ss_hot stayed at 17.6 nV/rtHz.

Element wells missing from the netlist
   Each pfet of the summing-node bias element sits in its own n-well on a summing or
   inner node, and that well's junction to the substrate leaks about 1.9e-13 A at
   85 C. No netlist held it. Magic extracts no n-well diode, so LVS refuses it in the
   schematic, and signoff refuses it in the named netlist, which it matches against
   the schematic. The layout script lists each well's drawn size (3.96 x 2.26 um) and
   ``scripts/ccca_extracted.tcl`` writes the wells as the kit's pd2nw diodes into
   ``build/extracted/gostrel_ccca_wells.spice``, which ``ccca_offset`` includes. At
   ss_hot the wells move the summing nodes' common mode from -4.6 to -22.6 mV against
   the raw outputs, and the tail margin from 83.6 to 69.8 mV.

Noise above the limit at 85 C
   The pair had 400 uA of the 750 uA, and the CMFB share of the sinks at L = 2 um gave
   23 % of the noise, mostly flicker (22.3 nV/rtHz at ss_hot, 22.7 at ff_hot). The
   tail now carries 540 uA into a pair at L = 0.25 um, which keeps the summing node
   light, and the sinks carry about 31 uA at L = 4 um. ``ccca_noise`` reads 12.5, 11.6,
   15.8 and 14.9 nV/rtHz at tt, ss_cold, ss_hot and ff_hot. At tt the input pair gives
   53 % of the noise power, the folding sources 19 %, the CMFB sinks 11 %, the
   switches 11 % and the fixed sinks 5 %.

CMFB margin lost with the smaller sink share
   A 19 uA share at L = 2 um left 43 deg at ff_hot and no unity crossing at ss_cold.
   The share at W = 19.2, L = 4 um, with its diode scaled the same way, gives 73 to
   106 deg.

Tail in triode at ss_cold
   A 560 uA tail in W = 84 um had -19 mV of vds - vdsat. The reference diode and every
   mirror copied from it are twice as wide, which leaves +33 mV at ss_cold and +16 mV
   at ss_hot. The margin is thin; the CMFB note below gives it under mismatch.

Offset bench bounded by gmin
   At gmin = 1e-15 S the ss_cold bias element (6e-15 S) was still set by the gmin on
   each junction. ``ccca_offset`` runs at gmin = 1e-18 S and prints the element's
   conductance beside the junction leakage. With its operating point forced to fail,
   ngspice fell back to a transient one and printed a passing offset, so the bench
   prints 1000 mV when the summing-node and raw-output offsets disagree by more than
   1 mV.

Summing-node check at the limit of the operating point
   At ss_cold the bias element conducts about 6e-15 S, twelve decades below the
   OTA's conductances. ``make mismatch`` found 14 of 30 ``ccca_offset`` samples at
   ss_cold on commit 32ba1ff with the summing nodes 1.0 to 1.86 mV from the raw
   outputs, against the bench's 1 mV check, and 13 of 30 (up to 2.59 mV) on a2d4b7e
   with the new reset switches. The figure depends on the solver: the first of those
   samples reads 1.46 mV with ngspice's sparse solver and 0.45 mV with KLU on the
   same deck. The check stays as it is, the misses stand on the pending list, and the
   nominal ss_cold run in CI reads 0.84 mV.

   With the four-stage element (commit 6b0523d) 20 of 30 samples trip, up to
   6.79 mV, and the nominal ss_cold run reads 0.95 mV, of which the reset switches'
   junction leakage over the element's conductance accounts for 0.85 mV. The worst
   sample's operating point is not a solution: an inner node of the element sits
   0.34 V below both its ends while the first device drives 1e-11 A into it.
   Tighter tolerances (reltol 1e-9, abstol 1e-24) with KLU moved it to 4.5 mV, and
   with ammeters in the element the same tolerances made gmin stepping, source
   stepping and the transient operating point fail; more gmin or source steps and
   nodesets at VCM on the inner nodes did not help. The three inner nodes a side,
   each held by about 2e-14 S at ss_cold, carry currents near 1e-17 A, far below
   ngspice's default abstol of 1e-12 A, and leave the solver more states to miss
   than the old midpoint did. ``make crossed-corners`` meets the same limit at ss,
   -20 C, 1.98 V (3.83 mV, 0.40 mV with the old element), and at the tight
   tolerances its operating point fails outright.

Gain at ss_cold after the element change
   The local CI run on commit 6b0523d reads the gain at +0.5 FS as -0.72 % at
   ss_cold, against -0.52 % before the four-stage element; tt, ss_hot and ff_hot
   moved by 0.03 %. The whole-channel decks start from zero (uic), and at ss_cold
   the element's inner nodes take seconds to rise to the summing node's level.
   While they sit low, the devices next to the summing node and the far plate
   conduct in diode mode, which the old pair, with its midpoint below both ends,
   did not. Whether that explains the 0.2 % was not run down: an ``.ic`` on the
   inner nodes stopped ngspice at the kit's parameter check of a bias pfet (Pclm
   negative at ss, -20 C), and the deck was left as it is.

Summing-node bias rectified the chop-edge kicks
   With full scale held, each summing node swings from about 0.87 V to 1.83 V at one
   chop edge and to 0.07 V at the next. In the old element an upward kick
   forward-biased the summing node's p+ drain into the shared well, and only the
   zero-bias channel current came back. Each device's well now sits on its own outer
   terminal, so kicks of either sign reverse-bias every well junction. The walk bench
   accelerates the walk with a threshold shift of the bias devices, which also speeds
   their return path, so it cannot show a walk set by forward-biased junctions. A
   scratch run of the old element in the same bench drifted only 1.1 mV.

Summing-node walk measured per chop period
   ``ccca_charge`` holds full scale for six chop periods without speeding up the bias
   element, and integrates over the last period the charge that the reset switches
   and the element's inner device deliver into each summing node, from the devices'
   own currents. Probe devices with ammeters check each current's sign at the
   operating point. Each chop-edge kick takes a summing node about 0.25 V above VDD at
   ss_hot (1.87 V) and 0.26 V below ground. Above VDD the lvt reset pfet, its gate at
   VDD, conducted: the net charge was -0.095 fC per period on sump at ss_hot,
   -0.044 fC at tt and -1.60 fC at ff_hot, where the element itself rectified
   -1.13 fC. The element's
   small-signal conductance (6e-15 S at ss_cold to 6.5e-9 S at ff_hot) cannot return
   that. Replicas of the paths, driven at common-mode offsets from -250 to +100 mV, put
   the settled common mode at -170 mV (tt), -89 mV (ss_cold), -171 mV (ss_hot) and
   -195 mV (ff_hot), beyond the tail's room at ss_hot. The well ties of the element,
   above, kept only its own junctions reverse-biased, not the reset switches' on the
   same node. These figures are from the CCCA of commit 66c21da.

   Fix, first attempt: the reset pfets are hvt and the reset nfets standard
   threshold, so the kicks no longer open their channels. On commit 32ba1ff with
   that change, the charge per period on sump reads -0.0018 fC at ss_hot, +0.0035 fC
   at tt, +0.0089 fC at ss_cold and -1.135 fC at ff_hot, almost all of it the element's
   own. At ff_hot, where the element settles within the run, the summing nodes settle
   192 mV low, which the tail's 305 mV of room there still covers. At the other
   corners the element's midpoint moves over seconds, so the bench can bound its share
   only by its full capacity either way, and that bound does not cross zero between
   -250 and +100 mV: the bench prints 1000 there. The row ``ccca_walk_settled``
   stands on the pending list with one attempt recorded.

   Cause, found next: a record of the summing node, the raw output and the gain
   capacitor's far plate in ``ccca_charge`` at tt (scratch run on commit ec2bf95)
   shows that the element sees the chopped output as well as the kicks. With full
   scale held the summing node sits at 0.88 V while the raw output alternates
   between 1.33 and 0.43 V from frame to frame, so the element carries about
   0.45 V either way at the chop rate. Its midpoint is pulled down hard through
   whichever device has its drain more than a threshold above its gate, and pulled
   up only by the devices' zero-bias leakage, so it follows the lower terminal and
   passes charge from the upper terminal to the lower one in every half period.
   That charge saturates a few thermal voltages from zero, so a common-mode offset
   barely changes it, and the walk stops only where one half period leaves
   saturation. An element-only scratch study replayed those waveforms at ff,
   85 C for 20 chop periods: the pair between summing node and raw output passed
   -1.06 fC per period at zero offset and only 0.6 fC less over -300 to +200 mV, and
   the same pair across the gain capacitor, where the kicks do not reach it, passed
   -1.07 fC. A pair with the gates on the midpoint in parallel cancelled the pumping
   to a crossing at -16 mV with 1.2 fC/V of slope, which the matching of the two
   pumps' zero-bias currents would move by tens of millivolts. Four stages of
   anti-parallel diode-connected pfets crossed at -1 mV with 86 fC/V, six stages at
   -0.5 mV.

   The kick itself stays. The gain capacitor (4.8 pF) must take about 4.3 pC at each
   chop edge with full scale held, which the 1.5 pF reservoirs cannot give, so its
   far plate follows the summing node up while the plates flip (1.33 to 2.40 V at
   tt) and the OTA delivers the charge over about 40 ns. In that run the plates
   flipped 2.45 to 2.56 ns after the frame edge and the choppers 2.65 to 2.95 ns, so
   closer alignment would not remove that charge.

   Fix, second attempt: each summing node returns to its own gain capacitor's far
   plate, which sits at the raw output at DC through the two choppers, through four
   stages of anti-parallel diode-connected lvt pfets (W 0.42 um, L 2 um), each
   device in a well on its own gate terminal. Across the gain capacitor the element
   sees a monotone step from -0.45 to +0.45 V with at most 20 mV of overshoot (tt),
   each stage is odd and has no floating node of its own, and an offset returns
   charge growing as exp(x/(4 n UT)). Its zero-bias conductance is the old pair's
   (1.7e-11 S at tt, 6.1e-15 S at ss_cold, 6.5e-9 S at ff_hot). At full scale it
   passes about 7.3 fC per half period at ff_hot in the element study, 0.17 % of the
   signal charge, and its shot noise, through four stages and C_GAIN at 384 kHz,
   adds an estimated 3.6 nV/rtHz referred to the DAC there, 17.6 to about 17.9
   nV/rtHz in quadrature; ``ccca_noise`` does not see it, because its operating
   point leaves the element at zero bias.

   ``ccca_charge`` now follows the element with replicas that carry every coupling
   the extraction gives its inner nodes, sped up by a threshold shift of their
   devices to settle within the run (630 times at tt, 1.0e6 at ss_cold, 315 at
   ss_hot, 3.2 at ff_hot, from the conductance at the operating point) and scaled
   back by that factor. A replica at the kit's threshold matches the element's own
   charge in the last period within 1.7 % of the larger side's at every corner.
   The replica check now runs at every corner, against the larger side's charge
   (10 %), because at tt one side's element charge sits near zero (it read 38 % of
   that side's own); before, it ran only where the element had settled, which was
   ff_hot alone, against each side's own (25 %). The switches' repeat check stays
   as it was, 2 % of their net charge. At six chop periods it tripped at tt (3.0 %,
   the kicks still moving by 0.43 mV between periods), so the bench holds full
   scale for eight, where it reads 0.016 % at tt and the kicks repeat within
   0.4 mV at every corner. In the element study at ff, 85 C, a twentyfold speed-up
   moved the crossing from -1.1 to -0.05 mV. With eight chop periods the settled
   walk reads -2.68 mV (tt), -2.89 mV (ss_cold), -4.18 mV (ss_hot) and -1.76 mV
   (ff_hot), against 10 mV, and the row is met; six periods gave -2.68, -2.88,
   -4.19 and -1.89 mV. Not run under the kit's mismatch, because each replica would
   draw its own: in the element study one first-stage device shifted by 6 mV (about
   one sigma) moved the crossing by 1.7 mV at ff, 85 C, about 5 mV for all eight
   devices by a root-sum-square estimate.

Cascodes out of saturation at code 1.125
   With the new currents the cascode bias diodes ran at 2.5 to 3 times the cascodes'
   current density, so the nmos cascode had -20 mV at ss_cold and the pmos cascode
   -60 mV at ff_hot. Diodes at the cascodes' density and wider sink and source
   references leave +16.4 mV (ss_cold) and +19.5 mV (ff_hot) in ``ccca_swing``.

Output stage out of room at 1.62 V and 85 C
   On the extracted CCCA, ``ccca_swing`` read -37.5 mV at ss_hot: the nmos cascode left
   saturation on the low side while the sink below it kept 50 mV spare. At 1.62 V the
   held swing of 0.91 V plus four saturation voltages (source 0.24 V, pmos cascode
   0.10 V, nmos cascode 0.08 V, sink 0.22 V) left 28 mV for all margins together, and
   the CMFB put the output common mode 37 mV below VCM at ss_hot and 83 mV above it at
   ff, 85 C, 1.62 V. That error is the spread of the folding branch current (32 to
   62 uA over the corners) divided by the CMFB's transconductance.

   Fix: the reference diode and every mirror of it are twice as wide, which halves
   their overdrive (sink 0.16 V, tail 0.13 V); the folding sources and their reference
   are 1.5 times as wide (0.21 V); the pmos cascodes and their bias diode are twice as
   wide. Both cascode bias references were retuned so the sources and sinks keep 20 to
   30 mV at their worst frame end, and a fixed sink share of about 23 uA moves the
   output common mode to 0.77 V at ss_hot, nearer the middle of the window that the
   pmos side leaves. Scratch sweeps of the two bias references and the fixed share over
   tt, ss_cold, ss_hot, ff_hot, ff at 85 C and 1.62 V, and ss at 85 C with low R and C
   set the sizes. The bench now also judges the sources and sinks. On the extracted
   CCCA (commit 66c21da, ``signoff sim``) the least margin is 41.5, 41.5, 21.4 and
   28.7 mV at tt, ss_cold, ss_hot and ff_hot. The costs: ``ccca_noise`` rose to 13.7,
   12.1, 17.0 and 16.4 nV/rtHz, since the wider sources have more transconductance at
   the same current, and the drawn CCCA grew to 1.05e5 um2. ``ccca_settle`` fell to 30
   to 40 ns, and the input pair's tail kept 66 mV in ``ccca_walk`` at ss_hot (20 mV
   before).

Output common mode under mismatch
   The fix above leaned on the CMFB's error to hold the output common mode low. Under
   mismatch that error moved with a sigma of 24 mV at ss_cold: the folding branch
   carries the difference of a 320 uA source and half a 540 uA tail, so a 2 % error
   in any of the three reference mirrors moves it by 6 to 8 uA, and the CMFB turned
   each microampere into about 3 mV. ``make mismatch`` found the tail in triode in 2
   of 30 ``ccca_offset`` samples at ss_cold (-13.2 mV), and 10 samples of
   ``ccca_swing`` at ss_hot read -9.1 to 27.1 mV. In one ss_cold sample the fixed
   sink share alone exceeded the branch current, so the CMFB share was off and the
   common mode sat 71 mV low.

   Fix: a fixed 18 uA sink at the CMFB mirror's input takes most of the amplifier
   current from its diode, so the sinks see three times the diode's current and the
   common-mode transconductance is about four times larger. The CMFB share now
   carries most of the sink current and the fixed share only about 8 uA, so the
   share never runs out. The output common mode is set on purpose instead: the
   sensing transistor of the CMFB pair is 1.6 times as wide as its partner, which
   puts the common mode 6 to 24 mV below VCM (``ccca_offset``, tt to ss_cold). The
   CMFB shares run at L = 2 um so their gates do not slow the faster common-mode
   loop. With ten mismatch samples (``signoff sim --samples 10``, extracted CCCA),
   the ss_cold common-mode error spans -41.6 to -10.7 mV, the tail keeps 46 to 69 mV,
   and ``ccca_swing`` at ss_hot reads 15.5 to 33.0 mV. The common-mode loop crosses
   unity at 7 to 9 MHz with 66 to 72 deg, and ``ccca_noise`` rose to 14.3, 13.1, 17.6
   and 17.2 nV/rtHz at tt, ss_cold, ss_hot and ff_hot from the shorter shares.

First planted fault not caught
   Crossing each bias element to the other side's raw output makes the DC feedback
   positive, but the operating point finds the unstable balance and the offset reads
   -4.96 mV. The next planted slip returned both bias elements to VCM instead.

Planted CCCA fault refused once the CCCA was drawn
   The planted slip that returned both bias elements to VCM changed only the CCCA's
   schematic. Once the channel simulates the drawn CCCA, signoff refuses the patched
   copy's netlist as no extraction of the layout before any row runs, so the fault
   could not turn a row from pass to fail. The planted circuit fault for a block bench
   is now in the bias, whose start-up device's gate is moved to the buffered
   power-down line. ``bias_startup`` then reads 30 us at tt, ss_cold and ss_hot and
   6.5 us at ff_hot against its 5 us.

Loop filter and triangle amplifier
----------------------------------

First-stage loads in triode
   Small pfet loads (W = 2, L = 4 um) needed 1.3 V of source-gate voltage, so the
   first stage gave 18 dB. Wider and longer loads (W = 20, L = 4 um) fixed it.

CMFB phase margin of 8 deg
   The CMFB drove all six load gates, about 4 pF, which put a pole near 3 MHz. The
   CMFB now controls a third of the load and has 76 to 83 deg.

Integrator 2 unstable with a series R_z
   R_z and the amplifier's 1.3 pF input capacitance made a pole near 200 kHz and left
   15 deg. The zero now comes from a feedforward capacitor from integrator 1's output
   to integrator 2's input, at R2 times Cff, with a high-frequency gain of Cff/C2.

Filter stability on a hand copy
   ``filter_loop`` copied the filter network by hand and tied the feedforward
   capacitor's far end to VCM. In the product it hangs on integrator 2's input, which
   amplifier 2 does not hold near its 35 to 40 MHz crossover. The filter and the
   triangle now hold their networks as subcircuits of their own, and the bench breaks
   each loop on them with the product comparators as load. Integrator 1 reads
   77.9 deg at tt (72.6 on the copy) and 68.7 deg at ss_cold. An operating point that
   had fallen back to a transient put an output 0.89 V off VCM, so the bench fails
   when any amplifier output is more than 50 mV from VCM.

Loop break read wrong gains
   Voltage injection alone misread the loop gain where high-impedance networks drive
   the 1.3 pF input. ``filter_loop`` combines voltage and current injection.

Margin short with the feedforward load
   Integrator 1's margin fell to 27 deg. A 2 pF Miller capacitor, a 4.9 kOhm nulling
   resistor and a W = 60, L = 1 um output device restore it.

CDAC, comparator and bridge
---------------------------

CDAC delay spread
   Standard-threshold long devices varied 2.55 times over the corners (3.27 ns at
   ss_cold, 1.28 ns at ff_hot). A long lvt delay stage cut the spread to 1.6 to 2 times.

CDAC edges and skew
   One sharpening inverter after the slow node gave 230 to 340 ps edges. Two stages
   give 104 ps at tt and 160 ps at ss_cold. Sizing the splitter like the buffer cut
   the P to N skew to 33 ps at tt.

The kit's mult parameter does not multiply
   The kit's MOSFET subcircuits use ``mult`` only to scale their mismatch terms and
   never pass it to the device, so a switch written with ``mult=60`` acted as one
   5 um device (170 Ohm). Parallel units use the instance multiplier ``m``, and a
   merged unit that needs the mismatch of N separate units carries ``m=N mult=N``.

Bridge dead time
   Skewed sensing inverters alone gave 0.46 to 0.58 ns. A long lvt device on the
   turn-off edge of each sensing inverter gives 1.2 to 2.25 ns over the corners.

Comparator at full scale under mismatch
   At sf and -20 C the comparator's summing-node diodes and gain-stage mirrors, standard
   pfets, needed about 1.26 V for 10 uA, so the n pair that works at the high common
   mode ran in triode and 15 of 30 mismatch samples never switched at full scale.
   Low-threshold pfets of the same size put the summing nodes at 0.81 V. All 30 samples
   then hold (worst 4.40 ns rise, 5.09 ns fall), and at tt the full-scale delays
   fall from 2.90 / 2.50 to 2.05 / 1.51 ns.

Power-down current read during start-up
   The first cut averaged the first 3 us after a ``uic`` start, which counted the
   charging of floating nodes. The bench now starts from the operating point, runs
   1 s with Gear integration (the trapezoidal rule rang at 20 ms steps) and fails
   unless two late windows agree within 0.1 %. It read 154 uA at ff_hot, 103 uA of it
   in the bridge's high-side switches and 46 uA in the CDAC drivers, and 147 uA in
   the local CI run on commit 2472f04.

Power-down current by block
   ``power_down_split`` puts each block on its own supply in the power-down state and
   adds up to the whole channel's figure within 0.01 % (113.1 uA at ff_hot, 1.68 uA at
   tt, on commit fe710c9). At ff_hot 102.9 uA is channel leakage of the bridge's two
   high-side pfets, whose gates are fully off, and the earlier 46 uA in the CDAC's
   plate drivers is down to 3.5 uA. Open: the stretch row of 1 uA needs a supply
   switch or another switch device in the bridge. At tt 1.37 uA of the 1.68 uA is the
   triangle's amplifier, because nothing holds its first stage in power-down, so the
   output pfet's gate floats near 1.4 V and leaks through the DC-holding resistors and
   R_T into the clock buffer that holds its input low. A pull-up on that gate in
   power-down would remove it, and was not built.

Comparator input range
   At a full-scale crossing one input pair sits near VCM + 0.36 V and the other near
   VCM - 0.36 V, so no single-polarity pair covers both at ss_cold. The comparator has
   n and p pairs, with the p-pair currents folded onto the n-pair loads.

Real-number model
-----------------

Class-D loop transfer without a DC path
   The filter's transfer from the bridge inputs to its outputs needs an operating
   point, and two integrators rail open-loop. An inductor from the outputs back to the
   bridge inputs also closed the common mode, and the operating point settled with
   every amplifier off; nodesets did not help. Each integrating capacitor in
   ``benches/model_loop.sp`` now carries 1 MH in series with 10 MOhm across it, and
   the bench checks that the transfer from the CCCA to the bridge reads R_fb/R_in
   (1.6000 at every corner).

CCCA staircase drifting with the chopper stopped
   With the chopper stopped, the summing-node bias element passes DC while a code is
   held, and at ff_hot it moved the output by 0.32 % of full scale over about 2 us.
   Each code of ``benches/model_ccca_transfer.sp`` is now followed by idle, and the
   offset that idle reads is subtracted.

CCCA curvature from the chopper stopped
   The model's cubic first came from the CCCA's levels with the chopper stopped, which
   bend by 0.04 % of full scale at tt. The running CCCA loses a dip after each chop
   edge that grows much faster than the code (see Chop-edge dip is slew), and the
   model read -84.2 dB of THD+N at tt where the full-scale record implies about
   -58.6 dB. In ``benches/model_ccca_transfer.sp`` each code now holds for a second
   slot of ten MCLK cycles, which opens with a hold and a chop edge, and the bench
   prints the area between the output and its settled level from that hold on. Swapping
   the two sides turns the edge into phase 1 at one code into the edge into phase 0 at
   the opposite code, so a frame of phase 0 holds the static level less the opposite
   code's area over one frame, and the cubic is fitted to those frame means. On
   a33cf99, before the feedback chopper's change, they read -1.156 % of full scale at
   +FS and +1.195 % at -FS at tt, against -1.16 % and +1.05 % in the full-scale record,
   with a cubic of -0.931 %. The bench fails if the output
   still moves by 0.05 % of full scale in the last 80 ns of a slot, or if the chop edge
   moves the settled output by 1 %, which a stuck output chopper would. The deck's
   slots were cut from 14 to 10 MCLK cycles, which left the tt cubic at -0.931 %
   (-0.934 % with 14), and the deck takes 107.3 CPU-seconds at tt against 88.7 before
   (``signoff sim`` of the ``model`` bench on a33cf99 and 2e65bf1).

Agreement window moved with the time-step cap
   The agreement's transistor window moved 0.20 % of full scale in its last frame at
   ss_cold and 0.09 % at tt, downward, where the bound is 0.08 %. Bias, VCM, the
   CCCA's common mode and its hold capacitors had settled within 0.02 mV, and a reset
   of the logic's 8 frames instead of the deck's 2 read the same mean within 0.01 mV.
   What moved was the first integrator: at a fixed phase its output jumped by 3 to
   8 mV from one chop period to the next, with no trend, 30 us after the code too. The
   5 ns step cap left that much step error at the PWM edges. On a scratch copy at
   ss_cold the last-frame change read 0.083 % rms (0.22 % at most) with the 5 ns cap,
   0.054 % with 2 ns, 0.020 % with 1 ns and 0.020 % with 0.5 ns, and tighter reltol
   and trtol at the 5 ns cap did not help unless both were tightened, at 3.6 times the
   CPU time of the 1 ns cap. At ss_hot the window one frame earlier also held the
   tail of the code step (a time constant of about 0.65 us). The deck now caps the
   step at 1 ns and opens its window one frame later, and the bench fails where the
   window moves by more than 0.08 %. It reads +0.022, +0.018, +0.034 and -0.007 % at
   tt, ss_cold, ss_hot and ff_hot, and the agreement +0.070, +0.306, +0.075 and
   -0.085 % (``signoff sim`` of ``agreement`` on commit 2fdf855 with the mended deck).
   The deck takes about 80 CPU-seconds a corner on a quiet machine, twice as long as
   before. The whole-channel decks keep the 5 ns cap, so their window means may carry
   the same frame-to-frame noise (see the pending list).

Amplifier bandwidth as printed by opamp_ac
   ``opamp_ac`` prints the gain times frequency at 1 MHz as its gain-bandwidth; the
   loaded open-loop gain crosses 0 dB near 101 MHz. The model takes the 1 MHz product
   for its single pole, which is the figure that sets the integrators' response in
   the audio band and near the loop's crossover.

Measure with td found an edge before td
   At ff_hot ``meas ... when ... td=`` returned an edge before td. The model's decks
   search with from and to instead.

Model run time
   Under Icarus each 15 ms run of the model took about 2 CPU-minutes, and the model,
   its fault and the agreement bench added about 70 CPU-minutes to CI. The model is
   now built with Verilator 5 once per bench run (23 to 27 CPU-seconds), and a 15 ms
   run takes about 4.5 CPU-seconds with its record of every step (755,201 lines,
   35 MB). Reading and analysing that record takes another 1.5 to 2.2 CPU-seconds.
   Verilator has two states, so the logic's outputs cannot be tested for unknowns
   before the first register clock. The model checks instead that power-down holds the
   logic in reset from the first step.

Noise drawn once
   The first Verilator build read 108.4 dB of dynamic range at tt, with noise on or
   off alike. Verilator 5.046 took the seed of ``$dist_normal`` as an output only and
   made it a local variable that starts at zero in every step, so every step drew the
   same three samples and the noise became a fixed offset. The build turns that
   optimisation off (``-fno-localize``), and a test compares the output noise of the
   tt case with its four densities. Both simulators then draw the same sequence, and
   dynamic range, tone level and noise at -60 dBFS came out as under Icarus (92.84 dB,
   -60.025 dBFS and 212.6 nV/rtHz at tt). Unrolled, the loops of the filter's matrix
   exponential wrote 4 MB of C++ and doubled the build time, so they are left rolled,
   which leaves the records unchanged bit for bit.

THD+N and the record's window phase
   Under Icarus the model took one more step at time zero, because MCLK's change from
   unknown to 0 counted as a falling edge. The record then held the output averaged
   over each triangle period, and that step moved the averaging windows against the
   triangle. THD+N at -3 dBFS at tt went from -76.39 dB under Icarus to -82.07 dB under
   Verilator, with the same noise and the same dynamic range. A mean over each period,
   taken at the triangle rate, folds the PWM's sidebands onto the audio harmonics by an
   amount that depends on where the windows fall, and the ten phases of one run read
   -76.2 to -83.4 dB.

   The record now holds the output's mean over every MCLK step, and the spectrum,
   A-weighting and band are taken at 49.92 MHz with the same 76.2 Hz bins and the same
   2 ms discarded. At tt THD+N reads -84.22 dB, with the third harmonic at -86.5 dB and
   the others at -97.8 dB or below, and at ss_cold, ss_hot and ff_hot it reads -87.40,
   -81.79 and -84.88 dB. Period means on the same parameter files read -82.07, -81.55,
   -79.06 and -82.58 dB at the four corners. Moving the power-down release by one to
   nine steps or the analysed window by three or seven steps changed neither THD+N nor
   the dynamic range by more than 0.01 dB at tt, and moving the comparator delay by
   -0.1 to +0.75 of a step changed THD+N by at most 0.03 dB. The held-code window means
   moved by less than 1e-8 % of full scale. A test of naturally sampled PWM with a
   -80 dB third harmonic reads -80.00 dB from step means at every carrier phase it
   tries, and -67.8 dB from period means at some of them.

   Step means still fold what lies near multiples of 49.92 MHz. On open-loop PWM whose
   triangle vertices fall inside a step, they read about -91 dB for a pure tone at
   -3 dBFS. A trial build that also recorded each step's first moment, and so gave the
   output through a triangular window two steps wide that hardly folds at all, read
   -83.3 to -84.1 dB at tt as the comparator delay moved. The model's loop filter
   integrates the bridge output's step mean, so the loop corrects the step means,
   aliases included, and the windowed output shows the error of the model's own step
   instead. The record therefore keeps the step means.

CCCA layout
-----------

Split gates
   Short-channel fingers got gate contacts alternately top and bottom, and only the
   top ones were joined, so LVS saw 47 nfet_01v8_lvt against 19. A bottom strap is
   joined to the top one on metal2 outside the ring.

Width rounding
   Tcl's integer division (215/20 = 10) drew the folding sources at W = 200 against
   215. Finger widths are computed in floating point.

Ports off their metal
   On single-track nets (chop, hold, reset, vcm) the label sat off the short metal4
   column, and on the summing and output nets it landed on a via4 that Magic moved. Each
   column has a minimum length and its label near the foot.

Paint in the wrong cell
   Generating a device mid-script switched Magic's edit cell, so later paint went into
   a capacitor cell. The script restores the edit cell after each generation.

Magic's via1 rule
   Magic reported 3,040 via1 errors that KLayout did not, because the via box is wider
   than a 0.23 um strip. Each via1 has a metal1 pad 0.03 um longer.

MIM spacing and top-plate vias
   The kit unit's metal3 reaches its bottom-contact strip (capm.2b, capm.11, met3.2),
   so the column pitch is 9.4 um. A via4 on the top-plate contact cut the contact, so
   a metal4 extension off the plate carries it.

Tap ring against the pfet wells
   The ring sat too close to the pfet wells (tap.11, difftap.3, nsdm.2) and left li.5
   errors at its corners. It has a 1.2 um margin and a wider li ring.

Extracted gain 2.3 % low
   Magic extracts 109 fF from each summing node to its gain bus, 1.7 fF for each unit
   beside the MIM model, mostly the metal4 top-plate contact over the metal3 bottom
   plate. Against schematic input capacitors the CCCA's own gain row read -2.6 % at tt.
   The undrawn CDAC units and the gain bench's input units now carry the same estimate,
   so the ratio is compared like for like, and ``ccca_gain`` reads -0.33 % at tt and
   -0.41 % at ff_hot on the extracted layout.

Run records
-----------

These records moved here from the README as the channel grew. Each names its commit
and run, and none of them is repeated by CI.

Whole-channel CPU time in CI
   The decks add KLU, loose truncation and convergence tolerances and a 5 ns step cap
   (``benches/channel_speed.inc``), and each prints its CPU time as ``cpu_minutes``.
   Device bypass would save about a third more, but it loses charge on the CCCA's
   floating summing nodes (see Device bypass broke charge conservation). In the
   local CI run on commit 72cf695 (a clean clone, empty HOME, sixteen sign-off runs
   started on the eight cores) the whole-channel runs took:

   ==========  ==========  ======  =======  ======  ======
   Run         Simulated   tt      ss_cold  ss_hot  ff_hot
   ==========  ==========  ======  =======  ======  ======
   function    42.1 us     38.1    38.0     36.1    35.3
   wake        36.2 us     33.1    31.2     29.8    28.6
   ==========  ==========  ======  =======  ======  ======

   The three mismatch samples of ``wake`` took 30.1 to 33.6 CPU-minutes each. That
   run took 65 min 34 s, of which the channel's sign-off took 59 min 48 s and its
   planted faults 3 min 12 s. The run on 944285c, with the same whole-channel
   netlists, took 58 min 56 s, with ``function`` at 34.7, 33.7, 32.6 and 30.9 and
   ``wake`` at 29.6, 28.7, 27.4 and 26.3 CPU-minutes, so the same runs took 9 to 14 %
   more CPU time in the later run. The model bench's CCCA deck, which takes each code
   through a chop edge, adds about 20 CPU-seconds to each of its twelve runs. The run
   on 8293431 took 81 min 54 s, and the one on 8d4e82c, before the kick repair,
   48 min 38 s. The kick repair's slower plate edges, plate resistors and larger
   reservoirs made each whole-channel run 24 to 35 % longer. Under Icarus the model,
   its fault and the agreement bench took about 70 CPU-minutes, and under Verilator
   the model takes about 40 CPU-seconds a corner. Sign-off starts twice as many runs
   as there are cores, so the mismatch samples start in the first seven minutes
   instead of after 23.

Whole-channel CPU time depends on the machine
   On commit 03cf7c4, beside two to four other single-thread jobs, ``signoff sim`` of
   ``function`` at tt took 9.83 CPU-minutes for 42.1 us and of ``wake`` at tt 8.13
   for 36.2 us, with exactly the figures of the CI run on 72cf695. In the local CI run
   on 50b2f4f, with sixteen runs on the eight cores and the same whole-channel
   netlists, ``function`` took 13.41, 12.31, 12.02 and 11.92 CPU-minutes at tt,
   ss_cold, ss_hot and ff_hot, ``wake`` 11.47, 10.82, 11.00 and 10.07, and the three
   mismatch samples of ``wake`` 10.42 to 11.40, where the run on 72cf695 had taken 28.6
   to 38.1. The whole CI run took 26 min 3 s and 175.2 CPU-minutes. The machine of
   this run is therefore about three times as fast as that of the run on 72cf695,
   and sixteen runs on its eight cores cost each run about 40 % more CPU time than a
   light load. At 12.7 CPU-minutes per 40 us at tt, ``function`` meets the budget of
   15 here, and would not on the earlier machine.

Held +0.5 FS at default tolerances
   ``make accuracy`` runs the held +0.5 FS (``hold``, 22.4 us) with the decks'
   options and again at ngspice's default tolerances with a 1 ns step cap. On commit
   f229fe8 at tt the settled 26-period window reads 716.53 mV with the options and
   716.14 mV at the defaults, 0.39 mV or 0.027 % of full scale apart.

Full scale at +FS, -FS and code 1.125
   The second part of ``make full-scale`` was last run on commit e24af34 at tt
   (27.7 CPU-minutes for 42.1 us):

   ==========  ==========  ===========  ===========  ====================
   Level       Expected    Window mean  Error        Moved in last frame
   ==========  ==========  ===========  ===========  ====================
   -FS         -1440.0 mV  -1430.4 mV   +0.66 % FS   +0.004 % FS
   +FS         1440.0 mV   1429.4 mV    -0.74 % FS   +0.032 % FS
   code 1.125  1620.0 mV   1604.9 mV    -1.05 % FS   -0.148 % FS
   ==========  ==========  ===========  ===========  ====================

   Code 1.125 follows +FS, because stepped straight from -FS the bridge clips at
   100 % duty for two frames and the level is still moving in its window (see Full
   scale clips after a step from -FS). The eight-level run on dd78853 took
   79.9 CPU-minutes at tt, and its levels are in the datasheet.

Planted faults
   Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a copy
   of the project. The missing via on one C_GAIN top-plate strap
   (``signoff/ccca.toml``) is caught by LVS. The start-up device of the bias wired to
   the buffered power-down line makes ``bias_startup`` read 30 us at tt, ss_cold and
   ss_hot and 6.5 us at ff_hot. The loop filter's feedforward capacitor drawn with
   two units a side instead of seven moves the filter zero from about 240 kHz to
   830 kHz, and the model's class-D loop phase margin falls to 22.4, 25.3, 25.7 and
   19.1 deg at tt, ss_cold, ss_hot and ff_hot against the 45 deg row (``signoff sim``
   on a patched copy of the netlists before the CDAC and reservoir changes, which the
   loop margin does not depend on). The coarse rotation wrapping from element 30
   leaves element 31 on its loaded state for the whole frame with the line count still
   right, and the logic bench reports 4516 failures on it (first: the coarse register
   moved by more than one element in cycle 16).

Block figures at tt
   Each figure is from the schematic at tt (the CCCA with its extracted capacitance),
   printed by ``signoff sim signoff/gostrel.toml BENCH --corner tt`` on the netlists
   of commit 6b0523d for gostrel_ccca, and of 2472f04 or earlier where a block has
   not changed since.

   ========================  ====================  ==========================================
   Block                     Bench                 Figures at tt
   ========================  ====================  ==========================================
   gostrel_clock, cdac       ``frame_timing``      hold opens 1.64 ns after the MCLK pin edge,
                                                   element and chopper edges 1.45 to 1.73 ns
                                                   after the hold, plate edges 77 ps
   gostrel_ccca              ``ccca_offset``       4.9 mV raw offset for 5 mV of pair offset,
                                                   chopper stopped, output common mode 18 mV
                                                   below VCM, tail 179 mV above saturation
   gostrel_opamp             ``opamp_ac``          73.2 dB, 36.3 MHz, 33.6 nV/rtHz at 1 kHz,
                                                   219 uA
   gostrel_triangle          ``triangle_amp``      peak differential 0.496 VDD
   gostrel_comparator        ``comparator_delay``  2.05 ns rising and 1.51 ns falling at full
                                                   scale
   gostrel_bridge            ``bridge_switch``     2.1 Ohm (pfet), 2.0 Ohm (nfet), dead time
                                                   1.3 to 1.5 ns, 71 uA switching
   gostrel_bias              ``bias_start``        10 uA a branch, 0.57 us start-up
   ========================  ====================  ==========================================
