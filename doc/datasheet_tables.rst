.. written by scripts/datasheet.py from gopowersense, gopowersense_core and the model records; make datasheet writes it again

Electrical characteristics
--------------------------

Min and max are over the three corners (and the ten seeds a corner of the offset row), typ is the tt_027C_1v80 value.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 8 8 14 18

   * - Row
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - offset
     - Vd = 0, filter boosted, 10 mismatch seeds a corner
     - -102.3
     - 
     - 134.6
     - -250 to 250 uV
     - transistors, core extracted
   * - gain_low
     - smallest slope over -10, 0 and +10 mV, normal mode after READY
     - 19.26
     - 19.58
     - 19.58
     - at least 18 V/V
     - transistors, core extracted
   * - gain_high
     - largest slope over -10, 0 and +10 mV, normal mode after READY
     - 19.26
     - 19.58
     - 19.58
     - at most 22 V/V
     - transistors, core extracted
   * - function
     - output at Vd = +10 mV after READY
     - 192.6
     - 195.7
     - 195.7
     - 180 to 220 mV
     - transistors, core extracted
   * - function_typical
     - slope of the -10 to +10 mV ramp after READY
     - 18.73
     - 18.73
     - 18.73
     - 18 to 22 V/V
     - transistors, core extracted
   * - ripple
     - Vd = +10 mV, 0.5 ms after READY, input-referred
     - 63.3
     - 90.1
     - 94.8
     - at most 400 uVpp
     - transistors, core extracted
   * - noise
     - input-referred at 20 kHz, .noise of the unchopped path
     - 78.9
     - 
     - 91.5
     - at most 150 nV/rtHz
     - transistors, core extracted
   * - power
     - after READY, supply and IREF
     - 14.8
     - 14.8
     - 14.8
     - at most 16 uW
     - transistors, core extracted
   * - powerdown
     - EN low, CLK running, from cold and after a wake
     - 10.3
     - 10.3
     - 10.3
     - at most 20 nA
     - transistors, core extracted
   * - powerdown_hot
     - as powerdown (stretch)
     - 12.5
     - 
     - 12.5
     - at most 200 nA
     - transistors, core extracted
   * - wake
     - EN to READY and output within 2 mV of final, Vd = +10 mV
     - 1.07
     - 1.07
     - 1.07
     - at most 2 ms
     - transistors, core extracted
   * - startup
     - EN to OTA output common mode within 20 mV
     - 200
     - 200
     - 200
     - at most 300 us
     - transistors, core extracted
   * - phase_margin
     - OTA differential loop
     - 82.7
     - 83.3
     - 83.9
     - at least 45 deg
     - transistors, core extracted
   * - phase_margin_common
     - OTA common-mode loop
     - 67.2
     - 67.7
     - 68.2
     - at least 45 deg
     - transistors, core extracted
   * - core_gain
     - core alone, chopped gain at +10 mV
     - 18.89
     - 18.99
     - 19.02
     - 18 to 22 V/V
     - extracted core
   * - model_gain
     - model gain against the transistor gain
     - 0.19
     - 0.35
     - 1.57
     - -2 to 2 %
     - model and transistors
   * - linearity
     - end-point INL of the model over -10 to +10 mV (stretch)
     - 0.068
     - 0.093
     - 0.242
     - at most 0.5 % FS
     - model
   * - sequencer_bench
     - self-checking testbench
     - 0
     - 0
     - 0
     - at most 0
     - RTL in Icarus
   * - sequencer_reset
     - unknown outputs through reset
     - 0
     - 0
     - 0
     - at most 0
     - RTL in Icarus
   * - flow_violations
     - DRC and antenna after routing
     - 0
     - 0
     - 0
     - at most 0
     - routed sequencer
   * - flow_slack_slow
     - worst setup and hold, 5 % derate
     - 0.677
     - 0.677
     - 0.677
     - at least 0 ns
     - routed sequencer, OpenSTA
   * - flow_slack_fast
     - worst setup and hold, 5 % derate
     - 0.207
     - 0.207
     - 0.207
     - at least 0 ns
     - routed sequencer, OpenSTA


Offset shares
-------------

Mean and sigma over the ten seeds of each corner, in uV at the input, from the offset bench's own split of the output (front end from the demodulated OTA output, V-to-I from its output currents, filters and loads the rest).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Share
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - front end
     - 0.1 and 0.2
     - 0.1 and 0.2
     - 0.3 and 0.2
   * - V-to-I
     - 12.5 and 51.1
     - 14.3 and 58.5
     - 10.1 and 43.2
   * - filters and loads
     - -1.9 and 30.7
     - -2.7 and 37.4
     - -0.7 and 23.7


Model
-----

From the model bench at each corner, whose block simulations give the model its parameters and whose whole-macro wakes give the transistor gain beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_027C_1v80
     - ss_000C_1v62
     - ff_070C_1v98
   * - model gain (V/V)
     - 19.649
     - 19.544
     - 19.567
   * - transistor gain (V/V)
     - 19.581
     - 19.508
     - 19.264
   * - gain error (%)
     - 0.35
     - 0.19
     - 1.57
   * - INL (% of the 200 mV full scale)
     - 0.093
     - 0.068
     - 0.242
   * - charge-injection offset (uV)
     - -0.00
     - -0.00
     - -0.00
   * - ripple, input-referred (uVpp)
     - 87.0
     - 104.5
     - 69.1
   * - chopped noise floor (nV/rtHz)
     - 80.9
     - 74.8
     - 90.4
   * - noise from 0.1 to 100 Hz (uVrms)
     - 0.731
     - 0.674
     - 0.819
   * - filter corner, normal mode (Hz)
     - 112.3
     - 109.9
     - 114.3
   * - filter corner, boosted (Hz)
     - 1671
     - 1615
     - 1684
   * - filter response at 20 kHz (dB)
     - -18.4
     - -17.0
     - -20.7
   * - largest excess over one pole to 20 kHz (dB)
     - 30.3
     - 30.8
     - 29.7


The drawn core (gopowersense_core) measures 57,838 um2 as signoff measures it.
