Recorded runs
=============

These runs are too long or too special for CI, or feed a design-review cover. Each names the commit and the netlist
it was run on (the schematic, or the extracted conveyor and comparator with the other blocks' schematics, written
*extracted core*) and the command that made it.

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

``make copy-ratio`` holds the well at 40 to 160 mV with a source, servoes the sink gate so the sink carries its rest
current, and reads the copy's current through the regulated cascode into a drain held 0.2 V below VDDA. I_S and
its replica are parked on their own sources. The whole block at its own rest point gives the rest error, the net
current out of IOUT (copy less replica) as a share of I_S. Schematic of commit ``22dc926``, no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - 40 mV
     - 80 mV
     - 120 mV
     - 160 mV
     - Spread
     - Rest point
     - Rest error
   * - ss_cold
     - 1.0131
     - 1.0011
     - 0.9998
     - 0.9994
     - 1.36%
     - 66 mV
     - -2.9%
   * - ff_hot
     - 1.0595
     - 1.0112
     - 1.0029
     - 1.0010
     - 5.74%
     - 93 mV
     - -4.1%

Above the rest point the ratio stays within 1.2% of one at both corners. Below it, at 40 mV, the sink leaves
saturation and the ratio rises by 6% at ff_hot. The rest error is the channel-length effect between I_S, whose
drain is the well, and its replica, whose drain is IOUT near 1.3 V. It lowers the effective I_TH by 3 to 4%.

Loop at the strike's peak current
---------------------------------

This run is from the first cut's schematic at commit ``1adecd1`` and was not repeated on the present design.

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

``make qth CORNER=...`` bisects the strike charge (50/200 ps) to 1 fC with the strike bench, one run a step, at
commit ``22dc926`` with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Q_th (fC)
     - 55.0
     - 72.1
     - 66.7
     - 45.1
     - 39.7

The spread is 1.82 to 1, against 1.66 to 1 in the first cut, and ff_hot falls below the design target of 45 fC.
There the rest level is nearest the gain stage's trip point, and 1 of 20 mismatch samples flags 30 fC.
``make terms`` now bisects the same threshold together with its two terms, at commit ``ef2028f``: 39.2 fC (ff_hot)
to 72.2 fC (ss_cold), in the table the datasheet and the design notes include.

Threshold charge, first cut
---------------------------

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

Crossed corners
---------------

``make crossed`` (``kapwell/crossed.py``) runs the bias output, startup, loop, strike, leak, arm and power benches
once at each crossing of process, supply and temperature that the locked corners do not pair, and at ss and ff
with the opposite resistor and capacitor corners. Each crossing runs in its own scratch copy of the project whose
limits file carries that one extra corner; the locked file is never touched. Extracted core, no mismatch. The table
below is written by the command itself (``--table``), and its first line names the commit of the run. The bias
outputs are given relative to their tt values of the ``bias_out`` bench (1.966 uA and 1.964 uA).

.. include:: crossed.rst

Every crossing arms, flags 120 fC (3.62 ns at the latest, fs, 1.62 V, 105 C) and the published pulse, ignores 30 fC
and 2 uA, and keeps both loops above 50 degrees (51.4 degrees at sf, 1.62 V, 105 C at the least). A 120 fC strike
one clock after READY flags within 3.54 ns at 50/200 ps and 3.81 ns at 100/400 ps, both at fs, 1.62 V, 105 C. The
bias outputs stay within 0.90 to 1.07 of tt at the six crossings of process, supply and temperature. At ss with low
resistors they rise to 1.21 to 1.44 of tt, and at ff with high resistors they fall to 0.69 to 0.84, since the
diffusion's own spread moves the current at a given process. There the armed current reaches 87.8 uA (ss, 1.62 V,
105 C, low R and C) and the latency is still 3.55 ns at most. The specification sets the current limit at tt only.
The run does not bisect the threshold charge at the crossings.

Mismatch at the worst corners of the other rows
-----------------------------------------------

``signoff sim signoff/kapwell.toml BENCH --corner C`` runs a bench's mismatch rows (20 fixed seeds) at corner C.
Extracted core, at commit ``a90392b`` unless the row names another.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Result
   * - READY after power-down release (``arm_mc``), commit ``7f52767`` with the five-cycle check
     - ss_hot
     - 405 to 425 ns, limit 500 ns (385 to 405 ns with the four-cycle check at ``a90392b``)
   * - Bias start on power-down release (``startup_pd_mc``)
     - ss_cold
     - started in all 20 samples
   * - 120 fC on 2 uA of standing leakage (``latency_120_leak``), commit ``7fe5a3b``
     - ss_cold
     - 3.26 to 4.61 ns, limit 5 ns
   * - READY with 2 uA of standing leakage (``arm_leak``), commit ``7fe5a3b``
     - ss_cold, ff_hot
     - 385 to 405 ns at ss_cold, 385 ns at ff_hot, limit 500 ns
   * - Well held with the bias down and 2 uA flowing (``well_held_bias_down``), commit ``7fe5a3b``
     - ss_hot
     - 1.19 to 1.23 mV, limit 50 mV
   * - Bias start on power-down release and on a supply ramp (``startup_pd_mc``), commit ``2150d06``
     - ss_cold, ss_hot
     - started in all 20 samples at both, BIAS_OK 78 to 87 ns (ss_cold) and 99 to 115 ns (ss_hot) after PD release
   * - READY after power-down release (``arm_mc``), commit ``2150d06``
     - ss_hot
     - 405 to 425 ns, limit 500 ns
   * - 120 fC on 2 uA of standing leakage (``latency_120_leak``), commit ``2150d06``
     - ss_cold
     - 2.93 to 4.21 ns over 20 samples (3.40 ns nominal), limit 5 ns
   * - Bias outputs (``bias_out`` bench, no row under mismatch), commit ``2150d06``
     - ss_cold
     - ICONV 1.59 to 2.16 uA, ICMP 1.44 to 2.02 uA (0.81 to 1.10 and 0.73 to 1.03 of tt), settled within 5% in 299
       to 392 ns. The rows ``bias_flat_iconv`` and ``bias_flat_icmp`` hold the nominal outputs only; the core's own
       mismatch (7.3% sigma at tt) takes single samples past 15%.

