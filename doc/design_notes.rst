Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that the design now carries.

Bias
----

- The start-up pull-up, gated by the core's n-gate alone, drew 266 nA at ff_hot once the core ran, because that
  gate stays above threshold at 1.98 V. A series PMOS gated by BIAS_OK now cuts the pull-up once the detector trips.
- A pull-up taken from the p-gate never started on the ss_cold ramp, since that path needs VDDA above two PMOS
  thresholds and a diode drop. The pull-up comes from VDDA and is cut by BIAS_OK.
- A kick device that shorted the p-gate to the n-gate left the ss_cold start stuck near 10 nA for 1 us, with both
  diodes below threshold across 1.62 V. The kick now pulls the p-gate down through a long device and pushes the
  n-gate through a source follower.
- With the diodes in the other branch, the kick left one core device in triode and latched a 12 uA state. The
  diode NMOS stays in the branch without degeneration.
- A strong p-gate kick overshot the core current 3.5 times. A W=0.42 L=8 kick device gives a 1.3 times peak.
- Power-down current was 185 nA at ff_hot from minimum-length PMOS in the logic. Every logic device of the block is
  L=0.5, which gives 0.11 nA.
- A W=4 L=1 PMOS mirror gave 17% sigma on the core current, because the beta multiplier multiplies the mirror's
  error about three times. W=3 L=6 gives 7%. Larger devices leave the degenerated units out of saturation at ss_cold.

Conveyor
--------

- The first Tian loop-gain formula had the current-return ratio's sign inverted, and the loop gain flattened near
  -6 dB instead of rolling off. The probe is written from the load node to the driver node and the ratio is
  -(1 + i)/i. The bench was checked against an ideal two-pole loop (20.0 degrees against 19.8 calculated).
- A bench that instantiates only stage subcircuits fails with an unknown subcircuit, because signoff copies a cell
  file only when the deck instantiates the cell itself. The loop and copy-ratio benches also hold a whole
  conveyor, which gives them the closed-loop rest point to compare against.
- The extracted conveyor is flat, so the loop bench cannot break the loops between stage subcircuits. It is a
  command bench (``kapwell/loop_bench.py``) that takes the ``conveyor`` subcircuit signoff supplies, flattens it if
  it is the schematic, and writes two opened copies. In one, the gates of the sink and copy fingers (NMOS, gate on
  GATE, drain on WELL or COPY) are moved to a new port. In the other, the gates of the output cascode fingers
  (gate on CASC, between IOUT and COPY) are moved. The fingers are found by their terminals, and the bench fails
  if a role has none. On the schematic it gives the same figures as the former deck at tt and ff_cold.
- Wire capacitance on GATE and CASC stays on the driven side of the break in the extracted copies, including
  about 1 fF from GATE to WELL and COPY that bypasses the probe.

Comparator, latch and injector
------------------------------

- With IOUT resting near VDDA the threshold and replica units sat in triode, and their channel charge (about 60 fF)
  put Q_th at 126 fC. Smaller units fixed Q_th but gave 12.7% sigma. A rest clamp, a PMOS gated from ICMP with its
  source on IOUT, takes the spare I_TH and holds IOUT 0.30 to 0.60 V below VDDA over the corners (``make terms``),
  so W=1 L=2 units stay saturated.
- A short-channel PMOS as the gain stage tripped at its own gate-source voltage, 0.34 V at ff_hot to 0.92 V at
  ss_cold, which spread Q_th from 36 to 75 fC. A CMOS inverter replaced it.
- The gain inverter's PMOS at L=0.15 drew 11 uA of shoot-through at the clamped rest level at ff_hot. It is
  L=0.25.
