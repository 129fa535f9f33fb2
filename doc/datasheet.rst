gopowersense datasheet
======================

gopowersense is a power-gated chopper instrumentation amplifier macro for sky130A, built from 1.8 V devices
only. It reads the drop across a low-side shunt (Vd from -10 to +10 mV) with a gain of 20 into a differential
output, for an always-on telemetry island. On EN it wakes, settles and raises READY in about 1.2 ms, draws about
15 uW while awake and under 10 nA with EN low at typical, and holds its input offset under 250 uV untrimmed from
1.62 to 1.98 V and 0 to 70 C.

The input chopper modulates Vd to 20 kHz, and a capacitively coupled folded-cascode OTA (Cin/Cf = 21) amplifies
it. An output chopper demodulates the OTA output, so the OTA's own offset and flicker noise leave as a 20 kHz
square wave. A degenerated V-to-I stage turns the signal into two currents, a matched pair of weak-inversion
translinear low-pass filters removes the chopper ripple, and resistor loads turn the filter currents back into
OUTP and OUTN. A synthesized sequencer on CLK brings the macro from power-down to READY in a fixed order.

.. code-block:: text

             +-------------- Cf, pseudo-R, reset ---------------+
             |                                                  |
   INP --+   |                                                  |
         +-- input chopper -- Cin --+-- folded-cascode OTA -----+-- output chopper -- V-to-I --+-- filter P -- RL -- OUTP
   INN --+       (phi1, phi2)      |   (PMOS input, CMFB)                  |               +-- filter N -- RL -- OUTN
                                   |                                       |                        ^  Itau, Igain
   CLK ---------- clock generator --------------------------------------- +                        |  (x16 in boost)
   EN  ---------- sequencer --- bias_en, chop_en, reset, boost --- bias mirror <--- IREF -----------+
                      +-------- READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V, always on
   * - VSS
     - ground
     - the quiet end of the shunt
   * - INP, INN
     - input
     - shunt sense, INP = INN + Vd with Vd from -10 to +10 mV and INN at VSS potential
   * - OUTP, OUTN
     - output
     - differential output, 20 x Vd, common mode near 0.13 V, for a 2 pF sampling load on each. The source
       resistance of each output is its res_high_po load, 333.7 kOhm at tt_027C_1v80, 370.9 kOhm at
       ss_000C_1v62 and 294.5 kOhm at ff_070C_1v98 (rl_ohm of benches/model_backend.sp in the model bench).
       A sampling capacitor connected at another voltage settles with the time constant of that resistance
       and the capacitance on the pin (0.67 us for 2 pF at typical) and needs about seven time constants to
       acquire to 0.1 %.
   * - EN
     - input
     - enable, active high, asynchronous to CLK
   * - CLK
     - input
     - chopper and sequencer clock, 20 kHz, 50 % duty, may keep running while EN is low
   * - IREF
     - input
     - 100 nA drawn out of the pin while EN is high, none while EN is low
   * - READY
     - output
     - high once the output is valid in normal mode

CLK and EN enter through Schmitt-trigger receivers with about 0.63 V of hysteresis, so 10 ns edges through
1 kOhm reach the logic as edges of 0.6 ns or less.

Wake sequence
-------------

EN low resets the sequencer at once and puts the macro in power-down, with every mirror gate on its rail, the
IREF pin floating and the choppers static. EN must be held low while VDD rises, because EN low is the
sequencer's only reset. A rising EN passes a two-stage synchronizer, after which the states follow on rising
CLK edges. The feedback capacitors leave reset only while the input chopper is idle (both Cin inputs on INN),
and chopping starts one cycle later. The filters run boosted sixteenfold while the output settles and return to
their normal corner with READY.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 18 20

   * - State
     - bias_en
     - chop_en
     - reset
     - boost
     - READY
     - Length
     - In the benches (after EN)
   * - OFF
     - 0
     - 0
     - 1
     - 0
     - 0
     - while EN is low
     -
   * - SYNC
     - 0
     - 0
     - 1
     - 0
     - 0
     - 2 cycles
     - 0 to 129 us
   * - START
     - 1
     - 0
     - 1
     - 1
     - 0
     - 3 cycles
     - 129 to 279 us
   * - ARM
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1 cycle
     - 279 to 329 us
   * - SETTLE
     - 1
     - 1
     - 0
     - 1
     - 0
     - 14 cycles
     - 329 to 1029 us
   * - RUN
     - 1
     - 1
     - 0
     - 0
     - 1
     - until EN falls
     - from 1029 us

SYNC ends on the third rising CLK edge after EN, and the later states follow on the counts of the table. EN is
asynchronous, so READY follows it by 20 to 21 cycles. The benches raise EN 29 us before a rising CLK edge, which
gives the times of the last column. A new rising EN starts again from SYNC, and READY falls with EN.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - input Vd
     - -10 to +10 mV, INN at VSS potential
   * - CLK
     - 20 kHz, 50 % duty, edges of up to 10 ns through 1 kOhm
   * - IREF
     - 100 nA sink while EN is high, which must hold its current down to 0.48 V at the pin. The reference
       diode pulls the pin up from its floating level near VSS within 10 ns of EN. From 1 us after EN the pin
       lies between 0.48 V (ss_000C_1v62) and 1.02 V (ff_070C_1v98), and it settles at 0.73, 0.50 and 0.99 V
       at tt, ss and ff (waveforms of the wake bench at the three corners, core extracted, whose sink is a
       100 nA source with 1 GOhm and 1 pF).
   * - load
     - 2 pF on each of OUTP and OUTN

The figures below were simulated at three corners: tt_027C_1v80 (typical, 1.8 V, 27 C), ss_000C_1v62 (slow,
1.62 V, 0 C, high resistance and capacitance) and ff_070C_1v98 (fast, 1.98 V, 70 C, low resistance and
capacitance). Every whole-macro figure simulates the core's extracted layout (capacitance only), the other
leaves from their schematics with estimated wire loads between blocks, and the sequencer as the kit's
transistor-level cells. The noise figure is an estimate from .noise of the unchopped path, since ngspice has no
periodic noise analysis and its devices are silent in transient. The 0.1 to 100 Hz noise counts the chopped
front end only. The V-to-I and the filters are not chopped, and their own noise in that band is not estimated.
The linearity figure is the model's end-point INL in % of the 200 mV full-scale output. The model's curve bows
less than the transistors' at ff_070C_1v98, where the transistors' end-point INL is above the 0.5 % stretch
figure. No bench reads the shape of the transistors' curve, because the model bench compares only the gain
between 0 and +10 mV.

.. include:: datasheet_tables.rst

Curves
------

.. figure:: plots/typ.png

   Typical ramp from -10 to +10 mV after READY at tt_027C_1v80 (typ bench, extracted core).

.. figure:: plots/wake.png

   Wake at Vd = +10 mV at tt_027C_1v80: the output and the OTA output common mode from EN (wake bench,
   extracted core).

.. figure:: plots/noise.png

   Input-referred noise density of the unchopped path at tt_027C_1v80 from .noise, with the chopped floor
   that the model keeps once chopping removes the flicker noise (model bench).

.. figure:: plots/inl.png

   Integral nonlinearity of the model's transfer curve over -10 to +10 mV at the three corners, in % of the
   200 mV full-scale output (model bench).

Layout
------

.. figure:: plots/core_layout.png

   gopowersense_core as drawn by layout/gopowersense_core.py: the 4 by 11 MIM array in its ring of dummies,
   above four rows of transistors.

Only the core is drawn. The other leaves (output chopper, V-to-I, filters, bias, clock and sequencer) are not
laid out yet, so the macro has no area of its own.
