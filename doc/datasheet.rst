kapwell datasheet
=================

kapwell watches an isolated p-well in deep n-well and raises FLAG when a particle strike deposits 120 fC or more
in it. The macro holds the well about 80 mV above ground with a current conveyor, copies the current that drains
each strike's charge, cancels the copy of its own standing current with a replica, and integrates what is left
against a threshold current. A set-dominant latch holds the result until it is cleared. After every wake-up a
sequencer steps a 200 fC test charge into the well and asserts READY only when the whole chain has flagged it and
cleared again.

Every figure names its source and the run that made it. *Extracted core* means the conveyor and comparator from
their extracted layouts with the bias, latch and injector from their schematics. *Model* means the Verilog-A model
(``model/kapwell.va``) with the parameters that the model bench read from block runs of the extracted core at the
same corner. A figure from the schematic alone says so.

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
     - The monitored p-well. Held near ground by the conveyor, grounded by a switch in power-down, while HOLD is
       high, and while BIAS_OK is low.
   * - PD
     - input
     - Power-down, active high. Cuts every bias path, clears the latch and grounds the well.
   * - HOLD
     - input
     - Closes the well switch while the bias settles after wake-up. The sequencer keeps it high in FAIL.
   * - FIRE
     - input
     - Raises the injector plate, which steps about 200 fC into the well. Held high while armed.
   * - CLR, CLEAR
     - input
     - Clear the flag latch, from the sequencer and from baseband. A strike in progress wins over both.
   * - FLAG
     - output
     - Strike detected, held until cleared. Latencies are given into one sky130_fd_sc_hd__buf_1 input and 20 fF of
       route; each further buf_1 input and 30 fF adds about 0.02 ns at ss_hot (scratch runs at ``d74c501``, extracted
       core; design notes, "Slow pulse at ss_hot after the comparator's redraw").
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
     - at the monitored circuit's supply, tied to a quiet supply (see below)
   * - Well capacitance
     - 1.53 to 2.61 pF over the corners (``make well-cap``, schematic)
   * - Strike shape
     - double exponential, 50/200 ps or 100/400 ps

