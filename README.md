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
small. The plateau of the quench ramp, which sets how fast a zero grows
before that strobe, is trimmed by a 5-bit DAC so that the growth lands near
3 nepers at every corner.

## Block diagram

```
 rf_in -- Ls --+-- LNA --Ld-- S2D ==+== tank: coils + bank + cross-coupled pair ==+== ENVDET == COMPARATOR -- DFF -- data
                                    |                 | vtail                      |              | strobe        | clk fall
                                    |              QUENCH (pre-bias, trimmed ramp, RC strobe) -----+               |
 clk -- SEQUENCER (counter, kit clock gates) -- clk_q --+-----------------------------------------------------------+
 en  -- SEQUENCER -- bias_en -- BIAS (constant gm on rppd, start-up, bias_ok) -- 50 uA to each block
 code[5:0], trim[4:0] -- SEQUENCER latches -- decoder -- bank cells, quench DAC
```

Each 100 ns bit starts on the rising edge of `clk`. The quench releases the
tail from a pre-bias of one ninth of its plateau, and the tank conductance
crosses zero 1 to 3.5 ns after the edge, as the UWB pulse (centred 3 ns
after the edge) arrives. A one grows from the injected pulse and a zero from
noise. On the same edge an rppd resistor starts to charge a MIM capacitor,
and when that node passes 0.6 vdd, set by an rppd divider, the strobe rises,
5.6 to 8.9 ns after the edge over the corners. The comparator compares the
detector output against its replica with a threshold built into its input
pair, and an SR latch holds the decision until the kit flip-flop registers
it on the falling edge of `clk`. The low phase of `clk` quenches the tank.

The oscillator core (cross-coupled pair, tail and footer, bank, fixed
capacitors) is drawn by `layout/osc_core.tcl` from the kit's Magic device
generators, symmetric about the differential axis, and the benches simulate
its extraction. The other blocks are simulated as schematics with estimated
wire loads.

A wake-up sequencer in SystemVerilog (`rtl/rebeq_sequencer.sv`) enables the
bias at once when `en` rises, counts three rising edges of `clk` once the
bias cell reports a running reference, then releases the quench clock
through a kit clock gate and the data register, and raises `ready` with the
first registered bit. It holds the bank code and the trim in kit latches
that change only while `clk` is low. It is synthesised to kit cells on every
build, and the receive bench simulates those cells at transistor level, so
the first bit at 400 ns passes through it. Every bench that runs the
oscillator finds its own bank code by AC resonance and its own trim by the
kicked zero's growth, with the shared searches in `benches/search/`. A real-number SystemVerilog model of the chain (`model/rebeq_model.sv`)
takes its parameters from block simulations at each corner and gives the
bit error rate and the sensitivity. `doc/datasheet.rst` is the datasheet.

