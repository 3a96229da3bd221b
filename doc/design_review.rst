Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it and worked from the specification and the plan alone. A second review of
the plan added R10 to R12. Each row gives the failing case, its severity,
the fix and the test or run that covers it. Runs marked *to come* have not
been made yet; until they are, the fix rests on the runs that are named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A tail held above critical until the falling clock edge grows a
       noise-started zero to the limit, so ones and zeros look alike at a
       decision on that edge.
     - high
     - The comparator is clocked by a strobe from a replica ramp in the
       quench cell, charged by a copy of the ramp current and reset by the
       same clock, about 8 ns after the edge. The plateau is mirrored from
       the constant-gm reference.
     - The receive bench prints the one and zero envelopes and detector
       levels at the strobe at all four corners, with seeded input noise.
       All-zero and all-one runs at each corner are *to come*.
   * - R2
     - A ramp starting from vss crosses critical late and drifts with Vth,
       after the pulse at the slow cold corner.
     - high
     - During reset the tail master shares the ramp current with a diode
       eight times its size, so the tail idles at one ninth of its plateau,
       about a quarter of critical, and the ramp crosses critical about
       2 ns after the edge. The ramp current comes from
       the rppd-referenced constant-gm bias.
     - Pulse-centre sweep from 1 to 8 ns at each corner, *to come* as a
       make target.
   * - R3
     - A uniform binary bank cannot hold the 600 MHz range at the slow
       corners and the 15 MHz step at the fast corner.
     - high
     - Three binary cells and seven graded unary cells behind a decoder of
       kit cells, with a small MIM share of the tank.
     - Tuning bench at all four corners. Mismatch over the top codes at the
       fast corner is *to come*.
   * - R4
     - The detector output cannot reach a PMOS comparator pair at 1.08 V and
       -40 C.
     - high
     - The tank is AC coupled into the detector, whose gates are biased
       below vdd, and the detector drives the comparator pair directly.
     - The detector bench prints min(Vds - Vdsat) of every detector device
       and the offset bench that of the comparator's input pair when its
       drains reach vdd/2, at each corner. The latch and its switches are
       left out because they switch rail to rail by design. The rows
       detector_headroom and comparator_headroom hold both above zero, and
       the receive row runs at ss_1p08V_m40C.
   * - R5
     - The gain budget left out the LNA drain capacitance, so the front end
       falls short of 24 dB.
     - high
     - The LNA drain is tuned by a parallel coil with rppd, and the S2D runs
       near gm/Id = 10 at 5 mA.
     - The gain bench prints the LNA load magnitude at 3.993 GHz and
       gain_db at every corner.
   * - R6
     - Trapezoidal integration at 5 ps reads the oscillator 5 MHz low and gear
       20 MHz low, and the planned benches overran the CI time.
     - high
     - Absolute frequency comes from a 1 ps run around the best code. Steps
       and range come from the 5 ps sweep.
     - Tuning bench. A 1 ps against 0.5 ps run at typical, on the bank
       before its final sizing, agreed within 0.16 MHz; the same at every
       corner and a timed ``signoff run -j 2`` are *to come*.
   * - R7
     - Supply ripple reaches one S2D gate only, so a ripple edge rings the
       tank differentially and can start a zero early.
     - medium
     - Both S2D gates have the same network, the reference one returned to
       vdd like the LNA drain.
     - The receive bench carries the ripple at every corner. A ripple-phase
       sweep in 2 ns steps is *to come* as a make target.
   * - R8
     - The flip-flop samples on the clock edge that also resets the latch.
     - medium
     - An SR latch holds the decision from one strobe to the next, and the
       kit flip-flop samples on the falling clock edge.
     - The receive bench prints the decision's setup and hold margins
       around the falling edge.
   * - R9
     - Power-down leakage of the LNA, the tail and the clocked flip-flop
       passes 5 uA at 1.32 V, 105 C, fast.
     - medium
     - The LNA cascode gate follows en, a footer sits under the tail and
       clk is gated by en at the input.
     - The powerdown bench prints every branch with clk running and
       stopped.
   * - R10
     - With the plateau allowed 20% either way, growth from the crossing
       to one ramp-derived instant spans 4 to 1, wider than the 2 to 4 Np
       window.
     - high
     - The strobe is a separate delay, a replica ramp reset by the clock,
       rather than a level of the tail ramp. The plateau is a fixed mirror
       ratio of the reference current.
     - The receive bench prints the zero's growth from the crossing to the
       strobe at every corner, against the rows strobe_growth_low and
       strobe_growth_high. Both are missed (0.5 Np at ss_1p08V_m40C,
       5.6 Np at ff_1p32V_m40C), so this case is still open, although every
       corner receives 8 of 8 bits.
   * - R11
     - A pre-bias just below critical leaves millivolts of a one in the
       tank at the next edge, and with 20% spread never quenches.
     - high
     - The pre-bias is one ninth of the plateau, set by a device ratio,
       0.3 mA against a critical current of 1.0 mA at typical.
     - The receive bench prints the decay over the low phase at every
       corner, held to at least 9 Np by the row quench_decay.
   * - R12
     - A gain bench with the receiver enabled and clk low measures through a
       pre-biased oscillator, whose regeneration inflates the gain.
     - high
     - Quenched off means zero tail current. The gain bench ties the tail
       gate to vss.
     - The gain bench measures the tail current and prints no gain above
       13 uA, 1% of critical. The row gain_tail_off holds the current too.
