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
at the end of the quench window: a strobe from a replica of the quench ramp
clocks the comparator a few nanoseconds after the tank turns regenerative,
while a noise-started zero is still small.

## Block diagram

```
 rf_in -- Ls --+-- LNA --Ld-- S2D ==+== tank: coils + bank + cross-coupled pair ==+== ENVDET == COMPARATOR -- DFF -- data
                                    |                 | vtail                      |              | strobe        | clk fall
                                    |              QUENCH (pre-bias, ramp) -- strobe +--------------+               |
 clk -- gate(en) ---------------------------------------+-----------------------------------------------------------+
 en  -- BIAS (constant gm on rppd, start-up) -- 50 uA to each block            code[5:0] -- decoder -- bank cells
```

Each 100 ns bit starts on the rising edge of `clk`. The quench releases the
tail from a pre-bias of one ninth of its plateau, and the tank conductance
crosses zero about 2 ns after the edge, as the UWB pulse (centred 3 ns after
the edge) arrives. A one grows from the injected pulse and a zero from
noise. The strobe rises 5.6 to 11 ns after the edge, the comparator compares
the detector output against its replica with a threshold built into its
input pair, and an SR latch holds the decision until the kit flip-flop
registers it on the falling edge of `clk`. The low phase of `clk` quenches
the tank.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | single-ended RF, matched to 50 ohm, DC path to vss through Ls |
| en | input | high runs the receiver, low powers it down and stops `clk` at its input gate |
| clk | input | 10 MHz, high for 25 ns |
| code0 to code5 | input | bank code, frequency rises with code |
| data | output | received bit, updated on the falling edge of `clk` |
| ready | output | follows `en` until the wake-up sequencer exists |

## Results

All figures below are from one `make check` run (the whole `signoff run
signoff/rebeq.toml`, 12.8 minutes on 8 cores) of commit 540e1da in a clean
clone, on the schematics, with no layout extracted. Rows
marked *(core extracted)* in the specification are judged on the schematic
until the oscillator core is drawn.

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| receive, bits of 10110010 | 8 | 8 | 8 | 8 | 8 |
| average power (mW) | at most 16, typical | 9.65 | | | |
| detector step, one less zero (mV) | 4 offset sigma | 133.0 | 59.4 | 57.3 | 175.2 |
| comparator offset sigma, 30 samples (mV) | (stretch) | 2.44 | 2.48 | 2.21 | 2.82 |
| step over offset sigma | at least 4 | 54.6 | 24.0 | 25.9 | 62.1 |
| front-end gain, quenched off (dB) | at least 24 | 31.5 | 29.7 | 28.2 | 31.9 |
| worst S11, 3.75 to 4.25 GHz (dB) | at most -8 | -25.4 | -21.2 | -16.2 | -24.2 |
| best code's error from 3.993 GHz (MHz) | at most 10 | 3.6 | 5.0 | 4.9 | 0.8 |
| largest bank step (MHz) | at most 15 | 12.1 | 12.0 | 12.0 | 12.3 |
| bank range (MHz) | at least 600 | 678 | 663 | 669 | 685 |
| power-down current, 1.32 V, 105 C, fast (uA) | at most 5 | | | | 4.43 |
| bias start-up (ns) | at most 200 | 124 | 138 | 147 | 107 |

The project holds six more rows of its own. The one's envelope decays by
33 to 39 Np over the low phase (at least 9), and the gain bench's tail
current stays under 0.13 uA (at most 13). The growth of a zero from the
conductance crossing to the strobe misses its 2 to 4 Np window (0.5 Np at
ss_1p08V_m40C, 5.6 Np at ff_1p32V_m40C) and stands in `signoff/pending`.
The detector keeps at least 103 mV of Vds over Vdsat on every device and the
comparator's input pair at least 232 mV, both at the slow corners.

The real-number model, the wake-up sequencer, the drawn core, the
datasheet and the planted faults are not built yet; `signoff/pending` lists
them with every unmet row.

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3 with pytest, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine, which runs every bench at every corner and judges each figure
against the locked limits. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Two commands do all the set-up:

```
make receive    # the receive bench at the typical corner
make check      # unit tests of the measurement scripts, then the whole sign-off (what CI runs)
```

`make bench BENCH=gain CORNER=ss_1p08V_105C` runs one bench at one corner
while designing.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | the seven leaf cells as xschem schematics, with symbols written by `make symbols` (xschem's make_symbol) |
| `spice/rebeq.spice` | the top level: coil models, bank decoder of kit cells, receiver |
| `benches/` | ngspice decks, one for each figure group |
| `meas/` | measurement scripts that turn bench waveforms into figures |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, with their cases |
| `doc/` | design review and design failure log |
