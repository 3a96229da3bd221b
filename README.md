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
291e686 with an empty HOME, alone on 8 cores: 24.8 minutes of wall time and
145.0 CPU-minutes (user). 137 tests passed, the drawn core gave SIGNOFF
PASS, and the receiver gave SIGNOFF OPEN and exit 0, with
`trim_dac_headroom` its only open row. Its circuits differ from those of the
clean-clone run of commit 7fc2c63 only in the instance and net names of the
synthesised sequencer, and the tables below match that run but for the decay
of a one at ff_1p32V_m40C (37.0 against 37.1 Np) and the sequencer's slack
(23.88 and 0.101 ns against 23.87 and 0.103 ns). The clean-clone runs of
commits 7fc2c63, 3383b2a and e31d763 took 31.2, 30.1 and 31.0 minutes and
179.7, 174.9 and 189.6 CPU-minutes. In run-folder durations the tuning
bench, which holds no sequencer, took 722 s against 930 s in the 7fc2c63
run, a larger drop than the receive bench's (4089 s against 4829 s), so the
machine's speed moved, and CI's time stays in `signoff/pending`. The
oscillator core is simulated as its extraction (capacitance only, fingers
folded into multi-finger devices) wherever it appears, and every other block
as its schematic with estimated wire loads. Rows on the model come from the
real-number model, fitted at the same corner. `doc/rows.rst` has every row
at each corner.

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| receive, bits of 10110010 | 8 | 8 | 8 | 8 | 8 |
| average power (mW) | at most 16, typical | 9.83 | 8.90 | 5.49 | 10.81 |
| detector step, one less zero (mV) | 4 offset sigma | 149.3 | 156.1 | 104.0 | 152.7 |
| comparator offset sigma, 30 samples (mV) | (stretch) | 2.00 | 1.98 | 1.48 | 2.09 |
| step over offset sigma | at least 4 | 74.8 | 78.7 | 70.1 | 73.0 |
| front-end gain, quenched off (dB) | at least 24 | 31.3 | 28.7 | 27.3 | 30.4 |
| worst S11, 3.75 to 4.25 GHz (dB) | at most -8 | -24.9 | -21.2 | -16.3 | -23.5 |
| best code's error from 3.993 GHz (MHz) | at most 10 | 2.6 | 1.8 | 4.4 | 3.8 |
| largest bank step (MHz) | at most 15 | 11.9 | 12.2 | 12.1 | 12.3 |
| bank range (MHz) | at least 600 | 649 | 628 | 640 | 654 |
| power-down current, 1.32 V, 105 C, fast (uA) | at most 5 | | | | 4.58 |
| bias start-up (ns) | at most 200 | 116 | 129 | 140 | 101 |
| model against transistors, front-end gain (dB) | at most 2 | 0.13 | 0.26 | 0.18 | 0.05 |
| model BER at -60 dBm (stretch) | at most 1e-3 | 2.1e-10 | 4.7e-12 | 9.3e-9 | 4.9e-20 |
| sequencer bench failures, reset unknowns | 0 | 0, 0 | | | |
| sequencer setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 23.88, 0.101 | | | |
| sequencer route violations | 0 | 0 | | | |

The project holds rows of its own on the regeneration trim, decision
timing, wake-up, headroom, power-down, the model and the interferer:

