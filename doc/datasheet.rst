kapwell datasheet
=================

kapwell watches an isolated p-well in deep n-well and raises FLAG when a particle strike deposits 120 fC or more
in it. The macro holds the well about 50 mV above ground with a current conveyor, copies the current that drains
each strike's charge, and integrates that copy against a threshold current. A set-dominant latch holds the result
until it is cleared. After every wake-up a sequencer steps a 200 fC test charge into the well and asserts READY only
when the whole chain has flagged it and cleared again.

Every figure here comes from the transistor schematic with estimated wire loads. No layout is drawn yet, and the
Verilog-A model is not built, so no figure comes from an extracted layout or from the model. The run that made
each figure is named with it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - WELL
     - analog
     - The monitored p-well. Held near ground by the conveyor, grounded by a switch in power-down or while HOLD is
       high.
   * - PD
     - input
     - Power-down, active high. Cuts every bias path, clears the latch and grounds the well.
   * - HOLD
     - input
     - Closes the well switch while the bias settles after wake-up.
   * - FIRE
     - input
     - Raises the injector plate, which steps about 200 fC into the well. Held high while armed.
   * - CLR, CLEAR
     - input
     - Clear the flag latch, from the sequencer and from baseband. A strike in progress wins over both.
   * - FLAG
     - output
     - Strike detected, held until cleared.
   * - BIAS_OK
     - output
     - High once the bias current passes a third of its typical value.
   * - VDDA, VSSA
     - supply
     - 1.62 to 1.98 V analog supply and its ground.

The sequencer (``rtl/sequencer.sv``) adds CLK (50 MHz), RST_N, READY and FAIL, and drives HOLD, FIRE and CLR.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 105 C
   * - Deep n-well (VMON)
     - at the monitored circuit's supply
   * - Well capacitance
     - 1.53 to 2.61 pF over the corners (``make well-cap``)
   * - Strike shape
     - double exponential, 50/200 ps or 100/400 ps

Characteristics
---------------

Figures come from ``signoff run signoff/kapwell.toml`` over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) and 20 mismatch samples at tt, on the schematic of commit ``1adecd1``. The threshold charge comes from
``make qth`` at each corner on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Typical (tt)
     - Over corners
     - Limit
   * - Flag latency, 120 fC, 50/200 ps
     - 3.46 ns
     - 2.47 to 4.93 ns
     - 5 ns
   * - Flag latency, published pulses, 300 to 1200 fC
     -
     - 1.30 to 3.29 ns
     - 5 ns
   * - Threshold charge, 50/200 ps (``make qth``)
     - 53.6 fC
     - 43.7 fC (ff_cold) to 72.4 fC (ss_hot)
     - flags 120 fC, not 30 fC
   * - 2 uA well leakage for 2 us
     - no flag
     - no flag
     - no flag
   * - Well at rest
     - 49 mV
     - 37.6 to 64.6 mV
     - within 150 mV
   * - Well rise, 120 fC
     - 50 mV
     - 40.7 to 63.9 mV
     - 300 mV
   * - READY after PD release
     - 365 ns
     - 345 to 405 ns
     - 500 ns
   * - Supply current, armed
     - 59.8 uA
     -
     - 70 uA at tt
   * - Supply current, power-down
     -
     - 0.91 uA at ff_hot
     - 2 uA at ff_hot
   * - Conveyor input loop phase margin
     -
     - 45.7 to 64.7 degrees
     - 45 degrees
   * - Conveyor cascode loop phase margin
     -
     - 58.3 to 67.0 degrees
     - 45 degrees

The input loop's margin at ff_cold and the latency at ss_hot are close to their limits. The threshold charge at
ff_cold is 43.7 fC, below the 45 fC that the design's budget allows for mismatch there, although 30 fC is still
ignored at every corner. These are open design work for the drawn layout.

Arming sequence
---------------

One clock is 20 ns. The sequencer leaves reset two clocks after PD or RST_N is released.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - Outputs
     - Leaves when
   * - wait for bias
     - up to 8
     - HOLD, CLR
     - BIAS_OK seen, else FAIL
   * - settle
     - 3 or more
     - CLR
     - FLAG seen low
   * - fire
     - up to 4
     - FIRE
     - FLAG seen high after two stale samples, else FAIL
   * - clear
     - 2
     - FIRE, CLR
     -
   * - check
     - 4
     - FIRE
     - FLAG high on a sample taken after CLR fell gives FAIL
   * - armed
     -
     - FIRE, READY
     - PD or RST_N

A sequence that has not reached READY 24 clocks after release ends in FAIL.

Curves
------

.. figure:: strike_tt.png

   Well, integrating node and FLAG for 30, 60 and 120 fC strikes at tt.

.. figure:: latency.png

   Flag latency against strike charge at tt, ss_hot and ff_cold. The red line is the 5 ns limit.

Both plots are generated by ``make plots`` (``doc/plots.py``) from the strike and waveform benches at commit
``1adecd1``.
