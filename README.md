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
   | +----------+   | I_S source,     |                  | ICMP
   |    ^ FIRE      | 1:1 copy with   |                  v
   |                | regulated       |  IOUT   +----------------+  TRIP  +------------+
   |                | cascode, switch |-------->|   comparator   |------->| flag_latch |--> FLAG
   |                +-----------------+         | I_TH, replica, |        | set-domin. |
   |                   ^ PD, HOLD               | C_INT, gain    |        +------------+
   |                                            +----------------+          ^ CLR, CLEAR, PD

 sequencer (SystemVerilog, CLK 50 MHz): RST_N, PD, BIAS_OK, FLAG -> HOLD, FIRE, CLR, READY, FAIL
```

A strike pushes its charge onto the well capacitance first. The conveyor's booster then drives a grounded-source
sink that drains the charge back to the rest point (about 49 mV at tt), and a copy of the sink, whose drain a
regulated cascode holds at the well's potential, carries the same current out of the comparator's integrating
node. That node is pulled up by the threshold current and a replica of the standing current, so it falls through
the gain stage's trip point only when the drained charge exceeds the threshold charge, and the latch holds FLAG.

Results
-------

Figures from the schematic (transistors with estimated wire loads), printed by `signoff run signoff/kapwell.toml`
at commit `1adecd1`. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold
(1.98 V, -40 C) and ff_hot (1.98 V, 105 C); mismatch is 20 fixed-seed samples at tt.

| Row | Limit | Worst (where) | Range | Status |
|---|---|---|---|---|
| 120 fC strike sets the flag (tt, every corner, 20 mismatch samples) | flag 1 | 1 | 1 at every run | met |
| Flag latency, 120 fC 50/200 ps | at most 5 ns | 4.93 ns (ss_hot) | 2.47 to 4.93 ns, 3.46 ns at tt | met |
| Flag latency, 120 fC, mismatch at tt | at most 5 ns | 3.80 ns | 3.11 to 3.80 ns | met |
| Flag latency, published 50/200 ps pulses (300, 525 fC) | at most 5 ns | 3.29 ns (ss_hot, 300 fC) | 1.50 to 3.29 ns | met |
| Flag latency, published 100/400 ps pulses (501 to 1200 fC) | at most 5 ns | 2.97 ns (ss_hot, 501 fC) | 1.30 to 2.97 ns | met |
| No flag from 30 fC (every corner, 20 mismatch samples) | flag 0 | 0 | 0 at every run | met |
| No flag from 2 uA over 2 us (every corner, mismatch at tt and ss_cold) | flag 0 | 0 | 0 at every run | met |
| Well at rest (every corner, mismatch at tt) | within 150 mV | 64.6 mV (ff_hot) | 37.6 to 64.6 mV | met |
| Well rise, 120 fC | at most 300 mV | 63.9 mV (ff_cold) | 40.7 to 63.9 mV | met |
| READY after power-down release, sequencer co-simulated | at most 500 ns | 405 ns (ss_hot) | 345 to 405 ns, 365 ns at tt | met |
| Late 120 fC strike one clock after READY sets the flag | flag 1 | 1 | 1 at every run | met |
| Active supply current, tt, 1.8 V, 27 C | at most 70 uA | 59.8 uA | | met |
| Power-down current, ff_hot, 1.98 V, 105 C | at most 2 uA | 0.91 uA | | met |
| Input loop phase margin, 0 and 2 uA leakage | at least 45 deg | 45.7 deg (ff_cold) | 45.7 to 64.7 deg | met |
| Cascode loop phase margin, 0 and 2 uA leakage | at least 45 deg | 58.3 deg (ff_cold) | 58.3 to 67.0 deg | met |
| Bias start on PD release and on a supply ramp | started 1 | 1 | 1 at every run | met |
| Stretch: flag within 2 ns | at most 2 ns | 4.93 ns (ss_hot) | | missed, gates nothing |
| Stretch: 60 fC detected at every corner | flag 1 | 0 (ss_hot) | flagged at one corner of five | missed, gates nothing |
| Threshold charge, 50/200 ps (`make qth` at each corner) | | 53.6 fC at tt | 43.7 (ff_cold) to 72.4 fC (ss_hot) | |
| Model, logic bench, reset test, flow | | | | not built yet, pending |

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints.

Set-up and use
--------------

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE and the Icarus co-simulation library,
Icarus Verilog, Python 3 and the sky130A kit at `$PDK_ROOT`. All of them are on the project's machine image.

| command | what it does |
|---|---|
| `make sim` | builds the sequencer and runs the 120 fC strike at tt; prints flag and latency |
| `make check` | runs the tests and `signoff run` on every configuration in `signoff/` |
| `make qth` | threshold charge at tt by bisection over strike charge |
| `make well-cap` | well capacitance at the five corners |
| `make copy-ratio` | copy ratio against well voltage at ss_cold and ff_hot |
| `make loop-peak` | loop margins at a standing current equal to the 120 fC peak sink current |
| `make plots` | datasheet curves in `doc/` |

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
| `bench/` | ngspice benches, the well fixture and the recorded runs |
| `kapwell/measure.py` | latency and threshold charge by bisection |
| `kapwell/loop_bench.py` | loop bench, which opens the conveyor's two loops in the netlist that signoff supplies |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and recorded runs |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