The strike and leakage rows under mismatch at their worst corners are project rows of ``signoff/kapwell.toml``
and run in CI.

Deep n-well steps
-----------------

``make vmon`` (``kapwell/vmon.py``) steps VMON with a 1 ns edge on the armed macro, with no strike, and bisects the
step to 1 mV for the largest rise and the largest fall that leave the flag clear. Both searches stop at 100 mV. It
then runs a 120 fC strike (50/200 ps) on a steady VMON, and 3 ns after a 15 mV fall. Every figure is one run of the
strike bench through ``signoff sim`` without mismatch. Commit ``f62f243``, extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest quiet rise (mV)
     - Largest quiet fall (mV)
     - 120 fC latency (ns)
     - 120 fC latency, 3 ns after a 15 mV fall (ns)
   * - tt
     - 29
     - 100 or more
     - 2.97
     - 3.70
   * - ss_cold
     - 32
     - 100 or more
     - 3.79
     - 5.08
   * - ss_hot
     - 28
     - 100 or more
     - 4.10
     - 5.63
   * - ff_cold
     - 33
     - 100 or more
     - 2.13
     - 2.50
   * - ff_hot
     - 28
     - 100 or more
     - 2.31
     - 2.80

A rise of 28 mV puts about 56 fC on the well and is quiet at every corner. One more millivolt flags at ss_hot and
ff_hot. No fall up to 100 mV flags. The bench runs on for 0.5 ns per millivolt of fall after the usual 30 ns, so
the well has been refilled by I_S and the overshoot that follows is inside the run.

A fall just before a strike delays the flag. The sink cannot source, so part of the strike's charge first refills
the well before the sink conducts again. At ss_cold and ss_hot the 120 fC strike then flags after 5.08 and 5.63 ns,
past the 5 ns of the specification. No row runs this case, and it stands in ``signoff/pending``. The ``vmon_step``
and ``vmon_dip`` rows (15 mV either way, and a 15 mV dip of 10 ns) hold the tolerance that is signed off.

Mismatch by matched group
-------------------------

``make mismatch`` (``kapwell/mismatch.py``) measures how much each matched group adds to the spread of the
threshold charge and of the 120 fC latency at ss_cold and ff_hot, on the extracted core. Each group runs in a
scratch copy of the project in which every device outside the group carries ``mult=1e8``. The kit divides its
mismatch term by the square root of ``mult`` and uses ``mult`` nowhere else, so the current stays as it was. The
drawn conveyor and comparator reach signoff as copies of their extracted netlists with those entries, given by
``[[cell]] netlist``, and the extracted devices are matched to the schematic's groups by their nets and sizes.
Before the samples, every copy repeated the project's nominal 120 fC strike at ss_cold and, where the supply
current is sampled, its nominal supply current at tt. A command bench then finds each sample's threshold on the
strike bench's deck, placing each strike where the comparator node's lowest level predicts the threshold, and only
the flags decide the 1 fC bracket.

.. include:: mismatch.rst

The sink and copy carry nearly all of the spread, 10.3 of 11.9 fC at ss_cold and 5.3 of 6.1 fC at ff_hot, and no
other group reaches 2 fC. With every device's mismatch the mean threshold lies 5.2 fC above the nominal one at
ss_cold and 2.6 fC above it at ff_hot. The slowest 120 fC flag among the 12 samples at ss_cold came after 4.73 ns.
The bias core sets most of the spread of the supply current but only 0.73 fC of the threshold's at ss_cold. The
run took 57 minutes while other jobs loaded the machine.

Conveyor current into a held IOUT
---------------------------------

``make net-current`` (``kapwell/net_current.py``) runs ``bench/net_current.spice`` through ``bench/records.toml``.
The deck is the strike bench with the conveyor's IOUT taken off the comparator and held by a source. An operating
point of the armed macro first finds the comparator's rest level in the same run, and the transient then holds the
conveyor's IOUT there and leaves the comparator's node free. At ss_cold that level, 1.315 V, is the rest level that
the strike bench reads on the schematic.

.. include:: net_current.rst

Without mismatch the conveyor draws 0.24 to 0.28 uA net from the node at rest, the sign of the rest error that
``make copy-ratio`` reads, and a 60 fC strike moves 1.01 to 1.03 times its charge through the node. Under mismatch
the rest current has a sigma of 0.66 uA at ss_cold and 0.56 uA at ff_hot, and the charge gain a sigma of 6% and
4%. The run took 4.4 minutes.
