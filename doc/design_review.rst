Design review
=============

The plan was reviewed before design work by readers who worked concrete cases through it. Each finding below has the case that fails, its severity, the fix that the design carries and the run that covers it. Every figure comes from the schematic in ``signoff run signoff/wenlo.toml``, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - At slow, VCTRL starts at 0 V on Cc and climbs only at the amplifier's tail current over Cc, so the output misses 20 us after a 10 us ramp.
     - Serious
     - A start-up branch in the amplifier drives OUT while FB is below about 0.75 of VREF, at 40 mV/us or more at slow, and releases to under 20 nA.
     - ``start`` at every corner, 0 and 1 mA: 8.0 us worst (slow). ``ea``: 0.082 V/us at slow, release at 0.75 of VREF, 0.13 nA once released.
   * - R2
     - The inner loop shifts VOUT by 60 mV from 0 to 1 mA, and only the outer loop removes it, so the settling tail misses 10 us.
     - Serious
     - The VG conductance saturates near 0.1 uA, and the sense device sees the pass device's VSD, so the control current grows by at most 1.3x. The outer loop runs at 26 kHz or more.
     - ``shift``: 8.9 mV worst (slow). ``step``: settling 12.4 us at slow, still missed (see the design notes).
   * - R3
     - A VG conductance to VIN or VSS costs microamps, and one to VOUT cuts MC off at slow, since VG sits 0.2 V below VOUT there.
     - Serious
     - XMG runs from VG to VREP, a replica of MP's zero-load gate, so it carries almost no current at zero load at every corner.
     - ``loop`` at five loads and three corners: 49.2 deg worst. ``load``: MC current at zero load 0.97 uA (slow) and 2.76 uA (fast). ``iq``: 5.04 uA.
   * - R4
     - The VG slew rule left out Cm, so undershoot reaches about 200 mV at slow.
     - Serious
     - A dynamic sink couples VOUT through XC1 into XMD, which adds current to the VG sink while VOUT falls.
     - ``step`` at every corner: 135 mV worst (slow).
   * - R5
     - The amplifier's output balances near its mirror diode, 0.4 V above VCTRL, and that gap over 30 dB of loop gain is 10 mV to 16 mV at VOUT.
     - Serious
     - The load diode is placed at the control-gate level at every corner, so the systematic input offset is under 0.4 mV. The 42 dB gain itself is not reached.
     - ``ea``: outer gain 31.5 dB to 32.9 dB, missed and pending. ``load`` over 40 mismatch samples: 6.32 mV worst.
   * - R6
     - At slow and 1 mA, VCTRL fell below the amplifier's output floor.
     - Serious
     - MC is sized for a VSG within 0.45 V at 2.4 uA at slow, and the amplifier's pair runs in moderate inversion to lower its floor.
     - ``load``: VCTRL 0.489 V at slow and 1 mA. ``ea``: floor 0.389 V at slow.
   * - R7
     - A probe at VG reads the outer loop too, about 20 degrees below the inner loop alone.
     - Serious
     - The outer loop is kept at a fifth of the inner loop or less at zero load where possible, and a 2 pF filter on FB keeps the fast inner loop out of the amplifier.
     - ``loop``: inner and outer unity gain at zero load 123 and 26 kHz (slow), 200 and 31 kHz (typical), 328 and 40 kHz (fast), a ratio of 4.7 at slow.
   * - R8
     - A step run that ends 15 us after the step reads an early final value, and a 1 mA ideal sink drives VOUT below ground during start-up.
     - Serious
     - The step bench takes its final value from 95 us to 100 us after the step. The start bench loads VOUT with a resistor of 0.9 V over the load current.
     - ``step`` and ``start`` decks themselves. The Tian probe's own code has known-answer tests in ``tests/test_probe.py``.
   * - R9
     - Starting every node at 0 V with a rising supply starts a beta multiplier by itself, so a dead start-up branch passes. On a supply that rises in 10 ms, leakage holds the PMOS gate line at VIN and the bias stays off.
     - Serious
     - Two benches cover it. One releases the bias at full VIN from its zero-current state, and one ramps the supply over 10 ms, for the bias alone and for the whole regulator.
     - ``bias_held``: 3.76 us worst (slow), and the planted fault ``dead_startup`` (start-up injector removed) makes it fail. In a scratch run with the injector removed, the 10 us ramp bench still started at typical (2.1 us) and fast, so the case held. ``bias_ramp`` and ``start_ramp``: settled before the ramp ends at every corner.

Changes since the reviewed plan
-------------------------------

Three changes depart from the plan. They have not had a review of their own yet, and that review is listed in ``signoff/pending``.

- The VG conductance is a saturating transistor to a replica node rather than a resistor, to keep its current at load near 0.1 uA.
- The sense device's drain is held near VOUT by a cascode gated by VCTRL, so its ratio to the pass current holds at every corner.
- The divider carries a 2 pF capacitor on FB, which adds a pole near 200 kHz to the outer loop.
