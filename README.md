# Rebeq

Rebeq is a super-regenerative OOK receiver macro for impulse-radio UWB at
3.993 GHz and 10 Mb/s, built on IHP SG13G2 with sg13_lv MOS only. It receives
5 mV peak pulses (-36 dBm on carrier) from a 50 ohm antenna port while the
supply carries digital ripple, and gives one registered bit per 100 ns clock
period. It runs from 1.08 to 1.32 V and from -40 to 105 C, and powers down
to a few microamps when `en` is low.

The design follows the pulsed super-regenerative receiver of Thoppay,
Dehollain, Green and Declercq, "A 0.24-nJ/bit Super-Regenerative Pulsed UWB
Receiver in 0.18-um CMOS" (IEEE Journal of Solid-State Circuits, 2011),
section II. What sets this version apart is that the decision is not taken
at the end of the quench window: a strobe from an RC delay of the kit's
poly resistor and MIM capacitor clocks the comparator a few nanoseconds
after the tank turns regenerative, while a noise-started zero is still
small.

## Block diagram

```
 rf_in -- Ls --+-- LNA --Ld-- S2D ==+== tank: coils + bank + cross-coupled pair ==+== ENVDET == COMPARATOR -- DFF -- data
                                    |                 | vtail                      |              | strobe        | clk fall
                                    |              QUENCH (pre-bias, ramp, RC strobe) -------------+               |
 clk -- gate(en) ---------------------------------------+-----------------------------------------------------------+
 en  -- BIAS (constant gm on rppd, start-up) -- 50 uA to each block            code[5:0] -- decoder -- bank cells
```

Each 100 ns bit starts on the rising edge of `clk`. The quench releases the
tail from a pre-bias of one ninth of its plateau, and the tank conductance
crosses zero 1 to 3.5 ns after the edge, as the UWB pulse (centred 3 ns
after the edge) arrives. A one grows from the injected pulse and a zero from
noise. On the same edge an rppd resistor starts to charge a MIM capacitor,
and when that node passes 0.6 vdd, set by an rppd divider, the strobe rises,
5.7 to 9.0 ns after the edge over the corners. The comparator compares the
detector output against its replica with a threshold built into its input
pair, and an SR latch holds the decision until the kit flip-flop registers
it on the falling edge of `clk`. The low phase of `clk` quenches the tank.

The oscillator core (cross-coupled pair, tail and footer, bank, fixed
capacitors) is drawn by `layout/osc_core.tcl` from the kit's Magic device
generators, symmetric about the differential axis, and the benches simulate
its extraction. The other blocks are simulated as schematics with estimated
wire loads.

