Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. Each fault below comes with the concrete case that breaks the plan, the change
that was made, and the test or run in this project that covers it. The figures in the failing cases are the
review's hand estimates, not results of a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, 1.62 V, 0 C. A pfet_01v8 needs about 1.0 V of gate drive at 1 uA, so the OTA pair with its inputs
       at 0.6 V leaves 70 mV for its tail. The V-to-I pair and a CMFB pair comparing at 0.6 V do not fit
       either.
     - serious
     - OTA pair, CMFB amplifier and V-to-I pair on pfet_01v8_lvt. Every block bench is run at ss, 1.62 V
       and 0 C before integration.
     - benches/blocks/core_headroom.sp and benches/blocks/vtoi_gm.sp print each tail and source device's
       saturation margin. Rows gain_low, gain_high and function at ss_000C_1v62.
   * - R2
     - Every corner at 10 mV. With Cf of 0.5 pF and 1 uA per input device the closed-loop time constant is
       about 1.1 us, and chopper settling costs 9 % of gain.
     - serious
     - 0.25 pF units (Cin 21, Cf 1), closed-loop time constant below 0.5 us at 70 C, and Cin/Cf = 21 to
       centre the settled gain on 20.
     - benches/blocks/core_loop.sp prints the closed-loop time constant. Rows gain_low, gain_high and
       function at every corner. Row model_gain, whose bench fits the settling after every chopper edge
       on the core and holds the model's gain within 2 % of the whole macro's (scripts/model_bench.py).
   * - R3
     - ff with low resistance at +10 mV. A plain pair keeps 60 to 100 mV of the 200 mV input for itself, so
       the back-end gain moves by -9 % at ff and +7.5 % at ss.
     - serious
     - V-to-I with local feedback, a loop gain of at least 4 at the smallest branch current, and a
       transconductance of 2/Rdeg within 3 % at every corner.
     - benches/blocks/vtoi_gm.sp prints the transconductance error at each corner. Gain rows at
       ff_070C_1v98 and ss_000C_1v62.
   * - R4
     - ss, 0 C, 10 seeds. The offset budget left out each filter's Igain and Itau outputs and its output
       mirror, giving 258 uV at 3 sigma (343 uV with pfet bias outputs).
     - serious
     - Every weak-inversion back-end device is an nfet_01v8 of 2000 um2 or more, the output mirror is long
       and in strong inversion, and the budget was recounted to 205 uV.
     - Row offset over 10 seeds at three corners, with the front-end and back-end shares printed.
       benches/blocks/backend_chain.sp over seeds 1 to 10.
   * - R5
     - Every corner. Reset released while chopping freezes one phase's input on Cin, the OTA output swings
       between 0 and 40 Vd, the V-to-I clips and the gain reads about 13 V/V for hours.
     - serious
     - State ARM releases reset with the input chopper idle (both Cin inputs on INN) and chopping starts one
       cycle later.
     - benches/blocks/sequencer_wake.sp checks that reset never falls while chop_en is high, and
       tb/gopowersense_sequencer_tb.sv checks it at every change of reset on the RTL (row sequencer_bench,
       with tests/faults/sequencer_arm_skipped.patch as its planted fault). Rows gain_low, gain_high and
       function at both ends of the input range, and the typical ramp.
   * - R6
     - Any corner. NMOS folding sinks at L of 2 um give about 200 nV/rtHz of flicker noise at 20 kHz.
     - moderate
     - Every NMOS current source in the OTA signal path has L of 8 um or more.
     - Row noise at every corner, with the top contributors printed.
   * - R7
     - ff, 70 C. Junction leakage of a wide drain on a 0.47 nA node moves the normal-mode Af by 2 to 4 % but
       the boosted Af by a sixteenth of that, so releasing boost steps the output by 4 to 8 mV.
     - moderate
     - Devices on the Itau and Igain nodes are narrow and long, with diffusion balanced between the two
       nodes.
     - Row wake at ff_070C_1v98. benches/blocks/filter_af.sp prints Af in both modes at 70 C.
   * - R8
     - Every corner. The mirror that turns each filter's output current round to drive RL was in neither the
       current nor the offset budget.
     - moderate
     - The output mirror is part of each filter and counts in its 0.8 uA and in the offset.
     - Rows power and offset.
   * - R9
     - Every corner, SYNC state. The reference sink starts when EN rises while the diode waited for bias_en,
       so the pin is pulled below VSS and dumps charge onto the mirror at START.
     - moderate
     - EN connects the IREF diode itself. Only the mirror outputs wait for bias_en, and the pin floats in
       power-down.
     - The wake bench fails when the IREF pin leaves 0 to VDD after EN (tests/test_wake_figures.py holds
       the check to a pin pulled below ground). Row powerdown.
   * - R10
     - ff, 70 C. With a normal-mode time constant of 1.8 ms the output enters the 2 mV band at 2.26 ms, but a
       final value read at 3 ms is still 1.3 mV off, so the bench would report 1.33 ms.
     - moderate
     - The final value comes from an exponential fit of the output after READY, good to 0.2 mV.
     - scripts/wake_figures.py, with tests/test_wake_figures.py on waveforms of known answer, among them
       this case.
   * - R11
     - Any corner, noise and stability benches on the whole macro. An operating point leaves the
       transistor-level sequencer's flip-flops undefined, so bias_en may read 0.
     - serious
     - The .noise and loop-gain decks hold the control lines at their RUN levels and instantiate the core,
       the bias block and the output chopper with the V-to-I as load.
     - benches/noise.sp and benches/stability.sp print the core's supply current and fail unless it is
       within 10 % of its design value of 3.5 uA (on the extracted core, whose devices have no names to
       probe).

