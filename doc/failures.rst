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
