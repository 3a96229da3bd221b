Rebeq datasheet
===============

Rebeq is a super-regenerative on-off-keying receiver macro for impulse-radio
UWB at 3.993 GHz and 10 Mb/s on IHP SG13G2, built with sg13_lv MOS only. It
takes 5 mV peak pulses (-36 dBm on carrier) from a 50 ohm antenna port,
decides one bit in each 100 ns clock period and registers it on the falling
edge of ``clk``. The supply may carry 30 mV of digital ripple. Between bursts
the macro powers down to a few microamps, and a wake-up sequencer brings it
back in a fixed number of clock periods.

A common-gate LNA feeds a cascoded single-to-differential pair that injects
into an LC tank. The tank is tuned by a 6-bit bank and loaded by a
cross-coupled NMOS pair whose tail is quenched by ``clk``. In each period the
tail ramps from a pre-bias to a plateau above the critical current, so the
tank turns regenerative just as the pulse arrives. A one grows from the
pulse and a zero from noise. An RC strobe clocks the comparator a few
nanoseconds later, while a zero is still small, and a squaring envelope
detector gives the comparator the difference. The design follows the pulsed
super-regenerative receiver of Thoppay, Dehollain, Green and Declercq,
"A 0.24-nJ/bit Super-Regenerative Pulsed UWB Receiver in 0.18-um CMOS"
(IEEE Journal of Solid-State Circuits, 2011), section II.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, with up to 30 mV peak-to-peak of digital ripple
   * - rf_in
     - input
     - single-ended RF, matched to 50 ohm, DC path to vss through the input coil
   * - en
     - input
     - high wakes the receiver through the sequencer, low powers every block
       down at once and stops the clock at the sequencer's gates
   * - clk
     - input
     - 10 MHz, high for 25 ns (the quench on-window)
   * - code0 to code5
     - input
     - bank code, frequency rises with the code, taken in the low phase of ``clk``
   * - trim0 to trim4
     - input
     - regeneration trim, the tail's plateau rises with the code, taken in
       the low phase of ``clk``
   * - data
     - output
     - received bit, updated on the falling edge of ``clk``, low until the
       sequencer releases the quench
   * - ready
     - output
     - high from the falling edge of ``clk`` that registers the first bit

The four coils (the input coil of 10 nH, the LNA drain coil and the two
1.0 nH tank halves) are lumped models with a Q of 10 at 3.993 GHz and stay
outside the drawn core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity
     - Range
     - Unit
   * - supply
     - 1.08 to 1.32
     - V
   * - junction temperature
     - -40 to 105
     - C
   * - carrier
     - 3.993
     - GHz
   * - pulse bandwidth at -10 dB
     - 500
     - MHz
   * - bit rate
     - 10
     - Mb/s
   * - supply ripple, square, 31.2 MHz
     - at most 30
     - mV pp

Timing
------

Each bit period starts with the rising edge of ``clk``. The pulse is
expected 3 ns after that edge. The tank conductance crosses zero 1.5 to 3.5
ns after the edge, and the strobe clocks the comparator 5.6 to 8.9 ns after
it over the corners. The comparator's latch holds the decision until the
falling edge of ``clk``, 25 ns after the rising one, where a kit flip-flop
registers it on ``data``. The low phase of ``clk`` quenches the tank.

.. list-table::
   :header-rows: 1
   :widths: 50 20 10

   * - Event, from the rising edge of clk
     - Time
     - Unit
   * - pulse centre, nominal
     - 3
     - ns
   * - strobe (comparator decision)
     - 5.6 to 8.9
     - ns
   * - data valid, falling edge of clk plus the flip-flop's delay
     - 25
     - ns

Wake-up
-------

``en`` enables the bias reference and every analog block at once through a
kit buffer. The bias cell raises ``bias_ok`` once the reference carries
about a third of its smallest current, which its start-up circuit brings
about within 1.3 ns of ``en`` with the supply up. The reference then takes
up to 140 ns to settle, and the count below gives it at least three
periods. The sequencer counts rising edges of ``clk`` from
``bias_ok``, through a kit clock gate that is open only while ``en`` is
high, so no flip-flop toggles in power-down. After the third edge it
releases the data register and opens a second kit clock gate
(sg13g2_lgcp_1), whose latch lets the quench clock start with a whole high
phase at the fourth edge. ``ready`` rises at the falling edge of that first
quench pulse, where the data register takes the first decision.