![Drawn oscillator core](doc/plots/osc_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | single-ended RF, matched to 50 ohm, DC path to vss through Ls |
| en | input | high runs the receiver, low powers every block down and stops `clk` at its input gate |
| clk | input | 10 MHz, high for 25 ns |
| code0 to code5 | input | bank code, frequency rises with code, taken in the low phase of `clk` |
| trim0 to trim4 | input | regeneration trim, the tail's plateau rises with code, taken in the low phase of `clk` |
| data | output | received bit, updated on the falling edge of `clk`, low until the sequencer releases the quench |
| ready | output | high from the falling edge of `clk` that registers the first bit |

## Results

The figures below come from `bash .ci/run` on a clean clone of commit
8221fb2 with an empty HOME: 26.8 minutes of wall time on 8 cores, two of
which another simulation held for most of the run, and 170 CPU-minutes.
It exited 0 with 105 tests passed, SIGNOFF PASS for the drawn core and
SIGNOFF OPEN for the receiver, whose one open row is below. The oscillator core is simulated as
its extraction (capacitance only, fingers folded into multi-finger devices)
wherever it appears, and every other block as its schematic with estimated
wire loads. Rows on the model come from the real-number model, fitted at
the same corner. `doc/datasheet.rst` has every row at each corner.

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| receive, bits of 10110010 | 8 | 8 | 8 | 8 | 8 |
| average power (mW) | at most 16, typical | 9.66 | | | |
| detector step, one less zero (mV) | 4 offset sigma | 143.7 | 72.7 | 66.9 | 176.6 |
| comparator offset sigma, 30 samples (mV) | (stretch) | 2.31 | 2.27 | 1.73 | 2.48 |
| step over offset sigma | at least 4 | 62.2 | 32.0 | 38.6 | 71.2 |
| front-end gain, quenched off (dB) | at least 24 | 31.3 | 28.7 | 27.3 | 30.4 |
| worst S11, 3.75 to 4.25 GHz (dB) | at most -8 | -24.9 | -21.2 | -16.3 | -23.5 |
| best code's error from 3.993 GHz (MHz) | at most 10 | 1.4 | 3.2 | 3.3 | 3.3 |
| largest bank step (MHz) | at most 15 | 12.0 | 11.6 | 11.7 | 12.3 |
| bank range (MHz) | at least 600 | 650 | 629 | 638 | 655 |
| power-down current, 1.32 V, 105 C, fast (uA) | at most 5 | | | | 4.06 |
| bias start-up (ns) | at most 200 | 115 | 128 | 138 | 100 |
| model against transistors, front-end gain (dB) | at most 2 | 0.13 | 0.26 | 0.18 | 0.05 |
| model BER at -60 dBm (stretch) | at most 1e-3 | 3.3e-8 | 3e-296 | 1e-151 | 4.6e-4 |
| sequencer bench failures, reset unknowns | 0 | 0, 0 | | | |
| sequencer setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 78.34, 0.114 | | | |
| sequencer route violations | 0 | 0 | | | |

The project holds rows of its own on the decision timing, headroom,
power-down, the model and the interferer of design review R17:

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| strobe after the clk edge (ns) | 5 to 12 | 7.09 | 8.92 | 8.89 | 5.64 |
| growth of a kicked zero to the strobe (Np) | 2 to 4 | 3.02 | **1.18** | **1.43** | 3.59 |
| decay of a one over the low phase (Np) | at least 9 | 37.0 | 38.8 | 39.5 | 34.1 |
| tail current in the gain bench (uA) | at most 13 | 0.07 | 0.32 | 0.00 | 0.07 |
| detector headroom, ib 25 to 80 uA (mV) | at least 0 | 157.6 | 43.5 | 26.1 | 176.2 |
| comparator input pair headroom (mV) | at least 0 | 318.6 | 239.5 | 335.6 | 389.2 |
| S2D headroom (mV) | at least 0 | 50.7 | 43.0 | 27.4 | 53.5 |
| strobe with en low (mV) | at most 100 | 0.00 | 0.00 | 0.00 | 0.00 |
| model front-end gain (dB) | at least 24 | 31.2 | 28.4 | 27.1 | 30.5 |
| bits under a -10 dBm tone at 2.4 and 5.8 GHz | 4 | 4 | 4 | 4 | 4 |
| zero under the tone, worst (mV) | (for the margin) | 4.06 | 1.26 | 1.97 | 15.37 |
| comparator trip point (mV) | (for the margin) | 32.8 | 31.9 | 23.0 | 33.2 |
| trip less zero over offset sigma | at least 4 | 12.5 | 13.5 | 12.1 | 7.2 |

At the fast process and 105 C the strobe comes 5.71 ns after the edge at
its earliest, and the S2D keeps 18.1 mV of headroom. The drawn core passes
the kit's DRC deck with no error and matches its schematic in LVS; its own
configuration, `signoff/osc_core.toml`, adds a bank range row on the core
alone. Growth at the slow corners misses its lower bound after three
recorded attempts (`doc/attempts/`), and the row carries them as
out_of_reach. A plateau high enough to meet it at the slow corners lets
zeros grow past 4 Np at typical and fast, where the first such run read two
zeros as ones.

The four planted faults and what catches them:

| Fault | Slip | Caught by |
|---|---|---|
| strobe_divider_swapped | the strobe divider's legs swapped (0.4 vdd) | strobe_delay_fast_hot |
| s2d_mirror_reference_wide | the S2D tail mirror's reference drawn ten times wide | model_front_end_gain (the model's gain falls to 12.7 to 16.7 dB) |
| mim_strap_wrong_side | a bank MIM strapped to the wrong stack in the drawn core | LVS of signoff/osc_core.toml |
| sequencer_quench_gate_and | the quench clock gate replaced by a plain AND | sequencer_bench (34 failed checks in a separate run of the patched copy) |
| trim_bits_swapped | the gate labels of trim bits 3 and 4 swapped at the DAC's inverters | trim_monotonic (the plateau falls by 15 units from code 15 to 16) |

