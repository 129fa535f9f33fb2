Design failures
===============

Each note gives what failed, its cause, its fix, and the figure before and after. Every figure comes from the
schematic (no layout exists yet). Block figures are from the block testbenches in benches/blocks run with
scripts/run_block.py, whole-macro figures from ``signoff sim`` of the named bench or, where a note says so,
from the whole ``signoff run``.

Core
----

Tail current set by width on one finger
   The OTA tail was one pfet finger of W = 25 um against a W = 1 um master, so the two fell in different model
   bins and the tail carried 0.86 uA instead of 2.5 uA. The output common mode collapsed to 0.02 V. Mirror
   ratios are now made with fingers of one unit width. Tail current 0.86 uA before, 2.41 uA after
   (core_headroom, tt). Output common mode 0.02 V before, 0.59 V after.

Leakage on the OTA inputs
   CMOS reset switches put n+ and p+ junctions on the OTA input nodes, and their leakage was stronger than the
   pseudo-resistors, so the inputs sat at 0.835 V with the outputs at 0.589 V. The reset switch is now a
   pfet_01v8_lvt in a well tied to the output, and each pseudo-resistor is two pfets with gate on drain and
   well on source. Input-to-output difference 246 mV before, below 0.1 mV after (core_headroom, tt).

Operating point at ss
   Stacks of two nfet_01v8 of W = 0.42 um and L = 20 um did not converge at ss_000C_1v62 (timestep too small).
   The bias stacks now use L = 15 um, three in series for the NMOS cascode bias and four for the PMOS cascode
   bias. Convergence failed before and passes after, with a worst saturation margin of 163 mV (core_headroom,
   ss_000C_1v62).

PMOS load margin at ss
   With three devices in the PMOS cascode-bias stack the PMOS loads kept 94 mV of saturation margin at
   ss_000C_1v62. A fourth device raised it to 196 mV (core_headroom).

Closed-loop time constant
   The closed-loop time constant is 0.55 to 0.56 us on the core's own bench against a target of 0.5 us, and
   1.02 us in the analog chain at typical (stability), where the V-to-I's 1000 um2 input pair loads the OTA
   through the output chopper. Cause: an open-loop gain near 65 dB and about 0.5 pF of load per output on the
   core bench, and the larger V-to-I gate in the chain. Not fixed yet. This is the first recorded attempt.

Back end
--------

Filter output mirror out of saturation
   The first output mirror, pfet_01v8 at W/L = 0.025, needed 1.65 V of gate drive and left the filter's output
   device with 0.15 V of drain voltage. The mirror is now pfet_01v8_lvt at W/L = 0.1 in strong inversion.
   Boosted Af 0.916 before, 0.9985 after (filter_af, tt).

Filter Af stepped with boost
   The input node moves about 0.1 V with the 16x bias, so drain-induced barrier lowering changed the input
   device and not the output device. Matched cascodes on both, with gates on the input node, fix it. Change of
   Af between modes 0.97 % before, 0.003 % after at tt and 0.012 % at ff_070C_1v98 (filter_af).

V-to-I input device in triode
   With pfet_01v8_lvt feedback devices (0.73 V of gate drive) the lvt input device kept 26 mV of drain-source
   voltage. The feedback and output-copy devices are now pfet_01v8. Transconductance error -74 % before,
   -0.25 % at tt and -0.18 % at ss after (vtoi_gm).

V-to-I at ff, 70 C
   At ff_070C_1v98 the lvt input device's gate-source voltage falls to about 0.27 V, its drain sits at its
   source, and it drops into triode again. Transconductance error -47 %, back-end gain 0.53 (vtoi_gm,
   backend_chain), whole-macro gain 8.97 V/V and settled output 89.9 mV at +10 mV (gain and wake, ff, from
   the whole signoff run). The PMOS follower keeps its input device saturated only while
   VDD < Vin + Vsg1 + Vsg2 - Vsd,sat, which depends on VDD, so more threshold in the feedback stack cannot
   hold both 1.62 V at ss and 1.98 V at ff. First recorded attempt at this corner: not fixed.

V-to-I folded follower (second attempt at ff)
   The follower was folded: pfet sources into each source node and an nfet_01v8_lvt feedback device from
   the source node to VSS, so the input device's drain sits one nfet Vgs above ground at every supply. On its
   own bench the transconductance error became -0.33 % at tt, -0.46 % at ss and -0.27 % at ff (vtoi_gm), and
   the whole-macro output at ff 201.8 mV (wake, ff). In the analog chain, however, the OTA's common-mode
   phase margin fell from 64.4 to 24.5 deg and the differential one from 85.0 to 63.1 deg at tt
   (stability), and the closed-loop time constant rose from 1.02 to 1.58 us. The feedback gate node carries
   several picofarads at 50 nA, so near the OTA's crossover the source no longer follows the gate and the
   1000 um2 input devices load the OTA. The stage also draws 1.95 uA against 1.3 uA. Second recorded attempt,
   not taken into the macro, because it lost phase_margin_common.

V-to-I local loop ringing
   The cause of the lost margin was a lightly damped resonance near 200 kHz between the input drain (about
   3 pF of feedback and copy gates at 50 nA) and the source node (2.0 pF of input-device gate and about 2 pF
   of fold diodes and copy cascodes), capacitances estimated by hand. In a scratch AC run at tt, not kept in
   the project, the stage's input looked like 1.5 pF with -0.38 uS at 100 kHz. Cutting the feedback and copy
   stacks to a quarter of their area made it worse (pm_common 5.8 deg, pm_signal 41.1 deg at tt, stability), because the resonance rose to about 300 kHz with a higher Q. The fold diodes and copy
   cascodes are now w=1 l=5 (same W/L, so the same cascode voltage), and the pair runs at 100 nA a side to
   damp the loop. On the analog chain at tt, ss and ff: pm_signal 58.2, 59.6 and 56.9 deg, pm_common 73.3,
   69.3 and 67.8 deg, tau_cl 1.22, 1.14 and 1.40 us (stability). Transconductance error -0.33, -0.45 and
   -0.23 % (vtoi_gm), whole-macro gain 20.17 V/V at ff (gain). The stage draws 2.05 uA against its 1.3 uA
   budget. Third attempt: this version is in the macro.

