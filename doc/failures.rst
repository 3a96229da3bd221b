Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Figures come from schematic simulations at the typical corner unless a
corner is named.

Quench
------

Ramp stuck at the pre-bias
   The quench's bias diode was drawn on its own node instead of the ``ib``
   pin, so no current reached the mirrors and the tail sat at 84 uA.
   The diode was moved onto ``ib``.

Pre-bias set by the wrong currents
   The reset switch joined the tail master to a separate pre-bias diode while
   the ramp current kept flowing, so the pair shared that current and the
   tail idled at 1.26 mA, about critical. The separate pre-bias current was
   removed. The pre-bias diode is now six times the tail master, so during
   reset it takes six sevenths of the ramp current and the tail idles at a
   fixed fraction of its plateau.

Reset switch drop
   The ramp current through a 2 um reset switch dropped 34 mV, which raised
   the idle tail current from 0.3 to 0.44 mA. The switch was widened four
   times.

Slow ramp
   The tail gate alone is 0.6 pF, so with 50 uA and a 1 pF ramp capacitor
   the tail crossed 1.2 mA only 5.6 ns after the clock edge, after the
   pulse. The ramp current was doubled and the capacitor halved, which puts
   the crossing near 2 ns and 90% of the plateau at 5.6 ns.

Receiver at the slow cold corner
   The first whole-receiver run at ss_1p08V_m40C read 7 of 8 bits. The
   constant-gm reference gives 28.6 uA there against 47 uA at typical,
   while the critical tail current falls only from 1.0 to 0.87 mA, so the
   plateau sat at 1.2 times critical. A one peaked at 237 mV on its pulse
   and then sank towards the 100 mV that so weak a tail sustains, and the
   first one gave a 10.8 mV detector level, under the comparator's 15.7 mV
   threshold. The tail master was cut from 4 to 3 um, which raises the
   plateau by a third at every corner, and the strobe ramp capacitor was
   cut by 28% so that the faster growth at the fast corner still leaves
   the zero small. All four corners then read 8 of 8, with the zero's
   growth to the strobe at most 3.9 Np.

Oscillator
----------

Range and step over corners
   A bank with a large fixed MIM share moved range and step by about 13%
   over corners, which left 580 MHz of range at the slow corners and
   16 MHz steps at the fast corner. Most of the fixed share was moved to
   MOS capacitors in inversion, whose corner shift opposes the MIM's, and
   the MIM was cut to about 11% of the tank.

Range against step
   With fixed binary cells the largest step grows with f cubed, 1.6 times
   across the band, so 650 MHz of range and steps under 12.5 MHz could not
   both hold. Three trim cells, switched against the binary cells in the
   upper half of the codes, shrink the LSB there by 3/13.

Carries
   Unary cells of exactly 8 LSB gave wrong carries and one non-monotonic
   step near the top of the band. Each carry was sized to the largest LSB
   step instead.

Sweep windows
   The kit's x1 decoder gates settle slowly after a thermometer or b2
   change, so the 5 ps sweep misread steps by up to 1.3 MHz at the slow
   corners. Each code now gets a window that fits the bits it changed.

Tank loads
   The bank was first sized against 40 fF of estimated load a side. With
   the real S2D and detector on the tank (118 fF and 6.3 kOhm a side from the
   S2D alone) the band fell by 130 MHz and the range to 597 MHz at
   ss_1p08V_105C. The fixed MOS capacitors were cut from 105 to 75 um a
   side, which re-centres the band and widens the range.

Front end
---------

S2D bias shift with the reference current
   The pair's gate bias was ib times a resistor, so the tail and pair
   headroom moved by 80 mV for a 30% change of ib and the tail entered
   triode at 35 uA. The gate bias now comes from a PMOS mirror into a
   diode, so the tail's Vds follows its own Vdsat.

S2D tail short of current
   A simple mirror, with 0.2 V on the tail and 0.47 V on its diode, gave
   4.0 mA instead of 5 mA. The reference now sits on a low-voltage cascode
   that gives it the tail's Vds.

