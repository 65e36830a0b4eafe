kapwell
=======

kapwell is a single-event transient detector macro for a SKY130 satellite telemetry transceiver. A current-mode
bulk built-in current sensor holds the isolated p-well (in deep n-well) under the frequency synthesizer's divider
and VCO bias near ground, and raises FLAG within 5 ns of any strike of 120 fC or more, so that baseband can drop
the burst and re-lock. It ignores 30 fC and 2 uA of well leakage, grounds the well in power-down, and re-arms
within 500 ns of wake-up through a sequencer that tests the chain with an on-chip charge.

Block diagram
-------------

```
 VMON (deep n-well)                                      VDDA
   |  monitored well, about 2 pF                           |
 WELL o---+------------------+                    +----------------+
   |      |                  |                    |      bias      |--> BIAS_OK
   | +----------+   +-----------------+           | beta multiplier|
   | | injector |   |    conveyor     |           | start-up, PD   |
   | | MIM step |   | sink, booster,  |<--ICONV---+----------------+
   | +----------+   | I_S and replica,|                  | ICMP
   |    ^ FIRE      | 1:1 copy with   |                  v
   |                | regulated       |  IOUT   +----------------+  TRIP  +------------+
   |                | cascode, switch |-------->|   comparator   |------->| flag_latch |--> FLAG
   |                |                 |<--VREP--| I_TH, clamp,   |        | set-domin. |
   |                +-----------------+         | gain stage,    |        +------------+
   |                   ^ PD, HOLD, BIAS_OK      | restorer       |          ^ CLR, CLEAR, PD
   |                                            +----------------+
   |                                               ^ FIRE, CLR, PD

 sequencer (SystemVerilog, CLK 50 MHz): RST_N, PD, BIAS_OK, FLAG -> HOLD, FIRE, CLR, READY, FAIL
```

A strike pushes its charge onto the well capacitance first. The conveyor's booster then drives a grounded-source
sink that drains the charge back to the rest point (about 82 mV at tt, where the sink is saturated), and a copy of
the sink, whose drain a regulated cascode holds at the well's potential, carries the same current out of the
comparator's integrating node. A replica of the standing current, on the same diode as the standing current
itself, feeds that node back, so only the drained current is left. The threshold current pulls the node up, so it
falls through the gain stage's trip point only when the drained charge exceeds the threshold charge, and the latch
holds FLAG.

A baseline restorer in the comparator holds the clamp's current, and so the spare current, at a set value by
moving the gate (VREP) of half of the replica's units. The conveyor's own DC error and any standing well leakage
then stay out of the threshold. It is reset to zero correction while FIRE is low, acquires fast while CLR is high
after the test charge and tracks slowly after that, and a strike that takes the clamp's current freezes its
tracking for a fixed time.

The bias is a beta multiplier whose resistor is n+ diffusion. Its temperature coefficient cancels the
multiplier's own, so the currents it gives the conveyor and the comparator stay within 15% of their typical value
at every corner, and the slow corners keep the speed that the latency needs.

Results
-------

Figures printed by `signoff run signoff/kapwell.toml` at commit `d74c501`, with
the conveyor and comparator simulated from their extracted layouts and the bias, latch and injector from their
schematics. Model rows use the Verilog-A model with the parameters read from those blocks at the same corner.
Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot
(1.98 V, 105 C). Mismatch is 20 fixed-seed samples, at tt unless the row names another corner. Strikes are
50/200 ps unless the row names 100/400 ps. FLAG drives one sky130_fd_sc_hd__buf_1 input and 20 fF of route.