V-to-I current
   I0 is 0.50 uA instead of 0.4 uA and the stage draws about 2.0 uA against its 1.3 uA budget, because the
   output is a copy of the feedback device and doubles the branch current. Not fixed yet.

Back-end polarity
   The back-end chain first read -0.995 V/V because OUTP was wired to the filter fed by ioutn, while the filter
   does not invert. OUTP is now taken from the filter fed by ioutp. Gain -0.995 before, +0.995 after
   (backend_chain, tt).

Bias and clock
--------------

IREF switch that could not turn on
   The switch between the IREF diode and the pin was a pfet with its source on the diode's drain, about 0.9 V
   below VDD, so with 1.8 V of gate drive it barely conducted and the reference sink pulled the pin to -10 V.
   It is now an nfet driven by EN. Lowest pin voltage after EN -10.6 V before, 0.0001 V after (bias_currents,
   tt). This is the failure that the review's R9 describes, met in the block.

Oscillating ntau buffer
   The follower that drives ntau was in a loop with the filter master, whose sixteen full-size units put about
   100 pF on ntau, so the follower's pole fell onto the master loop's crossover and md swung from 0 to 1.2 V.
   The master now has the units' W/L on a twenty-fifth of their area, the follower runs at 300 nA and the
   compensation capacitor on md is 1 pF. ntau settled within 2 % of its boosted value never before, 99 us
   after bias_en after (bias_currents, tt).

Filter current above its target
   One unit carries 19.5 nA in boost and about 1.2 nA in normal mode instead of 7.5 nA and 0.47 nA
   (bias_currents, tt), because the feed devices and the small master units do not scale with W/L as assumed.
   The corner frequency in normal mode is near 250 Hz instead of 100 Hz. Not fixed yet.

Clock idle phase inverted and short gaps
   pz and pzb came out swapped, so q1 was low while idle, and the non-overlap gap was 12 ns. The idle drivers
   were rewired and the delay inverters lengthened to L = 10 um. Gaps 12 ns before, 32 to 67 ns over the three
   corners after (clock_phases).

Clock leakage at ff, 70 C
   The phase drivers at L = 0.15 um drew 106 nA with chop_en low at ff_070C_1v98. With L = 0.35 um the gated
   current is 0.33 nA (clock_phases).

Sequencer
---------

Registers racing in simulation
   In the whole macro READY never rose within 1.1 ms (offset, tt), and the sequencer's own bench showed states
   skipped or repeated after a restart (sequencer_wake, tt: reset fell 380 us after EN instead of 280 us).
   ngspice sometimes took a single step of several nanoseconds across the 10 ns clock edge, so the kit
   flip-flops' internal clock inverters and the next register's input all switched within one step, and
   registers captured on the falling edge or lost a capture. A reference run with 5 ps steps showed the cells
   behaving correctly. Tighter tolerances (reltol 1e-4 with trtol 0.1, or trtol 0.03) cost 3.5 to 5 times the
   CPU time and still failed at one corner, and a repeating PWL clock lost its breakpoints on some periods.
   These three findings come from scratch decks (a shift register of kit flip-flops and variants of
   sequencer_wake) that are not kept in the project.
   The benches now build the same 10 ns edge from twenty 0.5 ns pulse steps, which gives ngspice a breakpoint
   every 0.5 ns across each edge. Before, wrong state sequences at all three corners with some tolerance
   settings. After, wake and restart correct at all three corners with the default tolerances and with reltol
   3e-4 (sequencer_wake: READY 1020 us after EN, 1030 us after a restart), and READY 1.050 ms after the start
   of the macro run at tt.

Count bit lost at ff with mismatch
   Three of the ten offset seeds at ff_070C_1v98 (3, 7 and 8) gave no value, because READY had not risen by
   the end of the 1.1 ms run. In seed 3 the count register's top bit fell from 1 to 0 at the falling clock
   edge at 775 us while its D input was high, so SETTLE restarted its count (seen by rerunning that seed's
   deck from the whole run with the sequencer's nodes saved). The time steps there were 10 to
   20 ps, so this is not the coarse-step race above. The storage nodes of the kit's cell netlists carry no
   junction capacitance, and clock feedthrough at the fast corner can then upset a slave latch. Not fixed
   yet. First recorded attempt.

OTA common-mode spikes at ff
   The startup figure at ff_070C_1v98 is 3554 us against 300 us, because the OTA output common mode carries a
   20.0 to 20.4 mV spike at every chopper edge, just outside the 20 mV band, for the whole run. Its mean over
   each 100 us is within 0.3 mV of the final value from 0.3 ms (wake, ff, with either V-to-I). The spikes are
   thought to come from the input switches' charge injection and the OTA's slew after each edge, which has
   not been checked by a run. Not fixed yet. First recorded attempt.

Block runner flagged every V-to-I run
   scripts/run_block.py treated any log line containing "error" as a failure, and vtoi_gm prints
   gm_error_pct, so every run of that bench was reported as failed. The runner now matches "error" as a
   whole word. Before, vtoi_gm failed at every corner with no ngspice error; after, it passes at tt with
   gm_error_pct -0.25.