Reverse short-channel effect
   At L = 0.26 um the threshold is lower than at 0.13 um, so a tail
   reference drawn at 0.26 um sat at 0.40 V and left its cascode in triode.
   The tail and its reference went back to 0.13 um.

S2D bias source headroom
   A 4/0.26 um PMOS bias source had 8 mV of margin at the slow cold
   corner, where only 0.18 V is across it. It was widened to 60 um and its
   branch current cut to about 30 uA.

S2D power-down leakage
   PMOS leakage held the S2D bias node at 0.25 V with en low, and the S2D
   drew 2.55 uA at 1.32 V, 105 C, fast. A 300 kOhm pull-down on that node
   brought it to 1.05 uA.

Cascode headroom
   S2D cascodes at L = 0.13 um left the pair 30 mV of margin at the slow
   cold corner. At 0.26 um the cascode needs less Vgs and the margin
   returned.

S2D reference cascode out of saturation at the fast hot crossing
   The reference cascode (M7) sat at the pair's current density with its
   gate on the pair's bias, so that M6 saw the tail's Vds. At ff, 105 C the
   reference gives 66.7 uA at 1.08 V and 79 uA at 1.32 V, and the 10 um
   fingers of M5 and M6 then had only 0.40 V of Vgs to share between M6's
   Vdsat (0.18 V) and M7's (0.24 V). The gain bench read -71.5 mV of
   margin at 1.08 V and -120 mV at 1.32 V. No width of M7 on the shared
   gate could fix it, because a wider M7 raises M6's Vds by as much as it
   lowers its own Vdsat. M5 and M6 moved to 5 um fingers for more Vgs,
   M7 to a low density with its own gate from a diode (M12) fed by a
   PMOS copy of the bias branch, and the bias diode was narrowed to keep
   the tail above its Vdsat. The least margin over M1 to M13 is now
   18 mV at ff, 1.32 V, 105 C and 35 mV at 1.08 V (gain bench,
   schematic).

Wide single fingers
   A first sizing used single fingers of 20 um and more, and the kit model
   gave a 20 um PMOS finger less current than a 10 um one, while an NMOS
   finger of 10 um gives 20% more current a micron than one of 5 um. The
   new devices use fingers of 5 um at most, and M5 and M6 share one
   finger width so that their ratio holds.

S2D leakage through the tank with en low
   The S2D had no enable. With the reference off, its 1000 um tail leaked
   1.19 uA from the tank coils through the cascodes and the pair at
   ff, 1.32 V, 105 C, with its gate 41 mV up on the bias cell's leakage,
   and the powerdown bench read 4.43 uA for the macro at code 32.
   The S2D now has an ``en`` pin that pulls ``ib`` to vss, turns the bias
   branch's PMOS off and takes the cascode gates (``cg``, bypassed to vdd
   by 2 pF) to vss, and its tail is half as wide. The S2D share fell from
   1.39 to about 0.35 uA, but the macro still draws 3.89 uA at code 0
   against the 3.5 uA aimed at (powerdown bench, ff_1p32V_m40C at
   105 C, schematic). The rest is the envelope detector (1.27 uA), the
   bank's varactor leakage at code 0 (about 0.9 uA), the bias cell
   (0.45 uA) and the quench (0.38 uA).

Detector and comparator
-----------------------

Width-ratio threshold cancelled
   An input device 10% wider gave 1.8 mV of threshold instead of about
   9 mV, because its larger drain capacitance slowed its drain as much as
   its extra current sped it. An off PMOS dummy now gives the other drain
   the same load.

Kickback
   The extra gate area on inp made the tail edge kick inp harder than inn
   through the detector's source impedance, moving the trip by about 6 mV.
   A MOS-capacitor dummy on inn balances the kick.

Trip point depending on the strobe edge
   The tail and the reset switches shared one gate signal, so the tail
   conducted while the resets were still on, and the strobe buffer's
   mismatch alone gave 2.4 mV of sigma at the fast corner. Two more
   inverters now turn the tail on after the resets let go.