| Row | Limit | Worst (where) | Range | Status |
|---|---|---|---|---|
| 120 fC strike sets the flag (tt, every corner, 20 mismatch samples) | flag 1 | 1 | 1 at every run | met |
| Flag latency, 120 fC | at most 5 ns | 4.06 ns (ss_hot) | 2.11 to 4.06 ns | met |
| Flag latency, 120 fC, mismatch at tt | at most 5 ns | 3.17 ns (sample 18) | 2.71 to 3.17 ns | met |
| Flag latency, 120 fC, mismatch at ss_hot | at most 5 ns | 4.44 ns (sample 18) | 3.73 to 4.44 ns | met |
| Flag latency, 120 fC, mismatch at ss_cold | at most 5 ns | 4.25 ns (sample 18) | 3.34 to 4.25 ns | met |
| Flag latency, 120 fC 100/400 ps | at most 5 ns | 4.32 ns (ss_hot) | 2.32 to 4.32 ns | met |
| Flag latency, 120 fC 100/400 ps, mismatch at ss_hot | at most 5 ns | 4.69 ns (sample 18) | 3.98 to 4.69 ns | met on the row's 20 samples; a die of another fixed-seed set flags after 5.04 ns, pending |
| Flag latency, 120 fC 100/400 ps, mismatch at ss_cold | at most 5 ns | 4.53 ns (sample 18) | 3.59 to 4.53 ns | met |
| Flag latency, 120 fC on 2 uA of standing leakage | at most 5 ns | 3.94 ns (ss_hot) | 2.05 to 3.94 ns | met |
| Flag latency, published 50/200 ps pulses (300, 525 fC) | at most 5 ns | 2.58 ns (ss_hot, 300 fC) | 1.25 to 2.58 ns | met |
| Flag latency, published 100/400 ps pulses (501 to 1200 fC) | at most 5 ns | 2.32 ns (ss_hot, 501 fC) | 1.14 to 2.32 ns | met |
| No flag from 30 fC (every corner, mismatch at tt and ff_cold) | flag 0 | 0 | 0 at every run | met |
| No flag from 30 fC, mismatch at ff_hot | flag 0 | 0 | 0 of 20 flag | met |
| No flag from 30 fC on 2 uA of standing leakage (every corner) | flag 0 | 0 | 0 at every corner | met |
| No flag from 30 fC on 2 uA of standing leakage, mismatch at ff_hot | flag 0 | 0 | 0 of 20 flag | met |
| No flag from 2 uA over 2 us (every corner, mismatch at tt and ss_cold) | flag 0 | 0 | 0 at every run | met |
| No flag from VMON steps of +15 and -15 mV and a 15 mV dip of 10 ns (every corner, mismatch at ff_hot) | flag 0 | 0 | 0 at every run | met |
| Well at rest (every corner, mismatch at tt) | within 150 mV | 96.3 mV (ss_hot) | 67.7 to 96.3 mV | met |
| Well rise, 120 fC | at most 300 mV | 61.6 mV (ff_cold) | 39.7 to 61.6 mV | met |
| Well held by the switch with the bias down and 2 uA flowing | at most 50 mV | 1.21 mV (ss_hot) | 0.52 to 1.21 mV | met |
| READY after power-down release, sequencer co-simulated | at most 500 ns | 425 ns (ss_hot) | 365 to 425 ns | met |
| READY with 2 uA of standing leakage (ss_cold, ff_hot) | at most 500 ns | 385 ns | 385 ns at both | met |
| Late 120 fC strike one clock after READY sets the flag | flag 1 | 1 | 1 at every corner | met |
| Flag latency, 120 fC one clock after READY | at most 5 ns | 4.01 ns (ss_hot) | 2.06 to 4.01 ns | met |
| Flag latency, 120 fC 100/400 ps one clock after READY | at most 5 ns | 4.27 ns (ss_hot) | 2.29 to 4.27 ns | met |
| Flag latency, 120 fC one clock after READY, mismatch at ss_hot | at most 5 ns | 4.38 ns (sample 18) | 3.69 to 4.38 ns | met |
| Flag latency, 120 fC 100/400 ps one clock after READY, mismatch at ss_hot | at most 5 ns | 4.65 ns (sample 18) | 3.94 to 4.65 ns | met |
| 30 fC one clock after READY, from the state arming leaves | flag 0 | 0 | 0 at every corner | met |
| 30 fC one clock after READY on 2 uA of standing leakage, mismatch at ff_hot | flag 0 | 0 | 0 of 20 flag | met |
| 2 uA leakage step 20 ns after READY | flag 0 | 0 | 0 at every corner | met |
| 30 fC 50 ns after a 2 uA leakage step, mismatch at ff_hot | flag 0 | 0 | 0 of 20 flag | met |
| 120 fC 50 ns after a 2 uA leakage step, mismatch at ss_cold | at most 5 ns | 3.76 ns (sample 18) | 3.05 to 3.76 ns | met |
| 30 fC 100 ns after a 1200 fC strike, CLEAR 60 ns after it | flag 0 | 0 | 0 at every corner | met |
| 120 fC 100 ns after a 1200 fC strike, CLEAR 60 ns after it | at most 5 ns | 4.08 ns (ss_hot) | 2.10 to 4.08 ns | met |
| Active supply current, armed, tt, 1.8 V, 27 C: the macro's VDDA current | at most 70 uA | 67.2 uA | | met |
| Active supply current, armed, 20 mismatch samples at tt: the macro's VDDA current | at most 70 uA | 73.6 uA (sample 1) | 59.9 to 73.6 uA, 5 of 20 over | missed, pending |
| Power-down current, ff_hot, 1.98 V, 105 C: the macro's VDDA current | at most 2 uA | 0.97 uA | | met |
| Input loop phase margin, 0 and 2 uA leakage | at least 45 deg | 53.7 deg (ff_hot, 2 uA) | 53.7 to 69.0 deg | met |
| Cascode loop phase margin, 0 and 2 uA leakage | at least 45 deg | 54.3 deg (ff_cold) | 54.3 to 62.1 deg | met |
| Bias start on PD release and on a supply ramp | started 1 | 1 | 1 at every run | met |
| Bias outputs within 15% of their tt 1.97 uA (ICONV, ICMP) | 1.67 to 2.26 uA | 1.71 uA (ICMP, ss_cold) | 1.81 to 2.09 uA ICONV, 1.71 to 2.19 uA ICMP | met |
| Stretch: flag within 2 ns | at most 2 ns | 4.06 ns (ss_hot) | | missed, gates nothing |
| Stretch: 60 fC detected at every corner | flag 1 | 0 (tt, ss_cold, ss_hot) | flags at ff_cold and ff_hot | missed, gates nothing |
| Conveyor, drawn (`signoff run signoff/conveyor.toml`) | DRC, LVS | clean, matched | 3742 um2 | met |
| Comparator, drawn (`signoff run signoff/comparator.toml`) | DRC, LVS | clean, matched | 9936 um2 | met |
| Threshold charge, model against extracted core | within 20% | 4.53% (ff_hot) | 1.30 to 4.53% | met |
| Published pulses the model misses | 0 | 0 | 0 at every corner | met |
| Errors in the 201 us sleep-wake record, model | 0 | 0 | 0 at every corner | met |
| Sequencer bench around the model, failed checks | 0 | 0 | 11 of 11 scenarios pass | met |
| Unknown outputs after reset, Icarus | 0 | 0 | four reset cases | met |
| Sequencer flow, sky130hd at 50 MHz: route violations | 0 | 0 | | met |
| Sequencer flow: setup and hold slack, slow and fast, 5% derate | at least 0 | 0.23 ns (hold, fast) | 0.23 to 15.01 ns | met |
| Planted faults caught | every one | 3 of 5 | caught: the comparator's layout (LVS), half the replica, the sequencer's stale check; missed: four threshold units, the restorer's inverted freeze | missed, pending |

