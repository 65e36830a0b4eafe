kapwell datasheet
=================

kapwell watches an isolated p-well in deep n-well and raises FLAG when a particle strike deposits 120 fC or more
in it. The macro holds the well about 80 mV above ground with a current conveyor, copies the current that drains
each strike's charge, cancels the copy of its own standing current with a replica, and integrates what is left
against a threshold current. A set-dominant latch holds the result
until it is cleared. After every wake-up a sequencer steps a 200 fC test charge into the well and asserts READY only
when the whole chain has flagged it and cleared again.

The conveyor and comparator are drawn, and every figure of the whole macro below comes from their extracted
layouts together with the schematics of the bias, latch and injector (written *extracted core*). A figure from the
schematic alone says so. The Verilog-A model is not built, so no figure comes from the model. The run that made each
figure is named with it.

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

Figures come from ``signoff run signoff/kapwell.toml`` at commit ``22dc926`` over the five corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot), extracted core, with 20 fixed-seed mismatch samples at tt and at the corner named. The
threshold charge comes from ``make qth CORNER=...`` on the same design.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Typical (tt)
     - Over corners
     - Limit
   * - Flag latency, 120 fC, 50/200 ps
     - 2.93 ns
     - 1.98 to 4.16 ns (ss_cold)
     - 5 ns
   * - Flag latency, 120 fC, 20 mismatch samples
     - 3.18 ns worst
     - 4.63 ns worst at ss_hot, 5.03 ns worst at ss_cold (1 of 20 over)
     - 5 ns
   * - Flag latency, published pulses, 300 to 1200 fC
     -
     - 1.13 to 2.66 ns
     - 5 ns
   * - Threshold charge, 50/200 ps (``make qth``)
     - 55.0 fC
     - 39.7 fC (ff_hot) to 72.1 fC (ss_cold)
     - flags 120 fC, not 30 fC
   * - 30 fC strike, 20 mismatch samples
     - no flag
     - no flag at ff_cold, 1 of 20 flags at ff_hot
     - no flag
   * - 2 uA well leakage for 2 us, 20 mismatch samples
     - no flag
     - no flag at ss_cold
     - no flag
   * - Well at rest
     - 82 mV
     - 67 to 99 mV, 89 mV worst of 20 samples at tt
     - within 150 mV
   * - Well rise, 120 fC
     - 49 mV
     - 40 to 62 mV
     - 300 mV
   * - READY after PD release
     - 365 ns
     - 345 to 405 ns
     - 500 ns
   * - Supply current, armed
     - 67.6 uA
     -
     - 70 uA at tt
   * - Supply current, power-down
     -
     - 0.95 uA at ff_hot
     - 2 uA at ff_hot
   * - Conveyor input loop phase margin, 0 and 2 uA
     -
     - 51.1 to 70.8 degrees
     - 45 degrees
   * - Conveyor cascode loop phase margin, 0 and 2 uA
     -
     - 56.2 to 63.3 degrees
     - 45 degrees

Rows not met
------------

- At ss_cold, 1 of 20 mismatch samples flags a 120 fC strike after 5.03 ns. The nominal latency there is 4.16 ns.
- At ff_hot, 1 of 20 mismatch samples flags a 30 fC strike. The gain stage trips nearest to the rest level there.
- The design targets for the threshold charge are missed: it spans 39.7 to 72.1 fC over the five corners against 45 to
  80 fC, and its 3-sigma mismatch at tt is about 30% against 15% (schematic runs in the design notes). The four
  attempts are in the design notes.

Both rows stand in ``signoff/pending``. The stretch rows (a flag within 2 ns, 60 fC at every corner) are missed.

Budgets as built
----------------

- The well's refill after the switch opens is C_W times V_rest, about 170 fC at tt and 250 fC at ss_hot. I_S
  refills it before the fire step at every corner (the ``arm`` rows, ``fire_step`` 69 to 103 mV).
- I_TH is seven units of the ICMP mirror, and its DC rejection of 2 uA with mismatch is met at ss_cold, where the
  bias current is lowest (``quiet_leak_mc_ss_cold``).
- The supply current is 67.6 uA at tt in all (``idd_active``). The cascode amplifier's tail was raised to 13 uA to
  keep CASC from slewing during a strike.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Sign-off
   * - Conveyor
     - 2850 um2 (``signoff run signoff/conveyor.toml``)
     - DRC clean (KLayout and Magic), LVS matched, rest error and rest voltage met at five corners, extracted
   * - Comparator
     - 523 um2 (``signoff run signoff/comparator.toml``)
     - DRC clean, LVS matched, trip current 7.2 to 7.4 uA at five corners, extracted

.. figure:: conveyor_layout.png

   Conveyor layout, drawn by ``layout/conveyor.py``.

.. figure:: comparator_layout.png

   Comparator layout, drawn by ``layout/comparator.py``. The threshold and reference units form a common-centroid
   array with dummies.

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
``1adecd1``, on the first cut's schematic. They are not yet redrawn for the extracted core.