The well is 2 pF to the deep n-well, so every millivolt on VMON puts about 2 fC on the well and a fast VMON step
reads as a strike. No filter between VMON and the deep n-well helps, because the conveyor can then drain only the
deep n-well's share of a strike promptly. The deep n-well must therefore be tied to a quiet supply at the chip
level. Steps of 15 mV either way with a 1 ns edge, and a 15 mV dip of 10 ns, are signed off at every corner and
under mismatch at ff_hot (``vmon_step``, ``vmon_dip``). ``make vmon`` records the margin (run records, "Deep n-well
steps", commit ``f62f243``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Largest quiet rise, 1 ns edge (mV)
     - 29
     - 32
     - 28
     - 33
     - 28
   * - Largest quiet fall, 1 ns edge (mV)
     - 100 or more
     - 100 or more
     - 100 or more
     - 100 or more
     - 100 or more
   * - 120 fC flag, 3 ns after a 15 mV fall (ns)
     - 3.70
     - 5.08
     - 5.63
     - 2.50
     - 2.80

A fall just before a strike delays the flag, because the sink cannot source and part of the strike first refills
the well. At the slow corners the flag then comes later than 5 ns.

Characteristics
---------------

Figures come from ``signoff run signoff/kapwell.toml`` at commit ``d74c501``
over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), extracted core, with 20 fixed-seed mismatch samples
at tt and at the corner named. Strikes are 50/200 ps unless a row names 100/400 ps. The threshold charge on the
transistors comes from the model bench of the same run, which bisects the strike harness's charge to 1 fC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Typical (tt)
     - Over corners
     - Limit
   * - Flag latency, 120 fC
     - 2.94 ns
     - 2.11 to 4.06 ns (ss_hot), 3.75 ns at ss_cold
     - 5 ns
   * - Flag latency, 120 fC, 20 mismatch samples
     - 3.17 ns worst
     - 4.44 ns worst at ss_hot, 4.25 ns worst at ss_cold
     - 5 ns
   * - Flag latency, 120 fC, 100/400 ps
     - 3.18 ns
     - 2.32 to 4.32 ns (ss_hot); worst of 20 samples 4.69 ns at ss_hot and 4.53 ns at ss_cold
     - 5 ns
   * - Flag latency, 120 fC one clock after READY, sequencer in Icarus
     - 2.88 ns, 3.13 ns at 100/400 ps
     - 2.06 to 4.01 ns, and 2.29 to 4.27 ns at 100/400 ps (ss_hot); worst of 20 samples at ss_hot 4.38 ns,
       and 4.65 ns at 100/400 ps
     - 5 ns
   * - Flag latency, 120 fC on 2 uA of standing leakage
     - 2.86 ns
     - 2.05 to 3.94 ns (ss_hot)
     - 5 ns
   * - Flag latency, published pulses, 300 to 1200 fC
     -
     - 1.14 to 2.58 ns
     - 5 ns
   * - Threshold charge
     - 60.2 fC
     - 44.1 fC (ff_hot) to 76.7 fC (ss_cold)
     - flags 120 fC, not 30 fC
   * - 30 fC strike, 20 mismatch samples
     - no flag
     - no flag at ff_cold and at ff_hot
     - no flag
   * - 30 fC strike on 2 uA of standing leakage
     - no flag
     - no flag at every corner and in 20 mismatch samples at ff_hot, with the restorer settled and one clock
       after READY
     - no flag
   * - 2 uA well leakage for 2 us, 20 mismatch samples
     - no flag
     - no flag at ss_cold
     - no flag
   * - VMON step of 15 mV, 1 ns edge, up or down, and a 15 mV dip of 10 ns
     - no flag
     - no flag at every corner and in 20 samples at ff_hot
     - no flag
   * - Well at rest
     - 82 mV
     - 68 to 96 mV, 91 mV worst of 20 samples at tt
     - within 150 mV
   * - Well rise, 120 fC
     - 48 mV
     - 40 to 62 mV
     - 300 mV
   * - Well with the bias down, switch closed, 2 uA flowing
     -
     - 0.52 to 1.21 mV
     - 50 mV
   * - READY after PD release, sequencer in Icarus
     - 385 ns
     - 365 to 425 ns (ss_hot); 385 ns with 2 uA of standing leakage at ss_cold and ff_hot
     - 500 ns
   * - Supply current, armed: the macro's VDDA current
     - 67.2 uA
     - 59.9 to 73.6 uA over 20 mismatch samples at tt (5 over 70 uA)
     - 70 uA at tt
   * - Supply current, power-down: the macro's VDDA current
     -
     - 0.97 uA at ff_hot
     - 2 uA at ff_hot
   * - Conveyor input loop phase margin, 0 and 2 uA
     -
     - 53.7 to 69.0 degrees
     - 45 degrees
   * - Conveyor cascode loop phase margin, 0 and 2 uA
     -
     - 54.3 to 62.1 degrees
     - 45 degrees

Both supply-current rows count only VDDA. The sequencer runs on the logic supply, and its own current there is not
included in either figure and has not been measured. At ff_hot the armed VDDA current is 86.3 uA (the power bench
run alone at ``a757f8c``, extracted core); the specification sets its limit at tt.

The 120 fC rows at 100/400 ps under mismatch at ss_hot have the least margin. Over 160 samples (seeds 1 to 20,
10001 to 10020, 20001 to 20020 and 30001 to 30100) at commit ``d74c501`` (scratch runs, extracted core), a strike
from the operating point flagged at a mean of 4.30 ns with a sigma of 0.19 ns, 4.87 ns at 3 sigma and 4.80 ns in
the worst sample, and a strike one clock after READY at a mean of 4.26 ns, 4.83 ns at 3 sigma and 4.74 ns in the
worst sample. In a second set of 160 (seeds 40001 to 40160) a die flags after more than 5 ns: seed 40128 after
5.04 ns from the operating point and 5.01 ns one clock after READY, and seed 40130 after 5.02 ns from the
operating point (design notes, "Slow pulse at ss_hot after the comparator's redraw"). This miss is listed in
``signoff/pending``.