The supply-current rows are the current that the macro draws from VDDA. The sequencer runs on the logic supply,
and its own current there is in neither figure and has not been measured.

The threshold charge, the crossings of process, supply and temperature, and the design targets that are missed
are in `doc/datasheet.rst` and `doc/records.rst`. Rows that are not met, and parts not built yet, are listed with
their reasons in `signoff/pending`, which CI prints.

Set-up and use
--------------

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE and the Icarus co-simulation library,
Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, OpenROAD-flow-scripts at `$FLOW_HOME` with its own OpenROAD and
Yosys, Python 3 with the `klayout` module, and the sky130A kit at `$PDK_ROOT`. All of them are on the project's
machine image, and `.ci/run` checks them and installs the Python packages.

| command | what it does |
|---|---|
| `make sim` | builds the sequencer and both layouts, runs one 120 fC strike at tt and prints flag and latency |
| `make check` | runs the tests and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the conveyor and comparator into `build/layout/` |
| `make model` | compiles the Verilog-A model into `build/model/kapwell.osdi` |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow on sky130hd, in `build/flow/` |
| `make qth CORNER=tt` | threshold charge at a corner by bisection over strike charge |
| `make qth-samples CORNER=tt` | threshold charge of each of the 20 mismatch samples |
| `make crossed` | the benches at ten crossings of process, supply, temperature and passives, outside CI, written to `doc/crossed.rst` |
| `make terms` | threshold charge split into its drain and node terms at the five corners, written to `doc/threshold_terms.rst` |
| `make vmon` | largest quiet VMON step up and down, and 120 fC latency after a 15 mV fall, at the five corners |
| `make well-cap` | well capacitance at the five corners |
| `make copy-ratio` | copy ratio against well voltage at ss_cold and ff_hot |
| `make loop-peak` | loop margins at a standing current equal to the 120 fC peak sink current |
| `make budget` | armed current block by block and stage by stage at the five corners |
| `make bias-out` | the bias outputs into their next stages' diodes at the five corners |
| `make mismatch` | spread of Q_th and the 120 fC latency by matched group at ss_cold and ff_hot, written to `doc/mismatch.rst` |
| `make net-current` | the conveyor's net current into a held IOUT and its charge gain, written to `doc/net_current.rst` |
| `make plots` | datasheet curves in `doc/`, from the model bench at five corners and from the extracted core |

