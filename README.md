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
| OUTP, OUTN | output | differential, 20 x Vd, 2 pF load on each |
| EN | input | enable, active high, asynchronous to CLK |
| CLK | input | chopper and sequencer clock, 20 kHz, 50 % duty, may run while EN is low |
| IREF | input | 100 nA drawn out of the pin while EN is high |
| READY | output | high once the output is valid in normal mode |

## Results

The figures below come from one whole run of `signoff run signoff/gopowersense.toml` and
`signoff run signoff/gopowersense_core.toml` by .ci/run in a clean clone, at the three corners (tt_027C_1v80,
ss_000C_1v62 at 1.62 V and 0 C with high resistance and capacitance, ff_070C_1v98 at 1.98 V and 70 C with low
resistance and capacitance). Every row simulates the extracted core (layout/gopowersense_core.py, capacitance
only). The other leaves are their schematics with estimated wire loads on the nets between blocks, and the
sequencer is the netlist that Yosys maps onto the kit's sky130_fd_sc_hd cells, simulated on their
transistor-level models.

<!-- results table, written by scripts/datasheet.py -->
| row | limit | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 | status |
|---|---|---|---|---|---|
| offset (10 seeds a corner) | -250 to 250 uV | -51.4 to +159.3 uV | -62.5 to +181.2 uV | -43.3 to +134.1 uV | met |
| gain_low, gain_high | 18 to 22 V/V | 19.67 and 19.79 V/V | no value | no value | runs stopped at 30 minutes |
| ripple | at most 400 uVpp | 120.8 uVpp | 138.0 uVpp | 86.1 uVpp | met |
| noise at 20 kHz | at most 150 nV/rtHz | 83.8 nV/rtHz | 78.9 nV/rtHz | 91.5 nV/rtHz | met |
| power | at most 16 uW | 14.7 uW | | | met (tt only) |
| powerdown | at most 20 nA | 8.9 nA | | | met (tt only) |
| powerdown_hot (stretch) | at most 200 nA | | | 11.9 nA | met |
| wake | at most 2 ms | 1.20 ms | 1.20 ms | 1.25 ms | met |
| startup | at most 300 us | 200 us | 200 us | 200 us | met |
| function | 180 to 220 mV | 195.9 mV | 195.2 mV | 193.1 mV | met |
| function_typical | 18 to 22 V/V | 19.32 V/V | | | met (tt only) |
| phase_margin | at least 45 deg | 83.3 deg | 83.9 deg | 82.7 deg | met |
| phase_margin_common | at least 45 deg | 67.7 deg | 67.2 deg | 68.2 deg | met |
| core_gain (core alone, gopowersense_core.toml) | 18 to 22 V/V | 18.99 V/V | 19.02 V/V | 18.89 V/V | met |
| model_gain, linearity | | | | | not built |
| sequencer_bench, sequencer_reset | at most 0 | 0 and 0 | | | met in `make sequencer` (Icarus, no corner), not in a whole run yet |
| flow_violations, flow_slack_slow, flow_slack_fast | at most 0, at least 0 ns, at least 0 ns | 0, 0.677 ns, 0.207 ns | | | met in `make flow` (slow and fast Liberty, no corner), not in a whole run yet |
<!-- end of results table -->

Every figure in the table but the sequencer's is from the extracted core. The gain runs at ss and ff were stopped by signoff's default limit of
30 minutes a run, with one and two of their three wakes written. Each whole-macro bench now has a `minutes`
limit of 60 or 90 in signoff/gopowersense.toml, which no whole run has used yet.

On 30 seeds a corner (`make mc`, on the schematic core, whose share of the offset stays within 1 uV extracted
as well) the offset has mean and sigma of 0.4 and 54.9 uV at tt, 1.0 and 63.6 uV at ss and -0.3 and 45.8 uV at
ff, so |mean| plus 3 sigma is 165, 192 and 138 uV. The extracted netlist draws other mismatch for the same
seeds, so the ten seeds a corner of the signoff run are a fresh draw. READY rises 1029.0 us after EN in every
seed. The ripple is four times what it was on the schematic (25.4 and 38.8 uVpp at tt and ss), which
doc/failures.rst records as open.

![typical ramp](doc/plots/typ.png)

![wake at +10 mV](doc/plots/wake.png)

The two plots are drawn by scripts/plot_run.py, the script behind `make typ` and `make wake`, from the
tt_027C_1v80 runs of the clean-clone run above, on the extracted core.

signoff/pending gives the reason for every open row. The failures met on the way, with their figures before
and after, are in doc/failures.rst, and the design review's faults with the runs that cover them in
doc/design_review.rst.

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
make mc         # the offset bench on 30 seeds a corner, mean and sigma of the offset and its shares
make layout     # the core's GDS, its own signoff run and doc/plots/core_layout.png
make flow       # the sequencer through the stock OpenROAD flow, with its violations and slacks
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

Wall seconds of each bench in the last clean-clone run of .ci/run, from the run folders' file times, summed over
its corners and seeds, with signoff running up to eight ngspice runs at once with one thread each. signoff
starts the runs in the order of the rows in the limits file, so the 30 offset runs go first and the gain, wake
and typ runs start late. That run took 3971 s (66 min) and failed only on the two gain runs that signoff stopped
at 30 minutes. The first clean-clone run with the extracted core took 2791 s (47 min) against the 30 minutes
aimed at. doc/failures.rst records what was tried to shorten it.

| bench | runs | wall time (s) | longest run (s) |
|---|---|---|---|
| offset | 30 | 12881 | 1479 (ff, one of three seeds at ff that ran 15 to 25 minutes) |
| gain | 3 | about 5400 | 1786 (tt), ss and ff stopped at about 1800 |
| wake | 3 | 2805 | 969 |
| ripple | 3 | 1482 | 519 |
| typ | 1 | 1284 | 1284 |
| powerdown | 2 | 968 | 507 |
| power | 1 | 395 | 395 |
| stability | 3 | 18 | 8 |
| noise | 3 | 9 | 3 |
| core (gopowersense_core.toml) | 3 | under 20 | under 10 |
