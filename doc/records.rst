Recorded runs
=============

These runs are too long or too special for CI, or feed a design-review cover. Each was run from the schematic of
commit ``1adecd1`` with the command given.

Well capacitance
----------------

``make well-cap`` measures the well fixture's capacitance at its rest bias (well at 40 mV, VMON at the corner's
supply) by a 1 MHz AC run.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - C_W (pF)
     - 2.075
     - 2.441
     - 2.606
     - 1.530
     - 1.619

The span is a little wider than the plan's 1.45 to 2.53 pF, because VMON follows the corner's supply and the
fixture adds 0.07 pF of NMOS junctions to the 2.0 pF of pw2dn.

Copy ratio against well voltage
-------------------------------

``make copy-ratio`` holds the well at 30 to 120 mV with a source, servoes the sink gate so the sink carries its rest
current, and reads the copy's current through the regulated cascode into a drain held 0.2 V below VDDA. No mismatch
is applied.

.. list-table::
   :header-rows: 1

   * - Corner
     - 30 mV
     - 60 mV
     - 90 mV
     - 120 mV
     - Spread
     - Whole block at rest
   * - ss_cold
     - 1.0073
     - 0.9985
     - 0.9983
     - 0.9988
     - 0.91%
     - 1.0025 at 41 mV
   * - ff_hot
     - 1.0277
     - 0.9978
     - 0.9938
     - 0.9953
     - 3.37%
     - 0.9989 at 58 mV

The ratio stays within 3.4% of one over the whole range at both corners. No run without the cascode was made.

Loop at the strike's peak current
---------------------------------

``make loop-peak`` first runs ``sink_peak``, a 120 fC strike on the armed macro at tt, which reads the sink's drain
current. It rests at 8.16 uA and peaks at 41.4 uA, 33.3 uA above rest. The loop bench then runs at tt with that
standing leakage.

- Input loop: 110.5 degrees of phase margin at 35.8 MHz, against 50.5 degrees at rest. The sink's larger gm lowers
  the booster's share of the loop, so the margin grows.
- Output cascode loop: no crossover, printed as -180 degrees, and the target exits with an error. The copy then
  sinks 41 uA while the comparator sources 15 uA, so IOUT falls to ground and the cascode leaves saturation. This
  is the detection itself, and it ends when the well has recovered. The cascode loop's margin under a strike is
  not measured by this run.

Threshold charge
----------------

``make qth`` bisects the strike charge at tt (50/200 ps) to 1 fC with the strike bench, one run a step.
``python3 -m kapwell.measure --corner C`` does the same at another corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Q_th (fC)
     - 53.6
     - 55.4
     - 72.4
     - 43.7
     - 60.8
