Design failures
===============

Each note gives what failed, its cause, its fix, and the figure before and after. Unless a note says
otherwise, a figure comes from the schematic. Block figures are from the block testbenches in benches/blocks.
The notes on the back-end offset spread, the filter corner, the count bit's cause, the receivers, the
common-mode kick and the settled value after READY ran them with ``signoff sim``, the older notes with the
project's former block runner. Whole-macro figures are from ``signoff sim`` of the named bench or, where a
note says so, from the whole ``signoff run``. The layout notes come from ``signoff run`` of
signoff/gopowersense_core.toml on the GDS that layout/gopowersense_core.py writes.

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
   I0 was 0.50 uA instead of 0.4 uA, and the stage drew about 2.0 uA against its 1.3 uA budget, because the
   output is a copy of the feedback device and doubles the branch current. I0 is now 0.39 to 0.40 uA, but
   the stage draws 2.17 to 2.20 uA (vtoi_gm), because its reference branch now carries 200 nA so that the
   large mirrors start within START. Not fixed.

V-to-I supply current against its budget
   The stage draws 2.19, 2.17 and 2.20 uA at tt, ss and ff against 1.3 uA (vtoi_gm). The outputs alone take
   2 I0 = 0.8 uA from VDD, and they cannot be stacked on the feedback device, because the filter input sits
   at 0.94 V and the source node at 0.96 V (0.86 V at full scale, tt). The feedback device absorbs
   dI = 0.2 V / 667 kOhm = 0.30 uA at full scale and idles at I0, since gm = 2/Rdeg fixes the copy gain at
   1, so the source units carry 2 (0.4 + 0.1) = 1.0 uA. This architecture therefore needs at least 1.8 uA
   before its turn branches (0.2 uA) and reference. Reaching 1.3 uA needs the resistor and the copy gain
   both scaled by 4 (8 resistor units, a 1:16 turn mirror at 25 nA, twice the resistor noise current), which
   the back end's 2 uV of offset margin at ss does not allow. Not tried.

   Three attempts kept one reference unit at 50 nA and switched in three more, at the same current
   density, until a timer ran out (7 pF of gate discharged by 25 nA, 288 us at ss). Supply 2.04 uA at tt
   and 2.02 uA at ss, transconductance error 0.55 and 0.19 % (vtoi_gm), so no change there.

   - Extra sinks cut at their foot: the switch emptied their channels into ib and moved pbias by 5 mV, which
     the 50 nA reference settles only slowly. t_bias 293 us at ss against 163 us before (backend_wake).
   - Extra sinks cut at their drain: pbias still stepped by 2.3 mV and the outputs rang to 1.5 %. t_bias
     292 us at ss.
   - Extra sinks cut at their gate: no operating point at ss (vtoi_gm, backend_wake).

   None was taken. The offset on 30 seeds was not run for any of them, because each failed the start first.
   Still open: 2.2 uA against 1.3 uA.

Back-end offset spread
   On the back-end chain at ss_000C_1v62 the offset had 174 uV sigma over 30 seeds, 145 uV of it from the
   V-to-I and 51 uV from the filters (backend_chain). Cause: the quarter copy (160 against 640 um2) and the
   1:4 lvt turn mirror (200 against 800 um2), both near weak inversion, and I0 at 0.5 uA. The attempts:

   - nfet_01v8 feedback and copy devices in strong inversion put the lvt pair into triode at ff, 70 C
     (drain 0.748 V, source 0.760 V). Transconductance error -35.5 % at ff, -2.0 % at ss and -3.2 % at tt
     (vtoi_gm). Not kept; the feedback and copy are lvt again.
   - lvt feedback and copy with the fold diodes and copy cascode kept. At W/L 0.1 the error was -6.9 % at
     ff. At W/L 0.15 it was -1.4 %, but the feedback device left saturation at ff by 33 mV and the copy
     cascode kept 1 mV at ss, where the lvt turn mirror needed 1.16 V (vtoi_gm). The fold diodes and the
     cascode were removed: the feedback device now drains into the source node and the copy straight into
     the turn diode, for less than 1 % of transconductance.
   - A pfet_01v8 turn mirror at W/L 0.025 left the turn node at 0.12 V at ss and the copy in triode, with
     -13.2 % of error at ss (vtoi_gm). W/L 0.075 gives -1.7 % on the same bench.
   - The first full set gave a V-to-I share of 60.8 uV sigma on 30 seeds and 53.8 uV on 200 seeds at ss
     (backend_chain). The devices were regrown by their measured sensitivities, to 38.1 uV sigma on 30 seeds,
     and the OTA's closed-loop time constant rose from 1.22 to 1.72 us at tt (stability).
   - Large mirrors started slowly. pbias (about 35 pF on a 50 nA reference) and the turn nodes (about 22 pF
     pulled down by 0.1 uA) had not settled in the read window, so the whole-macro gain at ss read 22.98 V/V
     (gain, read in SETTLE) against 19.99 V/V before, and a 10-seed offset run of that version is void. Four
     reference units at 200 nA and smaller source and turn units bring pbias within 163 us of enable at ss
     (backend_wake), and the gain at ss to 20.21 V/V.

   Final design: I0 of 0.39 to 0.40 uA, feedback device and copy of 1280 um2 each (nfet_01v8_lvt, the copy a
   quarter by W/L), turn mirrors of 480 um2 a side in strong inversion, source units of 1600 um2 a side, and
   the filter's input and output devices at 4000 um2, its followers four in series at 3920 um2 each and its
   output mirror seven lvt devices of 1960 um2 a side. On 30 seeds (backend_chain) the back-end offset has
   mean and sigma of 1.0 and 75.6 uV at ss, 1.3 and 67.1 uV at tt, 1.6 and 58.1 uV at ff, so mean plus 3 sigma
   is 228, 203 and 176 uV. The V-to-I share alone has 59.9, 53.9 and 47.6 uV sigma, which is 178 uV at 3
   sigma at ss against the plan's 110 uV, and the filters 33.5, 27.7 and 21.7 uV. The whole macro at ss over
   10 seeds gave -93.1 to +105.5 uV, mean -10.3 and sigma 69.2 uV (offset, in a copy of the project with the
   other blocks as committed before). Still open: the V-to-I share above its budget, 2 uV of margin at ss on
   the back-end chain, and the V-to-I's 2.2 uA against its 1.3 uA budget, which its copy-and-turn output sets.
   In the whole macro (``make mc``, 30 seeds a corner) the offset has mean and sigma of 0.4 and 54.9 uV at tt
   and 1.0 and 63.6 uV at ss, so |mean| plus 3 sigma is 165 and 192 uV against the 230 uV target, before 125
   and 145 uV of sigma on another draw. The 30-seed run at ff has not been made.
   On the analog chain with the core extracted (``make mc``, 30 seeds a corner of the default draw) the offset
   has mean and sigma of -3.7 and 68.0 uV at tt, -4.3 and 77.0 uV at ss and -2.6 and 58.1 uV at ff, so |mean|
   plus 3 sigma is 208, 235 and 177 uV, close to the back-end chain's 203, 228 and 176 uV. The extracted
   netlist draws other mismatch for the same seeds than the schematic, so the whole macro's 165 and 192 uV
   above were a kinder draw. The V-to-I share has 60.0, 67.7 and 51.7 uV sigma and the filters 28.8, 34.4 and
   22.7 uV. Every seed stays within the 250 uV of the row (146.7 uV at most, at ss), but ss is 5 uV above the
   230 uV target, which stays open in signoff/pending.
   With the matched-unit bias block and the fixed filter cascode bias in the macro, the same ``make mc`` gave
   mean and sigma of 5.4 and 62.1 uV at tt, 4.7 and 72.1 uV at ss and 6.5 and 51.5 uV at ff, so |mean| plus
   3 sigma is 192, 221 and 161 uV, under the 230 uV target at every corner, and every seed lies within 136.8
   uV. The V-to-I share has 47.0, 53.7 and 39.9 uV of sigma and the filters 31.0, 37.4 and 24.3 uV. The
   V-to-I's devices did not change: the bias block's new devices shift the mismatch draw of the devices after
   them for the same seeds, so part of the V-to-I's drop from 60 to 47 uV at tt is a different draw, within
   what 30 seeds resolve (about 13 % on a sigma).