With ``en`` and ``clk`` rising together at 0 ns, the edges at 100, 200 and
300 ns are counted, the first window opens at 400 ns, and its bit is on
``data`` from the falling edge of ``clk`` at 425 ns, where ``ready`` rises.
A host that samples ``data`` at every falling edge of ``clk`` while
``ready`` is high reads that first bit at 525 ns, which is the falling
edge after the one where ``ready`` rose, and each later bit one period on.

The count, the release and ``ready`` are held clear while ``en`` or
``bias_ok`` is low, so a power-up with ``en`` high, or a supply loss that
stops the reference, starts the sequence again from the beginning, and no
quench pulse comes before the bias has settled. ``data`` stays low until
the release. A 100 ns brown-out to 0.5 V is not caught, because the
reference keeps running at a tenth of its current there (see What stays
open).

When ``en`` falls, the bias and every block power down at once, and the
count, the release and ``ready`` clear. A quench pulse in progress ends
with ``clk`` at its normal width and no further pulse follows, so the
analog blocks never see a runt. The comparator's latch keeps its last
decision across power-down, but the data register stays reset until the
next release.

Regeneration trim
-----------------

The tail's plateau current, and with it the zero's growth from the
conductance crossing to the strobe, comes from a 5-bit current DAC in the
quench cell: a base of 10 units and binary segments of 1 to 16 units, a
unit being a quarter of the bias cell's 50 uA reference current. Code 5 is
the plateau of the untrimmed design. The bank code and the trim pass
through kit latches that are transparent while ``clk`` is low, so a change
reaches the bank and the DAC only in the quench's low phase, and never
inside a window.

Choose the trim for each part, supply and temperature range as the benches
do. Kick the tank with a small carrier burst (10 uV peak at the source,
0.3 ns wide) 0.5 ns before a clock edge, with the bank code already set,
and read the envelope's growth from its least value after the edge to the
strobe. Growth rises with the code by 0.15 to 0.5 Np a code, so two or
three trials, interpolated, find the two adjacent codes that bracket 3 Np,
and the nearer of the two is kept. The window that reception needs is 2.5
to 3.5 Np. The codes that the benches found are in the table below; the
top codes are meant for the 3.494 GHz band, which is later work, and at
1.08 V, 105 C the DAC's base source leaves saturation from code 26 on.

Performance
-----------

The table below gives every row of the sign-off at each locked corner,
from the clean-clone CI run of commit 8221fb2 (``bash .ci/run``). The
worst value is given where a row is judged at several points of one corner (supply or temperature sweeps at the fast process,
for example). The oscillator core is simulated as its extraction
(capacitance only) wherever it appears, and every other block as its
schematic with estimated wire loads. Rows on the model come from the
real-number model with parameters fitted at the same corner.

.. include:: rows.rst

The goals divide these rows. The detector step over the comparator's
offset sigma must be at least 4, and so must the interferer margin, the
comparator trip point less the zero's detector level under the tone, over
the offset sigma:

.. list-table::
   :header-rows: 1

   * - Goal
     - tt_1p20V_25C
     - ss_1p08V_105C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - detector step over offset sigma
     - 62.2
     - 32.0
     - 38.6
     - 71.2
   * - interferer margin (offset sigma)
     - 12.5
     - 13.5
     - 12.1
     - 7.2

Sensitivity and bit error rate
------------------------------

The real-number model gives the bit error rate. Its command bench
simulates the LNA, the S2D, the tank and bank, the quench, the detector and
the comparator at the corner, fits the model's parameters, and runs the
model in Icarus. The zero is Rayleigh and the one Rician at the strobe, and
the noise is the input-referred density from .noise of the chain at its
pre-bias (0.72 nV/rtHz at the matched input at tt_1p20V_25C), so the BER
is an estimate from .noise and is computed from the model's distributions.
4000 simulated bits at each input level check the computed curve. Average
input power counts a Gaussian pulse of sigma 0.966 ns (amplitude) with 50%
ones at 10 Mb/s, so the specification's 5 mV peak is -56.7 dBm.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt_1p20V_25C
     - ss_1p08V_105C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - BER at -60 dBm average
     - 3.3e-8
     - below 1e-200
     - below 1e-100
     - 4.6e-4
   * - sensitivity, BER 1e-3 (dBm average)
     - -84.7
     - -70.0
     - -74.8
     - -83.2

At the typical and fast corners the curve flattens above about -82 dBm.
There a zero that starts from noise sometimes passes the threshold, because
a zero grows 3 to 3.6 Np to the strobe at these corners. The floor is
4.6e-4 at ff_1p32V_m40C.

.. image:: plots/ber.png

Front end and bank
------------------

.. image:: plots/front_end.png

.. image:: plots/bank.png

Receive waveforms
-----------------