- Once the comparator was drawn, its layout added 8 fF to GAIN and the flag came 0.85 ns later at tt (Layout,
  below). The inverter became a strong PMOS (W=4 L=0.25) against a weak NMOS (W=0.42 L=0.5), which tripped 0.79 to
  1.08 V below VDDA (``make terms`` at ``2150d06``), and GAIN rises fast once IOUT passes the trip. The next
  inverter has a wide NMOS, so it switches early on that rise. The PMOS is now L=0.22 ("Slow pulse under mismatch
  at ss_hot", below).

Safe states
-----------

- When the bias never started, the sequencer dropped HOLD in FAILED. That opened the well switch with no sink and
  no I_S, and the ``bias_down`` bench shows 2 uA of leakage then taking the well to 0.41 to 0.73 V within 1 us.
  The conveyor's switch drive is now a NAND of its PD/HOLD term and BIAS_OK, so the macro closes the switch on its
  own whenever the bias is down, and the sequencer keeps HOLD high in FAILED. With the switch closed the same
  leakage leaves the well within 1.3 mV at every corner. The two added devices sit in the existing logic rows, and
  both stacked NMOS are off in power-down, so the power-down current did not move (0.954 uA at ff_hot).
- The model's switch closes while its internal BIAS_OK level is low, through the same smooth function as its
  BIAS_OK output.
- The conveyor's new port moved the replica fault's context by six lines, so its hunk no longer applied. It was
  written again against the new netlist and still fails ``model_sleep_wake``.

Benches
-------

- The kit's pw2dn junction model puts 900e-12 ohm, divided by the area, in series with the junction. ngspice turns
  that into a conductance near 1e13 S, and the well then carried microamps of rounding error (8 uA into the well
  for 19 ns moved it 18 mV instead of 72 mV) or the time step collapsed. The well fixture writes the same junction,
  with the kit's corner parameters, as a plain diode without the series resistance. Its capacitance equals the kit
  model's at all five corners (``make well-cap``).
- A control-block vector named ``flag`` shadowed the node of the same name, since ngspice resolves ``v(flag)`` to
  the vector. The latency measure then found no edge. Control vectors now never take a node's name.
- The late strike of the arm bench was first placed by a second run after ``reset``, but d_cosim does not restart
  Icarus on a reset and the second run lost the sequencer. The strike is now generated in the one run from READY
  delayed by a clock period through an XSPICE buffer, with two poles that give the double exponential's shape.
- The strike bench could not step VMON while the shared harness defined VMON as a fixed source, because a deck
  cannot replace a source that an included file defines. Each bench now writes its own VMON line, and the model
  bench appends one to the harness it reads.
- With the rows for VMON steps, standing leakage, the slow pulse and active current under mismatch, a clean-clone
  ``.ci/run`` took 32.4 minutes on 8 cores. The spec phase kept about 7.8 runs busy for its whole length, so it
  was bound by the simulations themselves, and 53% of it was the 295 strike runs. Each strike run held every step
  to 20 ps (its print step) through 100 ns of rest before the strike. A larger maximum step moved the 120 fC latency
  at ss_cold by up to 0.25 ns, so the step stays. The rest is now 35 ns, with CLR ending at 10 ns instead of 20 ns,
  in the strike bench and in the model bench's strike decks. The macro starts at rest from its operating point, and
  the figures compared (120 fC at ss_cold, 30 fC at tt, 120 fC on 2 uA, a VMON dip at ff_hot, and all 57 figures of
  a whole run at the intermediate 60 ns) were the same to every printed digit. The run took 29.8 minutes at 60 ns.
- With the flat bias and its rows, clean-clone ``.ci/run`` runs took 33.2 and 36.4 minutes, again bound by the
  strike runs. A run at ss_cold that printed the well and the comparator's node at 1, 9.9, 11, 12, 15, 25 and
  34.9 ns gave the same values to the seventh digit: the operating point is the rest, and CLR's release moves
  nothing. CLR now ends at 2.2 ns and the strike comes at 12 ns in the strike bench and in the model bench's
  strike decks, with rest figures and the flag's starting state taken in the 5 ns before the first VMON edge or the
  strike. The five 120 fC runs at ss_cold (plain, on 2 uA, after VMON steps of 15 and -15 mV and a dip) printed
  the same figures to every digit as with 35 ns, in 55 s instead of 94 s of one core, and the 100 mismatch
  samples at ff_hot flagged in the same samples (30 fC: 2 of 20; 30 fC on 2 uA: 9 of 20). The clean-clone
  ``.ci/run`` at 57b4676 took 22.0 minutes (spec phase 15.6, faults 5.8). The figures compared with the run
  at 58090e2 (the three open rows, the worst latencies under mismatch at ss_cold and the model's errors) were
  the same.

Latency at ss_hot
-----------------

The first cut flagged a 120 fC strike in 6.23 ns at ss_hot, against 4.07 ns at tt. There the sink current takes
about 4.5 ns to rise from 8 uA to its 21 uA peak, and IOUT must fall from 1.29 V to about 0.65 V before the gain
stage moves. Three attempts were made, each judged by the strike bench at ss_hot.

1. Booster tail from 16 to 24 units for more booster gm, and the kit capacitor on IOUT removed so less charge is
   needed to reach the trip point. 5.19 ns. Each change alone saved about 0.55 ns.
2. Tail 28, a rest clamp three times wider so IOUT rests 72 mV lower, and a wider NMOS in the first inverter so it
   trips earlier on the slow rise of the gain node. 4.86 ns, but the input loop's margin fell to 44.6 degrees at
   ff_cold, below the specification's 45.
3. As the second with a tail of 26 units. 4.93 ns at ss_hot, 3.46 ns at tt, with the input loop at 45.7 degrees at
   ff_cold.

A larger standing current and replica (10 uA) made the flag slower (5.15 ns), and an eighth threshold unit cost
0.3 ns. The third attempt is the design, and it leaves little margin on both the ss_hot latency and the ff_cold
phase margin. More margin needs a change beyond these sizes, such as a smaller IOUT swing to the trip point or a
threshold current that tracks the loop's speed over the corners.

Threshold margin
----------------

The first cut met every locked row at the five corners, but its threshold charge spread 1.66 to 1 over them and
flagged 30 fC or missed 5 ns in some mismatch samples at ff_cold and ss_hot. We measured where the mismatch came
from before changing anything. Each run bisects Q_th to 1 fC with the strike bench at tt (50/200 ps), over 12
fixed seeds, with mismatch switched off in every device outside the group under test (the kit's mismatch term is
divided by the square root of the instance's ``mult``, so a large ``mult`` on a scratch copy silences a device
without changing its current).

.. list-table::
   :header-rows: 1

   * - Matched group
     - sigma of Q_th (fC), first cut
   * - All devices
     - 8.1 (mean 53.8, 3 sigma 45%)
   * - Cascode amplifier pair and its mirror
     - 7.8
   * - Sink and copy
     - 2.7
   * - I_S against its replica (with both diodes and both bias outputs)
     - 3.5
   * - Booster
     - 2.5
   * - Threshold mirror
     - 0.2
   * - Gain stage trip
     - 0.4

The cause of the largest share is the rest point. At 50 mV the sink and copy are not saturated, and 1 mV between
their drains moves the copied current by 1.5% at tt (0.3% at 100 mV). The regulated cascode's offset therefore
went straight into the copy, and through it into the rest current that I_TH must cover.

Architecture change: rest point and replica
-------------------------------------------

Two changes to the block principles follow from that run.

- The well rests near 80 mV at tt (70 mV at ff_cold, 100 mV at ss_hot, within 150 mV with mismatch). The booster's
  WELL side is four times as wide as its other side instead of twice. The sink and copy are saturated there, so the
  cascode amplifier's offset costs a fifth of what it did, and the sink has 40% more gm at the same I_S.
- The replica of I_S moves from the comparator into the conveyor. It is a row of the same PMOS units as I_S, on the
  same diode, feeding IOUT. The conveyor's IOUT therefore carries the copy less the replica, and the comparator holds
  only the threshold mirror, the rest clamp and the gain stage. The bias outputs ICONV and ICMP and the two diodes
  no longer enter the cancellation.

Side effects carried by the design:

- The cascode amplifier's input pair has its bodies on VDDA. With bodies on the common source, its output had only
  90 mV of headroom at fs, 1.62 V, 105 C, the loop's DC gain fell to 7 dB and a 120 fC strike set no flag there.
- The refill deficit after the switch opens is C_W times the rest voltage, about 160 fC at tt and 270 fC at ss_hot.
  I_S refills it in about 20 ns at tt. Larger I_S and replica units (w=2 l=2) left ICONV settling for 300 ns after
  power-down, the cascode amplifier was still off when the test charge arrived, and arming ended in FAIL at tt and
  ss_cold. The units stay w=1 l=1.
- The booster's output diode is wider and the mirror is two units short, to keep 50 degrees at ff_cold with the
  saturated sink's larger gm.
- The flag buffer is a NOR of QB and PD, two gates after TRIP instead of four.

A reviewer who had no part in the change read it before the drawing started. Its findings and their fixes are in
the design review's table.

Attempts on the threshold charge and the latency
------------------------------------------------

The design targets were Q_th within 45 to 80 fC at every corner and crossing, 3-sigma mismatch of Q_th within 15%,
a 120 fC flag within 4.25 ns at the worst corner and within 5 ns in every mismatch sample there, and 50 degrees on
both loops. Attempts 1 to 3 were judged on scratch copies of the strike and loop benches, on the schematic with
the first cut's estimated wire loads (12 mismatch seeds at tt for the sigma, corners and crossings nominal).
Attempt 4 was judged by ``signoff sim`` with both blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 18 12 12 12 18

   * - Attempt
     - Q_th over corners and crossings (fC)
     - 3 sigma of Q_th at tt
     - latency ss_hot (ns)
     - input loop, worst (deg)
     - result
   * - First cut
     - 43.7 (ff_cold) to 72.4 (ss_hot), and no flag at fs 1.62 V 105 C
     - 45%
     - 4.93
     - 42.5 (sf 1.98 V -40 C)
     - the starting point
   * - 1. Rest point at 80 mV, cascode bodies on VDDA
     - 30.5 to 53.2
     - 29%
     - 3.81
     - 21.7
     - mismatch halved and the fs crossing flags again, but the saturated sink's gm took the margin
   * - 2. Replica in the conveyor, diode and mirror retuned, larger matched groups
     - 45.4 to 83.7 (fs 1.62 V 105 C)
     - 19%
     - 4.81
     - 45.1
     - the best mismatch, but slow at ss_hot and wide over the crossings
   * - 3. Sink and copy short and wide (w=6 l=0.25) for weak inversion, wider output diode
     - 40.7 to 56.3
     - 30%
     - 3.80
     - 52.2
     - the loop crosses over 15% faster at ss_hot for the same margin at ff_cold, which narrows Q_th, at the cost of
       the pair's matching
   * - 4. Attempt 3 drawn and extracted, seven threshold units, stronger gain stage, 13 uA cascode tail
     - 39.7 (ff_hot) to 72.1 (ss_cold), five corners (``make qth``), every crossing flags 120 fC and ignores 30 fC
     - not rerun; attempt 3's pair
     - 4.13 nominal, 4.63 worst of 20 samples; 5.03 worst of 20 at ss_cold
     - 51.1 (ff_hot, 2 uA)
     - the design; the layout added 0.8 ns at ss_hot until the cascode amplifier's tail was raised

The design keeps attempt 4. The 15% target for mismatch and the 45 to 80 fC window are missed, and 1 of 20
mismatch samples at ss_cold flags later than 5 ns. These stay in ``signoff/pending`` with their best figures.

Two trade-offs set the limit here. The loop's crossover follows the well's capacitance, which spans 1.4 to 2.8 pF
over the crossings, so the margin at the smallest well bounds the speed at the largest. And the sink pair that
makes the loop fast is the one whose matching sets the copy's error. We measured no way to buy both within 70 uA.

Threshold as a charge
---------------------

The drawn core met every locked row, but its threshold charge spread from 39.2 fC (ff_hot) to 72.2 fC (ss_cold),
so 30 fC flagged in one mismatch sample at ff_hot and 120 fC came late in one sample at ss_cold. A standing 2 uA
leak or a step on the deep n-well moved the threshold further. We first split Q_th into its two terms at every
corner, then looked for a change from that split.

Q_th has a drain term D and a node term N. The node term is the charge that takes IOUT from its rest level down
to the gain stage's trip point, N = C_node * (V_rest - V_trip). The drain term is the charge that the spare current
I_sp (the threshold current less the copy's rest error) returns to the node while the conveyor drains the strike,
about c * I_sp * tau * (1 + ln(Q_th / (I_sp * tau))) with tau the well's decay time after a 30 fC strike and c
between 0.85 and 0.98 (fitted at each corner). ``make terms`` measures every term on the extracted core: I_sp and
V_trip from a sweep of IOUT, C_node from its admittance between 10 MHz and 1 GHz, V_rest from the operating
point, tau from the well, and Q_th by bisection to 1 fC on the strike harness, its search started from a window
around the model's own Q_th as in the model bench. Every attempt below was judged against this table, which
``make terms`` wrote at commit ``2150d06``, with the flat bias but before the baseline restorer. The present
thresholds are higher (datasheet, "Characteristics").

.. include:: threshold_terms.rst

Three things follow from it.

- D is 51 to 77% of Q_th, and it leans on process, about 2 to 1 from slow to fast. I_sp and the sink's gm both
  follow the bias current, so I_sp * tau follows the well's capacitance and the loop, not the bias. C_W is
  2.44 to 2.61 pF at ss and 1.53 to 1.62 pF at ff.
- N leans on temperature, 24.6 fC at ss_cold against 11.2 fC at ff_hot. The rest level is a long PMOS's
  gate-source drop less a short clamp's, and it sat 0.30 V (ss_cold) to 0.60 V (ff_hot) below VDDA. The trip
  point of the PMOS-heavy inverter sat 0.79 to 1.08 V below VDDA.
- C_node is 36 to 39 fF at every corner, mostly drains and gates that the node needs anyway.

A flat N on top of this D still spans the drain term's 2 to 1. The threshold window closes only if N is larger at
fast process than at slow, by about the difference in D, while its sum with D stays near 55 fC.

Principle tried
~~~~~~~~~~~~~~~

The plan's own answer was a baseline restorer that removes I_sp from D, a kit MIM as the node, and currents
flatter than the beta multiplier's. We tried a cheaper principle first, for three reasons.

- The active current is 67.6 uA at tt against 70 uA, with about 7% sigma from the bias core. A servo with its
  hold, clip and own bias, a flat reference and a replica of the gain stage cost current that the macro does not
  have, short of retuning the conveyor's loops.
- A MIM follows the kit's cap corner, which is high exactly where D is large (ss), so it would widen the window.
- D leans on process through C_W, which no current in the macro can sense.

The principle was a comparator whose node term leans the other way.

- The rest level is one resistor drop below VDDA. A res_high_po of about 150 kOhm carries the comparator's bias
  current below the reference diode, and the rest clamp runs at the diode's current per square, so the two
  gate-source drops cancel and V_rest = VDDA - I_ref * R_off. I_ref * R_off is a multiple of the beta
  multiplier's own I*R (66 to 110 mV over the corners), so the rest sits 0.21 to 0.41 V below VDDA.
- The trip point is an NMOS's gate voltage at one mirror unit of current (the NMOS against a w=1 l=2 unit on the
  reference diode). It follows the NMOS threshold, which is high at slow process and low at fast.
- N is then C_node * (VDDA - I_ref * R_off - V_GS,n), which grows with VDDA and falls with the NMOS threshold.
  Both are on the slow side at ss and the fast side at ff.
- Five threshold units instead of seven take D down by about a quarter.

Its price is a node term that follows the supply at a given process, about C_node per volt, so a slow die at 1.98 V
or a fast die at 1.62 V sits nearer the window's ends than the five corners do.

Budget on paper
~~~~~~~~~~~~~~~

With tau and c taken from the table above, the budget was closed on paper from N alone. We measured each
candidate's rest level, trip point, C_node and I_sp at the five corners (a rest-point run, about 40 s each) and
solved Q = N + c * x * (1 + ln(Q / x)), x = I_sp * tau, for Q. The candidate of attempt 4 below predicted 57.0
(tt), 60.3 (ss_cold), 61.1 (ss_hot), 54.1 (ff_cold) and 55.0 fC (ff_hot), and the bisection on the transistors gave
53.2, 60.4, 58.6, 49.0 and 47.8 fC (``make terms`` in a scratch copy, comparator schematic with 10 fF on IOUT and
7 fF on GAIN for its layout, conveyor extracted). The prediction is high at ff because the drain term's log factor
was fitted at the old, smaller Q_th there. On paper the window closed at the five corners.

Attempts
~~~~~~~~

The design targets were Q_th within 45 to 65 fC at the five corners and the ten crossings, 3-sigma mismatch of
Q_th within 26% at its worst corner, 120 fC within 4.25 ns nominal at every corner, and both conveyor loops at 50
degrees or more. The conveyor was left as it is, so the loops keep their margins. Each attempt was judged by the
rest-point run at the corners named, with Q predicted as above, and the last ones by the rows named.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Attempt
     - Figures
     - Result
   * - 1. Five threshold units, gain inverter turned NMOS-heavy (three sizings), clamp unchanged
     - predicted Q_th 40.0 to 67.7 over tt, ss_cold, ss_hot and ff_cold
     - the trip moved down, but the clamp's rest level still wandered by 0.3 V over the corners
   * - 2. Rest offset resistor and a clamp matched to the reference (w=5 l=2)
     - predicted 88.8 at tt
     - the clamp's gate put 20 fF more on IOUT, and N doubled
   * - 3. As 2 with a short matched clamp (w=1.25 l=0.5), gain inverter NMOS-heavy (two sizings)
     - predicted 55.3 to 70.1
     - the rest level tracked VDDA within 0.1 V, but the inverter's trip still fell at ss_cold
   * - 4. As 3 with the gain NMOS against a mirror unit, and a small PMOS on IOUT for speed
     - Q_th 47.8 to 60.4 by bisection at the five corners; ``quiet_leak_mc`` run at ss_cold: 3 of 20 samples flag
     - the window closed, but the leakage rejection at ss_cold did not
   * - 5. As 4 with six threshold units and a 240 um offset resistor, for headroom and spare current at ss_cold
     - ``quiet_leak_mc`` at ss_cold: 2 of 20 flag (six units, 165 um); 120 fC at ss_cold flags in 5.55 ns, and
       in 5.63 ns with the candidate drawn and extracted (five units, DRC and LVS clean, 856 um2)
     - the gain stage pulls GAIN up with one mirror unit and a weak PMOS, so the flag came late
   * - 6. The landed comparator with a longer rest clamp (w=3 l=0.25, and w=4 l=0.35), for a rest level nearer
       VDDA at ff_hot
     - rest 0.26 V below VDDA at ff_hot but 0.14 V at ss_cold; C_node 47 to 68 fF; predicted Q_th near 90 fC at
       ss_cold
     - the longer clamp raised the rest level at every corner in the same ratio and added its gate to IOUT

We kept the landed comparator. Three faults stopped the new one, each measured or worked out by the reviewer who
read the change (the design review's table, "Review of the comparator change").

- The rest level one offset below VDDA leaves the replica of I_S, which sources into IOUT from VDDA, only 0.21 V
  at ss_cold. It then cancels less, the copy's error (about 0.6 uA sigma with 2 uA flowing) eats the spare
  current, and 2 uA of leakage runs the node down in some samples. The landed design keeps 0.30 V there.
- A trip point set by an NMOS against a mirror unit needs that unit's current to move GAIN, 0.6 uA at ss_cold.
  Two or three units would have made it fast, but the macro is 67.6 uA at tt against 70 uA.
- N follows the supply at a given process. By hand, a fast die at 1.62 V falls to about 37 fC and a slow die at
  1.98 V rises to about 72 fC, which is the landed design's span moved to the crossings.

What the attempts leave for the next step is a current budget. The drain term's lean on process can only be
taken out by removing the spare current from it (the plan's baseline restorer), and the node term can only be
made flat with a reference for the rest level that costs current (a replica of the trip and a swing, or a
differential gain stage). Both need several microamps that the conveyor has to give up first, with its loops
retuned. The targets stay missed and are listed in ``signoff/pending``.

Flat bias
---------

The beta multiplier with a res_high_po resistor gave its outputs 0.72 of their tt current at ss_cold and 1.42 at
ff_hot. The drain term of Q_th is a current over a weak-inversion transconductance, so it hardly follows that
scale, but the latency does. The slow corners were starved of the speed that the latency rows need there, and the
fast corners spent current where nothing needed it. The aim was outputs within 15% of tt at the five corners,
with the beta multiplier kept as the core, its start-up and power-down unchanged.

Measured first
~~~~~~~~~~~~~~

``make mismatch`` splits the spread of Q_th and of the 120 fC latency by matched group on the extracted core, with
the other devices' mismatch silenced, at ss_cold and ff_hot. It ran at commit ``3ec7824``, with the diffusion core
resistor already in and the ICMP sinks still on the core's units:

.. include:: mismatch.rst

The sink and copy carry nearly all of the threshold's spread, and the bias core almost none of it (0.73 fC at
ss_cold), but the core carries 3.6 of the 4.3 uA sigma of the supply current. ``make net-current`` holds the
conveyor's IOUT at the comparator's rest level and reads its DC current and the charge a 60 fC strike moves through
it (schematic, commit ``2ada929``):

.. include:: net_current.rst

Principle
~~~~~~~~~

The plan named the core's NMOS gate-source voltage forced across a second kit resistor by a small amplifier,
summed with the multiplier's own current. We measured the two currents first, on the core alone at its operating
point, with the gate voltage copied onto the resistor by an ideal source (scratch operating-point runs at commit
``1e7d0a9`` and ``8ce44e8``, not kept).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Current, relative to tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Multiplier, res_high_po (as landed)
     - 0.717
     - 0.975
     - 1.053
     - 1.421
   * - V_GS of the core diode over res_high_po
     - 0.945
     - 0.848
     - 1.199
     - 1.090
   * - Multiplier, n+ diffusion (res_generic_nd, w=0.5)
     - 0.926
     - 1.037
     - 0.957
     - 1.051
   * - V_GS of the core diode over n+ diffusion
     - 1.149
     - 0.892
     - 1.115
     - 0.856

The core diode (W=1 L=4 at 1 uA) sits near its zero temperature coefficient point, so its gate-source voltage
moves only 3% over the corners and the second current is the resistor's own corner and temperature coefficient.
The poly resistor is low at ff and high at ss, so both poly currents are high at ff. No sum of the two poly rows
stays within 15% at the five corners, because ff_cold needs at least 34% of the multiplier's current and ff_hot
at most 18%.

The n+ diffusion changes that. Its temperature coefficient (about +1500 ppm/K) cancels most of the multiplier's
PTAT, and its kit corners follow the NMOS's, so the multiplier alone stays within 7.4% of tt at the five corners.
With the amplifier branch added at 30% the sum would stay within 1%, but that branch needs the same diffusion at
sub-microamp currents, about 4 mm of it at w=0.5 for 0.8 uA, plus the amplifier's own current. The core therefore
keeps its topology and only its resistor changes to eight equal n+ diffusion segments (w=0.5 l=46). This keeps the
properties that the amplifier was meant to bring.

- No second loop and no second zero-current state. The core's start-up is the one already shown at every corner.
- No headroom lost at ss_cold 1.62 V. The resistor drops about 0.1 V, as before.
- No extra current. The amplifier branch would have cost about 2 uA against a budget that has none.
- BIAS_OK still watches a copy of the output current. The outputs are units on the core's n-gate, and the detector
  is a degenerated unit on the same gate against a p-gate copy.

The diffusion's width tilts the process corners. At w=0.25 the multiplier gives 1.04 at ss_cold and 0.83 at
ff_cold, at w=1 it gives 0.87 and 1.03. The width 0.5 um balances the two. Its junction adds about 0.2 pF to the
degenerated node, and the outputs still settle within 5% in 270 to 345 ns after power-down release at the five
corners, against 310 ns (tt) and 400 ns (ss_cold) before (``bias_out`` bench).

With both outputs on the same flat unit, ff_hot fell from 1.42 to 1.06 of tt, and ``quiet_30_leak`` flagged at
ff_hot (30 fC on 2 uA of standing leakage, IOUT 314 mV below rest against no flag at 305 mV in a scratch run) in the
first whole run of this design. The fast corners' surplus threshold current was what held the spare current against the
leakage. The ICMP sinks are now W=0.77 L=3 at the core's W/L. The shorter channel gives them 0.87 of tt at
ss_cold and 1.11 at ff_hot, inside the band, and the same 30 fC on 2 uA leaves IOUT 302 mV below rest at ff_hot.
A smaller I_TH at ss_cold also shrinks the drain term there, where the latency binds. ICONV keeps the core's own
units (0.92 at ss_cold, 1.06 at ff_hot), since the conveyor's speed is what the slow corners need.

At the opposite resistor corners (ss with low, ff with high) every resistor-referenced current moves by the
resistor's own spread, and the core's current reaches 1.27 to 1.44 (ss) and 0.71 to 0.79 (ff) of tt in the scratch
runs above, against 1.12 to 1.56 and 0.69 to 0.91 for the former multiplier. ``make crossed`` now runs the
``bias_out`` bench at every crossing as well, but it was not rerun with this design.

Current budget
~~~~~~~~~~~~~~

``make budget`` runs the armed macro with one supply source per block, and per stage in the conveyor, on the
schematic at each corner. At commit ``46a882c``:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Line
     - tt (uA)
     - ss_cold (uA)
   * - Bias (core, detector, logic)
     - 2.50
     - 2.31
   * - Conveyor control (I_S 8 units, replica 8 units, reference diode)
     - 17.62
     - 16.08
   * - Booster (14 tail units)
     - 24.88
     - 19.95
   * - Cascode amplifier (7 tail units)
     - 12.15
     - 9.72
   * - Comparator (reference diode, 7 threshold units, gain stage)
     - 8.76
     - 7.60
   * - Latch and injector
     - 0.00
     - 0.00
   * - Total
     - 65.91
     - 55.66
   * - Kept for the baseline restorer
     - 2
     -

The extracted core draws 65.94 uA at tt (``power`` bench), and 20 mismatch samples at tt spread from 59.3 to
72.5 uA with a sigma of 4.3 uA. Nominal plus the restorer's 2 uA plus 2.5 sigma is 78.6 uA, so the budget does not
close. The sigma is mostly the bias core's, since every current in the macro mirrors it. The bias outputs alone
have 7.3% sigma (``bias_out`` bench, 20 samples at tt), and that scales the whole 66 uA. With the core's units four
times larger the outputs' sigma fell to 3.9%, but they then took 530 to 790 ns to settle within 5% after
power-down release, past the test charge. The tail units of the booster and cascode amplifier are short
(W=0.5 L=0.5) against a W=1 L=1 reference diode, so those lines still fall to 0.80 of tt at ss_cold while ICONV
falls to 0.92.

Closing the budget needs about 8 uA out of the nominal as well as the bias core's sigma halved. The lines that
can give it are the booster (a 20% cut costs about 5 uA), I_S and its replica (the restorer's accuracy may let them
shrink), and the two reference diodes (ratioed units halve them). Each changes the drawn conveyor and its loops,
and none was tried here.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Attempt
     - Figures
     - Result
   * - 1. Core resistor n+ diffusion (w=0.5), both outputs on the core's units
     - ``bias_out`` 0.918 to 1.064 of tt over the five corners; 120 fC at ss_cold 3.17 to 4.73 ns over 20 samples
       (was 3.58 to 5.35), at 100/400 ps 3.42 to 5.03 ns (was 3.83 to 5.68); ``idd_active_mc`` 4 of 20 over 70 uA,
       72.5 uA at worst (was 8 of 20, 76.4 uA)
     - ``quiet_30_leak`` flagged at ff_hot in the nominal run, so the fast corners needed more threshold current
   * - 2. As 1 with the core's units four times larger (W=2 L=8) and the p-mirror 2.25 times, kick device
       shorter
     - outputs' sigma 3.9% instead of 7.3% at tt; settling 530 to 790 ns; ss_cold 0.89 of tt
     - not taken, the outputs settle past the test charge
   * - 3. Core resistor w=0.4, for more current at ss_cold
     - ``bias_out`` ICONV 0.946 at ss_cold, 0.913 at ff_cold and 1.027 at ff_hot
     - not taken, it lowers the fast corners further, which attempt 1 showed to cost the leakage margin
   * - 4. As 1 with the ICMP sinks W=0.77 L=3
     - ICMP 0.872 at ss_cold and 1.113 at ff_hot; 30 fC on 2 uA at ff_hot leaves IOUT 302 mV below rest
       (314 mV and a flag in attempt 1); 120 fC at 100/400 ps at ss_cold 3.40 to 4.98 ns over 20 samples; 30 fC at
       tt quiet in 20 samples; 2 uA at ss_cold quiet in 20 samples
     - the design
   * - 5. As 4 with the core resistor 6.5% longer, every current about 8% lower
     - ``idd_active`` 60.7 uA, ``idd_active_mc`` 54.5 to 67.0 uA over 20 samples; ICONV 0.83 of the design's tt
       value at ss_cold; 120 fC at 100/400 ps at ss_cold 3.53 to 5.25 ns over 20 samples
     - not taken, the supply current row is met but the latency row at ss_cold is not

Attempts 2 and 5 are the two recorded attempts on ``idd_active_mc`` beyond the design itself. With attempt 4, the
clean-clone run at commit ``91a4aac`` gives 120 fC at ss_cold in 3.68 ns nominal and 4.68 ns in the worst of 20
samples, and at ss_hot 3.99 ns and 4.81 ns. The design targets of 3.8 ns nominal and 4.6 ns worst there are met
only for the nominal at ss_cold. Q_th is 43.9 fC at ff_cold and 39.2 fC at ff_hot (model bench of the same run),
within 3 fC of its former 44.4 and 39.2 fC, both loops keep 53.5 degrees or more, and the armed current at ff_hot
is 78.4 uA against the target of 80 uA. ``make terms`` at commit ``2150d06`` gives the well's decay time as
3.8 ns at ss_cold and 4.7 ns at ss_hot, against 4.62 and 4.85 ns with the former bias, so the flat bias speeds the
drain mostly at ss_cold.

Baseline restorer
-----------------

The weak-inversion sink and copy set both the conveyor's DC error at IOUT and the copy's charge gain. The DC
error, and any standing well leakage, used to come straight out of the spare current on the comparator's node, so
a sample whose copy ran high lost spare current and gained charge at once. A slow servo now holds the rest
clamp's current at a set value by moving VREP, the gate of five of the conveyor's ten replica units.

Principle
~~~~~~~~~

Figures in this section and its failures come from scratch runs on the schematic at commits ``26ee691`` to
``aaa7856``, unless another run is named.

- The clamp's drain goes to a sense diode of six and a half long NMOS units, and one threshold-mirror unit
  (XSET_SRC, in the mirror's centroid) feeds a reference diode of one unit. The set value is 6.5 reference
  units, where the clamp sat on average before the restorer, so Q_th keeps its corner values. The diodes run
  near 0.25 V of overdrive, where gm/I is about 8 /V, so that 2 mV of amplifier offset is 1.6% of the clamp's
  current.
- An NMOS pair compares the two diodes and charges VREP, which carries about 0.4 pF of PMOS gate capacitance
  to VDDA. Its tail mirrors the reference diode: 0.2 uA while tracking, 3 uA more while acquiring.
- The servoed units hang under a limiter of seven short units on ICONV. With VREP at ICONV they give about
  3 uA, which is zero correction. The restorer can take off at most that, below I_TH less the largest copy
  error, and add 5.9 uA (ss_cold) to 9.6 uA (ff_hot), above the largest error plus 2 uA of leakage. That is the
  asymmetric clip.
- The states follow the sequencer's signals. While FIRE is low (bias wait and settle) VREP sits on four PMOS
  diodes of the conveyor's ICONV unit, fed by an NMOS copy of four ICONV units, so it follows ICONV while the
  bias settles and the test charge meets the node near zero correction. The set point's diode is joined to the
  sense diodes at the same time. PD parks VREP at VSSA, where the limiter, off with ICONV, leaves the servoed
  units dead. With FIRE and CLR high (the clear step after the test charge) the servo acquires with a time
  constant of 16 to 26 ns. With FIRE high and CLR low it tracks with 210 to 260 ns.
- A seventh of the clamp beside it feeds a node against a third of a sense unit, which falls when the clamp
  carries less than about 40% of its set current. That freezes the tracking (its tail off) for a fixed time set
  by one threshold unit charging about 100 fF, 49 to 60 ns over the corners, after which it runs again whether
  or not the clamp has recovered. The acquisition's tail runs through a freeze (Strike right after READY on
  standing leakage, below). TRIP and the flag play no part, so a wake with standing leakage cannot hold
  the freeze.
- The restorer draws 1.5 uA while tracking (reference unit 0.98 uA, floor detector 0.35 uA, tail 0.2 uA, at
  tt), inside the 2 uA of the budget. The reset's two paths draw about 10 uA while FIRE is low (1.2 and 1.3 uA
  a unit at tt, ``arm`` bench at commit ``ae63448``), and nothing once it rises.

Failures met
~~~~~~~~~~~~

- A switch from VREP to ICONV, the first reset, hung the holding capacitor on the conveyor's bias diode.
  After power-down ICONV then settled about 200 ns late at ss_cold, the well was still 25 mV short of its rest
  when the test charge came, and arming ended in FAIL. A follower pair of NMOS on the amplifier's own loads
  replaced it, but with ICONV 0.415 V above VSSA at ss_cold its tail had no headroom, and the design review
  (case G1) found VREP still 0.74 to 1.15 V off when FIRE rose at ss_hot and ss_cold, with arming locked in FAIL
  in 2 of 20 samples on 2 uA of standing leakage. The reset is now a PMOS-input follower with its own mirror and
  a tail of six threshold units. With VREP parked at VDDA in power-down it took until 340 ns to come down, the
  node tripped through the settle step, and arming at ss_cold ran past its limit, so VREP is parked at VSSA.
  The tail had only about 0.1 V at ss_cold, so VREP still sat 75 to 87 mV below ICONV at ss_hot and ss_cold
  when FIRE rose (4 to 12 mV at tt and ff_hot, schematic), on the side that gives more spare current.
- On the extracted core that follower fell much further short, and arming left the threshold high. Its tail
  mirrored ICMP, which comes up with the bias only 30 to 60 ns before FIRE, so VREP was still 0.43 V below
  ICONV at ss_hot and 0.39 V below at ss_cold when FIRE rose. The set point's diode charged about 0.2 pF of
  gates from its one unit and reached its level some 150 ns after FIRE, after the fast acquisition had ended.
  READY came with VREP 0.23 V short of its settled level at ss_hot, which tracking closes in about a
  microsecond, and 120 fC one clock after READY flagged after 5.34 ns at 50/200 ps and 5.65 ns at 100/400 ps.
  Under mismatch at ss_hot, 11 and 14 of 20 samples flagged later than 5 ns and two more did not flag within
  30 ns (``arm`` bench at commit ``f600623``, extracted core). The strike benches start from the tracking
  balance and never saw it. The reset now puts VREP on four PMOS diodes of the conveyor's ICONV unit, fed by an
  NMOS copy of four ICONV units, which follow ICONV as the bias settles, and joins the set point's diode to the
  sense diodes until FIRE rises. VREP is 4 to 14 mV from ICONV when FIRE rises at tt, ss_hot, ff_cold and
  ff_hot, and 64 mV above it at ss_cold, where the acquisition removes the rest. What is left at READY is the
  kick of CLR's fall (design review case G2), 10 to 15 mV of VREP above its settled level at tt, ss_hot and
  ff_hot, on the side of less spare current (``arm`` bench at commit ``ae63448``). The same strike now flags
  after 4.22 and 4.48 ns at ss_hot, and after 4.64 and 4.91 ns in the worst of 20 samples there (sample 18),
  with READY unchanged (``arm`` bench at commit ``fe68b07``).
- The first drawing put all 56 devices of the restorer into the comparator's logic band and the servoed replica
  units at the far end of the conveyor. IOUT's trunk then crossed every track of the band, and the extracted
  IOUT grew from 17 fF to 40 fF, GAIN from 9 to 15 fF and GAINB from 10 to 19 fF. 120 fC at ss_cold flagged in
  5.42 ns nominal and up to 7.07 ns over 20 samples. The restorer now has a band of its own below the logic, the
  floor detector sits beside the clamp, and the servoed units sit beside the fixed replica. IOUT is back to
  10.4 fF in the comparator and 8.6 fF in the conveyor.
- The first floor detector mirrored the sense diode, whose 0.5 pF held it up for more than 10 ns after the clamp
  stopped, and at ss_cold its threshold sat at 89% of the set current, so it toggled at rest. It now has its own
  small clamp beside the main one.
- A freeze that switched the sense input to the reference through an NMOS pass gate left the pair's input
  floating at ss_cold, where the diodes sit 0.84 V up and the gate drive is 0.78 V. Turning the tail off instead
  keeps every node driven, and the two kicks that the load mirror gives VREP at the start and end of a freeze
  cancel, since the loads return to the same current.
- The first limiter of nine short units gave the servo up to 10 uA of raise at tt, well past what any error
  needs, and 0.66 uA per servoed unit at zero correction instead of the 1 uA of a fixed unit. Seven units and
  five servoed units give about 3 uA at zero correction.
- The operating point of the strike and leak benches had CLR high, so the servo sat at its acquisition balance
  and the fall of CLR at 2.2 ns kicked VREP up 14 to 23 mV, which lowered the clamp's current by 0.33 to 0.5 uA
  for the first 200 ns. On the schematic at ff_hot, 30 fC then flagged in 5 of 20 samples. The armed harness
  now clears the latch with CLEAR and holds CLR low, and all 20 samples are quiet, with and without 2 uA of
  standing leakage. The kick stays in the real arming, at the end of the clear step. On the schematic at
  ff_hot, 30 fC one clock after READY left IOUT 289 mV below rest, against 306 mV for the same strike from the
  tracking balance, so the kick did not bring that strike nearer the trip.

Charge gain
~~~~~~~~~~~

The restorer leaves the copy's charge gain, which sets the spread of the latency and of Q_th's drain term. Two
options were measured in scratch runs on the schematic (comparator at commit ``ab921e9``, 20 samples each):

- A larger sink and copy. At twice the gate area (w=12 l=0.25) the copy's effect per sigma hardly changed,
  because the wider copy is more sensitive per millivolt, and keeping 50 degrees at ff_cold cost the cascode pair
  its size or a capacitor on CASC. At four times (w=12 l=0.5, with the booster's diode at w=3.5 l=1 and the
  cascode pair at w=3 to keep 55 and 50 degrees at ff_cold) the charge-gain sigma fell from 9.6% to 5.6% at
  ss_cold and from 6.9% to 4.3% at ff_hot, and 30 fC at ff_hot left IOUT at most 148 mV below rest on 2 uA
  instead of 420 mV. But 120 fC flagged 1.2 to 1.4 ns later: 3.72 ns nominal at ss_cold and 4.31 ns at ss_hot,
  and 5.06 ns in the worst sample at ss_hot at 100/400 ps, against 3.14 ns there as drawn.
- A ratiometric threshold, with the threshold units and the set point on VREP. It cancelled the copy's gain in
  Q_th (the copy's effect went from +27 to -10 mV of node drop per sigma, and the latency's sigma at ss_cold
  from 0.14 to 0.09 ns), but the set point became the difference of two nearly equal currents, so one unit's
  error moved the drop by 42.5 mV per sigma, 30 fC at ff_hot flagged in 1 of 20 samples, and the operating
  point found second states (41 uA in the clamp at ff_cold, everything off at ff_hot) until a limiter and an
  always-on unit were added. It costs 1.7 uA more.

Neither was taken. The first gives back more latency at ss_hot than the 5 ns rows have left, and the second is not
robust. On the extracted core the drawn design meets the quiet rows under mismatch at ff_hot without either, and
the choice stays open in ``signoff/pending`` (``charge_gain``).

Slow pulse under mismatch at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit ``e8859b6``, 120 fC at 100/400 ps under mismatch at ss_hot flagged after 5.189 ns in sample 18, and in
4.196 to 4.860 ns in the others (nominal 4.569 ns, strike bench, extracted core). No row ran that shape under
mismatch at ss_hot, and the same sample flagged after 5.0007 ns at ss_cold. We split sample 18's excess over
nominal by matched group, with every device outside the group silenced:

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Group
     - Excess (ns)
     - In sample 18
   * - Sink and copy
     - 0.183
     - copy's charge 3.5% low
   * - Restorer's set point
     - 0.116
     - clamp held 0.69 uA high (set-point unit 0.046 ns, amplifier loads 0.041 ns, pair 0.015 ns, sense
       diodes 0.009 ns)
   * - Booster
     - 0.109
     - well at rest 89.6 mV against 96.3 mV
   * - Bias
     - 0.054
     -
   * - Clamp and gain stage
     - 0.048
     - IOUT at rest 14 mV higher
   * - Replica, threshold mirror, cascode, servoed units
     - 0.02 or less each
     -

No single group dominates, and the sample sits on the slow side of several at once. What moved the row was the
comparator's drawing. At commit ``5322b10`` GAIN, GAINB and TRIP were drawn as quiet nets (6.5, 7.4 and 7.1 fF
against 9.5, 10.6 and 7.5 fF at ``e8859b6``), and the nominal figure at ss_hot fell to 4.501 ns. The extracted
comparator also listed its devices in another order, so the same seeds drew other values for them (the conveyor's
draws are unchanged). The worst sample then flagged after 4.883 ns at ss_hot and 4.704 ns at ss_cold, both sample
18 (strike bench, extracted core), and both rows were met.

The margin was thin. At commit ``fe68b07`` four more seed sets put the worst of 20 at 4.79 to 4.94 ns at ss_hot.
Over the 100 samples the mean was 4.52 ns and the sigma 0.198 ns, so a normal fit put about one set of 20 in seven
past 5 ns, and the 3-sigma figure near 5.1 ns. At commit ``4892386`` another fixed-seed set of ten, whose seeds are
not recorded here, failed: one die flagged after 5.010 ns one clock after READY (arm bench, one buf_1 and 20 fF on
FLAG), and after 5.105 ns with two buf_1 inputs and 50 fF, while the rows' own 20 seeds passed. Scratch runs of the
arm bench at ss_hot over 160 samples (seeds 1 to 20, 10001 to 10020, 20001 to 20020 and 30001 to 30100, extracted
core, signoff's start-up file) gave a mean of 4.459 ns and a sigma of 0.202 ns there, a 3-sigma figure of 5.06 ns,
and 5.011 ns for seed 30042 on the heavier load.

Measured on sample 18 at ``e8859b6`` with the extracted netlist edited:

- An ideal low-voltage sense for the clamp (design review case G4), its drain held at 0.25 V and its current
  copied into the sense diodes, gains 0.21 ns and rests IOUT 47 mV lower, which also lowers Q_th at ff. The
  sense diodes sit at 0.84 to 0.85 V at ss_hot, and the cheap ways to lower them by 50 to 70 mV gain about
  0.02 ns. None fits the restorer's current budget, so none was built.
- Each fF taken off IOUT gains about 42 ps, and lowers Q_th at ff_hot and ff_cold with it.
- A set-point unit of four devices in series-parallel would halve that unit's sigma at the same current, and
  longer amplifier loads would cut the offset at the cost of a larger kick. Neither was tried.

The spread comes from several groups at once, so the fix takes time out of the chain after the node instead. At
ss_hot the node fell from 1.28 V at rest to about 0.6 V before GAIN crossed half the supply, and FLAG rose 0.37 ns
after that: 0.2 ns through GAINB and TRIP, 0.05 ns to QB and 0.12 ns through the flag buffer, whose stacked PMOS of
w=5 charged FLAG's load. Three changes, measured one by one in scratch runs on the extracted core of ``4892386``
(strike bench, nominal die at ss_hot, 100/400 ps):

- The gain stage's input PMOS at l=0.22 instead of 0.25, whose lower threshold trips it earlier in the node's
  fall: 0.11 ns. It lowers Q_th by 1.3 to 2.2 fC at the five corners (ff_hot 46.4 to 44.3 fC) and adds 0.25 uA
  at ff_hot. At l=0.2 it gained 0.2 ns but took Q_th at ff_hot to 42 fC, too near the quiet rows' margin.
- The flag buffer's PMOS pair at w=10, with the latch's set device at w=3.36 to pull the larger gates down:
  0.04 ns on the harness's load and 0.09 ns on two buf_1 inputs and 50 fF. It adds 0.2 uA at ff_hot.
- GAINB's PMOS at w=0.42, which lightens GAIN, and TRIP's PMOS at w=5: 0.03 ns.

Drawn and extracted, the nominal at ss_hot fell from 4.515 to 4.358 ns. Over the same 160 samples the arm bench
gave a mean of 4.306 ns, a sigma of 0.198 ns and a 3-sigma figure of 4.90 ns, and seed 30042 flags after 4.798 ns,
and after 4.844 ns on the heavier load. With 2 uA of standing leakage at ff_hot, 36 fC stays quiet in 60 samples,
starting from the operating point (strike bench).

Strike right after READY on standing leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit ``1657c85`` a die of another fixed-seed sample set of 20 flagged on 30 fC at 50/200 ps one clock after
READY, with 2 uA of standing well leakage flowing from before PD release, at ff_hot (arm bench, conveyor and
comparator extracted). FLAG rose 5.46 ns after onset, and that die's threshold in that state was 29.7 fC, against
more than 34 fC 200 ns after READY and more than 38 fC without the leakage. The rows did not see it: the quiet rows
under mismatch start from the operating point, where the restorer has settled, and ``quiet_late_30`` runs the
nominal die without leakage. The row ``quiet_late_30_leak_mc_ff_hot`` now runs that state on the project's 20
seeds. At ``1657c85`` those 20 stay quiet (worst node drop 244 mV, seed 13), so the case stands here as failing in
another sample set.

Scratch runs of the arm bench in that state at ``1657c85`` (extracted core, signoff's start-up file) over 120
samples (seeds 1 to 20, 10001 to 10020, 20001 to 20020 and 30001 to 30060) flagged none, but two dies sat near:
seed 10006 dropped 316 mV at 30 fC, was quiet at 31 fC and flagged at 32 fC, and seed 30031 flagged at 34 fC.
Their waveforms, with no strike and the run taken to 1.5 us, show the cause:

- With VREP at zero correction and 2 uA of leakage, seed 10006's clamp came back from the test charge near the
  floor detector's threshold. FS hovered at the NOR's switching point and FALL crossed it 45 ns after the test
  charge, so the freeze began 15 ns before CLR rose and lasted past its fall. The freeze gated both tails, so
  VREP stayed at 0.974 V through all 40 ns of the acquisition.
- The tracking then had to bring VREP down a further 0.15 V at its 0.2 uA tail. READY came with VREP 0.10 V above
  its settled level, and one clock later IOUT rested at 1.449 V, against 1.475 V 200 ns after READY and 1.487 V a
  microsecond after.
- On dies where no freeze met the clear step, IOUT's rest one clock after READY was within 3 mV of its settled
  level (nominal die 1.4868 V against 1.4901 V). That is what the kick of CLR's fall and the tracking's lag cost
  by themselves.

The freeze is there to hold the servo through a strike's wake. In the clear step the test charge is long over and
CLR holds the latch, so a freeze there only throws away the acquisition. The fast tail's enable is now FIRE and
CLR, and the freeze holds only the tracking tail (the NAND3 became a NAND2, two devices fewer, and the model's fast
term no longer waits for the freeze). Measured first on the extracted netlist of ``1657c85`` edited the same way,
so on the same dies: seed 10006 dropped 194 mV at 30 fC instead of 316 mV and stayed quiet at 36 fC, seed 30031
dropped 217 mV instead of 291 mV, and dies without the overlap did not move. Over the 120 samples the worst drop
fell from 316 to 257 mV.

Drawn and extracted (commit ``fe6c138``), the comparator lists its devices in another order, so the same seeds
draw other dies. Scratch arm runs in the same state:

- ff_hot, 30 fC at 50/200 ps, the same 120 samples: none flags, worst drop 250 mV (seed 30052); the two worst
  dies are quiet at 38 fC and flag at 40 fC. Seeds 1 to 20: worst drop 232 mV.
- ff_hot, 30 fC at 100/400 ps, 60 samples (seeds 1 to 20, 10001 to 10020, 20001 to 20020): none flags, worst drop
  237 mV.
- ff_cold, 30 fC at 50/200 ps, 60 samples: none flags, worst drop 389 mV; the two worst dies are quiet at 42 fC.
- ss_hot and ss_cold, 120 fC at 100/400 ps on the same 2 uA, 60 samples each: every die flags, the latest after
  4.51 ns (ss_hot) and 4.34 ns (ss_cold). Without the leakage at ss_hot the latest is 4.68 ns (seed 18).
- The ten crossings of ``make crossed``, nominal dies, in the same state: 30 fC stays quiet in each, the largest
  drop 301 mV (ff, 1.98 V, -40 C, high R and C), and 120 fC at 100/400 ps flags after 2.50 to 3.75 ns.

Not run in that state: the supply and VMON steps, which their own rows run from the operating point.

Slow pulse at ss_hot after the comparator's redraw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit ``a509cef`` a die of another fixed-seed sample set of ten flagged 120 fC at 100/400 ps at ss_hot after
5.014 ns on the harness's load (one buf_1 input and 20 fF on FLAG) and 5.062 ns on two buf_1 inputs and 50 fF,
from the state 1.2 us after READY, and after 5.034 ns on the heavier load one clock after READY (arm bench,
conveyor and comparator extracted). At ``1657c85`` the same die had flagged after 4.944 ns on the heavier load.
The redraw of ``fe6c138`` left the nominal where it was but gave the comparator's devices other draws, and this
die, about 0.6 ns behind the nominal in every version, moved most. It is the thin margin of "Slow pulse under
mismatch at ss_hot" above: about 0.6 ns against a sigma of 0.2 ns.

Scratch runs at ``a509cef`` over the 160 samples named there (extracted core, signoff's start-up file), 120 fC at
100/400 ps at ss_hot. "Settled" is the strike bench, which starts from the operating point; "one clock" is the arm
bench, with the strike one clock after READY.

.. list-table::
   :header-rows: 1

   * - State, FLAG load
     - Mean (ns)
     - Sigma (ns)
     - 3 sigma (ns)
     - Worst (ns)
   * - Settled, one buf_1 and 20 fF
     - 4.339
     - 0.192
     - 4.91
     - 4.839 (seed 30042)
   * - Settled, two buf_1 and 50 fF
     - 4.381
     - 0.192
     - 4.96
     - 4.880 (seed 30042)
   * - One clock, one buf_1 and 20 fF
     - 4.299
     - 0.190
     - 4.87
     - 4.773 (seed 30042)
   * - One clock, two buf_1 and 50 fF
     - 4.346
     - 0.190
     - 4.92
     - 4.819 (seed 30042)

None of these flags after 5 ns. A second set of 160, seeds 40001 to 40160 (settled, harness's load), has a mean of
4.393 ns, a sigma of 0.215 ns and 5.04 ns at 3 sigma, and two dies flag late: seed 40128 after 5.079 ns and seed
40130 after 5.055 ns.

On the nominal die at ss_hot (settled, heavier load) GAIN crossed half the supply 4.035 ns after onset, and FLAG
rose 0.37 ns later: 0.12 ns to GAINB, 0.07 ns to TRIP, 0.04 ns to QB and 0.14 ns to FLAG (0.09 ns on the
harness's load). Seed 30042 spends the same time in that chain and reaches the crossing 0.48 ns later, so its
excess lies before the gain stage. Changes tried on the extracted netlist, nominal die and seed 30042 at ss_hot on
the heavier load, with the threshold charge by bisection on the strike bench (50/200 ps, nominal die) at ff_hot,
where it is 44.5 fC:

- The latch set from GAIN itself, GAINB and TRIP taken out: 0.10 to 0.17 ns later, since GAIN then carries the
  set device's gate and rises more slowly. Not taken.
- Other sizes in the comparator's chain (GAINB's NMOS at w=3, its PMOS longer, TRIP's PMOS at w=3.5 or 7, its
  NMOS longer, the latch's set device at w=2.5 or 4.5): within 0.02 ns either way. Not taken.
- The flag buffer's stack turned over, PD's PMOS at VDDA and QB's at the output, so QB's device switches with its
  source already at VDDA, at w=28 and w=14: on seed 30042, 0.060 ns on the heavier load and 0.040 ns on the
  harness's. Taken.
- Three more booster tail units: 0.37 ns, but Q_th at ff_hot falls to 41.4 fC and the armed current grows by
  about 5 uA. Three more cascode tail units: 0.13 ns, Q_th at ff_hot 44.3 fC, and about 5.6 uA more. With the
  armed current at tt 2.8 uA below its limit, neither is taken.
- The gain stage's NMOS gate on VDDA instead of IOUT, at l=4 and 8: later at ss_hot, and Q_th at ff_hot 38.8 fC.
  Not taken.
- The cascode amplifier's mirror load at w=1 l=2 instead of w=2 l=4, the same ratio on a quarter of the gate
  area: 0.105 ns on the nominal die and 0.078 ns on seed 30042, and Q_th at ff_hot rises to 44.9 fC. The pole on
  MIRC had held CASC back while the copy's current rose five times. No current is added.

The mirror load was drawn first, with the flag buffer (commit ``0336edb``). The nominal at ss_hot flagged 0.16 ns
sooner. But with the mirror's pole out of the way the cascode loop crossed over at about twice the frequency: the
signoff run at ``0336edb`` failed ``loop_pm_cascode`` with 41.3 degrees at ff_cold (54.3 before), and ``make
crossed`` gave 39.5 degrees at ff, 1.98 V, -40 C, high R and C. A narrower pair puts less gate on COPY, whose pole
is the loop's second. Loop bench at ff_cold without leakage against the nominal latency at ss_hot, drawn and
extracted with the new flag buffer:

.. list-table::
   :header-rows: 1

   * - Mirror load, pair
     - Cascode loop margin at ff_cold (deg)
     - 120 fC at 100/400 ps, ss_hot (ns)
   * - w=2 l=4, w=8 (as at ``a509cef``)
     - 54.3
     - 4.318
   * - w=1 l=2, w=8
     - 41.3
     - 4.196
   * - w=1 l=2, w=6
     - 45.2
     - 4.205
   * - w=1 l=2, w=5
     - 47.6
     - 4.220
   * - w=1.5 l=3, w=8
     - 48.2
     - 4.245
   * - w=1.5 l=3, w=6
     - 51.6
     - 4.255
   * - w=2 l=4, w=6
     - 57.6
     - 4.332

The mirror load at w=1.5 l=3 with the pair at w=6 was drawn next (commit ``a11fea1``). Measured first on the
extracted netlist of ``a509cef`` edited to those sizes, so on the same dies (settled): over the first 160 samples
the mean fell by 0.086 ns on the harness's load and 0.105 ns on the heavier one with the sigma unchanged, and
seed 30042 flagged after 4.770 ns instead of 4.839 ns. Over seeds 40001 to 40160 the mean fell by 0.087 ns, and
seeds 40128 and 40130 flagged after 4.994 and 4.975 ns. The 30 fC margin one clock after READY on 2 uA at ff_hot
(the 120 samples of "Strike right after READY on standing leakage") did not move: worst drop 250 mV, and its
worst die quiet at 38.0 fC and flagging at 38.8 fC, as at ``a509cef``. Q_th at ff_hot was 44.6 fC on the drawn
nominal, and ``make crossed`` gave the cascode loop 49.5 to 59.3 degrees.

Drawn, though, the narrower pair changed the conveyor's outline (3742 to 3715 um2), its extraction listed 126 of
its 135 devices in another order, and every seed drew other conveyor values. The signoff run at ``a11fea1``
failed ``quiet_30_lstep_mc_ff_hot`` in samples 7 and 10, and ``idd_active_mc`` reached 77.19 uA with 7 of 20 over
its limit. Samples 7 and 10 still flag with the pair and mirror edited back to w=8 and w=2 l=4 in that extracted
netlist (node drop 385 and 392 mV against 382 and 392 mV), so the loss comes from the draws and not from the
cascode. On the same draws the worst die of the 30 fC case one clock after READY on 2 uA was quiet at 37.2 fC and
flagged at 38.0 fC. The rows are judged on their fixed seeds, and the quiet rows and the margin of their worst
dies are to hold first, so the conveyor was put back as at ``a509cef`` (commit ``d74c501``). The flag buffer
stays: the latch is simulated from its schematic, keeps its device count, and leaves every draw as it was.

With the flag buffer alone, the nominal at ss_hot flags after 4.318 ns settled (4.358 ns) and 4.268 ns one
clock after READY (4.306 ns), and the model bench's Q_th stays within its 1 fC step of the run at ``ca70edf`` at
every corner. FLAG rises 0.05 ns after QB falls on the harness's load, and each further buf_1 input and 30 fF adds
about 0.02 ns, where it added 0.04 ns. The same samples, scratch runs on the extracted core with the latch's
schematic:

.. list-table::
   :header-rows: 1

   * - State, FLAG load
     - Mean (ns)
     - Sigma (ns)
     - 3 sigma (ns)
     - Worst (ns)
   * - Settled, one buf_1 and 20 fF
     - 4.300
     - 0.191
     - 4.87
     - 4.799 (seed 30042)
   * - One clock, one buf_1 and 20 fF
     - 4.262
     - 0.190
     - 4.83
     - 4.736 (seed 30042)

On two buf_1 inputs and 50 fF only the five slowest dies were run: seed 30042 flags after 4.820 ns settled and
4.759 ns one clock after READY.

Over seeds 40001 to 40160 the two late dies stay late: seed 40128 flags after 5.041 ns settled and 5.005 ns one
clock after READY on the harness's load (5.062 and 5.029 ns on the heavier one), and seed 40130 after 5.015 and
4.976 ns (5.042 and 4.999 ns). This miss is listed in ``signoff/pending`` with these figures. The signoff run at
``d74c501`` meets every row but ``idd_active_mc`` (73.63 uA, as at ``ca70edf``), and its power-down current at
ff_hot is 0.97 uA against 0.95 uA at ``ca70edf``.

Layout
------

- The extracted comparator added 12.6 fF to IOUT and 8 fF to GAIN, where 3 fF and 1 fF had been estimated. The
  flag at tt came 0.85 ns later. A NOR at the comparator's output, which only repeated what the latch does with PD,
  became an inverter, and the gain stage was made stronger.
- The extracted conveyor added 8 fF to CASC, and each fF there cost 65 ps at ss_hot, because the cascode
  amplifier slewed CASC with 4 uA while the copy current rose five times. Its tail is now 13 uA.
- Larger units on ICMP (w=2 l=4) held the comparator's rest level high for 100 ns after power-down at ss_cold,
  and arming ended in FAIL. The threshold mirror is back to w=1 l=2 units.
- The booster and cascode tails moved to w=0.5 l=0.5 units, a quarter of the gate area on ICONV for the same
  current. With w=1 l=1 tails and the larger cascode tail, ICONV was still settling when the test charge came at
  ss_hot, and arming ended in FAIL.

Planted faults
--------------

- The threshold fault (four threshold units instead of seven) no longer failed the leakage row at ss_cold. With
  the cancellation on one diode, four units still reject 2 uA there with mismatch. It now fails ``quiet_30``,
  because the threshold charge falls by about 40% and a 30 fC strike flags at ff_hot. The fault redraws the
  layout, since the comparator is simulated from it.
- The layout fault draws one threshold unit of the comparator as a dummy on VDDA. LVS reports the threshold
  mirror one unit short.
- The model fault drew the replica of I_S with four units instead of eight. The node then kept only
  I_TH less 4 uA at rest, and Q_th fell by about 40% (33.7 fC at tt, 20.8 fC at ff_hot on the extracted core).
  The model read the smaller spare current from the faulty blocks, and at ff_hot its sleep-wake record flagged
  30 fC strikes (13 errors in a scratch run), so ``model_sleep_wake`` failed. Leaving units out of the threshold
  mirror was taken already, and a slip in the gain stage's sizes moved Q_th by a few femtocoulombs only.
- With the baseline restorer the replica has five fixed and five servoed units, and the old patch no longer
  applies. The replica fault now puts the servoed units' drains on VDDA, so the replica gives IOUT only its fixed
  half and the restorer moves units that reach nothing. Named against ``quiet_30``, it was not caught in the
  clean-clone run at commit ``47058b7`` (the extracted core's threshold charge is larger than the schematic's),
  and it is now named against ``quiet_30_leak``, where 2 uA of standing leakage takes the rest of the spare
  current.
- The threshold fault is masked by the restorer. It holds the clamp's current at its set value and makes up the
  three missing threshold units from the replica, so ``quiet_30`` stayed met in the same run. The fault stays
  in and is listed as a miss in ``signoff/pending``.
- The restorer's fault gives the freeze gate FALLB where FALLS belongs, so the restorer was held whenever the
  clamp carried its current (since the freeze stopped holding the acquisition, only its tracking is). At tt on
  the schematic it left VREP at 1.21 V in the operating point, the servoed
  units off, and 30 fC on 2 uA flagged, so it is named against ``quiet_30_leak``. With the diode reset it is
  no longer caught there (clean-clone run at commit ``5ed623c``). A frozen VREP sits where the leakage of the
  devices on it balances, and with the reset's devices on VREP the operating point now leaves 30 fC on 2 uA
  a dip of 108 to 240 mV over the corners (signoff run at ``ca70edf``), none of it near the trip. From arming,
  the fault held VREP at zero correction, and the arm bench's late strikes and 30 fC one clock after READY met
  their rows at the five corners (scratch run with the patch applied, before the acquisition ran through a
  freeze). Now the acquisition corrects VREP under the fault too, and only the tracking after it is lost. The
  fault stays in and is listed as a miss in ``signoff/pending``.
- The logic fault lets the check step judge the two stale samples that predate CLR falling. A strike that sets
  FLAG during the clear step, which CLR wipes, then ends the arming in FAIL, and the logic bench counts it.

Model
-----

The Verilog-A model (``model/kapwell.va``) takes 33 parameters from block runs at the corner it runs at
(``kapwell/model_bench.py``). Each entry below was met while it was built.

- The first operating point of a deck with the model failed with every node at NaN. Every node is zero on the
  first Newton step, so VDDA is zero too, and the logic thresholds divided by it. They now have a 10 mV floor.
- A single lag for the sink current fitted the conveyor's input admittance with 26% rms error. Near 200 MHz the
  measured admittance passes through a series resonance, which one pole cannot give, and above 1 GHz the injector's
  MIM capacitor sits behind the plate driver's resistance. Two poles and the injector's R and C fit with 6 to 13%
  over the corners. Q_th then agreed within 1% at tt.
- The gain stage's delay was first read with the node pulled by twice its spare current. At ss_cold that gave
  3.6 ns, where a 120 fC strike drives the node about ten times harder, and the model's sleep-wake record missed
  15 strikes of 120 fC by the 5 ns rule. The step is now the spare current plus 30 uA, near the copy's peak in a
  120 fC strike. The model's latency at 120 fC is then 4.34 ns at ss_cold against 4.16 ns on the transistors, and
  4.00 ns against 4.06 ns at ss_hot.
- At ss_hot the block run flagged before its node step. With no well on WELL the conveyor rang when HOLD opened and
  tripped the comparator. The block run now carries the bench's well fixture, and it fails if FLAG is high before
  the step.
- With trapezoidal integration the long record took 635,000 points for 7.7 us, because the model's stiff output
  nodes rang and cut the step to under a picosecond. The model's decks use Gear integration, and the 201 us record
  runs in about 10 s.
- ngspice stepped over the double-exponential sources in the long record, whose steps are nanoseconds, and the
  well saw a 525 fC strike as 2 mV. The record writes each strike as a PWL whose corners are breakpoints, scaled to
  carry exactly its charge.
- The latency measurement failed late in the record: its bisection's tolerance was a fraction of the sample
  interval, which fell below the float resolution of a time near 163 us between samples femtoseconds apart. The
  tolerance has a floor of a few ulps, with a test.
- The model bench ran one ngspice run at a time and took 6.3 minutes at tt and 9.4 at ss_cold, and 8.6 at ff_hot
  with the model fault, which reruns it at five corners. The node sweep took 108 s of that at ss_cold, because it
  takes gmin steps at nearly every point, and the ten strikes of the bisection on the transistors took 3.5 to
  5.5 minutes. The sweep now runs in three pieces beside the other runs at rest. Each piece starts from its own
  operating point, and the joined sweep matched the whole one to 2e-13 A at ss_cold, with every parameter the
  same in six digits. The model's threshold is found first, two strikes a round beside its two records. The
  transistors' search then tries four strikes a round, starting from 7.5 fC on each side of the model's threshold,
  and moves the window outwards, doubling its width, whenever it holds no threshold. Every search stops at 1 fC as
  before, and it fails if 10 fC flags or 160 fC does not. With four runs at once on a machine shared with other
  jobs the bench took 3.7 minutes at tt, 4.4 at ss_cold and 3.2 at ff_hot with the fault. The thresholds moved by
  0.5 fC at most, and the fault still gave 13 sleep-wake errors.

Restorer in the model
~~~~~~~~~~~~~~~~~~~~~

The baseline restorer is a correction current that joins the replica's current at the node. While FIRE is high
it integrates the clamp's error from the set current, at ``tau_fast`` with CLR high and at ``tau_slow`` with CLR
low, and FIRE low returns it to zero at ``tau_reset``. The floor detector rises ``t_floor`` after the clamp falls under
``floor_ratio`` of its set current and falls at once when the clamp is back. Its rise starts a freeze of the
tracking for ``t_freeze``, after which it runs again even if the clamp stays low. The acquisition runs through a
freeze. The correction is held between
``-i_clip_down`` and ``i_clip_up``, and switching the fast tail moves it by ``i_kick``. Six runs of the
transistor-level macro give these parameters:

- A dc operating point with FIRE low, where VREP sits on the reset's diodes, gives the clamp's and the servoed
  units' currents at zero correction. A sweep of a sink from IOUT with FIRE high, CLR low and VREP held at that
  operating point's level then gives the clamp current at which FALL rises.
- A 1 uA step sunk from IOUT at the tracking balance gives the set current and ``tau_slow``.
- The same step at the fast balance gives ``tau_fast``, and CLR falls 180 ns later for the kick.
- Two operating points with IOUT held at its balance and VREP on VSSA and then VDDA give the clip.
- 20 uA sunk from IOUT for 200 ns gives the delay from the clamp's fall through its floor to FRZB falling, and
  the time FRZB stays low.
- FIRE falls at the tracking balance with 2 uA sunk from IOUT, and the servoed units' current comes back 63% of
  the way to its zero-correction value ``tau_reset`` later.

The floor detector's and the freeze timer's lags first multiplied their derivative by a time constant that
depends on the state they integrate. With the extracted core's parameters at tt (a freeze of 60.7 ns), the logic
bench's supply ramp then stopped at 0.6 ps with a time step too small, while 50 and 70 ns ran. Each lag now
divides by its time constant, and the same deck runs with 50, 60.7 and 150 ns.

The clamp and the servoed units are found in the netlist by their nets, and FALL and FRZB by name. The time
constants are the 63% points of the clamp's recovery, so they include the lag of the sense diodes. On the
schematic of the restorer's first cut (commit ``26ee691``), before its floor detector, freeze timer and reset
were redone, the runs gave:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Clamp current at tracking balance, transistors (uA)
     - 6.32
     - 5.45
     - 6.55
     - 5.95
     - 7.05
   * - Clamp current at zero correction, transistors (uA)
     - 6.83
     - 5.52
     - 7.03
     - 6.45
     - 7.86
   * - Correction at tracking balance (uA)
     - -0.51
     - -0.08
     - -0.49
     - -0.50
     - -0.82
   * - ``i_set``, on the model's clamp (uA)
     - 5.94
     - 4.29
     - 6.17
     - 5.68
     - 7.23
   * - ``floor_ratio``
     - 0.354
     - 0.399
     - 0.300
     - 0.427
     - 0.322
   * - ``tau_fast`` (ns)
     - 22.9
     - 25.8
     - 25.0
     - 22.1
     - 21.7
   * - ``tau_slow`` (ns)
     - 214
     - 237
     - 263
     - 183
     - 205
   * - ``t_floor`` (ns)
     - 39.1
     - 36.0
     - 49.1
     - 30.9
     - 42.9
   * - ``t_freeze`` (ns)
     - 28.3
     - 26.5
     - 26.9
     - 31.0
     - 32.9
   * - ``i_clip_up`` (uA)
     - 11.5
     - 8.4
     - 9.8
     - 13.2
     - 14.5
   * - ``i_clip_down`` (uA)
     - 3.26
     - 2.65
     - 3.35
     - 3.12
     - 3.68
   * - ``i_kick`` (uA)
     - 0.49
     - 0.39
     - 0.53
     - 0.43
     - 0.58

Some of it differs from what the comparator's comments lead one to expect. The freeze starts 31 to 49 ns after
the clamp stops, so near the threshold a strike's clamp current is back before any freeze. The freeze itself is
26 to 33 ns long, not 50 ns. The servoed units under their limiter give up to 8.4 to 14.5 uA
of correction, not 6 uA, and that cut's reset pair settled in about 17 ns at tt, close to ``tau_fast``, which the
model then used for it.

Each entry below was met while the restorer went into the model.

- The model's clamp is the exponential of the node fit, and with no correction it rests at another current than
  the transistors' clamp (6.4 against 6.8 uA at tt, 4.3 against 5.5 uA at ss_cold), since the mirror's tanh sags
  at rest. Given the transistors' set current directly, the model's servo raised its clamp by 1.0 uA at
  ss_cold, where the transistors' servo takes off 0.08 uA, and Q_th on the model went from 55.4 to 64.6 fC
  against 50.0 fC on the transistors (29% apart). The bench now sets ``i_set`` where the model's own node balances with the transistors'
  correction, so the spare current at the trip point follows the transistors.
- The floor sweep first took 9 minutes at ss_cold. The model bench's decks read signoff's ``.spiceinit``, and with
  ``ngbehavior=hsa`` every point of that dc sweep took gmin steps, where it took none without it. A coarse sweep
  of 30 points now finds FALL's rise and a fine one of 30 points around it measures the floor, in 30 s at tt and
  100 s at ss_cold.
- A dc sweep of IOUT around its balance gave the clip only where the sweep ended, since VREP does not reach a
  rail, and at ff_cold it jumped between solutions. The clip is now read with VREP held at either rail.
- With the restorer in the model, a step after a strike's breakpoint at 112.8 us of the sleep-wake record was
  0.01 ps long. Ten digits printed it at the time of the step before, the latency measurement refused the record,
  and 94 due flags at each of ss_cold and ss_hot counted as missed. The record decks now print 15 digits, and the
  same records have no error.
- With four runs at once the model bench took 1.8 to 4.3 minutes a corner on the schematic, as before the
  restorer went in. Q_th on the model agreed with the transistors within 8.7 to 14.6% over the five corners,
  against 12.2 to 18.8% with no restorer in the model.
- With the reset on diodes (commit ``ae63448``) FIRE low also joins the set point's diode to the sense diodes,
  and the floor sweep, which held FIRE low to keep VREP at zero correction, found no rise of FALL: the floor
  detector's reference followed the clamp down. The sweep now runs with FIRE high, CLR low and VREP held at
  its level in the operating point with FIRE low, which lies 0.3 to 6.9 mV from ICONV (6.9 mV above it at
  ss_cold). The model had returned the correction to zero at ``tau_fast``, as the old reset pair ran on a
  tail as large as the fast one. ``tau_reset`` now comes from its own run: 4.4 ns at ss_cold, where the
  diodes take over after about 3 ns and overshoot, and 11.8 to 15.9 ns at the other corners, against 29 to
  35 ns for ``tau_fast``. From a correction wound the other way (1.5 uA put into IOUT) it was 10.0 ns at tt,
  against 12.1 ns. On the extracted core at commit ``fe68b07`` Q_th on the model agreed with the
  transistors within 2.6 to 4.4% over the five corners.

Sequencer
---------

- The logic bench found a strike whose FLAG rose 52 ns after CLR fell, in the last cycles of the four-cycle
  check, giving READY with FLAG high. The first two samples of the check predate CLR falling and are ignored, so
  the check judged only two samples. It is now five cycles long and judges three. READY comes 20 ns later
  (365 to 425 ns over the corners, ``arm`` bench). A sample needs two edges to reach the state machine, so FLAG
  rising in the last two cycles before READY is still in the synchroniser at READY, whatever the check's length.
  It reaches baseband as FLAG high with READY, as a strike after arming does.
- With both supplies held at 0 V, the bench's bridges still drove the unpowered kit buffers to VDD, and ngspice
  took femtosecond steps. The supply-ramp scenario starts its ramp at time zero.
- In a clean clone whose path held a capital letter, Icarus could not open the sequencer from the logic bench,
  because ngspice lowercases the d_cosim model line. The bench copies the compiled sequencer into its run folder
  and names it there in lower case, which is what signoff does for the plain arm bench.