Threshold charge
----------------

The threshold is the sum of two charges. The node term is the charge that takes the comparator's integrating node
(IOUT) from its rest level down to the gain stage's trip point. The drain term is the charge that the spare
threshold current returns to that node while the conveyor drains the strike. ``make terms`` measures both at the
five corners on the extracted core (design notes, "Threshold as a charge"). The table below was made at commit
``2150d06``, with the flat bias but before the baseline restorer, and was not made again. The present thresholds
are higher (Characteristics above).

.. include:: threshold_terms.rst

The spare current in this table is the circuit's own, with ICMP from the bias block. The comparator's trip-current
row (``comparator_trip`` in ``signoff/comparator.toml``, 7.09 to 7.40 uA in the run named above) comes from a bench
of the comparator alone with an ideal 2 uA sunk from ICMP, so it checks the mirror ratio and not the bias.

Standing leakage takes its current from the spare current, so it lowers the threshold. With 2 uA flowing, 30 fC
stays quiet at every corner nominally (``quiet_30_leak``), and 120 fC still flags within 5 ns
(``latency_120_leak``). One clock after READY, when the restorer has had the least time to take the leakage out,
30 fC on 2 uA stays quiet in 20 mismatch samples at ff_hot (``quiet_late_30_leak_mc_ff_hot``).

Model
-----

The model writes the macro as the equations of its blocks. The well capacitance is the bench's own fixture. The
conveyor adds its own capacitance and a sink current that follows g_in times the well's excursion from its rest
point through two poles, held between zero and a saturation current. The copy follows the sink through a third
pole, the replica and threshold currents pull the integrating node up, and a clamp whose current rises
exponentially takes the spare current at rest. The node drives a gain stage with its own delay, and the latch is a
first-order bistable equation in which TRIP outweighs CLR and CLEAR and PD outweighs TRIP. The bias starts through
two equal poles, and the injector is its MIM capacitor behind the plate driver's resistance. The model uses no
event function.

