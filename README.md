# gopowersense

gopowersense is a power-gated chopper instrumentation amplifier macro for sky130A. It reads the millivolt drop
across a low-side shunt with a gain of 20, wakes, settles and powers down on command, and draws a few microwatts
from an always-on 1.8 V island.

A capacitively coupled chopper front end sets the gain and removes its own offset and flicker noise. A current-mode
back end converts the demodulated signal to current, removes the chopper ripple in a matched pair of translinear
low-pass filters and turns the two filter currents back into a differential voltage. A synthesized sequencer brings
the macro from power-down to READY in a fixed order.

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
layout. All figures are from one whole run of `signoff run signoff/gopowersense.toml` at the three corners
(tt_027C_1v80, ss_000C_1v62 at 1.62 V and 0 C, ff_070C_1v98 at 1.98 V and 70 C).

| row | limit | tt_027C_1v80 | worst over the corners | status |
|---|---|---|---|---|
| offset (10 seeds a corner) | -250 to 250 uV | -62 to +145 uV | +186 uV (ss, seed 8); 3 ff seeds give no value | pending |
| gain_low, gain_high | 18 to 22 V/V | 20.10 V/V | 19.99 and 20.17 V/V (ss, ff) | met |
| ripple | at most 400 uVpp | 100 uVpp | 127 uVpp (ss) | met |
| noise at 20 kHz | at most 150 nV/rtHz | 82.3 nV/rtHz | 89.4 nV/rtHz (ff) | met |
| power | at most 16 uW | 14.4 uW | tt only | met |
| powerdown | at most 20 nA | 4.1 nA | tt only | met |
| powerdown_hot (stretch) | at most 200 nA | | 10.4 nA (ff) | met |
| wake | at most 2 ms | 1.22 ms | 1.44 ms (ss) | met |
| startup | at most 300 us | 230 us | 3554 us (ff) | pending |
| function | 180 to 220 mV | 201.3 mV | 200.4 to 202.0 mV | met |
| function_typical | 18 to 22 V/V | 19.94 V/V | tt only | met |
| phase_margin | at least 45 deg | 58.2 deg | 56.9 deg (ff) | met |
| phase_margin_common | at least 45 deg | 73.3 deg | 67.8 deg (ff) | met |
| model_gain, linearity | | | | not built |
| sequencer_bench, sequencer_reset | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | | | | not built |

![typical ramp](doc/plots/typ.png)

![wake at +10 mV](doc/plots/wake.png)

The two plots are drawn by scripts/plot_run.py, the script behind `make typ` and `make wake`, from the
tt_027C_1v80 typ and wake runs of the whole signoff run, on the schematic. The output lags the ramp by the
normal-mode filter time constant (0.73 ms in the fit), and its slope is 19.94 V/V.

signoff/pending gives the reason for every open row. The failures met on the way, with their figures before
and after, are in doc/failures.rst, and the design review's faults with the runs that cover them in
doc/design_review.rst.

## Use

```
make typ     # the whole macro at typical: ramp from -10 to +10 mV after READY, build/typ/typ.csv and typ.png
make test    # pytest of the measurement code, then signoff run signoff/gopowersense.toml
```

`make wake` plots READY and the output settling after EN, `make blocks` runs every block testbench in
benches/blocks at the three corners, `make corners` and `make mc` rerun the whole-macro benches at the corners and
the offset's ten mismatch seeds.

The design is signed off by `signoff`, the sign-off command installed on this machine. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
holds every row not yet met with its figure and every part not built yet.

## Tools

| tool | use |
|---|---|
| signoff | sign-off of every locked row |
| ngspice | every simulation |
| Yosys | synthesis of the sequencer to sky130_fd_sc_hd |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement scripts, plots and their tests (requirements.txt) |
| GNU make | the targets above |

The kit is sky130A under $PDK_ROOT. .ci/run installs what is missing and runs `make all` and `make test`.

## Bench CPU time

CPU seconds of each bench in the whole run of `signoff run`, summed over its corners and seeds (one ngspice
thread a run). signoff runs up to eight at once, and the whole run took 19.7 minutes of wall time.

| bench | runs | CPU time (s) | longest run (s) |
|---|---|---|---|
| offset | 30 | 3851 | 163 |
| wake | 3 | 1146 | 395 |
| gain | 3 | 1091 | 368 |
| typ | 1 | 514 | 514 |
| ripple | 3 | 509 | 177 |
| power | 1 | 121 | 121 |
| powerdown | 2 | 72 | 43 |
| stability | 3 | 8 | 3 |
| noise | 3 | 5 | 2 |
| total | 49 | 7318 | |