| Row | Limit | tt_1p20V_25C | ss_1p08V_105C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| trim code found by the growth bench (receive bench) | (printed) | 5 (5) | 11 (10) | 9 (8) | 3 (3) |
| growth of a kicked zero to the strobe (Np) | 2.5 to 3.5 | 3.23 | 3.09 | 3.16 | 2.96 |
| growth at ff, 105 C, 1.08 and 1.32 V; at ss, -40 C, 1.32 V (Np) | 2.5 to 3.5 | | | 3.06 | 3.13, 3.09 |
| strobe after the clk edge (ns) | 5 to 12 | 7.19 | 9.07 | 9.04 | 5.72 |
| trim DAC, least step less one mean step (LSB) | at least -0.9 | -0.50 | -0.77 | -0.48 | -0.13 |
| trim DAC sources at code 31 (mV) | at least 0 | 194.1 | **-63.8** | 191.8 | 414.9 |
| strobe before the first clk_q pulse (mV) | at most 100 | 0.25 | 0.30 | 0.25 | 0.32 |
| bias_ok after en (ns) | at most 90 | 0.79 | 1.21 | 1.25 | 0.56 |
| first clk_q pulse after the bias settles, power-up (ns) | at least 0 | 277 | | 346 | |
| the same after a brown-out to 0.5 V (ns) | at least 0 | 361 | | 351 | |
| decay of a one over the low phase (Np) | at least 9 | 36.0 | 34.1 | 24.1 | 37.0 |
| model sensitivity, BER 1e-3 (dBm) | at most -75 | -82.3 | -81.8 | -83.7 | -79.5 |
| model BER at -60 dBm | at most 1e-6 | 2.1e-10 | 4.7e-12 | 9.3e-9 | 4.9e-20 |
| bits under a -10 dBm tone at 2.4, 5.2 and 5.8 GHz | 6 | 6 | 6 | 6 | 6 |
| worst zero under the tone (mV) | (for the margin) | 10.5 | 7.9 | 14.3 | 24.2 |
| trip less zero over offset sigma | at least 4 | 11.1 | 12.1 | 5.8 | 4.3 |

The offset sigma is the spread of 30 fixed-seed mismatch samples. The
offset bench instantiates the bias cell before the detector and the
comparator, and the bias cell gained three devices in this run (the supply
sense), so the draws most likely fell on other devices: the four sigmas
came out about 0.5 mV lower than in the run of commit c8ebf28 (2.56, 2.50,
2.02 and 2.61 mV), about 1.7 standard errors of a 30-sample estimate. The interferer margin at ff_1p32V_m40C is 4.3
sigma with this run's samples and was 3.45 sigma with those; it is met,
but within the estimate's spread of its goal. The DAC's sources leave
saturation at code 31 at the slow hot corner; it stands in
`signoff/pending` with the interferer from 4.6 to 5.0 GHz and the model's
weak ones at the fast corner, which are checked by make targets and have
no CI row, and CI's time.

The planted faults and what catches them:

| Fault | Slip | Caught by |
|---|---|---|
| strobe_divider_swapped | the strobe divider's legs swapped (0.4 vdd) | strobe_delay_fast_hot |
| s2d_mirror_reference_wide | the S2D tail mirror's reference drawn ten times wide | gain (15.3 dB at ss_1p08V_105C in a separate run of the patched copy) |
| bias_supply_sense_tied | the bias-good detector's supply gate tied to vdd | brownout_release (-38.9 ns at tt_1p20V_25C in a separate run of the patched copy) |
| mim_strap_wrong_side | a bank MIM strapped to the wrong stack in the drawn core | LVS of signoff/osc_core.toml |
| sequencer_quench_gate_and | the quench clock gate replaced by a plain AND | sequencer_bench (34 failed checks in a separate run of the patched copy) |
| trim_bits_swapped | the gate labels of trim bits 3 and 4 swapped at the DAC's inverters | trim_monotonic (the plateau falls by 15 units from code 15 to 16) |

The long checks of this work are make targets whose results, failures too,
are in `doc/runs/`, each file with the command and commit that made it:
the growth bench at the crossings (growth-crossings), the model against
long zero runs and a run at its sensitivity input (model-zeros,
model-sensitivity), the interferer from 4.6 to 6 GHz (sweep-interferer),
a 5 ns en drop inside a window (en-drop: data stays within 1.5 mV of vss
until ready rises again at 825 ns), the two extraction views
(extraction-views), the power at the corners and crossings
(power-crossings) and the redrawn schematics against their netlists
(schematic-redraw). The older sweeps in `doc/runs/` were not rerun on
this design.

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