At each corner ``kapwell/model_bench.py`` runs the blocks of the extracted core at rest (operating point, input
and node admittance, sink and node currents swept at DC) and in transient (bias start, injector charge, a node
step near a 120 fC strike's overdrive), and fits the model's parameters to those runs. It then bisects Q_th on the
model and, from a window around the model's figure, on the transistors. Each row below comes from the model bench
in the run named above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q_th, extracted core (fC)
     - Q_th, model (fC)
     - Difference
     - Published pulses missed by the model
     - Sleep-wake record errors
   * - tt
     - 60.2
     - 62.2
     - 3.3%
     - 0 of 6
     - 0
   * - ss_cold
     - 76.7
     - 75.7
     - 1.3%
     - 0 of 6
     - 0
   * - ss_hot
     - 72.3
     - 73.3
     - 1.4%
     - 0 of 6
     - 0
   * - ff_cold
     - 50.3
     - 52.3
     - 4.0%
     - 0 of 6
     - 0
   * - ff_hot
     - 44.1
     - 46.1
     - 4.5%
     - 0 of 6
     - 0

The limit on the difference is 20%. In the latency curve below the model flags up to about 0.4 ns later than the
extracted core, at ss_cold between 100 and 200 fC (read from the plot).

The sleep-wake record is 201 us long at each corner: ten wakes, each armed by the sequencer's outputs with the bias
wait at its full length, 166 strikes at times drawn from a fixed seed, and 2 uA leakage steps of 2 us. Strikes of
120 fC and the published pulses must flag within 5 ns while armed, 30 fC strikes and leakage must not flag, and
nothing may flag in power-down. A 60 fC strike may flag or not, and strikes during arming fall while HOLD or CLR is
asserted. Each test charge must flag before the clear step. The expectation comes from the strike list alone.

Arming sequence
---------------

One clock is 20 ns. The sequencer leaves reset two clocks after PD or RST_N is released.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - Outputs
     - Leaves when
     - Baseline restorer
   * - wait for bias
     - up to 8
     - HOLD, CLR
     - BIAS_OK seen, else FAIL
     - reset, VREP follows ICONV
   * - settle
     - 3 or more
     - CLR
     - FLAG seen low
     - reset
   * - fire
     - up to 4
     - FIRE
     - FLAG seen high after two stale samples, else FAIL
     - tracking, frozen 62 to 69 ns once the test charge takes the clamp's current
   * - clear
     - 2
     - FIRE, CLR
     -
     - fast acquisition
   * - check
     - 5
     - FIRE
     - FLAG high on any of the three samples taken after CLR fell gives FAIL
     - tracking
   * - armed
     -
     - FIRE, READY
     - PD or RST_N
     - tracking, frozen 62 to 69 ns after each strike that takes the clamp's current
   * - failed
     -
     - HOLD, FAIL, and FIRE if it was raised
     - PD or RST_N
     - reset if FIRE is low, else tracking

In power-down VREP is parked at VSSA, and the restorer draws no current. Reset, acquisition and tracking have
time constants of 4.3 to 15.7, 29.6 to 35.9 and 243 to 362 ns over the five corners (model bench of the run named
under Characteristics, extracted core). Each strike that takes the clamp's current below 27% (ss_cold) to 51%
(ff_hot) of its set value freezes the restorer's tracking for 62 to 69 ns, after which it runs again whether or
not the clamp has recovered. The acquisition runs through a freeze.

A sequence that has not reached READY 24 clocks after release ends in FAIL. A FLAG sample needs two clocks to reach
the state machine, so FLAG rising in the last two clocks before READY reaches baseband as FLAG high with READY, as
after any strike once armed.

The self-test proves the chain from the well to FLAG, not the threshold. Its test charge is C_INJ times VDDA, 156 to
251 fC over the MIM corners and the supply, so a die whose threshold had drifted above 120 fC but stayed below the
test charge would still reach READY.

Sequencer verification
----------------------

The logic bench (``kapwell/logic_bench.py``) runs the sequencer in Icarus through d_cosim around the model at tt,
with the well fixture, a 50 MHz clock and every signal through kit standard cells, and checks each scenario against
the sequence above. In the run named above, 11 of 11 scenarios pass with no failed check: normal arming, a bias
that never comes, no test charge, FLAG stuck high, a false flag right after the clear, a strike one clock into the
check followed by a PD retry, a strike in the last clocks of the check, a strike in the clear step, PD in mid
sequence, a supply ramp with PD low and RST_N as the only reset, and a bias seven clocks late. The reset test in
Icarus alone (``bench/sequencer_reset_tb.sv``) drives every input through reset in four cases, including PD low
and RST_N unknown from time zero, and finds no unknown output after reset.

The sequencer goes through the stock OpenROAD flow on sky130hd at 50 MHz (``make flow``, ``flow/run.py``). It
routes with no violation on a 65.1 by 65.1 um die with 1474 um2 of cells in the run named under
Characteristics. With a 5% derate it has 13.13 ns of setup slack and 0.87 ns of hold slack at the slow corner (ss,
-40 C, 1.60 V), and 15.01 ns and 0.23 ns at the fast corner (ff, -40 C, 1.95 V).

Rows not met
------------

From the run named under Characteristics, and from the records named:

- At tt, 5 of 20 mismatch samples draw more than 70 uA of VDDA current armed, 73.6 uA at worst (sample 1). The
  nominal figure, 67.2 uA, is met.
- Two of the five planted faults are not caught: four threshold units instead of seven, and the restorer's freeze
  gate on the wrong phase. The restorer makes up for the first, and the second no longer reaches a row (design
  notes, "Planted faults").
- The design targets for the threshold charge are missed: it spans 44.1 to 76.7 fC over the five corners against
  45 to 65 fC, and its 3-sigma mismatch was about 30% at tt in an earlier schematic run.
- 120 fC 3 ns after a 15 mV fall of VMON flags after 5.08 ns at ss_cold and 5.63 ns at ss_hot (``make vmon`` at
  ``f62f243``, extracted core). No row runs this case.

Each stands in ``signoff/pending``. The stretch rows are missed: 120 fC flags after 2.11 to 4.06 ns, at no corner
within 2 ns, and 60 fC flags only at ff_cold and ff_hot.

Budgets as built
----------------

- The well's refill after the switch opens is C_W times V_rest, about 170 fC at tt and 250 fC at ss_hot. I_S
  refills it before the fire step at every corner (the ``arm`` rows, ``fire_step`` 69 to 103 mV).
- I_TH is seven units of the ICMP mirror, and its DC rejection of 2 uA with mismatch is met at ss_cold, where the
  bias current is lowest (``quiet_leak_mc_ss_cold``). Five units left 3 of 20 samples flagging there (design
  notes).
- The macro draws 67.2 uA from VDDA at tt in all (``idd_active``), with a sigma of 4.0 uA over 20 mismatch
  samples (``idd_active_mc``, in the run named under Characteristics). The sequencer's current on the logic
  supply is not in this figure and has not been measured. The bias core carries 3.6 uA of that sigma
  (``make mismatch``). The line-by-line budget is in the design notes ("Current budget"). The cascode amplifier's
  tail was raised to 13 uA to keep CASC from slewing during a strike.
- The bias outputs stay within 15% of their typical 1.97 uA at the five corners: ICONV 0.92 (ss_cold) to 1.06
  (ff_hot) of it, ICMP 0.87 (ss_cold) to 1.11 (ff_hot) (``bias_flat_iconv``, ``bias_flat_icmp``). BIAS_OK rises
  46 to 107 ns after PD release (``startup`` bench, ff_cold to ss_hot).
- The well switch closes whenever BIAS_OK is low, so a bias that never starts leaves the well within 1.3 mV of
  ground with 2 uA of leakage (``well_held_bias_down``).

Curves
------

Every curve is generated by ``make plots`` (``doc/plots.py`` and ``layout/render.py``) at commit ``433b0b8``, whose
circuits are those of the run named under Characteristics. The block layouts below are rendered from the same
commit's GDS by ``layout/render.py``.

.. figure:: strike_tt.png

   Well, integrating node and FLAG for 30, 60 and 120 fC strikes at tt, extracted core.

.. figure:: latency.png

   Flag latency against strike charge, 50/200 ps, at tt, ss_cold and ff_hot, extracted core (solid) and model
   (dashed). The red line is the 5 ns limit.

.. figure:: detection.png

   Detection against charge for both published pulse shapes at the five corners, model. A point is missing where
   the model does not flag. Dotted lines mark the published charges.

.. figure:: sleep_wake.png

   The 201 us sleep-wake record at tt, model. Above, FLAG, power-down and the strikes by class. Below, the first
   wake, with the test charge, a 60 fC strike that flags, 525 fC strikes and a quiet 30 fC strike.

.. figure:: arming.png

   Arming at tt with the sequencer in Icarus around the extracted core, and a 120 fC strike one clock after
   READY.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Sign-off
   * - Conveyor
     - 3742 um2 (``signoff run signoff/conveyor.toml``)
     - DRC clean (KLayout and Magic), LVS matched, rest error 0.06 to 0.29 uA and rest voltage 68 to 96 mV at five
       corners, extracted
   * - Comparator
     - 9936 um2 (``signoff run signoff/comparator.toml``)
     - DRC clean (KLayout and Magic), LVS matched, trip current 7.09 to 7.40 uA at five corners (ideal ICMP),
       extracted
   * - Sequencer
     - 4235 um2 die, 1474 um2 of cells (``make flow``)
     - routed with no violation; the kit's DRC and LVS decks are not run on it

The conveyor's and the comparator's figures come from ``signoff run`` on their own configurations at commit
``d74c501``, and the sequencer's from the run named under Characteristics.

.. figure:: conveyor_layout.png

   Conveyor layout, drawn by ``layout/conveyor.py``.

.. figure:: comparator_layout.png

   Comparator layout, drawn by ``layout/comparator.py``. The threshold and reference units form a common-centroid
   array with dummies.

.. figure:: sequencer_layout.png

   Sequencer after the stock flow on sky130hd.