The review sweeps and the corner crossings were run with the short receive
deck (two bits from an enabled operating point) where a receiver is needed.
Their results, failures too, are in `doc/runs/`, each file with the command
and commit that made it. The pulse-centre sweep was rerun on this design:
both bits are right with the pulse centred 1 to 7 ns after the edge at
tt_1p20V_25C, 1 to 8 ns at both slow corners and 1 to 6 ns at
ff_1p32V_m40C. The other sweeps were last run on the design before the
interferer changes (commits named in each file).

## Tools

The project needs ngspice 45, xschem, Magic, KLayout, Netgen, Yosys, Icarus
Verilog, OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`), GNU make,
Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command of this machine, which runs every bench at every corner
and judges each figure against the locked limits. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. The datasheet plots need Debian's
python3-matplotlib.

Two commands do all the set-up:

```
make receive    # the receive bench at the typical corner, about 20 minutes
make check      # unit tests, netlists, the drawn core, then the whole sign-off of every configuration (what CI runs)
```

`make bench BENCH=gain CORNER=ss_1p08V_105C` runs one bench at one corner
while designing. `make extraction-views`, `make en-drop`, `make
power-crossings`, `make model-zeros`, `make model-sensitivity` and `make
sweep-interferer` run the longer checks of the regeneration trim and the
wake-up repairs and write their results under `doc/runs/`. `make
schematic-compare` netlists every leaf cell at a base commit and in the
work tree and compares them device by device with netgen. `make sequencer-bench` and `make sequencer-flow` run the
sequencer's Icarus benches and its OpenROAD flow alone. `make -j 6 sweeps`
runs the review sweeps and the corner crossings (about an hour on 6 cores).
After `make check`, `make plots RUN="..."` draws the datasheet's curves and
writes its table of rows from that run, and `make plots-layout` renders the
layout picture from the built GDS with KLayout's Python module.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | the seven leaf cells as xschem schematics, with symbols written by `make symbols` (xschem's make_symbol) |
| `spice/rebeq.spice` | the top level: coil models, bank decoder of kit cells, the analog chain and the receiver with its sequencer |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `tb/` | the sequencer's Icarus benches (self-checking bench with the model, reset test) |
| `flow/` | synthesis to kit cells, the netlist writer for the receive bench, and the OpenROAD flow of the sequencer |
| `model/` | the real-number SystemVerilog model of the receiver chain and the command bench that characterises it |
| `layout/` | Magic script of the oscillator core, its extraction script, and the finger-folding step that the benches simulate |
| `benches/` | ngspice decks, one for each figure group, and in `benches/search/` the bank-code, trim and noise searches that every oscillator deck includes |
| `meas/` | measurement scripts that turn bench waveforms into figures |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | short decks, a configuration kept out of CI, and the script behind the sweep targets |
| `tests/` | unit tests of the scripts, with their cases and the planted faults |
| `doc/` | datasheet, design review, design failure log, recorded sweep runs, and the plots with their scripts |
