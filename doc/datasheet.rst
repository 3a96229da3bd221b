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
expected 3 ns after that edge. The tank conductance crosses zero within
about 2 ns of the edge, and the strobe clocks the comparator 5.7 to 9.1 ns
after it over the corners and crossings, when a zero has grown 2.9 to
3.2 Np from the crossing with the trim that the growth bench finds. The comparator's latch holds the decision until the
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
     - 5.7 to 9.1
     - ns
   * - data valid, falling edge of clk plus the flip-flop's delay
     - 25
     - ns

Wake-up
-------

``en`` enables the bias reference and every analog block at once through a
kit buffer. The bias cell raises ``bias_ok`` once the reference carries
about a third of its smallest current, which its start-up circuit brings
about within 1.3 ns of ``en`` with the supply up, and only while the
supply stands above a sense threshold of about one PMOS Vsg and one NMOS
Vt (0.94 V at ss, -40 C; 0.69 V at tt, 25 C; 0.59 V at ss, 105 C; from a
slow supply ramp of the bias cell alone). The reference then takes
up to 140 ns to settle, and the count below gives it at least three
periods. The sequencer counts rising edges of ``clk`` from
``bias_ok``, through a kit clock gate that is open only while ``en`` is
high, so no flip-flop toggles in power-down. After the third edge it
releases the data register and opens a second kit clock gate
(sg13g2_lgcp_1), whose latch lets the quench clock start with a whole high
phase at the fourth edge. That gate's enable is the release and ``en`` and
``bias_ok``, so that a supply too low for the release flip-flop's reset
still closes it. ``ready`` rises at the falling edge of that first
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
the release. A 100 ns brown-out to 0.5 V with ``en`` high takes
``bias_ok`` low through the supply sense, and the first quench pulse after
it comes 351 ns after the bias has settled again at ss_1p08V_m40C and
360 ns after at tt_1p20V_25C (powerup bench, schematic, `signoff sim` runs
of this change).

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
to 3.5 Np. The codes that the growth bench found are in the table below
(doc/runs, growth-crossings, schematic cells with the core extracted). The
top codes are meant for the 3.494 GHz band, which is later work, and at
1.08 V, 105 C the DAC's base source leaves saturation from code 26 on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Growth to the strobe (Np)
   * - tt_1p20V_25C
     - 5
     - 3.23
   * - ss_1p08V_105C
     - 11
     - 3.09
   * - ss_1p08V_m40C
     - 9
     - 3.16
   * - ff_1p32V_m40C
     - 3
     - 2.96
   * - ss, 1.32 V, -40 C
     - 5
     - 3.08
   * - ff, 1.08 V, 105 C
     - 7
     - 3.11
   * - ff, 1.32 V, 105 C
     - 3
     - 3.10
   * - ss_1p08V_105C, fast passives
     - 15
     - 3.07
   * - ff_1p32V_m40C, slow passives
     - 3
     - 2.88

A code moves the growth by 0.15 Np (slow hot corner with fast passives)
to 0.5 Np (typical and fast corners).

Performance
-----------

The table below gives every row of the sign-off at each locked corner,
from the clean-clone CI run of commit 291e686 (``bash .ci/run``). The
worst value is given where a row is judged at several points of one corner (supply or temperature sweeps at the fast process,
for example). The oscillator core is simulated as its extraction
(capacitance only) wherever it appears, and every other block as its
schematic with estimated wire loads. Rows on the model come from the
real-number model with parameters fitted at the same corner.

.. include:: rows.rst

The goals divide these rows. The detector step over the comparator's
offset sigma must be at least 4, and so must the interferer margin, the
comparator trip point less the zero's detector level under the tone, over
the offset sigma (same run):

.. list-table::
   :header-rows: 1

   * - Goal
     - tt_1p20V_25C
     - ss_1p08V_105C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - detector step over offset sigma
     - 74.8
     - 78.7
     - 70.1
     - 73.0
   * - interferer margin (offset sigma)
     - 11.1
     - 12.1
     - 5.8
     - 4.3

Sensitivity and bit error rate
------------------------------

The real-number model gives the bit error rate. Its command bench
simulates the LNA, the S2D, the tank and bank, the quench at its own trim,
the detector and the comparator at the corner, fits the model's
parameters, and runs the model in Icarus. The zero is Rayleigh and the one
Rician at the strobe, and the noise is the input-referred density from
.noise of the chain at its pre-bias, so the BER is an estimate from .noise
and is computed from the model's distributions. 4000 simulated bits at each
input level check the computed curve. Average input power counts a
Gaussian pulse of sigma 0.966 ns (amplitude) with 50% ones at 10 Mb/s, so
the specification's 5 mV peak is -56.7 dBm. The model filters the signal
by the LNA's resonance, takes the one's compression near the trip from
weak pulses, and delays the detector by its own lag at the strobe's growth
rate.

.. list-table::
   :header-rows: 1

   * - Figure (model, run of commit 7fc2c63)
     - tt_1p20V_25C
     - ss_1p08V_105C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - trim code found by the model's bench
     - 5
     - 11
     - 9
     - 3
   * - BER at -60 dBm average
     - 2.1e-10
     - 4.7e-12
     - 9.3e-9
     - 4.9e-20
   * - sensitivity, BER 1e-3 (dBm average)
     - -82.3
     - -81.8
     - -83.7
     - -79.5

The trim brought the slow hot corner from -70.0 to -81.8 dBm, and the
fast cold corner's floor of 4.6e-4 at -60 dBm is gone, since a zero now
grows about 3 Np to the strobe there in place of 3.6 Np.

