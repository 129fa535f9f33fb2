# gopowersense

gopowersense is a power-gated chopper instrumentation amplifier macro for sky130A. It reads the millivolt drop
across a low-side shunt with a gain of 20, wakes, settles and powers down on command, and draws a few microwatts
from an always-on 1.8 V island.

A capacitively coupled chopper front end sets the gain and removes its own offset and flicker noise. A current-mode
back end converts the demodulated signal to current, removes the chopper ripple in a matched pair of translinear
low-pass filters and turns the two filter currents back into a differential voltage. A synthesized sequencer brings
the macro from power-down to READY in a fixed order. CLK and EN reach it through Schmitt-trigger receivers in the
clock block, so the kit's cells see edges of 0.6 ns or less where the pins have 10 ns edges (clock_receivers).

```
          +-------------- Cf, pseudo-R, reset ---------------+
          |                                                  |
INP --+   |                                                  |
      +-- input chopper -- Cin --+-- folded-cascode OTA -----+-- output chopper -- V-to-I --+-- filter P -- RL -- OUTP
INN --+       (phi1, phi2)      |   (PMOS input, CMFB)                  |               +-- filter N -- RL -- OUTN
                                |                                       |                        ^  Itau, Igain
CLK ---------- clock generator --------------------------------------- +                        |  (x16 in boost)
EN  ---------- sequencer --- bias_en, chop_en, reset, boost --- bias mirror <--- IREF -----------+
                   +-------- READY
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, always on |
| VSS | ground | the quiet end of the shunt |
| INP, INN | input | shunt sense, INP = INN + Vd with Vd from -10 to +10 mV |
| OUTP, OUTN | output | differential, 20 x Vd, 2 pF load on each. Each output's source resistance is its res_high_po load (333.7, 370.9 and 294.5 kOhm at tt, ss and ff), so a sampling capacitor needs about seven time constants of that resistance and its own capacitance to acquire to 0.1 % |
| EN | input | enable, active high, asynchronous to CLK, held low while VDD rises because EN low is the sequencer's only reset |
| CLK | input | chopper and sequencer clock, 20 kHz, 50 % duty, may run while EN is low |
| IREF | input | 100 nA drawn out of the pin while EN is high, by a sink that holds it down to 0.48 V at the pin |
| READY | output | high once the output is valid in normal mode |

## Results

The figures below come from one whole run of `signoff run signoff/gopowersense.toml` and
`signoff run signoff/gopowersense_core.toml` by .ci/run in a clean clone with an empty HOME, at the three
corners (tt_027C_1v80, ss_000C_1v62 at 1.62 V and 0 C with high resistance and capacitance, ff_070C_1v98 at
1.98 V and 70 C with low resistance and capacitance). Every row simulates the extracted core
(layout/gopowersense_core.py, capacitance only). The other leaves are their schematics with estimated wire
loads on the nets between blocks. wake, startup, function, function_typical, power and powerdown simulate the
whole macro, whose sequencer is the netlist that Yosys maps onto the kit's sky130_fd_sc_hd cells, simulated on
their transistor-level models. offset, gain, ripple and the model's comparison simulate the analog chain
(benches/chain.spice), every block but the sequencer, whose four lines the bench drives at the CLK edges of the
wake table through the output stage of the flip-flops that drive them in the macro. signoff prints 'met on the
schematic' for every row of this configuration, while the run folders' cells.spice show the extracted core.

<!-- results table, written by scripts/datasheet.py -->
| row | limit | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 | source |
|---|---|---|---|---|---|
| offset | -250 to 250 uV | -87.4 to 115.0 | -102.3 to 134.6 | -70.1 to 95.3 | transistors, core extracted |
| gain_low | at least 18 V/V | 19.58 | 19.51 | 19.26 | transistors, core extracted |
| gain_high | at most 22 V/V | 19.58 | 19.51 | 19.26 | transistors, core extracted |
| function | 180 to 220 mV | 195.7 | 195.1 | 192.6 | transistors, core extracted |
| function_typical | 18 to 22 V/V | 18.73 |  |  | transistors, core extracted |
| ripple | at most 400 uVpp | 90.1 | 94.8 | 63.3 | transistors, core extracted |
| noise | at most 150 nV/rtHz | 83.8 to 83.8 | 78.9 to 78.9 | 91.5 to 91.5 | transistors, core extracted |
| power | at most 16 uW | 14.8 |  |  | transistors, core extracted |
| powerdown | at most 20 nA | 10.3 |  |  | transistors, core extracted |
| powerdown_hot | at most 200 nA |  |  | 12.5 | transistors, core extracted |
| wake | at most 2 ms | 1.07 | 1.07 | 1.07 | transistors, core extracted |
| startup | at most 300 us | 200 | 200 | 200 | transistors, core extracted |
| phase_margin | at least 45 deg | 83.3 | 83.9 | 82.7 | transistors, core extracted |
| phase_margin_common | at least 45 deg | 67.7 | 67.2 | 68.2 | transistors, core extracted |
| core_gain | 18 to 22 V/V | 18.99 | 19.02 | 18.89 | extracted core |
| model_gain | -2 to 2 % | 0.35 | 0.19 | 1.57 | model and transistors |
| linearity | at most 0.5 % FS | 0.093 | 0.068 | 0.242 | model |
| sequencer_bench | at most 0 | 0 |  |  | RTL in Icarus |
| sequencer_reset | at most 0 | 0 |  |  | RTL in Icarus |
| flow_violations | at most 0 | 0 |  |  | routed sequencer |
| flow_slack_slow | at least 0 ns | 0.677 |  |  | routed sequencer, OpenSTA |
| flow_slack_fast | at least 0 ns | 0.207 |  |  | routed sequencer, OpenSTA |
<!-- end of results table -->

Every figure in the table is from the extracted core, except the sequencer's and the flow's. The model_gain row
compares the model, built from block runs on the extracted core and the other leaves' schematics, with the
analog chain at the same corner. The linearity row is the model's end-point INL in % of the 200 mV full-scale
output, and no bench reads the shape of the transistors' curve, because the model bench compares only the gain
between 0 and +10 mV. The model's curve bows less than the transistors' at ff_070C_1v98, where the transistors'
end-point INL is above the 0.5 % stretch figure.

On 30 seeds a corner (`make mc`, the analog chain with the core extracted) the offset has mean and sigma of
5.4 and 62.1 uV at tt, 4.7 and 72.1 uV at ss and 6.5 and 51.5 uV at ff, so |mean| plus 3 sigma is 192, 221
and 161 uV, under the 230 uV target at every corner, and every seed lies within 136.8 uV. The V-to-I share has
47.0, 53.7 and 39.9 uV of sigma, the filters 31.0, 37.4 and 24.3 uV and the front end below 0.3 uV. On the same
seeds before the matched-unit bias block, whose devices shift the draw of the devices after them, the ss figure
was 235 uV. READY rises 1029.0 us after EN in every whole-macro run. On 10 seeds a corner (the ripple half of
`make mc`, the same chain) the ripple has mean, sigma and largest of 97.0, 19.3 and 126.8 uVpp at tt, 103.3,
23.0 and 142.4 uVpp at ss and 66.7, 12.7 and 88.5 uVpp at ff, within the 400 uVpp row but above the 100 uVpp
aimed at on some seeds, because the filter passes 20 kHz at about -18 dB (filter_response in signoff/pending).
The typical ramp reads 18.73 V/V at tt against 19.58 V/V of the gain bench, because the filter's slow pole lags
the 4 ms ramp (doc/failures.rst, Typical ramp read below the gain).

![typical ramp](doc/plots/typ.png)

![wake at +10 mV](doc/plots/wake.png)

The two plots are drawn by scripts/plot_run.py, the script behind `make typ` and `make wake`, from the
tt_027C_1v80 runs of the clean-clone run above, on the extracted core.

signoff/pending gives the reason for every open row. The failures met on the way, with their figures before
and after, are in doc/failures.rst, and the design review's faults with the runs that cover them in
doc/design_review.rst.

## Model

model/gopowersense_model.py describes the signal path as equations, one short function for each effect, and
the `model` bench (scripts/model_bench.py) builds it at each corner from block simulations and compares it
with the analog chain. The bench simulates the cells that signoff hands it in $SIGNOFF_NETLIST, so the core is
the extracted one, and it runs every deck in a folder of its own under the bench's run folder, the block decks
one after another beside the two chain runs.

| effect | equation | parameters and the deck that gives them |
|---|---|---|
| capacitor ratio | charge balance at gp and gn with every capacitor of the core netlist, exactly Cin/Cf = 21 with ideal units | the core's MIM units and extracted capacitors, one unit's value from benches/model_core.sp |
| finite loop gain | T0 / (1 + T0) | T0 at 100 Hz, benches/model_chain.sp (Tian's probes at fbp and fbn, bench bias) |
| settling after each chopper edge | 1 - sum of a tau (1 - exp(-T/2tau)) / (T/2) | two exponentials fitted to every half period of the chopped core at +10 mV, benches/model_core.sp |
| back end | 2 RL Af / Rdeg (1 + gm error), bent by the V-to-I's own transfer curve | vtoi_gm, corner_filter (Af in normal mode), benches/model_backend.sp |
| offset | Rs q f_ch for the charge q that the input chopper pumps through the source each period, plus the back end's offset divided by the front-end gain | pin currents of benches/model_core.sp at 0 mV, backend_chain |
| ripple | harmonics of the demodulated core output, times the back-end gain and the filter's response at each harmonic | benches/model_core.sp, the normal-mode sweep of corner_filter |
| noise | thermal density of the unchopped path folded down from each odd harmonic k of 20 kHz with weight 8/(pi k)^2, integrated from 0.1 to 100 Hz through one pole at the filter corner | .noise of benches/model_chain.sp, corner_filter |

The bench then runs the analog chain at 0 and +10 mV (benches/gain_point.sp, the deck of the gain bench) and
reads each run with scripts/gain_figures.py. gain_error_pct is the model's gain between those two points
against the chain's, and inl_pct the largest distance of the model's transfer curve from its end-point line
over -10 to +10 mV, in % of the 200 mV full-scale output. `make model` runs the bench at the three corners and
writes the transfer curves (201 points with their INL), the noise densities and a summary to build/model.

| figure | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 |
|---|---|---|---|
| gain of the analog chain, 0 to +10 mV | 19.581 V/V | 19.508 V/V | 19.264 V/V |
| gain of the model | 19.649 V/V | 19.544 V/V | 19.567 V/V |
| front-end gain of the model, settling share in phase 1 and 2 | 19.502 V/V, 0.942 and 0.944 | 19.484 V/V, 0.940 and 0.941 | 19.472 V/V, 0.942 and 0.945 |
| back-end gain of the model | 1.0073 | 1.0030 | 1.0044 |
| offset, analog chain and model | -0.18 and -0.002 uV | 0.16 and -0.0005 uV | 0.04 and -0.004 uV |
| ripple, analog chain and model | 92.0 and 87.0 uVpp | 97.2 and 104.6 uVpp | 65.7 and 69.1 uVpp |
| ripple of the model through one ideal pole | 9.5 uVpp | 9.6 uVpp | 9.8 uVpp |
| filter corner in normal mode and boosted (corner_filter) | 112.4 and 1671 Hz | 109.9 and 1615 Hz | 114.3 and 1684 Hz |
| filter response at 20 kHz and largest excess over one pole (corner_filter) | -18.4 and 30.3 dB | -17.0 and 30.8 dB | -20.7 and 29.7 dB |
| chopped noise floor and 0.1 to 100 Hz noise of the model | 80.9 nV/rtHz, 0.73 uVrms | 74.8 nV/rtHz, 0.67 uVrms | 90.4 nV/rtHz, 0.82 uVrms |

These figures come from `signoff sim signoff/gopowersense.toml model` at each corner with no mismatch, on
the extracted core. At ff the model lies 1.57 % above the chain, the largest error of the three corners. Its
front end is 0.3 % above the chopped average of its own core deck there (19.472 against 19.408 V/V), and the
rest lies between the block decks and the chain. Both offsets are below the 0.2 mV of output that the decay
fit resolves, about 10 uV at the input. The filter passes the chopper frequency with 18 dB of attenuation at
tt, where one pole at its 112 Hz corner would give 45 dB, so the ripple that the model predicts through the
filter's simulated response is about nine times the ripple through one ideal pole, and within 8 % of the
chain's. The noise figures cover the front end only, because the back end is not chopped and its own noise is
not in the model.

The planted fault tests/faults/core_bias_code.patch exchanges the switch gates of two core current rows in
the bias block, so the core runs at about 54 nA instead of 100 nA. The model's decks feed the core from the
bench, so the model does not move, while the chain's gain falls to 18.826 V/V. On a patched copy the bench
read 4.39 % at tt, a miss of model_gain that the gain rows (18 to 22 V/V) do not see.

## Layout

![core layout](doc/plots/core_layout.png)

gopowersense_core is drawn by layout/gopowersense_core.py, a klayout.db script with explicit coordinates, and
every whole-macro row simulates its extraction (capacitance only). The other leaves are still simulated from
their schematics, with the estimated wire loads on the nets between blocks. `make layout` writes the GDS, runs
`signoff run signoff/gopowersense_core.toml` (DRC in the kit's KLayout deck and Magic's full rules, LVS with
Netgen, extraction, and core_gain on the extracted core at the three corners) and draws the picture above.

The core measures 351.3 by 164.6 um, 57,838 um2 as signoff measures it. The 44 MIM units of 11.03 by 11.03 um
(Cin 21 and Cf 1 on each side) form a 4 by 11 array in which every row and column is mirror symmetric, inside a
ring of 34 dummy units whose plates are shorted and tied to VSS. The top plates gather in metal4 lines along the
row gaps (gp to the left, gn to the right) and the bottom plates in metal3 lines along the column gaps (cp down,
cn up), each line 1.34 um from every capacitor it does not belong to. The transistors stand in four rows: the
folding sinks in ABBA halves, the other nmos devices, the OTA tail split around the input pair (16 fingers in
AABB BBAA blocks with a dummy finger at each end), and the other pmos devices with one well for each body net.
Every terminal runs straight up in metal1 to its net's metal2 track in the channel above its row, and metal3
risers on the right join the channels. Extraction adds 2.66 pF of wiring capacitance.

Two of the core's ports, fbp and fbn, carry its feedback side: Cf, the pseudo-resistors, the
reset switches and the common-mode sense. The top cell joins them to the OTA outputs, and the stability bench
breaks both loops between the two with Tian's probes, since the extracted devices have no names to alter.

## Sequencer

The sequencer (rtl/gopowersense_sequencer.sv) is the only logic. Every bench of the macro simulates the netlist that
Yosys maps from it by synth/sequencer.ys onto the kit's sky130_fd_sc_hd cells (44 cells with 11 flip-flops), which
scripts/sequencer_spice.py turns into a subcircuit of the cells' transistor-level models. The routed netlist of the
OpenROAD flow is not simulated.

`make flow` takes the same RTL through the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
sky130hd) with flow/run.sh, on one thread and into build/flow. The flow synthesizes the RTL again, places and routes
it, and repairs timing at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners. OpenSTA then times the
routed netlist with the flow's extracted parasitics, one corner at a time, against flow/constraint.sdc (a 50 us
clock, 0.6 ns input edges, 50 fF on every output, and timing derates of 0.95 early and 1.05 late). The flow bench in
signoff/gopowersense.toml runs the same script and fails unless the routed netlist holds as many registers as the
simulated one.

Run by make flow on 2026-12-23, in 70 s of wall time on one core:

| figure | value | limit |
|---|---|---|
| routing DRC and antenna violations after detailed routing | 0 | at most 0 |
| worst setup and hold slack at ss_100C_1v60 | 0.677 ns (hold) | at least 0 |
| worst setup and hold slack at ff_n40C_1v95 | 0.207 ns (hold) | at least 0 |
| cells, without taps and fill | 59, of which 11 flip-flops, 4 clock buffers and 6 hold buffers | |
| die | 43.7 by 43.7 um, 45 % of the core used | |

The setup slack is close to the 50 us period at both corners, so the hold slack is the worse one.

## Use

```
make typ        # the whole macro at typical: ramp from -10 to +10 mV after READY, build/typ/typ.csv and typ.png
make test       # pytest of the measurement code, then signoff run on both configurations in signoff/
make mc         # offset on 30 seeds a corner and ripple on 10, by mean, sigma and largest
make layout     # the core's GDS, its own signoff run and doc/plots/core_layout.png
make flow       # the sequencer through the stock OpenROAD flow, with its violations and slacks
make model      # the model bench at the three corners, transfer curves, noise densities and summary in build/model
```

`make wake` plots READY and the output settling after EN. `make sequencer` runs the sequencer's Icarus testbench
and reset test on the RTL through `signoff sim`. `make blocks` runs every block testbench at the three
corners through `signoff sim` on the schematics, since the core's testbenches probe its devices by name. `make
corners` reruns the whole-macro benches at the corners, the offset with its ten seeds. `make crossings` runs
each block's shortest testbench at the corners that the specification's ranges allow beyond the three signed off
(fast and hot at 1.62 V, slow and cold with low resistance and capacitance, fast and hot with high resistance
and capacitance) from crossings/gopowersense_crossings.toml, also on the schematics, and writes
doc/crossings.rst.

The design is signed off by `signoff`, the sign-off command installed on this machine, on two configurations:
signoff/gopowersense.toml holds every row of the macro, and signoff/gopowersense_core.toml the drawn core with
its one row, core_gain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which holds every row not yet met with its figure and every part not built
yet.

## Tools

| tool | use |
|---|---|
| signoff | sign-off of every locked row |
| ngspice | every simulation |
| Yosys | synthesis of the sequencer to sky130_fd_sc_hd |
| Icarus Verilog | the sequencer's testbench and reset test (tb/) |
| OpenROAD-flow-scripts, OpenSTA | the sequencer's stock flow and its timing at the slow and fast corners |
| Python 3 with numpy, scipy, matplotlib, pytest, klayout | measurement scripts, the layout script, plots and their tests (requirements.txt) |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the core, run by signoff |
| GNU make | the targets above |

The kit is sky130A under $PDK_ROOT. .ci/run installs what is missing and runs `make all` and `make test`.

## Bench time

A clean-clone run of .ci/run on the design above, alone on the machine, took 2718 s (45.3 min) against the 30
minutes aimed at: 2250 s of rows, 441 s of faults after them and the rest in the build, pytest and the core's
configuration. The results table and the plots come from a later clean-clone run, also alone on the machine,
whose only change was the model's INL in % of the 200 mV full scale. It gave every other figure unchanged and
took 3856 s (3190 s of rows and 637 s of faults) on the same benches, so the longer time is put down to the
machine, an inference that no profile backs. Wall seconds of each bench in the 2718 s run, from the run
folders' file times, summed over its corners and seeds, with signoff running up to eight runs at once.
Each ngspice run has one thread, and each gain run starts three ngspice runs at once.

| bench | deck | runs | wall time (s) | longest run (s) |
|---|---|---|---|---|
| offset | analog chain, 1.05 ms | 30 | 3569 | 384 (ff, seed 6) |
| wake | whole macro, 2.0 ms | 3 | 2293 | 833 (tt) |
| typ | whole macro, 5.1 ms | 1 | 1523 | 1523 |
| powerdown | whole macro, 1.95 ms | 2 | 1486 | 768 (ff) |
| gain | analog chain, 2.2 ms, one run a point | 3 | 1007 | 422 (ff) |
| power | whole macro, 1.3 ms | 1 | 643 | 643 |
| ripple | analog chain, 1.55 ms | 3 | 549 | 216 (tt) |
| model | block decks and the analog chain at two points | 3 | 491 | 189 (ff) |
| flow | stock OpenROAD flow | 1 | 67 | 67 |
| noise, stability | held analog chain, .noise and .ac | 6 | 43 | 10 |
| faults | power at tt, model at three corners, sequencer | 3 | 733 | 441 (power) |

typ is the longest run and, dispatched 725 s in because signoff starts the runs in the order of the rows,
ends the rows. It ramps the input over 4 ms, because on shorter ramps the filter's shelf biases the fit
(doc/failures.rst, Run time). typ and the three wake runs are the runs longer than 10 minutes. Against the
previous design's 2036 s (its rows 1827 s in the run whose bench times were given before), the rows took 423 s
longer: typ started about 5 minutes later, and with the matched-unit bias block in them the whole-macro
benches ran 9 % (typ), 21 % (wake, summed), 31 % (power) and 42 % (powerdown, summed) longer and the analog
chain's 31 % (gain) to 68 % (offset, summed), where the offset seeds at ff took up to 384 s. This is an
inference from the two runs' file times, not a profile. The run before the analog chain took 5975 s.

At tt_027C_1v80 with no mismatch the analog chain and the whole macro agree as follows (`signoff sim` with
`--samples 0`, the whole macro from the offset, gain and ripple decks as they stood before the chain, the gain
one wake a run):

| figure | analog chain | whole macro | difference |
|---|---|---|---|
| vos_uv | -0.201 uV | -0.150 uV | 0.05 uV |
| gain_min_vv, gain_max_vv | 19.588, 19.596 V/V | 19.588, 19.592 V/V | 0.00 %, 0.02 % |
| ripple_uvpp | 128.9 uVpp | 120.9 uVpp | 6.6 % |
| ngspice analysis time of the offset deck | 48.6 s (default charge tolerance) | 286.7 s (1e-16) | |

The chain drives each sequencer line through the kit flip-flop's output stage. With a 10 ns edge through
1 kOhm instead it read 84.7 uVpp of ripple, because the reset release leaves another charge on Cf
(doc/failures.rst).