Late decision at the fast corner
   Offset sigma was 5.4 mV at ff_1p32V_m40C because the latch decided
   after the input pair left saturation, so the mismatch of the small
   latch devices and of the hold-latch inputs dominated. The latch was
   enlarged and the hold-latch input devices cut to the minimum, which
   gives 2.8 mV.

Detector mismatch
   The first detector sizes gave 3.7 mV of output offset sigma. A larger
   pair and 1 um long tails give 2.65 mV, at 21 fF of input capacitance a
   side.

Hold latch operating point
   The hold latch's operating point came out at 0 at one corner and 1 at
   another, so a test that started from it could pass without a decision.
   The detector bench now starts the latch opposite to the expected answer.

Growth to the strobe
--------------------

Attempt 1
   The plan's window of 2 to 4 Np of growth from the conductance crossing
   to the strobe is not held. The receive bench, with seeded input noise,
   gives a zero 4.1 to 5.6 Np at ff_1p32V_m40C and 0.5 to 3.9 Np at
   ss_1p08V_m40C. The strobe is a replica ramp whose delay follows the
   reference current (5.6 ns at the fast corner, 10.8 ns at the slow cold
   one), while the tail plateau moves from about 1.6 to 2.9 times critical
   over the corners, so growth rate and delay do not cancel. All four
   corners still read 8 of 8 with a detector step of 57 mV or more. The
   estimate divides the envelope at the strobe by its least value before
   it, which the injected noise sets, so it varies by up to 3 Np from one
   zero to the next at the same corner.

Noise-limited growth estimate
   The receive bench read the growth of a zero from the least envelope
   before the strobe, which the seeded noise sets, so the same corner gave
   figures up to 3 Np apart. The rows moved to the growth bench, which
   kicks the tank with a 10 uV carrier burst 0.5 ns before the clock edge
   and reads the envelope from its minimum at the crossing to the strobe,
   with no noise. On the first design it reads 1.95 Np at tt_1p20V_25C,
   0.39 Np at ss_1p08V_105C, 1.69 Np at ss_1p08V_m40C, 3.29 Np at
   ff_1p32V_m40C and 1.47 Np at ff, 1.32 V, 105 C, where the strobe came
   3.59 ns after the edge.

Attempt 2
   A second constant-gm loop inside the quench cell, built from 0.13 um
   devices at the pair's current density with an rppd source resistor,
   fed the tail instead of the bias cell's reference, so that the pair's
   gm would track 1/R. The strobe was left as before. Growth came out at
   0.15 Np at ss_1p08V_105C, 3.2 Np at ss_1p08V_m40C, 1.97 Np at
   tt_1p20V_25C and 4.28 Np at ff_1p32V_m40C. An AC scan of the tank's
   net conductance against the tail current showed why: the tank loss is
   2.14 to 2.20 mS at every corner, but the pair needs about 2.8 mA at
   ss_1p08V_105C for the negative conductance that 2.0 mA gives at
   tt_1p20V_25C and 1.85 mA at ff_1p32V_m40C. The short-channel loop runs
   in strong inversion, where gm R is not constant, and it gave 17% less
   current at 105 C than at 25 C. A loop with a width ratio of 1.5 instead
   of 4 did no better, because the two devices sit at different drain
   voltages and the drain-induced threshold shift swamps the 40 mV that
   sets the loop. The loop was dropped.