![Drawn oscillator core](doc/plots/osc_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | single-ended RF, matched to 50 ohm, DC path to vss through Ls |
| en | input | high runs the receiver, low powers every block down and stops `clk` at its input gate |
| clk | input | 10 MHz, high for 25 ns |
| code0 to code5 | input | bank code, frequency rises with code |
| data | output | received bit, updated on the falling edge of `clk` |
| ready | output | follows `en` until the wake-up sequencer exists |

## Results

The figures below come from one `make check` run of commit 26d97e5 in a
clean clone with an empty HOME (`bash .ci/run`, 22.2 minutes on 8 cores,
162.9 CPU-minutes). The oscillator core is simulated as its extraction
(capacitance only, fingers folded into multi-finger devices), and every
other block as its schematic with estimated wire loads. The rows marked
*(core extracted)* in the specification are therefore judged with the drawn
core in place.

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| receive, bits of 10110010 | 8 | 8 | 8 | 8 | 8 |
| average power (mW) | at most 16, typical | 9.68 | | | |
| detector step, one less zero (mV) | 4 offset sigma | 143.4 | 67.6 | 63.3 | 177.2 |
| comparator offset sigma, 30 samples (mV) | (stretch) | 2.23 | 2.34 | 1.75 | 2.33 |
| step over offset sigma | at least 4 | 64.2 | 28.9 | 36.1 | 76.1 |
| front-end gain, quenched off (dB) | at least 24 | 31.3 | 29.5 | 27.9 | 31.8 |
| worst S11, 3.75 to 4.25 GHz (dB) | at most -8 | -25.4 | -21.2 | -16.2 | -24.1 |
| best code's error from 3.993 GHz (MHz) | at most 10 | 2.0 | 1.8 | 1.8 | 2.5 |
| largest bank step (MHz) | at most 15 | 12.1 | 12.0 | 12.0 | 12.2 |
| bank range (MHz) | at least 600 | 677 | 659 | 669 | 684 |
| power-down current, 1.32 V, 105 C, fast (uA) | at most 5 | | | | 3.70 |
| bias start-up (ns) | at most 200 | 125 | 139 | 147 | 107 |

The project holds rows of its own on the decision timing, headroom and
power-down:

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| strobe after the clk edge (ns) | 5 to 12 | 7.14 | 9.00 | 8.97 | 5.68 |
| growth of a kicked zero to the strobe (Np) | 2 to 4 | 2.87 | **1.14** | **1.38** | 3.61 |
| decay of a one over the low phase (Np) | at least 9 | 40.0 | 40.8 | 37.3 | 37.0 |
| tail current in the gain bench (uA) | at most 13 | 0.06 | 0.32 | 0.00 | 0.08 |
| detector headroom, ib 25 to 80 uA (mV) | at least 0 | 157.6 | 43.5 | 26.1 | 176.2 |
| comparator input pair headroom (mV) | at least 0 | 316.9 | 238.1 | 334.3 | 387.0 |
| S2D headroom (mV) | at least 0 | 50.7 | 43.0 | 27.4 | 53.5 |
| strobe with en low (mV) | at most 100 | 0.00 | 0.00 | 0.00 | 0.00 |

At the fast process and 105 C the strobe comes 6.03 ns (1.08 V) and 5.75 ns
(1.32 V) after the edge, and the S2D keeps 35.4 and 18.1 mV of headroom.
The drawn core passes the kit's DRC deck with no error and matches its
schematic in LVS; its own configuration, `signoff/osc_core.toml`, adds a
bank range row on the core alone (at least 600 MHz). Growth at the slow
corners misses its lower bound after three recorded attempts
(`doc/failures.rst`) and stands in `signoff/pending`. A plateau high enough
to meet it at the slow corners lets zeros grow past 4 Np at typical and
fast, where the first such run read two zeros as ones.

The review sweeps and the corner crossings ran once on the circuits of
this release, with the short receive deck (two bits from an enabled
operating point) where a receiver is needed. Their results, failures too,
are in `doc/runs/`, each file with the command that made it.

| Sweep | Result |
|---|---|
| pulse centre 1 to 8 ns after the edge | both bits right from 1 to 8 ns at tt and both slow corners, and from 1 to 6 ns at ff_1p32V_m40C, whose strobe comes at 5.8 ns |
| ripple phase in 2 ns steps, tt and ss_1p08V_m40C | every bit right |
| all-zero and all-one patterns, four corners | every bit right |
| bank steps over codes 48 to 63, 5 mismatch samples, ff_1p32V_m40C | at most 13.1 MHz |
| best code at 1 ps against 0.5 ps, four corners | within 0.16 MHz |
| corner crossings (ss 1.32 V -40 C, ff 1.08 and 1.32 V 105 C, passives at the opposite extreme) | every row met except growth, 0.90 Np at ss 1.08 V 105 C with fast passives |

The real-number model, the wake-up sequencer, the interferer bench and the
datasheet are not built yet. `signoff/pending` lists them with every unmet
row.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout, Netgen, GNU make,
Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command of this machine, which runs every bench at every corner
and judges each figure against the locked limits. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Two commands do all the set-up:

```
make receive    # the receive bench at the typical corner, about 16 minutes
make check      # unit tests, the drawn core, then the whole sign-off of every configuration (what CI runs)
```

`make bench BENCH=gain CORNER=ss_1p08V_105C` runs one bench at one corner
while designing. `make -j 6 sweeps` runs the review sweeps and the corner
crossings (about an hour on 6 cores), and `make plots-layout` renders the
layout picture from the built GDS with KLayout's Python module.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | the seven leaf cells as xschem schematics, with symbols written by `make symbols` (xschem's make_symbol) |
| `spice/rebeq.spice` | the top level: coil models, bank decoder of kit cells, receiver |
| `layout/` | Magic script of the oscillator core, its extraction script, and the finger-folding step that the benches simulate |
| `benches/` | ngspice decks, one for each figure group |
| `meas/` | measurement scripts that turn bench waveforms into figures |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | short decks, a configuration kept out of CI, and the script behind the sweep targets |
| `tests/` | unit tests of the scripts, with their cases and the planted faults |
| `doc/` | design review, design failure log, recorded sweep runs and the layout picture |