Back-end polarity
   The back-end chain first read -0.995 V/V because OUTP was wired to the filter fed by ioutn, while the filter
   does not invert. OUTP is now taken from the filter fed by ioutp. Gain -0.995 before, +0.995 after
   (backend_chain, tt).

Filter shelf and input-node resonance
   The normal-mode response is not one pole. corner_filter at tt reads fc_normal_hz 234.9 (the first -3 dB
   crossing), shelf_db 26.9 and h_20k_normal_db -14.3, and a pair of filters fed differentially from a bench
   unit at 0.5 nA reads 100.3 Hz, a 32.2 dB excess over one pole and -18.2 dB at 20 kHz. The gain node is the
   16 pF gate of the input device and is charged only by the gain follower at Igain, so its pole
   Igain / (n UT Cg) sits about 500 times below the input node's own loop, which is closed through the input
   device. The loop resonates near 7 kHz, and the state path sees the gain node's lag as a zero. The state
   follower's 3 to 6 pF of gate-source capacitance against the 36 pF state node adds a floor near -25 dB.
   Six attempts, all on scratch copies of the filter with a bench unit on ntau and not kept:

   - A 46 pF capacitor from the input node to the gain node, a level follower (lvt, body on source) between
     the input node and the follower gates, single 392/10 um followers and a 46 pF state capacitor at 1 nA.
     The AC response met the target: 97.1 to 102.2 Hz, at most 1.9 dB above one pole and -44.4 to -46.6 dB
     at 20 kHz at tt, ss and ff for 0.4 and 0.7 uA, boost ratio 14.7 to 15.3, Af step below 0.03 %. The
     boost release failed: the differential output of the pair went from 100 mV to 274 mV 0.5 ms after the
     release and was still at 144 mV 3 ms after it, and in the analog chain (core extracted) the outputs stayed
     at zero until READY (ripple 501 uVpp). The followers' gate-source voltage moves by n UT ln 16 between modes, so the
     capacitor's charge must change by about 0.2 V times 46 pF, and the only DC path into the gain node is
     the gain follower, whose current sets Af. The charge moves with a time constant Cc n UT / Igain of
     1.6 ms, and 0.2 mV left on the capacitor is a 0.5 % output error.
   - The same capacitor onto the input device's gate, with 1 MOhm of res_high_po from the gain node to that
     gate. The AC response was the same, and the output reached 368 mV after the release and 200 mV 3 ms
     later, 273 mV with ntau ramped over 300 us. The charge still passes through the gain follower.
   - The input device diode-connected, with the gain current from a pfet mirror of one unit into a
     diode-connected gain device k = 4 to 12 times wider. Af came out 1.25 to 1.62, the k Igain that passes the
     input device moved the output by 26 % between modes, and the gain side lost the junction match to the
     state node that keeps Af steady against leakage at 70 C. Not pursued.
   - The gain follower and its sink at k = 8, a 100/20 um pfet capacitor on the state node, 2 nA of Itau and
     up to 80 pF from the input node to ground: at best 9.5 dB above one pole and -40.7 dB at 20 kHz at tt,
     with eight units per filter on ntau.
   - The state follower's gate-source capacitance neutralized from the other filter's input node: 3.9 dB at
     one dummy size, 7.7 to 13.7 dB within 25 % of it.
   - A triode nfet between the state node and the output device's gate, to cancel the gain node's zero: the
     corner fell to 17 to 95 Hz and the excess grew to 24 to 40 dB, because the resonance stays.

   With the boost scaling both currents, the gain node needs either a capacitive path from the input side,
   whose charge then depends on the mode, or about 500 times more drive. The filter is unchanged, and the
   response is open in signoff/pending as filter_response.

   A seventh attempt, on the filter as it was before the fixed cascode bias (20 pF, a bench unit at 0.5 nA on
   ntau), and the analysis behind the open item:

   - A triode nfet between the state node and the output device's gate, its gate on iin, so that its
     conductance follows Itau and its pole on the output gate could cancel the gain node's zero. At any width
     the response first fell and then came back (the output gate at -24 to -26 dB at 3 kHz, -18 dB at 7
     kHz), because iin rises about 20 dB above its low-frequency value between 300 Hz and 7 kHz and reaches
     the output gate through the triode's own channel and through the cascode on iin and xm4's gate-drain
     overlap. With an ideal quiet gate instead, the same rise came back above 3 kHz through the cascode alone,
     and the output gate, held by about 30 MOhm, sat 0.05 to 0.45 mV below the state from junction and gate
     leakage at 27 C (scratch AC runs at tt, 0.4 uA, not kept).
   - Any capacitor that makes the gain node follow the input node sits across the gain follower's
     gate-source voltage, which moves by n UT ln 16 (about 97 mV) when boost is released. Returning that
     charge through the follower takes Cc n UT / Igain, about 1.4 ms, and every 0.1 mV left on it is 0.3 % of
     output. A capacitor from a node that steps the other way cancels it only if the two steps agree to about
     0.1 %, which needs a follower of the same length, body bias and current density as the gain follower and
     fast enough to follow ntau, that is many times its 3920 um2.
   - Keeping the followers' current density across the modes, so that no voltage moves, needs their width to
     follow the sixteenfold current: series-parallel units feed the gate's swing into the state through the
     inner nodes (as above), and fifteen more full-size units a follower and a unit sink cost about 89000 um2 a
     filter.
   - The gain follower at k times Igain on k times its width puts the zero at k Igain / (n UT C_gain); for
     3 dB at 20 kHz with a 112 Hz corner k is near 100, and the follower must keep its length to keep its
     density, so it grows to about k times 3920 um2.

   Each route either breaks the boost release, which the wake row and the 0.1 % Af step rest on, or costs tens
   of times the filter's area. The response stays open as filter_response in signoff/pending, with the
   figures of the filter as it now is (112 Hz corner, fixed cascode bias).