Attempt 3
   The strobe is now an RC delay of the kinds that hold over corners: an
   rppd resistor charges a MIM capacitor from vdd during the high phase,
   and a comparator trips when the node passes 0.6 vdd from an rppd
   divider. With the old plateau the slow corners grew only 1.3 Np,
   because the 80 um tail fell into triode at ss_1p08V_105C (Vds 0.25 V
   against a Vdsat of 0.31 V), so the tail and its master were doubled. A
   weak inversion PTAT loop was tried for the plateau on the way, and gave
   the same spread over corners as the constant-gm reference, so it was not
   kept. With the ramp at 2.1 times the reference and an 18 kOhm strobe
   resistor, growth on the drawn core was 4.29 Np at tt_1p20V_25C,
   2.06 Np at ss_1p08V_105C, 2.49 Np at ss_1p08V_m40C and 4.93 Np at
   ff_1p32V_m40C, which fails reception (next entry). The ramp went down to
   1.9 times the reference and the resistor to 16 kOhm. The growth bench
   then gives 2.87 Np at tt_1p20V_25C, 1.14 Np at ss_1p08V_105C, 1.38 Np
   at ss_1p08V_m40C and 3.61 Np at ff_1p32V_m40C, with the strobe at 7.1,
   9.0, 9.0 and 5.7 ns, and at ff, 105 C, 2.12 Np and 6.0 ns at 1.08 V and
   3.54 Np and 5.7 ns at 1.32 V. The plateau moves the slow and fast
   corners together, so no single ratio holds the 2 to 4 Np window, and
   the upper bound is the one that reception needs. The cause is unchanged
   from attempt 1: the reference follows 1/(mu R^2) with a 1 um device,
   while the pair's critical current follows its own short-channel
   mobility and not R. strobe_growth_high and the strobe rows are met, and
   strobe_growth_low stays pending with these figures.

Zeros taken for ones at typical
   With 4.29 Np of growth at tt_1p20V_25C the receive bench read 6 of 8
   bits. Both failures were zeros, whose noise-started envelope reached
   193 mV at the strobe and 18.7 mV at the detector, over the comparator's
   15.8 mV threshold. The plateau and the strobe delay were cut as in
   attempt 3, which brings the deterministic growth under 4 Np at every
   corner.

Strobe comparator headroom
   The first strobe comparator had a 2 um PMOS diode that needed about
   0.76 V of Vsg for the whole tail current, which left its input pair in
   triode at 1.08 V and 105 C. Its output crept up behind the RC node, and
   a review deck at fs, 1.08 V, 105 C found the strobe at 12.75 ns. The
   mirror load was widened to 8 um, which gives 9.6 ns there in the same
   deck. With the final 16 kOhm resistor the growth bench gives 9.0 ns at
   ss_1p08V_105C and 8.6 ns at fs, 1.08 V, 105 C.

Strobe high in power-down
   With en low the comparator has no tail current, so its output floated
   and the strobe sat at vdd. The first inverter became a NAND with en, so
   the latch clock is low in power-down and rises only on a strobe.

Regeneration trim
-----------------

Bias-good held low at the slow cold corner
   The first bias-good detector sank Iref/16 against a 0.5u/10u PMOS
   pull-up. At ss, 1.32 V, -40 C the pull-up carries more than the sink, so
   bias_ok never rose, the strobe gate stayed shut and the growth bench's
   trim search found no strobe. The sink became Iref/4 (1u/1u), which pulls
   the detector node to 14 to 35 mV at six corners and crossings.

Trim DAC out of saturation at the slow hot corner
   With 1u/1u units of ib/8 the DAC's sources needed about 0.8 V of Vsg,
   and at code 31 the ramp node reached 0.83 V at ss_1p08V_105C. The
   sources sat 152 mV inside triode there, and the steps near the top fell
   to a quarter of the mean. The units became 8u/1u at ib/4, with the tail
   master, its footer and the pre-bias bank doubled so the tail current
   per code stays the same. Code 31 still leaves the sources 64 mV short
   at ss_1p08V_105C, because the ramp node, the tail master's Vgs, reaches
   0.9 V there. The base source keeps 62 mV at code 20 and goes negative from code 26 there, and the codes that channel 2 uses at that corner are 10 to 15.

Ramp too fast with the doubled DAC
   Doubling the DAC current and the ramp MIM together left the tail's own
   gate, about 0.8 pF, undoubled, so the ramp sped up. The bench's search
   then picked codes two lower at tt_1p20V_25C and ff_1p32V_m40C, close to
   the bottom of the range. The MIM grew to 34 um, which gives back the
   earlier codes (5, 11, 9 and 3 at the four corners).

