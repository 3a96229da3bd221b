Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the specification and the plan alone. A second review of
the plan added R10 to R12. Each row gives the failing case, its severity,
the fix and the test or run that covers it. Runs marked *to come* have not
been made yet; until they are, the fix rests on the runs that are named.
R13 to R18 come from a review of the first landed design, and D1 to D3 from
the review of the new strobe, which changed the architecture. R19 to R27
come from a review of the specification as built, and T1 to T7 from the
review of the regeneration trim and the wake-up repairs, which changed the
architecture again. W1 is a later finding on the sequencer's RTL. R28 to
R33 concern the second band and the on-chip calibration, which are not
built yet.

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
       All-zero and all-one runs of the short receive deck at each corner
       received every bit (doc/runs, sweep-patterns).
   * - R2
     - A ramp starting from vss crosses critical late and drifts with Vth,
       after the pulse at the slow cold corner.
     - high
     - During reset the tail master shares the ramp current with a diode
       eight times its size, so the tail idles at one ninth of its plateau,
       about a quarter of critical, and the ramp crosses critical about
       2 ns after the edge. The ramp current comes from
       the rppd-referenced constant-gm bias.
     - Pulse-centre sweep from 1 to 8 ns at each corner (doc/runs,
       sweep-pulse). Both bits are right for every centre from 1 to 8 ns
       at tt and both slow corners, and from 1 to 6 ns at ff_1p32V_m40C,
       where the strobe comes at 5.8 ns.
   * - R3
     - A uniform binary bank cannot hold the 600 MHz range at the slow
       corners and the 15 MHz step at the fast corner.
     - high
     - Three binary cells and seven graded unary cells behind a decoder of
       kit cells, with a small MIM share of the tank.
     - Tuning bench at all four corners. Five mismatch samples over codes
       48 to 63 at the fast corner give steps of at most 13.1 MHz (doc/runs,
       sweep-bank-mismatch).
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
       and range come from a 10 ps sweep whose trapezoidal warping is mapped
       back before the best code is chosen.
     - Tuning bench. The best code at 1 ps and at 0.5 ps agrees within
       0.16 MHz at every corner (doc/runs, sweep-tuning-step). The whole
       sign-off took 99.2 minutes on two cores (doc/runs, ci-two-cores).
   * - R7
     - Supply ripple reaches one S2D gate only, so a ripple edge rings the
       tank differentially and can start a zero early.
     - medium
     - Both S2D gates have the same network, the reference one returned to
       vdd like the LNA drain.
     - The receive bench carries the ripple at every corner. The
       ripple-phase sweep in 2 ns steps at tt_1p20V_25C and ss_1p08V_m40C
       received every bit (doc/runs, sweep-ripple).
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
     - The strobe is a separate RC delay reset by the clock, rather than a
       level of the tail ramp. The plateau is a fixed mirror ratio of the
       reference current.
     - The growth bench, with the rows strobe_growth_low and
       strobe_growth_high (see R14). The low side is still open.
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
   * - R13
     - At ff, 1.32 V, 105 C the reference current strobe rose 3.7 ns after
       the edge, so a one whose pulse is centred 4.5 ns after the edge was
       lost.
     - high
     - The strobe is an RC delay of an rppd resistor and a MIM capacitor,
       tripped at 0.6 vdd from an rppd divider, which does not follow the
       reference current.
     - The growth bench prints the strobe delay. The rows strobe_delay
       (four corners) and strobe_delay_fast_hot (ff, 105 C, 1.08 and
       1.32 V) hold it to 5 to 12 ns. The pulse-centre sweep is in
       doc/runs, and a run at fs, 1.08 V, 105 C gives 8.6 ns.
   * - R14
     - The growth of a zero to the strobe spans 0.5 to 5.6 Np over the
       corners.
     - high
     - The strobe no longer follows the reference, and the tail was
       doubled to stay saturated at ss_1p08V_105C. The growth bench gives
       1.14 to 3.61 Np on the drawn core, so the low side is still missed
       at both slow corners (attempts 2 and 3 in the failure log). The
       plateau was set for the high side, which reception needs.
     - The growth bench, a 10 uV carrier kick before the crossing and no
       noise, at every corner, with the rows strobe_growth_high (met) and
       strobe_growth_low (pending).
   * - R15
     - The S2D tail reference's cascode leaves saturation at ff, 1.08 V,
       105 C.
     - medium
     - The cascode has its own gate from a diode and a PMOS copy. The
       reference gives up to 79 uA at ff, 1.32 V, 105 C, which is the
       design case.
     - The gain bench prints the least Vds - Vdsat of the S2D devices,
       held above zero by the rows s2d_headroom and s2d_headroom_fast_hot.
       The detector bench sweeps ib to 80 uA.
   * - R16
     - Power-down was judged at code 32 only, while code 0 leaks more in
       the bank.
     - medium
     - The S2D has an enable that turns off its bias and tail.
     - The powerdown bench runs codes 0 and 63 with clk running and
       stopped and prints the worst (3.89 uA at code 0). The 3.5 uA aim
       is not met.
   * - R17
     - A -10 dBm interferer at 2.4 GHz lifts a zero's detector level to
       within one offset sigma of the threshold.
     - medium
     - The LNA drain is tuned by Ld alone (2 nH, loaded Q near 9), which
       rejects 2.4 GHz by 18.4 dB and 5.8 GHz by 15.1 dB. The detector's
       replica follows the tank's common mode, which the 5.8 GHz tone
       excites. The comparator threshold rose by about 9 mV. The tone
       still moves a zero by more than one offset sigma at tt_1p20V_25C
       and ff_1p32V_m40C, but the zero stays at least four offset sigma
       below the trip point at every corner.
     - Interferer bench at 2.4 and 5.8 GHz at every corner, with the goals
       interferer_margin_* (trip less zero, over the offset sigma).
   * - R18
     - The offset bench fed the detector from an ideal current source.
     - low
     - The offset bench takes ib from the bias cell.
     - Offset bench.
   * - D1
     - The strobe comparator's 2 um PMOS load leaves its pair in triode at
       fs, 1.08 V, 105 C, where a review deck put the strobe at 12.75 ns.
     - high
     - The load was widened to 8 um.
     - The growth bench at the slow corners (9.0 ns) and a run at fs,
       1.08 V, 105 C (8.6 ns, doc/runs).
   * - D2
     - With strobe times that hold over corners, the growth rates still
       span about 5 to 1, so no RC strobe meets the 2 to 4 Np window.
     - high
     - Superseded by the trim (R19). The three recorded attempts stay in
       doc/attempts.
     - Growth bench.
   * - D3
     - With en low the comparator output floats and the strobe sits high,
       and it falls when the reference starts rather than on a clock edge.
     - low
     - The first strobe inverter is a NAND with en.
     - The powerdown bench, whose receiver draws no extra current with the
       strobe low.
   * - R19
     - The regeneration is open loop over PVT. A kicked zero grew 1.18 Np
       to the strobe at ss_1p08V_105C and 3.59 Np at ff_1p32V_m40C, so the
       slow corners lost sensitivity and the fast corner's BER floored on
       noise-started zeros.
     - high
     - The ramp's plateau current is a 5-bit DAC with its code on the pins
       trim0 to trim4 (10 units plus binary segments of 1 to 16 units of
       ib/4). Every deck that runs the oscillator finds its trim with the
       shared search of benches/search, which interpolates the kicked
       zero's growth between codes until two adjacent codes bracket 3 Np.
       The codes are held by kit latches in the sequencer.
     - Growth bench at every corner, at ff 105 C at both supply ends and at
       ss 1.32 V -40 C, with the rows strobe_growth_low and
       strobe_growth_high (2.5 to 3.5 Np), strobe_growth_fast_hot and
       strobe_growth_slow_cold_high_supply. The trim DAC bench with the rows
       trim_monotonic and trim_dac_headroom. The model rows
       model_sensitivity and model_ber_floor. The zero-run and
       sensitivity-run comparisons against the model (doc/runs,
       model-zeros and model-sensitivity).
   * - R20
     - The extraction view decides the band: the core alone on its coils
       at code 32, pair off, tt, resonates at 3.810 GHz in Magic's flat view
       of lone fingers and at 4.218 GHz in the folded view.
     - medium
     - The benches keep the folded view, which the kit's MOS model expects
       for a multi-finger device. The datasheet states it with the shift.
     - make extraction-views (doc/runs, extraction-views).
   * - R21
     - The leaf cells were grids of symbols joined by labels, so no pair,
       mirror or latch could be seen.
     - medium
     - All seven cells are drawn as circuits with wires, the supplies at
       top and bottom and the halves mirrored.
     - make schematic-compare and doc/runs, schematic-redraw, device by
       device with netgen and a sorted instance diff.
   * - R22
     - The strobe fired at every wake-up before the bias ran, with clk_q
       still low.
     - medium
     - The strobe's output gate is a NAND3 of the strobe comparator, clk_q
       and a bias-good signal from the bias cell.
     - The receive bench prints the highest strobe level before the first
       clk_q pulse, held by the row strobe_wakeup.
   * - R23
     - No power-on reset, so with en high at power-up the count came up
       random.
     - medium-high
     - The sequencer's count, release and ready are reset while en and
       bias_ok are not both high. bias_ok is a NOR of en_b and a detector
       that compares Iref/4 with a weak pull-up.
     - The reset test runs with en high from time zero and with en and
       bias_ok low from time zero, on the RTL and the gate-level
       netlist. The powerup bench ramps vdd with en high and clk
       running (row powerup_release), and its 100 ns brown-out to
       0.5 V (row brownout_release, T7).
   * - R24
     - An en drop inside a window let data take a random bit while ready
       was low, and the model cleared its decision when en fell.
     - medium-low
     - The data register is reset by the sequencer's release. The model
       keeps the latch's state across en as the circuit does and has a
       data_en input.
     - The Icarus bench checks that data stays low while ready is low,
       also after a 5 ns en drop inside a window. make en-drop runs the
       same drop at transistor level (doc/runs, en-drop).
   * - R25
     - ready rose one period before the first bit reached data.
     - low-medium
     - ready rises at the first clk_q fall, where the data register takes
       the first decision, so a host sampling every clk fall while ready is
       high reads the first bit first. The datasheet gives the clk fall.
     - The Icarus bench samples data at every clk fall while ready is
       high.
   * - R26
     - The bank code reached the decoder unregistered.
     - low
     - Code and trim pass through kit latches that are transparent while
       the en-gated clk is low, so a change reaches the bank and the DAC
       only in the low phase. A flip-flop would do the same, but the
       benches search the code by AC at a DC operating point, where only a
       latch passes the pins.
     - An Icarus case changes code and trim across a window with skewed
       bits.
   * - R27
     - A -10 dBm tone at 5.2 GHz lifted a zero to 3.4 offset sigma below
       the trip at tt_1p20V_25C and 3.2 sigma at ff_1p32V_m40C.
     - medium
     - 5.2 GHz is a third tone of the interferer bench, which holds four
       offset sigma there at every corner with the trim. The searches run
       with the tone, pulse and ripple off. Runs with the detector and
       comparator alone showed the lift to follow the tank's differential
       swing, not its common mode. From 4.6 to 5.0 GHz the tone lies in
       the tank's own band and a zero is lifted past the margin, or read
       as a one, at tt_1p20V_25C and ff_1p32V_m40C. That needs front-end
       selectivity and is open.
     - Interferer bench at 2.4, 5.2 and 5.8 GHz at every corner. make
       sweep-interferer from 4.6 to 6 GHz at tt_1p20V_25C and
       ff_1p32V_m40C (doc/runs, sweep-interferer).
   * - R28 to R33
     - Second band and on-chip calibration: channel 1's gain, range, trim
       range and headroom, the power-down budget with calibration, the
       calibration's modes and time, and CI time with both.
     - high to medium
     - Later work, not built here. The trim's top codes are meant for
       channel 1, whose tail headroom at ss_1p08V_105C is R30.
     - None yet.
   * - T1
     - The DAC compresses at 1.08 V, 105 C: with 1u/1u units at ib/8 its
       sources left saturation at code 31 by 152 mV.
     - high
     - Units of 8u/1u at ib/4, so their Vsg drops, a tail master of
       12u/0.5u with a 3u footer and a pre-bias bank of 96u, and a
       34 um MIM that keeps the ramp's time. The sources still leave
       saturation at code 31 at ss_1p08V_105C, where vtail reaches 0.9 V.
       The codes that channel 2 uses there stay in saturation.
     - Trim DAC bench at every corner, rows trim_monotonic and
       trim_dac_headroom (pending at the slow hot corner).
   * - T2
     - The bias-good detector's Iref/16 sink against its weak pull-up can
       stay low for good at 1.32 V, -40 C.
     - high
     - The sink is Iref/4, so bias_ok trips near a third of the least
       reference current.
     - The growth bench at ss 1.32 V -40 C (it strobes only with bias_ok
       high) and the powerup bench.
   * - T3
     - A bias_ok later than the clk edge at 100 ns moves the first window
       to 500 ns and loses the first bit.
     - high
     - bias_ok rises at about a third of the reference current, well before
       the reference settles.
     - The receive bench at every corner receives the first bit at 400 ns,
       and the powerup bench prints the bias_ok time.
   * - T4
     - A trim search on the whole receiver cannot pass the sequencer from
       a DC operating point.
     - medium
     - The receive deck holds the sequencer's release stage set at the
       search's operating point by an initial condition on the kit
       flip-flop, which the RTL instantiates by name.
     - The receive bench fails if clk_q does not toggle in a search trial.
   * - T5
     - The pre-bias is 1/5.6 to 1/6.8 of the plateau, not 1/9, and near
       critical at the top codes at the fast corner.
     - low
     - None. The fast corners choose low codes.
     - The receive bench's quench_decay row at the chosen code.
   * - T6
     - The code and trim latches add about 0.4 uA in power-down.
     - low
     - Accepted within the 5 uA limit.
     - The powerdown bench, every branch printed.
   * - T7
     - No real supply-dip reset: the detector's trip falls with vdd.
     - low
     - A supply sense in the bias cell (PMOS diode on an Iref/32 sink,
       gating the detector's pull-down) takes bias_ok low below about
       Vsg + Vtn, 0.94 V at ss, -40 C and 0.69 V at tt; the quench clock
       gate's enable also takes awake, since at 0.5 V the release
       flip-flop's reset did not pass.
     - The powerup bench's brown-out case, row brownout_release, and the
       fault bias_supply_sense_tied.
   * - W1
     - The RTL cleared count and ready on a falling edge of awake; with en
       low from time zero, ready stayed unknown.
     - low
     - Kit flip-flops that clear by level.
     - Reset test start 2, row sequencer_reset.