Typical ramp read below the gain
   At the 112 Hz corner the typ bench's fit of its 4 ms ramp reads 18.73 V/V at tt, against 19.58 V/V from
   the gain bench's settled points and 19.30 V/V at the former 235 Hz corner (typ, whole macro, scratch run
   of this design). The fit takes one pole, and it finds 1.48 ms with 0.09 mV rms left, but the slope of the
   output over the input is still rising at the end of the ramp (17.47 and 17.67 V/V over 4.1 to 4.6 and 4.6
   to 5.1 ms). The filter's response is not one pole (filter_response): part of the signal passes on the shelf
   and the rest through a pole below the -3 dB crossing, so a lag of about a third of full scale has not
   decayed within the ramp and the fit trades it against the gain. A fit with the amplitude of the lag tied to
   one pole left 1.7 mV rms, one with a pole and a zero 0.09 mV at 18.70 V/V. The row (18 to 22 V/V) is met.
   Not fixed: the ramp would have to be several times longer, which the whole macro's run time does not allow,
   or the filter one pole.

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
   The corner frequency in normal mode is near 250 Hz instead of 100 Hz. Fixed by the matched-unit bias block
   of the next note: 0.995 and 15.8 nA at tt (bias_currents), 112.4 Hz in normal mode (corner_filter).