Search through the sequencer
   The receive bench finds its trim on the whole receiver, whose
   sequencer's release stage is bistable at a DC operating point. A
   .nodeset on its output did not hold, and the first search runs had no
   clk_q pulse. The RTL now instantiates that stage as a kit flip-flop by
   name, and the deck sets its internal node by .ic, which ngspice holds
   while it solves the transient's operating point.

Trial files overwritten
   A search loop wrote ``growth_$&idx.dat``, which ngspice does not expand
   inside a word, so every trial wrote one file. Braces
   (``growth_{$&idx}.dat``) expand it.

Symbol pins not updated
   xschem's make_symbol leaves an existing symbol alone, and the netlist
   takes the subcircuit's pin list from the symbol, so the quench cell
   kept its old seven pins and xschem exited 10. The symbol is removed
   before make_symbol when pins change.

Brown-out not caught
   A 100 ns dip of the supply to 0.5 V with en high leaves the reference
   running at about a tenth of its current, and the bias-good detector's
   pull-up is too weak to tell at 0.5 V. The sequencer is not reset, and a
   clk_q pulse comes before the bias settles again. The powerup bench keeps
   the case as the row brownout_release. Fix: a supply sense in the bias
   cell, a PMOS diode (vsen = vdd - Vsg) on an Iref/32 sink, whose node
   gates an NMOS in series with the detector's pull-down, so bias_ok falls
   below about Vsg + Vtn (0.94 V at ss, -40 C). The first sizes (sink
   Iref/16, gate 2u) put that threshold at 1.00 V at ss, -40 C, 65 mV
   under the lowest supply less the ripple, and were lowered.

Brown-out reset lost in the flip-flop
   With the supply sense in place bias_ok fell in the dip, but at 0.5 V and
   ss, -40 C the release flip-flop's reset did not pass through it in the
   100 ns, the quench clock gate's latch kept its enable, and a clk_q pulse
   came at 822 ns with the supply at 0.65 V on its way back, 46 ns before
   the bias settled. Fix: the gate's enable is release and awake (a kit
   AND), since the single gate of awake had fallen; the pulse in progress
   still ends with clk. The first pulse after the dip then comes 351 ns
   after the bias settles (powerup bench, schematic).

Sequencer logic
---------------

Clears by edge in the RTL
   The RTL cleared the count and ready in always_ff blocks on a falling
   edge of awake. With en and bias_ok low from time zero, as from a host
   that holds en low from its own reset, awake never falls, and ready stayed
   unknown in Icarus from 5 ns to the first clk_q fall at 745 ns: 146
   unknown outputs in the reset test, against none on the synthesised
   netlist, whose kit flip-flops clear by level. The reset test's starts
   had held en and bias_ok unknown for the first nanosecond, which made a
   falling edge. Fix: the two count stages and ready are kit flip-flops
   with RESET_B, as the release stage was, ready clocked through a kit
   inverter on clk_q, since the kit has no falling-edge flip-flop. The
   synthesised netlist has the same cells and connections as before under
   other instance and net names. The reset test keeps a start with en and
   bias_ok low from time zero.

Interferer
----------

