Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked only from the specification and the
plan. A second review of the plan followed later. Both worked by reading and hand calculation. The table keeps every
fault they could show, with the fix that the plan and the design now carry and the test or run that covers it.
Figures in the table come from
``signoff run signoff/kapwell.toml`` on the schematic of commit ``1adecd1``, or from the recorded run named.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The injector plate was driven by an inverter, so it sat at VDDA in reset and fell when FIRE rose. That pulls
       156 to 251 fC out of the well, which the sink-only conveyor cannot answer, so every wake-up ends in FAIL.
     - A non-inverting buffer drives the plate. It sits at VSSA in reset and power-down and rises with FIRE.
     - ``fire_step`` row of the ``arm`` bench (the well steps up by 72 to 108 mV over the corners) and the ``arm``
       row, met at every corner.
   * - R2
     - The sink's drain is the well, at tens of millivolts, so the sink is not saturated. A copy with its drain near
       VDDA has no fixed ratio (0.46 of nominal at 20 mV and 105 C), the standing-current cancellation fails and the
       flag is stuck high or trips on 2 uA.
     - A regulated cascode holds the copy's drain at V(WELL). The cancellation comes from a replica current and
       the DC-rejection budget counts its 3-sigma error.
     - ``make copy-ratio`` (ratio within 3.4% of one from 30 to 120 mV at ss_cold and ff_hot, recorded in the
       design's run records) and the ``quiet_leak`` rows.
   * - R3
     - With no source for the standing current the well never returns from ground after the switch opens. With a
       weak one, the test charge mostly refills the well and the self-test fails. A second hold after the test
       absorbed a strike in the first 100 ns after READY.
     - A PMOS source feeds I_S into the well, the rest point is 30 to 60 mV, settle is three cycles, and the plate
       is lowered only in power-down, so there is no hold after the test.
     - ``arm`` row at every corner, and the ``late_strike`` row: a 120 fC strike one clock after READY, started
       from the state that the sequencer leaves, sets the flag at every corner and mismatch sample.
   * - R4
     - FLAG samples reach the state machine two edges late. The check read samples taken while CLR still held the
       latch, and the fire step could accept a sample taken before FIRE rose.
     - CLR falls before the check, the check judges only samples taken after that, FIRE rises only after FLAG
       was seen low, and the fire step ignores its first two samples. Built into ``rtl/sequencer.sv``.
     - Logic bench scenarios ``flag_after_clear``, ``strike_in_check`` (FAIL, then READY after a PD retry),
       ``strike_late_in_check`` and ``strike_in_clear`` (a flag that CLR wipes still ends in READY). The bench
       found that the four-cycle check judged two samples only; the check is now five cycles (design notes,
       Sequencer).
   * - R5
     - After a supply ramp with PD low the sequencer's flops start in any state, and one that decodes to armed
       gives READY with no self-test.
     - RST_N, the chip's power-on reset, is ORed into the asynchronous reset. Built into ``rtl/sequencer.sv``.
     - Icarus reset test (``bench/sequencer_reset_tb.sv``, four cases with RST_N and PD low or unknown from time
       zero, no unknown output after reset) and the ``supply_ramp`` scenario of the logic bench.
   * - R6
     - The input loop's budget did not close at 1.5 ns, and a loop broken at the booster output with an LC break
       reads near 90 degrees whatever the margin is. A strike raises the sink's gm and cuts the margin.
     - tau of 2.5 ns or less at ss_hot with 50 degrees as the target, the gate load counted in the current
       budget, both loops broken where their loading is kept, and a run at the strike's peak sink current.
     - ``loop_pm`` and ``loop_pm_cascode`` rows (at least 45.7 and 58.3 degrees over the corners, by Tian's method), and
       ``make loop-peak``, whose cascode loop is open during a strike and so has no margin to read.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The step timeouts allowed READY at 520 ns.
     - The sequence is bounded at 23 cycles plus the PD phase, and a 24-cycle limit gives FAIL.
     - ``LIMIT_CYCLES`` in ``rtl/sequencer.sv`` and the ``slow_bias`` scenario of the logic bench (BIAS_OK seven
       clocks after release gives READY 445 ns after release, inside the 24-clock limit).
   * - BIAS_OK at half of nominal kept only 18% margin at ss_cold.
     - BIAS_OK trips at a third of the tt current.
     - ``startup`` rows and the ``arm`` row at ss_cold.
   * - C_W spans 1.45 to 2.53 pF over the corners and 1200 fC lifts the well to about 780 mV at ff.
     - Both are stated in the plan.
     - ``make well-cap`` and the published-pulse latency rows.
   * - The injector charge spans 156 to 251 fC over MIM corners and supply.
     - Stated against 1.5 times the largest Q_th with mismatch.
     - ``arm`` row at every corner.
   * - The Q_th window of the corners was too wide for the 1.33x margins with mismatch.
     - Narrowed to 45 to 82 fC.
     - ``detect_120`` and ``quiet_30`` rows with their mismatch runs.
   * - In the arm bench only CLK passed kit cells.
     - Every sequencer output passes a kit standard cell.
     - ``bench/arm.spice`` with ``bench/harness.spice``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - I_TH of 4 uA gives 2.4 uA at ss_cold, where the bias runs at 0.6 of its tt current. That leaves 0.4 uA over
       2 uA of leakage to cover copy and replica errors, and mismatch ran only at tt, so every row could pass with
       a false flag at ss_cold.
     - I_TH is 7 uA at tt, paid from the current reserve, and the integrating node was sized again for the
       threshold charge.
       A leak run at ss_cold on a copy of the comparator with four threshold units, as the plan had, stayed quiet
       at nominal but flagged in 3 of 20 mismatch samples. With seven units none of the 20 flags.
     - ``quiet_leak_mc_ss_cold``, a row of the project's own configuration: 20 mismatch samples of the leak bench
       at ss_cold. The planted fault ``tests/faults/threshold_four_units.patch`` fails ``quiet_30`` instead (design
       notes, "Planted faults").

Review of the first cut
-----------------------

The first cut was read block by block and run on the schematic under mismatch at the corners where its rows are
worst and at nine crossings of process, supply and temperature. Figures after the fix come from ``signoff run
signoff/kapwell.toml`` with the conveyor and comparator extracted, unless a recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - 120 fC at ss_hot under 20 mismatch samples: 11 flag later than 5 ns, the worst at 5.79 ns. Q_th is
       72.4 fC there and the latency rises steeply as Q_th nears the strike's charge.
     - Rest point in saturation, faster sink, flag buffer two gates after TRIP, 13 uA cascode tail (the design
       notes' attempts). At ss_hot every sample is within 5 ns. At ss_cold, now the slowest corner, 1 of 20 is
       not.
     - Project rows ``latency_120_mc_ss_hot`` (met) and ``latency_120_mc_ss_cold`` (listed in
       ``signoff/pending`` with its figure).
   * - C2
     - 30 fC at ff_cold under 20 mismatch samples: sample 13 flags. Q_th is 43.7 fC there with about 30% of 3-sigma
       mismatch.
     - The copy's drain error no longer reaches the rest current (rest point), and the cancellation shares one
       diode. At ff_cold no sample flags. At ff_hot, where the swing to the trip point is smallest, 1 of 20 does.
     - Project rows ``quiet_30_mc_ff_cold`` (met) and ``quiet_30_mc_ff_hot`` (listed in ``signoff/pending``).
   * - C3
     - No flag at fs, 1.62 V, 105 C: the cascode amplifier's output sat 90 mV below its common source and the
       cascode loop's DC gain was 7.4 dB.
     - The amplifier's input pair has its bodies on VDDA, which lifts the common source by about 0.2 V.
     - ``make crossed`` (fs_hot_lv), recorded in the design's run records.
   * - C4
     - Input loop margin 42.5 degrees at sf, 1.98 V, -40 C.
     - Weak-inversion sink with a wider booster output diode.
     - ``make crossed`` (sf_cold_hv) and the ``loop_pm`` row at ff_cold.

Review of the architecture change
---------------------------------

The change of rest point and the move of the replica into the conveyor were read by a reviewer who had no part in
them, before the blocks were drawn, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 34 10 28 28

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - The estimated wire loads were deleted from the conveyor and comparator, so the quoted margins were measured
       without them.
     - serious
     - Both blocks are drawn, and LVS refuses a schematic with ideal elements, so their loads come from the
       extracted layout. Every locked row now simulates the extracted blocks.
     - ``signoff/kapwell.toml`` gives both blocks their layout, and ``signoff/conveyor.toml`` and
       ``signoff/comparator.toml`` sign them off.
   * - ICMP's gate area doubled with w=2 l=4 units, a comment called its settling harmless, and the arm bench could
       not see a lagging I_TH.
     - minor
     - The lag was real at ss_cold once the layout was on ICMP, and arming ended in FAIL. The units are back to
       w=1 l=2.
     - ``arm`` row at every corner, and the ``late_strike`` row.
   * - With FLAG taken from QB, PD no longer cleared FLAG inside the latch when TRIP was high.
     - minor
     - The flag buffer is a NOR of QB and PD.
     - ``power`` bench (FLAG low in power-down) and the ``arm`` row.
   * - The plan's standing-current and DC-rejection budgets were not recomputed for the higher rest point (5.5 uA
       asked against 4.8 uA at ss_cold, and about 2.5 uA of rejection against 3 uA).
     - minor
     - The refill fits the settle step with 15 to 25 ns to spare, and the leakage row with mismatch at ss_cold is
       met. The budgets are restated in the datasheet.
     - ``arm`` row at ss_cold and ``quiet_leak_mc_ss_cold``.
   * - A comment put the cascode amplifier's lost headroom on the wrong body tie.
     - minor
     - Comment reworded.
     - ``circuits/conveyor.spice``.

Review of the drawn core
------------------------

The drawn core (conveyor and comparator extracted) was read block by block and run in scratch copies with one extra
deck that steps VMON, adds standing leakage and places a strike. Each case now has a row or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or reason
     - Covered by
   * - D1
     - The well is 2 pF to the deep n-well, so a 30 mV rise of VMON with a 1 ns edge reads as 60 fC and sets FLAG
       at tt and ff_hot. A 30 mV dip of 10 ns flags on its return edge, and a 30 mV fall 3 ns before a 120 fC
       strike delays or blinds it.
     - No filter (E3). The deep n-well is tied to a quiet supply, and the datasheet states the largest quiet step
       at each corner and the latency after a fall.
     - Rows ``vmon_step`` (+15 and -15 mV) and ``vmon_dip`` (-15 mV for 10 ns) at every corner, with 20 samples at
       ff_hot (``vmon_step_mc_ff_hot``, ``vmon_dip_mc_ff_hot``), and ``make vmon`` in the run records.
   * - D2
     - With 2 uA of standing leakage the spare current at the node falls by 2 uA, and 30 fC flags in 5 of 20
       samples at ff_hot.
     - Not fixed. The threshold's drain term holds the spare current, so leakage lowers Q_th (design notes,
       "Threshold as a charge"). A baseline restorer would remove it.
     - Rows ``quiet_30_leak`` (met at every corner) and ``quiet_30_leak_mc_ff_hot`` (listed in
       ``signoff/pending``), and ``latency_120_leak``.
   * - D3
     - 120 fC at 100/400 ps flags 0.26 ns later than at 50/200 ps at ss_cold, and one of 20 samples there flags
       at 5.32 ns.
     - Not fixed. The slow shape spreads the same charge over a longer drain, so more of it is returned by the
       spare current.
     - Rows ``latency_120_slow`` (met at every corner) and ``latency_120_slow_mc_ss_cold`` (listed in
       ``signoff/pending``).
   * - D4
     - The sequencer drove HOLD only in WAIT_BIAS, so when the bias never came it opened the well switch in FAILED
       with no sink and no I_S, and 2 uA of hot leakage took the well to 0.41 to 0.73 V within 1 us.
     - The conveyor's switch drive is a NAND of its PD/HOLD term and BIAS_OK, so the switch closes whenever the
       bias is down, and the sequencer keeps HOLD high in FAILED. The model closes its switch while its BIAS_OK
       is low.
     - Row ``well_held_bias_down`` (bench ``bias_down``: the well stays within 1.3 mV with the bias off, PD and
       HOLD low and 2 uA flowing, at every corner), and the logic bench's ``bias_never_comes`` scenario, which
       checks HOLD high through FAIL.
   * - D5
     - Active current is 67.6 uA at tt nominal, and every current mirrors the bias core, so a third of the parts
       exceed 70 uA.
     - Not fixed. It needs the conveyor's currents cut with its loops retuned (design notes).
     - Row ``idd_active_mc`` (20 samples at tt), listed in ``signoff/pending`` with its figure.
   * - Minor
     - The comparator's trip-current figure comes from a bench with an ideal current into ICMP.
     - The datasheet says so, and gives the circuit's own spare current over the corners from ``make terms``.
     - Datasheet, "Threshold charge".
   * - Minor
     - The design notes' description of the gain stage no longer matched the netlist.
     - The notes now describe the PMOS-heavy inverter that the netlist holds.
     - Design notes, "Comparator, latch and injector".
   * - Minor
     - A flag raised before the strike would pass a latency row as a negative latency.
     - The strike bench prints the latency from the strike's onset, and signoff fails a figure that meets a lone
       maximum only by being negative. A VMON step that flags before the strike was run to show it.
     - The latency rows of ``signoff/kapwell.toml``.
   * - Minor
     - The self-test's 156 to 251 fC test charge cannot prove that Q_th lies below 120 fC.
     - Stated in the datasheet. The self-test proves the chain from well to FLAG, not the threshold.
     - Datasheet, "Arming sequence".

Review of Revision 2
--------------------

The plan's Revision 2 was read by one reviewer by reading and hand calculation, before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or reason
     - Covered by
   * - E1
     - A servo held on the latched FLAG locks a hot wake with 2 uA of new leakage into FAIL.
     - No servo was built, so the case is moot in this design. A die that wakes with 2 uA flowing still has to
       arm.
     - Row ``arm_leak``: READY within 500 ns with 2 uA of standing leakage from power-down release, at ss_cold and
       ff_hot.
   * - E3
     - A filter on the deep n-well drains only C_D/(C_D + C_W) of a strike promptly.
     - No filter. The deep n-well is tied to a quiet supply and the tolerated step is stated.
     - D1's rows and ``make vmon``.
   * - E4
     - Two independent 10% terms in the node term put the low end of the window at 39 fC.
     - Not answered. The measured node term is 11 to 25 fC and leans on temperature (design notes, "Threshold as a
       charge"), and the window is still missed.
     - ``make terms`` and the pending rows ``target_qth_window`` and ``target_qth_mismatch``.
   * - E5
     - A flat I_TH raises the drain term at ss_cold, where tau stays 4.7 to 6.1 ns.
     - Confirmed by measurement: tau is 4.62 ns at ss_cold and 4.85 ns at ss_hot, and I_sp * tau follows the
       well, not the bias. The attempts cut the drain term instead of flattening I_TH, and failed on leakage
       margin at ss_cold.
     - ``make terms`` and the design notes' attempts 4 and 5.

Review of the comparator change
-------------------------------

The comparator of attempts 4 and 5 in the design notes (rest level one resistor drop below VDDA, trip at an NMOS
threshold, five units) was read by a reviewer who had no part in it, by reading and hand calculation, before it
was drawn. The change was not taken, and each finding is one of the reasons.

.. list-table::
   :header-rows: 1
   :widths: 34 10 28 28

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - GAIN is pulled up by one mirror unit (0.6 uA at ss_cold) and a weak PMOS, so 13 fF needs about 3.7 ns
       after IOUT crosses the trip, and 120 fC flags near 7 ns at ss_cold.
     - serious
     - Measured at 5.55 ns. More units at the gain stage cost current the macro does not have.
     - Design notes, attempt 5 (``strike`` at ss_cold on the candidate).
   * - 3-sigma copy and replica errors exceed the 1.2 uA left over 2 uA of leakage at ss_cold.
     - serious
     - Measured: 3 of 20 samples (five units) and 2 of 20 (six units) flag. The rest level also starved the
       replica of I_S of headroom.
     - Design notes, attempts 4 and 5 (``leak`` under mismatch at ss_cold on the candidate).
   * - N follows VDDA at a given process, so a fast die at 1.62 V falls to about 37 fC and a slow die at 1.98 V
       rises to about 72 fC.
     - serious
     - The reason the principle is not pursued. A rest level referenced to a replica of the trip removes VDDA from
       N, but then nothing leans N against D.
     - Design notes, "Threshold as a charge".
   * - The new comparator could not be drawn by the existing script, and the threshold fault no longer applied.
     - serious
     - The change was not taken, so the drawn comparator and its faults stand.
     - ``signoff/comparator.toml`` and the ``[[fault]]`` entries.
   * - The bias block's ICMP sinks lose saturation at 1.62 V under the extra resistor drop.
     - minor
     - Not taken with the change.
     -
   * - 66 uA nominal with 7% sigma leaves about a fifth of parts above 70 uA.
     - minor
     - As D5.
     - ``idd_active_mc``.

Review of Revision 3
--------------------

The plan's Revision 3 (a flat bias and a baseline restorer) was read by one reviewer by reading and hand
calculation, before any of it was built. F1 and F5 cover the flat bias, F2 to F4 the restorer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or reason
     - Covered by
   * - F1
     - The current budget did not close. The blocks drew 67.5 uA at tt, and a restorer and a flat reference's two
       branches would have taken the macro past 70 uA before any mismatch.
     - The flat bias adds no branch and no amplifier, and the armed current at tt fell to 65.9 uA. The budget is
       written line by line in the design notes ("Flat bias", "Current budget"). Nominal plus 2.5 sigma is still
       76.6 uA, so the budget does not close with mismatch, and the cuts it needs are listed there.
     - ``idd_active`` (met), ``idd_active_mc`` (pending), ``make budget``, the latency rows at ss_cold and ss_hot.
   * - F2
     - The restorer cannot settle between HOLD's release and the test charge. The refill takes about 38 ns at
       ss_hot with the copy off, so a servo released by HOLD winds to its clip on an 8 uA error.
     - The restorer is reset to zero correction while FIRE is low (PMOS diodes of ICONV's unit hold VREP on
       ICONV), acquires with FIRE and CLR high (16 to 26 ns) and tracks after (about 210 to 260 ns).
     - ``arm`` and ``arm_mc`` at five corners, ``arm_leak`` at ss_cold and ff_hot, ``arm_lstep`` at five corners.
   * - F3
     - A freeze held by TRIP locks a wake with standing leakage into FAIL, since TRIP wins over CLR and every
       retry repeats it.
     - The freeze is keyed on the clamp's current falling below about 40% of its set value and lasts a fixed
       time (about 50 ns) in which it holds only the tracking, after which the servo runs whatever TRIP and the
       flag do. The clip is asymmetric
       (about 3 uA down, 6 to 10 uA up), and I_TH stays at seven threshold units.
     - ``arm_leak`` at ss_cold and ff_hot, ``arm_lstep``, ``quiet_30_lstep_mc_ff_hot``,
       ``latency_120_lstep_mc_ss_cold``, the recovery rows, and the planted fault
       ``tests/faults/restorer_freeze_inverted.patch``.
   * - F4
     - The Q_th targets did not follow from the levers, and a DC restorer cannot touch the copy's charge-gain
       sigma.
     - No upper Q_th target at ss (the latency binds there). The restorer holds the clamp at 6.5 reference
       units, where it sat on average before, so Q_th keeps its corner values. The charge gain was measured
       with a larger sink and copy and with a ratiometric threshold (design notes, "Baseline restorer").
     - ``latency_120_mc_ss_cold``, ``latency_120_slow_mc_ss_cold``, ``quiet_30_mc_ff_hot``,
       ``quiet_30_leak_mc_ff_hot``, ``model_agree``.
   * - F5
     - A gate-source-over-resistor reference stacks about 1.6 V against 1.62 V at ss_cold, has a zero-current state
       of its own, and a detector on the core alone lets BIAS_OK rise on the core's share of the output current.
     - Not built that way. The core keeps its topology and its resistor is n+ diffusion, whose temperature
       coefficient and corners flatten the multiplier's current by themselves (design notes, "Flat bias"). There is
       no second loop, no second zero-current state and no extra headroom. The outputs are the only branch, units on
       the core's n-gate, and the detector is a degenerated unit on the same gate.
     - ``startup_pd``, ``startup_pd_mc``, ``startup_ramp``, ``bias_flat_iconv``, ``bias_flat_icmp``, ``arm`` and
       ``arm_leak`` at ss_cold.

Review of the baseline restorer
-------------------------------

The restorer's first cut (commit ``26ee691``, schematic) was read before it was drawn by one reviewer who had no
part in it, by reading, hand calculation and scratch runs on the schematic. The findings are below, with what the
design now does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or reason
     - Covered by
   * - G1
     - The reset never reached zero correction at ss_cold or ss_hot. Its NMOS follower pair sat on ICONV, 0.415 V
       above VSSA at ss_cold, with its tail crushed, and VREP started from VDDA, so VREP was still 0.74 to 1.15 V
       above ICONV when FIRE rose. With 2 uA of standing leakage, 2 of 20 samples at ss_cold locked arming into
       FAIL and 9 of the rest flagged 30 fC one clock after READY.
     - While FIRE is low VREP sits on four PMOS diodes of the conveyor's ICONV unit, fed by a copy of four ICONV
       units, and PD parks VREP at VSSA. Parking it at VDDA was tried and left the replica at its five fixed
       units through the settle step, so the node tripped and arming at ss_cold ran past its limit. On the
       extracted core VREP is 4 to 14 mV from ICONV when FIRE rises, except 64 mV above it at ss_cold, which
       the acquisition removes.
     - ``arm``, ``arm_mc``, ``arm_leak``, ``arm_lstep``, ``quiet_late_30`` and the ``late_latency`` rows.
   * - G2
     - When CLR falls after acquisition the amplifier's load mirror gives VREP a kick of 14 to 23 mV, 0.33 to
       0.5 uA less spare current, which tracking removes with its 200 ns time constant. At ff_hot on the
       schematic, 30 fC on 2 uA one clock after READY flagged in 2 of 20 samples.
     - Not removed. The loads were made small (w=1 l=2) to cut it from about 42 mV. Switching the holding
       capacitor instead of the tail needs a buffer that tracks VREP during acquisition, which was not built.
       On the extracted core the node's swing to the trip is larger, and the quiet rows under mismatch at
       ff_hot pass (see the records).
     - ``quiet_late_30`` (30 fC one clock after READY, five corners).
   * - G3
     - The set point hangs on one reference unit, and with the amplifier's offset the clamp's current still has
       7.7% sigma at ff_hot and 10.8% at ss_cold (20 samples, schematic). I_TH is 5.7 uA at ss_cold, under the
       plan's 6 uA.
     - Not changed. The seven threshold units are kept, and the restorer holds the clamp at 6.5 reference units
       rather than raising I_TH, which would cost latency at ss_cold.
     - ``quiet_30_mc_ff_hot``, ``quiet_30_leak_mc_ff_hot``, ``quiet_leak_mc_ss_cold``. Listed in
       ``signoff/pending`` as ``target_restorer_setpoint``.
   * - G4
     - The clamp's drain now sits on the sense diode, about 0.84 V up, so its short channel raises IOUT's rest
       by 60 to 100 mV and leaves only 0.23 to 0.25 V across the threshold and replica units at ss_cold. The
       worst 120 fC latency at 100/400 ps at ss_cold moved 0.15 ns later on the schematic.
     - Not changed. The latency rows under mismatch at ss_cold are run on the extracted core.
     - ``latency_120_mc_ss_cold``, ``latency_120_slow_mc_ss_cold``, ``latency_120_lstep_mc_ss_cold``.
   * - G5
     - The first floor detector mirrored the sense diodes, whose 0.5 pF delayed FALL by 34 to 42 ns, and its
       freeze lasted 27 to 32 ns.
     - The floor detector now has its own small clamp beside the main one, and the timer's capacitor is twice as
       long. FALL rises 3 to 4 ns after the clamp stops, and a held step freezes the servo for 49 to 60 ns
       (schematic).
     - The recovery rows and the model bench's freeze run.
   * - G6
     - The lower clip of 2.85 uA at ss_cold is just under the plan's bound, and the first cut's upper clip was
       short of the largest error plus 2 uA.
     - With seven limiter units the servoed units give 0 to 8.7 uA at ss_cold and 0 to 12.9 uA at ff_hot
       (schematic), so the correction spans about -2.8 to +5.9 uA at ss_cold.
     - The model bench's clip runs.
   * - G7
     - Power-down current at ff_hot rose to 1.03 uA from 0.95 uA, because three minimum-length PMOS of the
       restorer's logic sit with their outputs low.
     - The two PMOS still in that state are l=0.5.
     - ``idd_pd``.
   * - G8
     - Every strike, leak and quiet row starts from the operating point at the tracking balance, so the reset and
       the kick are invisible to them.
     - Rows on the arm bench start where the die does: a leakage step 20 ns after READY and 30 fC one clock
       after READY, at five corners.
     - ``arm_lstep``, ``quiet_late_30``.

Runs on the drawn restorer
--------------------------

Runs on the extracted core after the restorer was drawn found three more faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or reason
     - Covered by
   * - G9
     - Drawn, the reset left VREP 0.43 V short at ss_hot, and 120 fC one clock after READY flagged after
       5.65 ns.
     - Diodes of ICONV's unit reset VREP, and the set point joins the sense diodes until FIRE rises.
     - ``late_latency`` rows.
   * - G10
     - 120 fC at 100/400 ps, mismatch at ss_hot: dies of other seed sets flag after 5.01 to 5.06 ns.
     - Gain PMOS l=0.22, stronger TRIP, flag buffer turned over: 3-sigma 4.87 ns over 160 samples. Pending.
     - ``latency_120_slow_mc_ss_hot``, ``late_latency_120_slow_mc_ss_hot``.
   * - G11
     - 30 fC one clock after READY on 2 uA at ff_hot flagged on a die of another seed set: a late freeze took the
       whole acquisition.
     - The freeze holds only the tracking.
     - ``quiet_late_30_leak_mc_ff_hot``.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - A threshold unit drawn as a dummy on VDDA instead of on IOUT lowers I_TH by one seventh and still looks like a
       regular array.
     - Checked by LVS.
     - Planted fault ``tests/faults/comparator_threshold_drain.patch`` in ``signoff/comparator.toml``, which LVS
       must fail.