The plot shows the first bit pair of the receive bench at tt_1p20V_25C
(a one whose pulse is centred at 403 ns and a zero at 500 ns) from the same run: the differential tank
voltage, the detector output, and the gated clock, strobe, latch and data.

.. image:: plots/receive_pair.png

Pulse alignment window
----------------------

The short receive deck sent a one and then a zero with the pulse centre
stepped from 1 to 8 ns after the clock edge (``make sweep-pulse``, results
in doc/runs, sweep-pulse, schematic with the core extracted). Both bits
were right over these windows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse centre after the edge
     - Strobe
   * - tt_1p20V_25C
     - 1 to 7 ns
     - 7.3 ns
   * - ss_1p08V_105C
     - 1 to 8 ns (the whole sweep)
     - 9.1 ns
   * - ss_1p08V_m40C
     - 1 to 8 ns (the whole sweep)
     - 9.1 ns
   * - ff_1p32V_m40C
     - 1 to 6 ns
     - 5.9 ns

A one centred later than the strobe less about 0.5 ns is missed. The
window's early end was not probed below 1 ns.

Interferer tolerance
--------------------

A CW tone of -10 dBm at the matched input, at 2.4 GHz or at 5.8 GHz, with
the UWB pulse at 2.8 mV peak, leaves the pattern received at every corner
(interferer bench, one and zero a tone). The LNA drain is tuned by its coil
alone, with a loaded Q near 9, and rejects 2.4 GHz by 18.4 dB and 5.8 GHz by
15.1 dB against the carrier. The detector's replica follows the tank's
common mode, which the 5.8 GHz tone excites. The zero's detector level under
the worse tone is 4.06, 1.26, 1.97 and 15.37 mV at the four corners, against
trip points of 32.8, 31.9, 23.0 and 33.2 mV, which leaves 7.2 offset sigma
or more. At ff_1p32V_m40C most of the 15.4 mV is the zero's own growth from
noise, and the tone adds about 4.6 mV. The 5.8 GHz run uses a 10 ps step,
which reads its detector level about 8% low against 5 ps.

Power and energy
----------------

Average power at 10 Mb/s with 50% ones is 9.66 mW at tt_1p20V_25C
(receive bench), which is 0.97 nJ a bit. The other corners draw 8.39 mW
(ss_1p08V_105C), 5.19 mW (ss_1p08V_m40C) and 10.8 mW (ff_1p32V_m40C). With
``en`` low the macro draws 4.06 uA at 1.32 V, 105 C and the fast process
(bank code 0, clk running), of which the detector takes 1.07 uA, the tank
coils' bank leakage 1.14 uA and the kit cells 0.76 uA.

Layout
------

The oscillator core (cross-coupled pair, tail and footer, bank, fixed
capacitors) is drawn by a Magic script from the kit's device generators,
symmetric about the differential axis, and passes the kit's DRC deck and
LVS. The coils, the decoder and the other blocks are not drawn.

The benches simulate the core's capacitance-only extraction with the
fingers of each device folded back into one multi-finger device and their
diffusion areas summed. The kit's MOS model asks for ng, and gives a lone
finger more gate capacitance than the same finger inside a multi-finger
device (7.98 against 6.58 fF for a 4 um finger at tt, gate at 1.2 V,
4 GHz). Magic's flat extraction writes every finger as a device of its own,
so the band comes out lower in that view: the core alone on its 1 nH
coils, at code 32 with the pair off, resonates at 4217 MHz folded and at
3809 MHz flat at tt_1p20V_25C (``make extraction-views``, doc/runs,
extraction-views), a shift larger than the bank's range.

.. image:: plots/osc_core_layout.png

What stays open
---------------

- The growth of a zero from the conductance crossing to the strobe misses
  its lower bound of 2 Np at the slow corners (1.18 Np at ss_1p08V_105C and
  1.43 Np at ss_1p08V_m40C). Three recorded attempts showed it out of reach
  with a plateau that follows the constant-gm reference, because the
  reference does not track the pair's critical current. Reception is not
  affected at the slow corners, where the detector step is 67 to 73 mV.
- A -10 dBm tone moves a zero's detector level by more than one offset
  sigma at tt_1p20V_25C and ff_1p32V_m40C (up to 2.5 sigma at the fast
  corner), though the zero keeps at least 7 offset sigma below the trip
  point at every corner.
- Every block but the oscillator core is simulated as its schematic. The
  LNA, S2D, quench, detector, comparator, bias and the kit-cell logic are
  not drawn.
- The bit error rate and the sensitivity come from the model with noise
  estimated from .noise. ngspice has no periodic noise analysis, and the
  transistor benches add seeded input noise of the same density.