The model was checked against the transistors at ff_1p32V_m40C and
ss_1p08V_105C (``make model-zeros model-sensitivity``, doc/runs,
model-zeros and model-sensitivity). A run of 28 zeros puts their Rayleigh
sigma at the strobe at 18.5 and 30.3 mV at a 20 ps step, but a rerun of
eight bits at 5 ps with the same seeded noise reads zeros 1.7 to 2 times
larger, which brings the fast corner near the model's 31.4 mV. No zero was
read as a one. At the model's sensitivity input every bit of 10110010 was
received at both corners, and at ss_1p08V_105C the ones' miss probability
agrees with the model (0.0048 against 0.0058). At ff_1p32V_m40C the model
puts a weak one 12% above the transistors, and its miss probability is
0.007 against about 0.3 from four ones, so the fast corner's sensitivity
is optimistic by about 1 dB (see What stays open).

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

A CW tone of -10 dBm at the matched input, at 2.4, 5.2 or 5.8 GHz, with
the UWB pulse at 2.8 mV peak, leaves the one and the zero received at every
corner (interferer bench, run of commit 7fc2c63, transistors with the core
extracted). The bench finds its bank code, trim and noise with the tone,
pulse and ripple off. The LNA drain is tuned by its coil alone, with a
loaded Q near 9. The zero's detector level at the strobe under the worst
tone is 10.5, 7.9, 14.3 and 24.2 mV at tt_1p20V_25C, ss_1p08V_105C,
ss_1p08V_m40C and ff_1p32V_m40C, 5.2 GHz being the worst tone at every
corner, against trip points of 32.8, 31.9, 23.0 and 33.2 mV. That leaves
11.1, 12.1, 5.8 and 4.3 offset sigma with that run's 30 mismatch samples
(sigma 2.00, 1.98, 1.48 and 2.09 mV). The samples of the run of commit
c8ebf28, drawn before the bias cell gained its supply sense, gave sigmas
about 0.5 mV higher and 3.45 sigma at ff_1p32V_m40C, so the margin there
is within the 30-sample estimate's spread of its goal.
Runs with the detector and comparator alone showed that the lift follows
the tank's differential swing at the tone, not its common mode.

A sweep of the tone from 4.6 to 6 GHz at tt_1p20V_25C and ff_1p32V_m40C
(``make sweep-interferer``, doc/runs, sweep-interferer, with the trip and
sigma of the run of commit 8221fb2) holds four sigma from 5.0 GHz up at
tt_1p20V_25C and from 5.2 GHz up at ff_1p32V_m40C. Below that the tone
lies in the tank's own band: at 4.6 and 4.8 GHz the zero is read as a one
at both corners, and at 5.0 GHz at ff_1p32V_m40C too.

Power and energy
----------------

Average power at 10 Mb/s with 50% ones is 9.83 mW at tt_1p20V_25C
(receive bench, run of commit 7fc2c63), which is 0.98 nJ a bit. The other
corners draw 8.90 mW (ss_1p08V_105C), 5.49 mW (ss_1p08V_m40C) and
10.81 mW (ff_1p32V_m40C). The trim DAC draws its plateau current,
2.5 to 10 times ib/4, during the 25 ns window only. The specification
bounds power at the typical corner.

The short receive deck, a one and a zero over two whole periods, gives
the same figure at the crossings (``make power-crossings``, doc/runs,
power-crossings, transistors with the core extracted): 9.84 mW at
tt_1p20V_25C, 7.86 mW at ss, 1.32 V, -40 C, 12.28 mW at ff, 1.08 V, 105 C,
10.52 mW at ss_1p08V_105C with fast passives, 8.49 mW at ff_1p32V_m40C
with slow passives, and at most 18.18 mW at ff, 1.32 V, 105 C, where the
constant-gm reference carries the S2D's current up with it. Both bits were
received at every point.

With ``en`` low the macro draws 4.58 uA at 1.32 V, 105 C and the fast
process (bank code 0, clk running; powerdown bench, run of commit 7fc2c63),
of which the tank coils' bank leakage takes 1.14 uA, the kit cells 1.19 uA
(the code and trim latches add about 0.4 uA), the detector 1.07 uA and the
bias cell, with its supply sense, 0.48 uA.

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

- At code 31 the trim DAC's sources are 64 mV short of saturation at
  ss_1p08V_105C, because the tail master's Vgs reaches 0.9 V there. The
  codes that the 3.993 GHz band needs at that corner are 10 to 15. The top
  codes are for the 3.494 GHz band, whose tail segment is later work.
- A -10 dBm tone at 4.6 to 5.0 GHz is read as a one or leaves the zero
  less than four offset sigma below the trip (doc/runs, sweep-interferer).
  The tone lies in the tank's own differential band there, so front-end
  selectivity is needed. 5.2 GHz and above hold.
- The interferer margin at ff_1p32V_m40C, 4.3 offset sigma, rests on a
  30-sample estimate of the sigma, which an earlier draw put 25% higher
  (3.45 sigma).
- Every block but the oscillator core is simulated as its schematic.
- The bit error rate and the sensitivity come from the model with noise
  estimated from .noise. ngspice has no periodic noise analysis, and the
  transistor benches add seeded input noise of the same density. At
  ff_1p32V_m40C the model puts a weak one's envelope at the strobe about
  12% above the transistors, so its miss probability at the sensitivity
  input is 0.007 against about 0.3 on the transistors (doc/runs,
  model-sensitivity).
- The 3.494 GHz band and the on-chip calibration of the bank code and the
  trim are later work.
