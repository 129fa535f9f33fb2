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

Every figure below comes from the schematic (hand-written SPICE leaves, the sequencer on the kit's
transistor-level cells, estimated wire loads). The core is not drawn yet, so no figure comes from an extracted
layout. The figures are from one whole run of `signoff run signoff/gopowersense.toml` by .ci/run in a clean
clone, at the three corners (tt_027C_1v80, ss_000C_1v62 at 1.62 V and 0 C with high resistance and
capacitance, ff_070C_1v98 at 1.98 V and 70 C with low resistance and capacitance). The wake and gain figures
were then recomputed by scripts/wake_figures.py and scripts/gain_figures.py from that run's waveforms, after
the settled-value fit was moved to start 0.2 ms after READY (doc/failures.rst).

| row | limit | tt_027C_1v80 | worst over the corners | status |
|---|---|---|---|---|
| offset (10 seeds a corner) | -250 to 250 uV | -106.7 to +59.8 uV | -121.2 uV (ss); every seed gives a value | met |
| gain_low, gain_high | 18 to 22 V/V | 20.61 and 20.78 V/V | 20.15 and 20.78 V/V (ff, tt) | met |
| ripple | at most 400 uVpp | 25.4 uVpp | 38.8 uVpp (ss) | met |
| noise at 20 kHz | at most 150 nV/rtHz | 82.3 nV/rtHz | 89.4 nV/rtHz (ff) | met |
| power | at most 16 uW | 14.7 uW | tt only | met |
| powerdown | at most 20 nA | 8.8 nA | tt only, the larger of cold (6.5 nA) and after a wake | met |
| powerdown_hot (stretch) | at most 200 nA | | 11.8 nA (ff) | met |
| wake | at most 2 ms | 1.18 ms | 1.18 ms (tt) | met |
| startup | at most 300 us | 200 us | 200 us, on whole-period averages | met |
| function | 180 to 220 mV | 203.7 mV | 201.98 to 203.7 mV | met |
| function_typical | 18 to 22 V/V | 20.00 V/V | tt only | met |
| phase_margin | at least 45 deg | 86.6 deg | 85.5 deg (ff) | met |
| phase_margin_common | at least 45 deg | 75.9 deg | 75.4 deg (ss) | met |
| core_gain (core alone) | 18 to 22 V/V | 19.72 V/V | 19.69 V/V (ff), schematic only | pending layout |
| model_gain, linearity | | | | not built |
| sequencer_bench, sequencer_reset | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | | | | not built |

On 30 seeds a corner (`make mc`, run at tt and ss only) the offset has mean and sigma of 0.4 and 54.9 uV at
tt and 1.0 and 63.6 uV at ss, so |mean| plus 3 sigma is 165 and 192 uV; ff has only the ten seeds above. The
offset's shares over the 30 runs of the signoff run: the front end lies within 0.2 uV, the V-to-I's share has 35.8,
40.7 and 30.9 uV sigma and the filters' share (loads and output mirrors included) 20.0, 23.3 and 15.9 uV sigma
at tt, ss and ff. READY rises 1029.0 us after EN in every seed. The OTA output common mode kicks by up to
19.8 mV at the chopper edges (cm_spike_mv, ff), and the boosted gain read before READY is 20.14 to 20.30 V/V.

![typical ramp](doc/plots/typ.png)

![wake at +10 mV](doc/plots/wake.png)

The two plots are drawn by scripts/plot_run.py, the script behind `make typ` and `make wake`, from the
tt_027C_1v80 typ and wake runs of the same clean-clone run, on the schematic. The output lags the ramp by about
one time constant of the output's settling (0.96 ms in the fit), and its slope is 20.00 V/V.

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

The core measures 349.7 by 163.5 um, 57,190 um2. The 44 MIM units of 11.03 by 11.03 um (Cin 21 and Cf 1 on
each side) form a 4 by 11 array in which every row and column is mirror symmetric, inside a ring of 34 dummy
units whose plates are shorted and tied to VSS. The top plates gather in metal4 lines along the row gaps (gp to
the left, gn to the right) and the bottom plates in metal3 lines along the column gaps (cp down, cn up), each
line 1.34 um from every capacitor it does not belong to. The transistors stand in four rows: the folding sinks
in ABBA halves, the other nmos devices, the OTA tail split around the input pair (16 fingers in AABB BBAA blocks
with a dummy finger at each end), and the other pmos devices with one well for each body net. Every terminal
runs straight up in metal1 to its net's metal2 track in the channel above its row, and metal3 risers on the
right join the channels. Extraction adds 2.63 pF of wiring capacitance.

## Use

```
make typ        # the whole macro at typical: ramp from -10 to +10 mV after READY, build/typ/typ.csv and typ.png
make test       # pytest of the measurement code, then signoff run on both configurations in signoff/
make mc         # the offset bench on 30 seeds a corner, mean and sigma of the offset and its shares
make layout     # the core's GDS, its own signoff run and doc/plots/core_layout.png
```

`make wake` plots READY and the output settling after EN. `make blocks` runs every block testbench at the three
corners through `signoff sim`. `make corners` reruns the whole-macro benches at the corners, the offset with its
ten seeds. `make crossings` runs each block's shortest testbench at the corners that the specification's ranges
allow beyond the three signed off (fast and hot at 1.62 V, slow and cold with low resistance and capacitance,
fast and hot with high resistance and capacitance) from crossings/gopowersense_crossings.toml, and writes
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
| Python 3 with numpy, scipy, matplotlib, pytest, klayout | measurement scripts, the layout script, plots and their tests (requirements.txt) |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the core, run by signoff |
| GNU make | the targets above |

The kit is sky130A under $PDK_ROOT. .ci/run installs what is missing and runs `make all` and `make test`.

## Bench time

Wall seconds of each bench in the clean-clone run of .ci/run, from the run folders' file times, summed over its
corners and seeds. signoff ran up to eight ngspice runs at once with one thread each, while a 30-seed offset run
at the lowest priority used what was left of the eight cores. The whole run of .ci/run took 2762 s (46 min),
longer than the 30 minutes aimed at, mostly because every whole-macro deck now runs with a tighter charge
tolerance and the gain bench reads each input point after READY.

| bench | runs | wall time (s) | longest run (s) |
|---|---|---|---|
| offset | 30 | 10744 | 1035 |
| gain | 3 | 3735 | 1315 |
| wake | 3 | 1826 | 635 |
| ripple | 3 | 997 | 352 |
| typ | 1 | 851 | 851 |
| powerdown | 2 | 738 | 383 |
| power | 1 | 280 | 280 |
| stability | 3 | 11 | 4 |
| noise | 3 | 10 | 4 |
| core (gopowersense_core.toml) | 3 | under 10 | under 10 |