Attempt 1
   A -10 dBm tone at the matched input, with the pulse at 2.8 mV peak,
   read zeros as ones at every corner before any change (interferer bench,
   seeded noise then still sized from ngspice's integrated total). The zero
   reached 9.1 mV with the tone at 2.4 GHz and 41.5 mV at 5.8 GHz at
   tt_1p20V_25C, and 29.5 and 69.4 mV at ff_1p32V_m40C, against trip points
   of 10.6 to 16.1 mV. The 5.8 GHz tone reached the tank mostly as common
   mode, about 135 mV a side, because the tank's common mode resonates near
   5.4 GHz, and the detector's follower pair detects common mode as it
   detects the difference. Two changes followed. The detector's replica
   gates now sit on a node coupled from tp and tn by two 48 fF MIMs, so the
   replica follows the tank's common mode from 2.4 to 5.8 GHz. The LNA drain
   lost its parallel rppd, and Ld went from 4 to 2 nH with a larger MIM, so
   the load alone sets a loaded Q near 9 and the LNA rejects 2.4 GHz by
   18.4 dB (12.8 dB before) and 5.8 GHz by 15.1 dB (9.7 dB). Every bit was
   then received, but at ff_1p32V_m40C the zero under the 2.4 GHz tone
   read 15.4 mV against a 24.3 mV trip point, 3.7 offset sigma. The tone
   adds about 4.6 mV of it. The rest is the zero's own growth from noise at
   the fast corner, where it grows 3.6 Np to the strobe.

Attempt 2
   The comparator's built-in threshold went from 11 to 18% more width on
   inp (M5 and its balancing devices M7 and M26 widened in proportion). The
   trip point rose by about 9 mV at every corner, to 32.8 mV at
   tt_1p20V_25C, 31.9 and 22.9 mV at the slow corners and 33.2 mV at
   ff_1p32V_m40C. Ones under either tone still read 58 to 174 mV at the
   strobe, and the zero at ff_1p32V_m40C keeps 7 offset sigma of margin.
   The higher threshold also lowers the false-one rate of a noise-started
   zero at the fast corner, which the model puts near 1% a zero with the
   old threshold.

Model
-----

Undamped tank before the crossing
   The first model extrapolated the tail's conductance ramp back from the
   crossing to the clock edge, which left the quenched tank almost
   undamped before the crossing, so a zero started from too much noise.
   The model now has a pre-bias loss of its own, fitted from an AC sweep of
   the chain with clk low (0.53 to 0.73 Np/ns over the corners), and after
   the edge the damping falls by a fitted step and an exponential to the
   plateau, fitted to the whole log-envelope of a kicked transient. The
   zero's noise at the strobe changed little, because most of it builds up
   after the edge.

Growth deck unlike the growth bench
   The model's growth deck first drove the leaf cells with its own clock
   path and no supply resistor, and read 1.12 to 3.71 Np against the growth
   bench's 1.14 to 3.61 Np. It now drives the receiver chain as the growth
   bench does, with the kick 3 ns before the edge so that the pre-bias decay
   can be fitted, and agrees within 0.04 Np except at ff_1p32V_m40C, where
   it reads 0.24 Np higher because the bench's later kick is still ringing
   at the crossing.

A model row that the design missed
   A first project row held the model's BER at the specification's 5 mV
   input to 1e-3. With the comparator threshold of that time the model gave
   4.3e-3 at ff_1p32V_m40C, where a zero grows 3.8 Np and its noise meets
   the threshold, so the row could catch no fault. The planted fault now
   aims at a row on the model's front-end gain. After the threshold was
   raised (Interferer, attempt 2) the model's BER at -60 dBm came to
   4.6e-4 at ff_1p32V_m40C.

Sequencer bench reading zeros as ones
   The sequencer's Icarus bench drives the model with its default
   parameters. Once the model gained its pre-bias damping, those defaults
   let noise-started zeros pass the default threshold, and the bench
   counted five zeros read as ones, which were no fault of the sequence.
   The bench now runs the model without noise. The model's own command
   bench holds its noise and error rate.

Benches
-------

Ideal bias in the front-end benches
   The gain and S11 benches first fed the LNA, S2D and detector from ideal
   50 uA sources. The receiver's own reference gives 28.6 uA at
   ss_1p08V_m40C, where the LNA then runs at 1.09 mA and the S2D at
   2.9 mA, so those benches read 33.0 dB and -25.2 dB there instead of
   28.2 dB and -16.2 dB. Both benches now take their currents from the bias
   cell, and the detector bench sweeps ib from 25 uA.

Seeded noise read low by ngspice's integrated total
   The receive benches sized their seeded input noise from ngspice's
   ``inoise_total`` over 3.5 to 4.5 GHz divided by the square root of the
   band. With the tank's gain peaking inside the band that total read
   0.84 nV/rtHz at tt_1p20V_25C, while the spectrum it integrates runs from
   1.43 to 1.73 nV/rtHz (rms 1.51), and it came out nan at ss_1p08V_m40C
   once the S2D reference device's gate noise passed through zero near
   3.9 GHz. Every receive run before this fix added about 1.8 times too
   little noise. The receive, short receive and interferer decks now take
   the rms of the spectrum, and stop with an error when it is not positive.

Layout
------

Wire loads in the LVS netlist
   The schematic still held C3 and C4, the 20 fF estimates of tank wiring,
   which LVS refuses as ideal elements. Both were removed once the drawn
   core replaced the schematic in the benches.

Select enclosure at the tier gates
   The 0.5 um tier-gate devices with a guard ring and a gate contact on one
   side only left 0.25 um between the gate and the ring's select layer,
   under the 0.30 um of pSD.i and pSD.j. Drawing both gate contacts moves
   the ring out far enough.

Generator stubs in the tier gates
   The generator's own Via1 stubs on the 0.5 um devices were too small
   for the Metal2 area rule where unused, and came within 0.06 um of the
   gate risers. The tier-gate devices are now generated without vias, and
   the script draws its own Via1 and risers at the spacing it needs.

Notches at the pair's gate straps
   A Metal2 strap that only half covered the generator's gate stubs left
   notches under the 0.21 um Metal2 space. The strap now covers the whole
   gate bar and its stubs.

TopVia1 enclosure in the pin stacks
   TopVia1 drawn over the whole stack sat 0.14 um from the edge of
   TopMetal1, which needs 0.42 um. The top two vias are inset by 0.6 um.

Split NWell in the tier gates
   The two PMOS of each tier gate had NWells 0.05 um apart, under the
   0.62 um same-net space. One NWell now covers both.

Band lowered by the extraction
   The first drawing, with 1 um fingers, put 221 fF of wiring on each tank
   node, against the 20 fF estimate. In the core's bank bench (pair off,
   tt_1p20V_25C) the band fell from 3853 to 4644 MHz on the schematic to
   3333 to 3807 MHz on the first extraction. Part of the loss
   was the netlist form: Magic writes every finger as a device of its own,
   and the kit's model gives such a finger about 0.4 fF/um more gate
   capacitance than the same finger inside a device with ng above one.
   The bank now has fingers of about 4 um, which brings the wiring down to
   95 fF a side, the benches simulate the extraction with each device's
   fingers folded back into one ng device, and the fixed MOS capacitors were
   cut from 75 to 52 um a side, which re-centres the band.