Filter corner from a feed in another inversion level
   Itau came from a 0.42/36 um pfet feed against the 4/8 um IREF diode, so the normal-mode corner was 235 Hz
   at tt, 295 Hz at ss and 197 Hz at ff (corner_filter) against a corner near 100 Hz, and it followed the
   supply. Fixed by the second matched-unit block below, now in the macro: 112.4, 109.9 and 114.3 Hz. A first
   bias block that derived Itau from IREF by ratios of matched units was designed and not taken. Its structure: six copies of the IREF diode in series, a five-to-two nfet turnaround, a
   sixteen-unit feed diode and sixteen feed units, of which one feeds the master in normal mode and all
   sixteen in boost, a master identical to one filter unit, 5 pF on md, and a start-up helper that mirrors a
   25 nA reference less a replica of the master into md and the feed gate while boosted. On its own
   benches it gave a normal-mode corner of 100.5 Hz at tt, 92.4 Hz at ss, 112.1 Hz at ff and 108.0 Hz at ff
   with 1.62 V (corner_filter), with mean and sigma over 30 seeds of 100.6 and 3.46 Hz at tt, 92.5 and 3.36
   Hz at ss, 112.3 and 3.55 Hz at ff, and -8.1 to -8.5 % of corner for 10 % less IREF. The attempts on the
   way:

   - IREF/160 through a four-device reference row gave 0.72 nA and a 150 Hz corner (corner_filter, tt). Six
     devices give IREF/200, 0.50 nA and 100.5 Hz, so about 0.50 nA is needed for 100 Hz rather than the
     plan's 0.47 nA.
   - One full-size master with the earlier 1 pF on md went into relaxation oscillation, and the boosted Itau
     averaged 1.2 nA against 10 nA with 198 nA peaks (bias_currents, tt). The master's own stack lags its
     gate by about 17 us at 8 nA and 150 us at 0.5 nA, which the review's settling estimate left out. With
     5 pF an AC loop-gain run at tt (not kept) gave 50 deg at 6.4 kHz in boost and 70 deg at 485 Hz in
     normal mode.
   - With the feed alone md was still rising 300 us after bias_en (bias_currents, tt). A comparator helper
     stayed on and gave 46.9 nA of boosted Itau, because its w=0.5 um pfet reference carried about 22 nA
     instead of 4 nA. A current-mode helper on the feed gate settled in 263 us with ntau 90 mV high. The
     helper on md and the feed gate settles ntau to 2 % in 266 to 271 us after bias_en at the three corners
     (bias_currents), against the 150 us of START, and after boost release in 782 to 867 us.
   - In the analog chain (a scratch transient of benches/chain.spice with bias_en stepped, not kept) the
     helper's two outputs together made the master loop ring, ntau swinging by about 40 mV at 10 kHz from
     150 to 300 us after bias_en, and the run took 88 s against 13 s with the committed bias block. Without
     the pull on the feed gate the chain ran in 12 s, but the whole macro at tt still took about 520 s of wall
     time a seed for the offset bench and 550 s for the power bench, against about 135 s and 190 s with the
     committed bias block, with about seven ngspice runs sharing the eight cores. The block was not taken into the macro for that reason; the
     ringing master loop is the fault to mend first.
   - A second matched-unit block at IREF/100 (one copy of the IREF diode into a 4:1 nfet turnaround, a
     twenty-five-unit feed diode, sixteen feed units of which fifteen go to VSS in normal mode, a master
     identical to a filter unit, a timed kick on the feed gate after EN) settled without ringing: 0.995, 0.983
     and 1.007 nA a unit in normal mode and 15.8, 15.6 and 16.0 nA boosted at tt, ss and ff, within 2 % 129,
     105 and 130 us after bias_en and 469, 579 and 318 us after the boost release, 0.78, 0.75 and 0.82 uA of
     supply (bias_currents of its last version, with the load of a changed filter). With the state capacitor at 36 pF,
     corner_filter read 112.2, 109.4 and 114.4 Hz, a boost ratio of 14.7, 14.6 and 14.5, -9.5 % for 10 % less
     IREF and -18.1, -16.9 and -19.2 dB at 20 kHz, and the analog chain at tt (core extracted) 90.7 uVpp of
     ripple and 1.2 uV of offset. The wake failed to read: at a 100 Hz corner the output creeps after READY (194.3 mV at 1.2 ms,
     195.0 at 2 ms and 195.75 at 6 ms in a 6 ms run of the analog chain at tt, core extracted), and the decay fit over the
     wake deck's 2 ms gives 198.6 mV, so the whole-macro run never came within 2 mV of it. The fit comes
     within 0.5 mV of the 6 ms value only from runs of 3.5 ms or more (198.9, 197.1, 196.3 and 196.1 mV for
     runs ending at 2.0, 3.0, 3.5 and 4.0 ms). Not taken, because the wake row would need a deck about twice
     as long and the gain and typical ramp fits were not run at the slower corner.

     The creep had a cause in the filter, not in the bias block. A pair of filters fed from ideal currents
     (0.1 and 0.7 uA) with ntau from a voltage source stepping from the boosted to the normal level with a 20 us
     exponential, so without the block's undershoot, still dipped 0.8 mV below its final differential output
     0.15 ms after the release and came back over about 4 ms (199.28 mV at 1.2 ms, 199.62 at 2 ms, 200.18 at 5
     ms; scratch runs at tt, not kept). Both cascode gates sat on iin, which falls by n UT ln 16 (about 97 mV)
     when Igain and Itau fall sixteenfold, so the drains of xm1 and xm4 fell with it, and their 226 um of
     gate-drain overlap put that step on the gain node and the state. The state took its share at once; the
     gain node's share has to be returned by the gain follower at Igain, about 1 ms at 1 nA, and the state
     follows it back. 10 fF from a rising edge onto the state flattened the tail and a further 5 fF from a
     falling edge onto the gain node cancelled it (200.50 mV at 1.2 ms, 200.30 from 2 ms on), which located
     the cause but would hang on parasitic capacitances at every corner. The fix takes the step away at its
     source: both cascode gates now sit on vcas, a fixed level from the bias block (a 2 um unit of the IREF
     diode, 50 nA, into two 8/4 nfet diodes: 1.033, 1.122 and 0.911 V at tt, ss and ff, 19 us after EN at tt,
     bias_currents), inside the window in which the cascodes and the input devices stay saturated over 0.1 to
     0.7 uA (0.78 to 1.26 V at tt, 0.78 to 1.40 V at ss, 0.72 to 1.07 V at ff by DC sweeps). With the block's
     own ntau, the same pair then stayed within 0.15 mV of its final value from 1.5 ms on at tt, ss and ff,
     against 0.8 to 1.0 mV below it before (scratch runs with fixed gate voltages of 0.75 and 0.85 V). In the
     whole macro at tt the wake row then read 1.070 ms with a step of -0.37 mV after READY and a fit residual
     of 0.006 mV rms, settled at 195.71 mV (wake). The block and the fixed cascode bias are in the macro, with
     the state capacitor at 36 pF.

     The attempts on the way to that block, all on its own bench at tt unless said:

     - With a five-unit feed diode at 5 nA the feed gate was still at 1.05 V 900 us after EN. The feed is now
       enabled by EN with a 25-unit diode and a timed kick, and the gate settles within 1 mV 40 us after EN.
     - Ratios across the kit's width bins were wrong: four IREF-diode copies in series gave +9.8 to +13.7 %, a
       w=1 l=8 row 63 nA instead of 25 nA, and one w=100 diode against w=4 units 1.456 nA a unit instead of
       0.986 nA. Only identical w=4 l=20 units in every ratio, and a cascoded turnaround (+5 % without it),
       gave 1.004 nA.
     - A start-up helper switch with its gate 1 mV below its source leaked 5.5 nA into the master's drain,
       and the boosted unit read 21.6 to 23.9 nA. Moved, 15.84 nA.
     - The helper alone overshot by 13 to 420 % after bias_en, because the feed integrates while the master's
       stack fills (about 40 us). A timed window holding ntau just below its boosted level gave 0.3 to 0.8 %.
     - After the boost release a pure integrator undershot by 36 % (3 pF) or left -2.7 % at 1 ms (5 pF), a
       PI loop sat between 8 to 57 % undershoot and 300 to 580 us tails, and a body-tied lvt follower gave
       257 us at tt with 9 % undershoot at ff. An ideal step of ntau alone takes 283 to 303 us to 2 %,
       because of the unit stack's own lag.
     - The first cut ran the analog chain 48 % longer than the committed block (92.4 s against 62.4 s); the
       kept one ran 19.5 % longer.