The first landing on the schematic was reviewed from its netlists, its whole ``signoff run`` and offset runs
on another draw of 20 seeds a corner (F1 to F8), and the revised plan once more by calculation (R12 and R13).
Their failing cases are figures of those runs and of that calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Back-end offset spread. On another draw of 20 seeds a corner the back end gave 125 uV sigma at tt and
       145 uV at ss, and 3 of 58 runs lay beyond 250 uV (-266, -295 and -290 uV). Seeds 1 to 10 passed by
       chance.
     - serious
     - I0 back to 0.4 uA, turn mirrors large and in strong inversion, the copy grown as far as the local
       loop allows, the filter's input, output and follower devices grown, and a device-by-device budget
       beside the devices.
     - ``make mc`` (offset on 30 seeds a corner, mean and sigma by scripts/mc_summary.py). backend_chain
       on 30 seeds a corner. Row offset.
   * - F2
     - Sequencer registers under mismatch. A count bit was lost at ff in 3 of 10 seeds, so those offset runs
       gave no value, and READY rose 200 us early at tt on another draw. CLK and EN reached kit cells with
       10 ns edges against the Liberty's 1.5 ns.
     - serious
     - Schmitt-trigger receivers for CLK and EN in gopowersense_clock, so no kit cell sees an edge slower
       than 1.5 ns.
     - clock_receivers prints the transition at the kit cell pins. Row offset gives a value in every seed,
       and READY's time after EN is printed by the offset bench. sequencer_wake at every corner.
   * - F3
     - Start-up at ff. The OTA output common mode carried a 20 mV kick at every chopper edge, so the
       start-up figure read 3554 us against 300 us.
     - moderate
     - Start-up judged on whole-chopper-period averages of the common mode, with the kick's peak printed.
       The edge that makes the kick was found by holding each chopper in turn, and about half of it came from
       the V-to-I's input. The rebuilt V-to-I brings it from 17.6 to 10.3 mV at ff (core_edges); two other
       attempts are recorded in doc/failures.rst.
     - core_edges (each chopper held in turn). Row startup, with cm_spike_mv printed by the wake bench.
   * - F4
     - Filter corner. The normal-mode corner was 190 Hz at tt and 121 to 263 Hz over the corners against a
       corner near 100 Hz, because Itau came from a feed in another inversion level than its diode.
     - moderate
     - Itau from IREF by a ratio of matched units: one copy of the IREF diode into a 4:1 turnaround, a
       twenty-five-unit feed diode, sixteen feed units of which fifteen go to VSS in normal mode, and one
       master unit identical to the filter units, so a unit carries IREF/100 in normal mode. The state
       capacitor is 36 pF. The output's slow creep after READY at the longer time constant came from the
       cascode gates on iin, which carried the boost release's step onto the filter's gain and state nodes;
       the cascode gates now sit on a fixed level from the bias block (doc/failures.rst, Filter corner from a
       feed in another inversion level).
     - corner_filter prints fc_normal_hz and fc_boost_hz at each corner: 112.4, 109.9 and 114.3 Hz and a
       boost ratio of 14.87, 14.70 and 14.73 at tt, ss and ff, -9.4 to -9.7 % for 10 % less IREF.
       bias_currents prints the unit current and its settling. Row wake at every corner.
   * - F5
     - Gain read in the wrong mode. The gain bench read the output in SETTLE, with the filter boosted.
     - moderate
     - The three input points are read after READY, with final values from a decay fit of whole-period
       averages, and the boosted gain is printed beside them.
     - Rows gain_low and gain_high. scripts/gain_figures.py with tests/test_gain_figures.py.
   * - F6
     - Offset shares. The V-to-I and filter shares were lumped into one back-end figure.
     - moderate
     - The offset bench prints vos_front_uv, vos_vtoi_uv from the V-to-I's output currents, and
       vos_filter_uv.
     - Row offset, and ``make mc`` summarises each share by mean and sigma.
   * - F7
     - Power-down only from cold. EN never fell after a wake in any bench.
     - moderate
     - The powerdown bench wakes the macro through READY, drops EN, checks that READY falls, and takes the
       larger of the cold and the after-wake current.
     - Rows powerdown and powerdown_hot.
   * - F8
     - A runner beside signoff. Block benches ran through the project's own corner headers and seeds.
     - minor
     - Every block bench has its [[bench]] entry, ``make blocks`` runs them with ``signoff sim``, and the
       project's runner is gone.
     - ``make blocks``.
   * - R12
     - Offset floor at ss, 0 C. With I0 at 0.50 uA against 0.30 uA of signal a side, the filters, the V-to-I
       pair and the loads gave about 77 uV sigma, the quarter copy about 78 uV and the 1:4 turn mirror 77 to
       109 uV, about 130 uV in all.
     - serious
     - As F1, judged as mean plus 3 sigma under 230 uV on 30 seeds a corner.
     - ``make mc``. backend_chain on 30 seeds a corner.
   * - R13
     - Matched master units on ntau. Sixteen filter-size master units would put about 100 pF on ntau, the
       case that oscillated before.
     - serious
     - One master unit identical to the filter units, and the 16:1 made on the feed side, as in F4. ntau
       settles within 2 % 129, 103 and 130 us after bias_en and 483, 589 and 346 us after boost release at tt,
       ss and ff, without ringing (bias_currents).
     - bias_currents prints the ntau settling after bias_en and after boost release. Row wake at every
       corner.
   * - G1
     - Filter shelf. In normal mode at tt the response is -5.1 dB at 1 kHz, -6.2 dB at 10 kHz and -14.3 dB at
       20 kHz against 1 Hz, because the gain node, the input device's 16 pF gate charged by Igain alone, lags
       the input node. The first -3 dB crossing was read as the corner, and the loop through the input node
       resonates near 7 kHz.
     - serious
     - Not fixed. Seven variants were simulated, and the two that give one pole to 20 kHz (a capacitor from
       the input node to the gain node) fail at the boost release, because that capacitor's charge depends on
       the mode and can only change through the gain follower; the analysis of the other routes is in
       doc/failures.rst (Filter shelf and input-node resonance). Open in signoff/pending as filter_response.
     - corner_filter sweeps both modes from 1 Hz to 1 MHz and prints fc_normal_hz, fc_boost_hz,
       h_20k_normal_db, shelf_db (the largest excess over one pole at the measured corner up to 20 kHz) and Af
       in both modes. The model bench takes its filter response from the same deck.
   * - G2
     - Ripple judged on the nominal draw only. Ripple follows the OTA's output offset, and a 3 sigma seed
       was estimated at 300 uVpp at tt and 390 uVpp at ss against 400 uVpp.
     - moderate
     - Ripple is run on 10 seeds a corner by ``make mc`` and recorded by mean, sigma and largest. At the
       112 Hz corner: 97.0, 19.3 and 126.8 uVpp at tt, 103.3, 23.0 and 142.4 uVpp at ss and 66.7, 12.7 and
       88.5 uVpp at ff, from 137.8, 158.1 and 99.1 uVpp of mean at 235 Hz. Within the row, but above 100 uVpp on
       some seeds, open as ripple_mc with G1.
     - ``make mc`` (build/mc/summary.txt), figures in the README.
   * - G3
     - CI time. Every row bench simulated the whole macro at about 250 CPU seconds a simulated millisecond,
       most of it in the sequencer's 44 kit cells with their 1e-16 charge tolerance, so a clean-clone run
       of .ci/run took 5975 s against the 30 minutes aimed at and the 120 minutes after which a landing is
       refused.
     - serious
     - offset, gain, ripple and the model's comparison run on the analog chain (benches/chain.spice): every
       analog block as transistors with the core extracted, the sequencer's lines driven at the CLK edges of
       the wake table by the output stage of the flip-flops that drive them in the macro, and ngspice's
       default charge tolerance. The gain bench runs one chain run a point, three at once. wake, typ, power
       and powerdown stay on the whole macro, and the wake deck is 2.0 ms long instead of 3.6 ms.
     - The agreement runs at tt_027C_1v80 with no mismatch, chain against whole macro, in the README's
       bench-time section. The clean-clone run of .ci/run and its time, also there.
   * - G4
     - Documents. INL in % of span under a % FS row. No IREF pin voltage, output resistance or EN-low
       power-up rule.
     - moderate
     - INL in % of 200 mV full scale. README and datasheet give the rest.
     - tests/test_model.py, row linearity.