Transient benches on the flat extraction
   With some 1800 separate fingers the tuning bench at tt_1p20V_25C had not
   finished after 11 minutes of CPU. The folded netlist has 45 devices, and
   the same run takes 7 minutes.

Junction areas of a cell-by-cell extraction
   Extracted inside the drawing session, cell by cell, Magic reported about
   97 um2 of diffusion on each tank node at the pair's drains, where about
   4 um2 is drawn. The core is now extracted from its flattened GDS, which
   gives the drawn areas.

CPU time over budget
   The first whole run with the drawn core took 188.5 CPU-minutes against
   the 180 allowed, 101.5 of them in the four receive runs. The receive
   transient's step limit went from 10 to 20 ps, which at tt_1p20V_25C
   gave 8 of 8 bits, a 143.4 mV detector step and 9.679 mW against 144.2 mV
   and 9.680 mW, in 961 s of CPU instead of 1303 s. The offset bisection
   stops after 11 steps (0.05 mV) instead of 14. The next whole run used
   162.9 CPU-minutes and 22.2 minutes on 8 cores.

CPU time over budget again
   The sequencer at transistor level, the model, the interferer bench and
   the correctly sized receive noise put a whole run near 198 CPU-minutes
   (a make check on six shared cores, commit 0104ecc, with the sequencer
   bench still failing). The receive runs took about 19 minutes each. The
   receive noise now starts 10 ns before the first bit, since each noise
   sample is a time step: at tt_1p20V_25C that cut the run from 1162 to
   958 s with 8 of 8 bits and a 143.3 mV step (142.0 mV before). Earlier in
   this work the tuning sweep moved from 5 to 10 ps with the trapezoidal
   warping mapped back (tt_1p20V_25C: 348 s in place of 518 s, the same
   best code and error, steps within 0.5 MHz), the offset bisection moved
   from alterparam and reset to alter (16.1 to 10.9 s a sample, the same
   trip point), and the power-down transient was shortened from 1.5 to
   0.9 us (the same currents).