Clock idle phase inverted and short gaps
   pz and pzb came out swapped, so q1 was low while idle, and the non-overlap gap was 12 ns. The idle drivers
   were rewired and the delay inverters lengthened to L = 10 um. Gaps 12 ns before, 32 to 67 ns over the three
   corners after (clock_phases).

Idle phase racing the last chopper phase
   When chop_en fell, pz rose between 1.9 ns before and 0.4 ns after the last phase fell (clock_phases:
   -1.9 ns at tt, 0.4 ns at ss, -0.4 ns at ff), so the idle switches and a phase overlapped. The idle gate
   took d1 and d2, which fall by about 0.4 V in 10 ns, while the phase drivers behind them carry 30 fF, so
   the lightly loaded idle path won the race. A scratch copy with chop_en falling 120 ns after a clock
   edge, as an asynchronous EN fall can, also let a phase already in its delay line complete after pz.
   The idle gate is now nor(chop_en, p1, p2) with a weak 0.42/2 um pull-up, each phase driver is a nand of
   its delay line and the inverse of pz, and the second delay stage is l=11 to make up for the load the
   idle gate left. After, the gap is 4.7 ns at tt, 11.1 ns at ss and 4.5 ns at ff (clock_phases), and in
   the asynchronous case the phase stays below 16 mV. i_run rose from 21.6 to 22.5 nA at tt and from 26.1
   to 27.6 nA at ff. The attempts:

   - nor(chop_en, d1, d2, p1, p2) read 0.2 ns at tt (clock_phases, 1.9 ns in a scratch copy with 50 ps
     breakpoints). In the asynchronous case pz rose and then p2 rose to 1.8 V. Not kept.
   - nor(chop_en, p1, p2) with nand phase drivers on pz shortened the gap between the phases from 45.2
     to 43.4 ns at tt (scratch copy with 50 ps breakpoints), because d1 and d2 lost the idle gate's load.
     Not kept.
   - The same with the l=11 second delay stage read 0.2 ns at tt, 2.1 ns at ss and -0.5 ns at ff
     (clock_phases), a margin smaller than the bench resolves. Not kept. The weak pull-up adds the delay.

   The fix was taken into the macro and then taken out again, on a wrong attribution. The whole run that
   followed read the ripple row at 121.0 and 137.8 uVpp at tt and ss against 25.4 and 38.8 uVpp before,
   powerdown took 1317 s at ff against 321 and 337 s at ss and tt (``signoff sim``), and the ripple run at ff
   stopped after about 29 minutes without a figure. The next whole run, with the earlier clock netlist,
   read the ripple at 120.8, 138.0 and 86.1 uVpp and again ran some ff seeds of the offset bench for 15 to 24
   minutes, so the rise in ripple and the slow ff runs come with the extracted core, not with this fix. Only
   the unfinished ripple run at ff is left against it. The clock block kept its earlier netlist until both
   were compared on the same core.

   The comparison, on the extracted core with the Gear method of the run-time note below (``signoff sim``):
   with the fix the ripple reads 120.9, 137.7 and 86.0 uVpp at tt, ss and ff against 120.9, 137.3 and 86.1
   uVpp without it, the ripple runs took 373 to 402 s at all three corners, and powerdown reads 8.84 nA at tt
   and 11.77 nA at ff against 8.84 and 11.9 nA. The gap from the last phase to pz is 4.7, 11.1 and 4.5 ns
   (clock_phases). The fix is back in the macro, and the overlap is closed.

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