On a fresh machine, `bash .ci/run` installs what the project uses and passes the tests, and `make sim` runs the
main job.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

Files
-----

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `kapwell` |
| `rtl/sequencer.sv` | arming sequencer |
| `model/kapwell.va` | Verilog-A model of the macro |
| `flow/` | the sequencer's flow settings, constraints and the script that runs the flow and reads its slack |
| `bench/` | ngspice benches, the well fixture and the recorded runs |
| `layout/` | klayout.db scripts of the conveyor and comparator, their device library and a GDS renderer |
| `kapwell/measure.py` | latency and threshold charge by bisection |
| `kapwell/crossed.py` | runs the benches at the crossed corners in scratch copies of the project and writes their table |
| `kapwell/terms.py` | the threshold's terms at one corner (spare current, drain time, node capacitance, rest and trip levels) and their table |
| `kapwell/mismatch.py` | mismatch by matched group in scratch copies with the other devices silenced |
| `kapwell/net_current.py` | runner and table of the held-IOUT bench |
| `kapwell/vmon.py` | VMON step tolerance by bisection and strike latency after a fall, at every corner |
| `kapwell/loop_bench.py` | loop bench, which opens the conveyor's two loops in the netlist that signoff supplies |
| `kapwell/model_bench.py` | model bench: parameters from block runs, Q_th on transistors and model, long records |
| `kapwell/logic_bench.py` | sequencer bench around the model with d_cosim, and the Icarus reset test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, recorded runs and layout plots |
| `tests/` | tests of the measurement and bench code, and planted faults in `tests/faults/` |