CPU time over budget a third time
   The whole run of commit c8ebf28 took 308 CPU-minutes and 64.7 minutes on
   8 cores that other simulations shared, against 180 CPU-minutes and 30
   minutes. The receive bench went from about 16 CPU-minutes a corner,
   measured alone, to 35 to 50 in this run: the sequencer grew from about 140 to about
   410 transistors with the code and trim latches and the reset logic, and
   each trial of the trim search simulates the whole receiver (about a
   minute each, three or four trials). The interferer bench runs three
   tones and its own searches (about 8 CPU-minutes a corner), and the
   powerup and trim DAC benches and a fifth fault are new. The receive at
   ss_1p08V_m40C passed its 60-minute limit; the limit is now 90 minutes.
   Not mended yet. A 50 ps step limit for the receive transient, whose
   noise breakpoints already hold the steps to 50 ps after 390 ns, was
   started as a check and stopped before it ended.

CPU time over budget a fourth time
   The CI run of commit 6cd98cd took 61 minutes of wall time. Measured
   alone at tt_1p20V_25C (`signoff sim`, two runs at once on 8 cores), the
   receive bench took 1430 s of CPU: about 120 s in the code and trim
   searches and the rest in the 1200 ns transient. Two changes were tried
   on that bench:

   - a 50 ps step limit: 1205 s, the same 8 bits and power, but a detector
     step of 138.3 mV against 143.6 mV, outside the 1% that the 20 ps
     limit was chosen for; not kept;
   - the seeded noise from a sample file through a filesource in place of
     trrandom, whose every sample is a breakpoint that cuts the next step
     to a tenth and drops the integration to first order: the time points
     after 390 ns fell from about 10200 to 5900 every 100 ns, and the run
     took 1182 s with 8 of 8 bits, 9.83 mW and a 149.3 mV step (a new noise
     realisation). Kept, with the rms scaled for the interpolation.

   404 of the 682 MOS devices that each time step evaluates are the
   sequencer's kit cells, 220 of them in the code and trim latches. The
   clean-clone CI run of commit 7fc2c63, alone on the machine, then took
   31.2 minutes of wall time and 179.7 CPU-minutes of user time (180.8 with
   system time), against 30 minutes and 180 CPU-minutes. Two more runs,
   with no circuit changed (commit 3383b2a: a fault aimed at the gain row
   in place of the model's; commit e31d763: the power-up deck ended at
   1.3 us in place of 1.5 us), took 30.1 minutes and 174.9 CPU-minutes,
   and 31.0 minutes and 189.6 CPU-minutes. The same receive runs took up
   to 10% longer from one run to the next, and the brown-out fault's run
   at ss_1p08V_m40C, the longest of the faults, took 309 s at 1.3 us
   against 319 s at 1.5 us. CI sits at its limits, under in one run of
   three; the figure stays in signoff/pending.

Planted front-end fault read as no value
   In that run the fault s2d_mirror_reference_wide, aimed at the model's
   front-end gain row, was not counted as caught. The model read 16.7 dB
   at tt_1p20V_25C and 15.8 dB at ff_1p32V_m40C against 24, but at both
   slow corners the weak ones stayed linear at the strobe, the compression fit
   refused them (as its test asks), and the model bench gave no value,
   which is not a failed row. The fault now aims at the transistor gain
   row, which an AC run reads at every corner.