Count bit lost at ff, the cause
   Scratch copies of the ff_070C_1v98 seed 3 offset deck (kept outside the project) showed the cause. As
   it was, the count register's top bit fell at 775 us and READY never rose; the buffered clock crossed its
   10 to 90 % band in two time points and a slave node fell from 1.95 to 0.28 V in one 0.21 ns step. With
   5 ps steps forced across that edge the node dipped to 1.80 V and recovered, and READY rose at 1050 us.
   With the kit cells carrying extracted junction areas and capacitance READY also rose at 1050 us, and so
   it did with ``.option chgtol=1e-16`` (3 to 6 points on each clock edge). The latch is not upset; the
   default charge tolerance of 1e-14 C is larger than the whole charge of a kit storage node (about 2 fC),
   so the step control never limits the step across a flip-flop's internal clock edge and Newton can land
   in the latch's other state. Schmitt-trigger receivers on CLK and EN now give the kit cells edges of
   0.60 ns or less at every corner (clock_receivers), and every whole-macro deck runs with chgtol=1e-16.
   Before, seeds 3, 7 and 8 of ten gave no value at ff (offset). After, seeds 1, 2, 3, 7 and 8 give READY
   1029.0 us after EN (offset, ff, with seeds 3, 7 and 8 rerun by hand from that run's decks).

Receiver edges and thresholds
   The EN edge at the flip-flops first read 2.61 ns (clock_phases, tt), a measurement with 20 ns steps that
   saw the edge in two points; with 5 ps steps it read 0.76 ns. With a 2/1 um output stage the EN edge was
   1.09 ns at ss (clock_receivers), so the stage was widened to 4/2 um for 0.59 ns. Thresholds from a DC
   sweep failed, because the sequencer's latches needed gmin stepping at almost every point and the rising
   threshold read 0.46 V, below the falling one of 0.71 V at ss; they now come from a 10 us triangle on EN.
   With l=0.5 um feedback devices the hysteresis was 0.75 V at tt, and with l=1 um it is 0.63 V at all three
   corners (clock_receivers).

OTA common-mode spikes at ff
   The startup figure at ff_070C_1v98 is 3554 us against 300 us, because the OTA output common mode carries a
   20.0 to 20.4 mV spike at every chopper edge, just outside the 20 mV band, for the whole run. Its mean over
   each 100 us is within 0.3 mV of the final value from 0.3 ms (wake, ff, with either V-to-I). The spikes are
   thought to come from the input switches' charge injection and the OTA's slew after each edge, which has
   not been checked by a run. Not fixed yet. First recorded attempt.

Settled value after READY at ff
   The decay fit of the whole-period averages after READY left 0.241 mV rms at ff_070C_1v98 (wake) and
   0.315 mV in the gain bench, against the 0.1 mV that a final value good to 0.2 mV allows, so the wake,
   startup, function, gain_low and gain_high rows gave no value at ff (the clean-clone run of .ci/run). The
   output dips by about 1.6 mV within 0.2 ms of the boost release and recovers, a faster pole than the
   filter's, and one exponential from READY cannot follow both. The fit now starts with the first whole
   period 0.2 ms after READY; on the same waveforms it leaves 0.021 mV at ff, 0.028 mV at ss and 0.022 mV
   at tt (scripts/wake_figures.py on that run's wake.txt). At tt the output still creeps up by 0.9 mV
   between 1.1 and 3.6 ms, so the fitted time constant reads 3.0 ms there, and the gain bench, whose runs
   end 1.15 ms after READY, extrapolates its settled values to slopes of 20.61 and 20.78 V/V against
   20.28 and 20.29 V/V from a fit that starts at READY. The creep has not been traced to a block yet.

Block runner flagged every V-to-I run
   scripts/run_block.py treated any log line containing "error" as a failure, and vtoi_gm prints
   gm_error_pct, so every run of that bench was reported as failed. The runner now matches "error" as a
   whole word. Before, vtoi_gm failed at every corner with no ngspice error; after, it passes at tt with
   gm_error_pct -0.25.

Common-mode kick at the chopper edges
   The kick was traced on core_edges, a bench of the core, the output chopper and the V-to-I with bench phases
   of 2 ns edges, at +10 mV. At ff_070C_1v98 the output common mode kicks by 17.6 mV with both choppers
   running, by 32.2 mV with the output chopper held and by 1.6 mV with the input chopper held. At 0 mV the
   three cases give 10.3, 1.4 and 1.6 mV, and at tt_027C_1v80 with +10 mV 13.0, 41.0 and 1.2 mV. A waveform of
   one edge at ff (a scratch copy of the bench's deck with more nodes saved, not kept) shows two parts: the
   common mode of the Cin plates drops by 9 mV when p1 falls at the start of the gap, and the output common
   mode dips by a further 11 mV within 30 ns of the next phase, while the differential output jumps by
   200 mV as the output chopper puts the V-to-I gates, which hold the demodulated level, onto the other OTA
   outputs. So the edge that makes the kick is the signal step at each phase change, and the switch charge
   adds less than half of it.

   First attempt: the PMOS loads and cascodes carried 0.4 uA instead of 0.25 uA (fixed sinks 1.4 uA), so that
   the 0.3 uA that a full-scale edge steers in the pair at ff no longer cuts one cascode off. Kick at ff 17.6
   before, 16.4 mV after with the output common mode re-centred, and 13.0 before, 13.6 mV after at tt.
   Input noise rose from 82.5 to 86.7 nV/rtHz at tt (core_noise) for 0.3 uA more. Not kept.

   Second attempt: two-finger input switches, each with a one-finger dummy nfet on the capacitor side driven
   by the complementary phase. The plate common mode at the start of the gap went from -15.5 mV to +7.0 mV,
   so the dummies over-compensate, and the kick stayed at 14.0 mV (14.2 mV without dummies in the same
   scratch copy). Not kept.

   With the V-to-I replaced by a linear 2 pF load on each demodulator output, the kick at ff is 9.9 mV with
   both choppers running and 1.3 mV with the output chopper held (scratch copy of core_edges, not kept), so
   about half of the kick comes from the V-to-I's input, whose large gates are swapped between the OTA
   outputs at every edge.

   The V-to-I as rebuilt for the offset budget (see the back-end offset note) brought the kick down: with it
   core_edges gives 10.3 mV at ff and 9.1 mV at tt with both choppers running (17.6 and 13.0 mV before), and
   25.7 and 25.4 mV with the output chopper held. Start-up is now judged on whole-chopper-period averages of
   the common mode, as every chopped figure is, and the wake bench prints the kick's peak over the last four
   periods as cm_spike_mv.


Layout
------

Plate lines too close to the capacitor units
   The first drawing had 3.0 um between capm units, with the two plate lines of each gap 0.6 um from the
   capm edges. The kit's KLayout deck passed it, but Magic's full rules found 427 violations of capm.11,
   which keeps metal3 that is not a unit's own plate 1.34 um from the capm (the KLayout deck checks 0.5 um),
   and 25 via2 enclosures on metal2 and metal3 pads were short. The gap was widened to 4.5 um, each line
   now keeps 1.34 um from every capm it does not belong to, and the via2 pads were lengthened. Before, drc
   failed with 452 errors; after, drc and lvs pass (109 devices and 15 ports match).


Loop-gain and noise benches on the extracted core
   The first whole run with the extracted core gave no value for noise, phase_margin and phase_margin_common
   at any corner. The stability bench broke each loop by setting elements inside the core to nothing by
   name (Cf and the common-mode sinks), both benches checked the OTA tail's current by its device name, and
   the extracted core names its devices X0, X1 and so on in Magic's order. The core now has two more ports,
   fbp and fbn, which carry Cf, the pseudo-resistors, the reset switches and the common-mode sense. The level
   above joins them to outp and outn, and the stability bench breaks both loops between them with Tian's
   probes, opposite injections for the differential loop and equal ones for the common mode. Both benches
   check the core's own supply current (3.5 uA within 10 %) instead. Before, no value. After, pm_signal_deg
   is 83.3, 83.9 and 82.7 and pm_common_deg 67.7, 67.2 and 68.2 at tt, ss and ff on the extracted core
   (``signoff sim``), against 86.4, 87.6 and 85.2 and 68.8, 68.0 and 69.5 on the schematic with the same
   bench. core_gain fell from 19.13 to 19.21 V/V to 18.89 to 19.02 V/V, because each output now runs to the
   level above twice.

Ripple with the extracted core
   The ripple row read 25.4 and 38.8 uVpp at tt and ss on the schematic and reads 120.8, 138.0 and 86.1 uVpp
   at tt, ss and ff with the extracted core (whole run of .ci/run), within the 400 uVpp limit. The extraction
   loads the two sides unequally, for example 67 fF from cp to gp against 45 fF from cn to gn, which is a
   likely cause that has not been checked. Not mended.

   The model bench's runs (``signoff sim`` of bench model at each corner) show two parts. The extracted OTA
   has a systematic output offset, which the output chopper turns into a 20 kHz square wave of 3.3, 2.9 and
   4.2 mV at tt, ss and ff (the averages of the demodulated core output over its half periods at 0 mV, in
   model_core_0.txt of those runs). The filter attenuates 20 kHz by only 14.3, 11.8 and 16.6 dB
   (model_filter), where one pole at its corner would give about 39 dB. Through the filter's simulated
   response the model predicts 145.0, 195.7 and 135.0 uVpp, against 122.9, 141.4 and 89.3 uVpp of the whole
   macro in the same runs, and through one ideal pole 20.0, 25.7 and 17.0 uVpp.

Run time
--------

Whole-macro runs too slow for a 30-minute CI
   The clean-clone run of .ci/run took 2222 s before the core was extracted, against 30 minutes. A probe of
   the offset bench at tt (seeds 1 and 2, ngspice's own analysis time, machine shared) found 66 % of the time
   in device evaluation of 6064 equations, 45 % of the accepted time points within 12 ns of the 44 clock
   edges and 36 % at the 200 ns step limit between edges. The extracted core costs at most about 10 % over
   the schematic. The attempts:

   - A 1 us step limit in the offset bench cut the time points by 30 % and the Newton iterations by 15 %, and
     moved vos_uv by at most 0.14 uV. At ff_070C_1v98 seeds 4 and 5 then ran over four times longer than
     seeds 1 to 3 and were stopped without a result. Not taken.
   - A charge tolerance of 1e-15 cut the iterations by 12 % and the default by 22 %. The default doubles the
     front-end share of the offset (0.26 to 0.61 uV) and is the cause of the lost count bit above, and 1e-15
     was not cleared at ff. Not taken.
   - Fewer breakpoints on the bench's CLK edge (sequencer_wake, one seed at tt and ff). A single 10 ns ramp
     corrupts the kit flip-flops in simulation even behind the receivers: reset toggles when the pin crosses
     mid-rail, 8 ns before clk_rx moves, and READY rose 520 us after EN at ff. Five 2 ns steps failed the
     restart at ff. Ten 1 ns steps passed at both corners and ran 22 % faster than twenty, which is too close
     to the failing case to trust. Not taken.
   - KLU took over 460 s against about 180 s for the default solver. Not taken.

   Taken: the offset bench ends 10 us after READY instead of 50 us, about 4 % of its time. CI stays above 30
   minutes (Bench time in the README).

Slow seeds at the fast corner
   Three of the ten offset runs at ff_070C_1v98 took 1278 to 1479 s in the clean-clone run against 258 to 461
   s for the others (seeds 4, 7 and 10). Rerun alone, seed 4 took 880 s and 227,000 Newton iterations against
   246 s and 52,600 for seed 1, with 5,000 extra time points between 170 and 176 us and about 35 iterations
   each. A dump of every node there showed the cause: 20 to 26 us after bias_en rises the filter gate line
   ntau is still at 0.3 mV, because the master lifts md only slowly, so the nodes inside the off unit stacks
   of the filters carry no current and sit on their gate capacitance. The trapezoidal rule rings on them
   (xfilter_p.gain_1 reversed 150 times at 0.1 to 0.5 mV in 9 us), and the step control fights the ringing.
   Which seeds are hit moves with the step control, and seed 10 was slow in every setting (scratch copies of
   the clean-clone run's decks, extracted core). With a 1 us step limit seed 4 ran in
   186 s and seeds 5, 6, 8 and 10 in 364 s to over 25 minutes instead, and with the trapezoidal rule damped
   (xmu of 0.45) seeds 5 and 6 ran in 142 and 154 s and seed 1 in over eight minutes. The attempts that did
   not cure it:

   - ``.option bypass=1`` ran 26 % faster and moved vos_uv by 9.1 uV at tt and 4.7 uV at ff seed 1. Not taken.
   - A 2 us step limit saved 6 % over 1 us. Not taken.
   - Ten 1 ns steps on the CLK edge with the 1 us limit saved another 17 % at tt and moved vos_uv by 0.03 uV,
     but its margin to the failing case above is unchanged. Not taken.

   Taken: the Gear method and a 1 us step limit in every whole-macro deck. Gear damps the ringing. Of 21
   offset runs (tt seed 1 alone in 243 s, ss and ff seeds 1 to 10 with eight to ten runs at once), 20 took 252
   to 449 s and ff seed 10 took 903 s, against 1479 s for that seed in the clean-clone run. Against the
   trapezoidal rule with a 200 ns limit, vos_uv moved by at most 0.5 uV on those seeds, ripple_uvpp by 0.8 uVpp
   at ss, vout_mv of the wake by 0.04 mV, ramp_gain_vv by 0.016 V/V, p_active_uw by 0.004 uW and i_pd_na by
   0.02 nA (tt unless named). gain_min_vv and gain_max_vv moved by 0.04 and 0.15 V/V at tt (19.63 and 19.65
   against 19.67 and 19.79), which is the scatter of the decay fit over the 1.2 ms after READY. An ordinary run costs about what it did before, so CI stays far above 30
   minutes. Seed 10 at ff shows that the cause is damped, not removed.

Analog chain for the rows in which the logic plays no part
   Measured first on one offset run at tt_027C_1v80 with no mismatch (``signoff sim ... --samples 0``,
   three runs at once, ngspice's own figures from ``rusage``). The whole macro took 286.7 s, 19,032 time
   points and 64,993 Newton iterations and read vos_uv = -0.150 uV. The analog chain (every block but the
   sequencer, its four lines driven by the bench) took 48.6 s, 5,551 points and 34,620 iterations with
   ngspice's default charge tolerance and read -0.051 uV, and 77.7 s, 13,181 points and 51,148 iterations
   with the 1e-16 of the whole-macro decks, reading -0.178 uV. Without kit flip-flops the default
   tolerance stands, so the chain runs about six times as fast as the whole macro. offset, gain, ripple and
   the model's comparison now run on it (benches/chain.spice), and wake, typ, power and powerdown stay on
   the whole macro.

Ripple of the analog chain a third below the whole macro's
   With the sequencer's lines driven through 1 kOhm with 10 ns edges, as first planned, the chain read
   84.7 uVpp of ripple at tt against 120.9 uVpp for the whole macro, while offset and the settled outputs
   agreed. Neither the 1e-16 charge tolerance (85.9 uVpp), the stepped bench clock (86.1), both (86.4) nor
   a stiff 10 ns drive (83.6) moved it, and the whole macro with the default tolerance read 127.0. The
   cause is the reset release in ARM. It leaves a charge on Cf that depends on the edge and the driver of
   the reset line, and the OTA output then carries a differential offset that the output chopper turns into
   a 20 kHz square wave. Averaged over ARM, that offset was 6.86 mV in the whole macro, where the kit
   flip-flop switches reset in about 0.6 ns, and 4.13 mV in the chain. A 0.6 ns edge through 1 kOhm
   overshot to 8.09 mV and 138.1 uVpp. Fix: each line of the chain is driven by the output stage of the
   flip-flop that drives it in the macro (nfet_01v8 of 0.65 um and pfet_01v8_hvt of 1 um), 9 ns after the
   CLK edge as in the macro. The chain then reads 7.42 mV and 128.9 uVpp, 6.6 % above the whole macro.

Gain fit a period late in the whole macro
   READY rises a few nanoseconds after its CLK edge, so the decay fit of the settled output, which starts
   at the first period boundary 200 us after READY, started at 1300 us in the whole macro and at 1250 us in
   the chain, where READY's time is the edge itself. The output still creeps by about 0.3 mV over the fit,
   so the window alone moved the gain by 0.2 to 0.3 %: the whole macro read 19.625 and 19.649 V/V at tt
   (three wakes of 2.2 ms, one a run) against 19.589 and 19.595 for the chain. Fix: the fit starts at the
   first boundary at least 199.5 us after READY (scripts/waveforms.py). The whole macro's same wakes then
   read 19.588 and 19.592 V/V, and the chain 19.588 and 19.596.

Shorter whole-macro runs
   The whole macro costs 270 to 320 s a simulated millisecond, so a run under 10 minutes covers about 2 ms.
   The wake deck ran 3.6 ms. Cut short, the same tt run gives vout_mv = 195.38, 195.54, 195.72 and 195.87
   at 1.6, 1.8, 2.0 and 2.2 ms against 195.94 at 3.6 ms, and t_settle_ms = 1.151 at 2.0 ms against 1.199.
   Taken: 2.0 ms. The typ deck ramps from -10 to +10 mV over 4 ms after READY. On the analog chain at tt the
   ramp fit reads 17.24, 18.54, 18.89, 19.10 and 19.31 V/V for ramps ending at 2.0, 3.1, 3.6, 4.1 and
   5.1 ms, because the filter's shelf is not one pole and biases the fit of a short ramp, and a fit with two
   exponentials was worse. Not taken: typ keeps its 5.1 ms and stays the longest run, about 25 minutes.

CI time after the analog chain
   The clean-clone run of .ci/run with the analog chain took 2253 s against 5975 s before and the 30 minutes
   aimed at. The rows took 1827 s and the faults 398 s after them. offset took 2130 s over its 30 runs (the
   longest 274 s), gain 639 s over three runs of three chain runs each, ripple 438 s and the model bench 353
   s. The whole-macro runs set the time: typ ran 1391 s from about 7 minutes in, and the wake run at ss 649 s,
   the two runs over 10 minutes. The faults then rerun power at tt (396 s) and the model at three corners.
   CI stays above 30 minutes until typ can ramp faster, which needs a filter that responds as one pole.
