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

Benches
-------

Ideal bias in the front-end benches
   The gain and S11 benches first fed the LNA, S2D and detector from ideal
   50 uA sources. The receiver's own reference gives 28.6 uA at
   ss_1p08V_m40C, where the LNA then runs at 1.09 mA and the S2D at
   2.9 mA, so those benches read 33.0 dB and -25.2 dB there instead of
   28.2 dB and -16.2 dB. Both benches now take their currents from the bias
   cell, and the detector bench sweeps ib from 25 uA.
