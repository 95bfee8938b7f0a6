# RAWL

RAWL is an output-impedance calibration macro for the 1.8 V memory interface on SKY130. It sets
the 6-bit pull-up and pull-down codes of the interface drivers against one off-chip 240 ohm
resistor from ZQ to VSS, and runs from OVDD (1.62 V to 1.98 V, -20 C to 85 C).

A PMOS replica (A) is searched against the resistor, MSB first and two clock cycles a bit, with
ZQ compared to OVDD/2 from a poly ladder. A copy of the pull-up (B), set to the code just found,
then pulls against the NMOS replica (C), and the same search sets the pull-down code. Only one
480 ohm path conducts at a time. Each replica is an always-on main device, six binary legs of
equal fingers and a half-unit finger that is off during the search and on in the copy and the
drivers, which centres the quantisation error. Both codes change together on one clock edge when
DONE rises, and only when both searches ended in range.

```
        OVDD                     OVDD            OVDD
         |                        |               |
   +-----+------+          +------+------+  +-----+------+
   | preplica A |          | preplica B  |  |   ladder   |--- vref ---+
   +-----+------+          +------+------+  +------------+            |
         | ZQ (pad)               | npd                                |
 240 ohm-+                 +------+------+                             |
 off chip|                 | nreplica C  |                             |
        VSS                +------+------+                             |
         |                        |                                    |
         +------ sense gates -----+---- vsen ----> comparator <--------+
                                                        | cmp
     CLK, RST_N, START ---> rawl_fsm (SAR, 2 cycles a bit) <--+
                              | replica enables, sense selects, cmp_en
                              +--> CODE_PU[5:0], CODE_PD[5:0], DONE, ALARM
```

## Results

Schematic figures from the CI run (`.ci/run`, `signoff run signoff/rawl.toml`) of commit 2ef1d4f
on a clean clone, over the corners tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C),
ff_cold (1.98 V, -20 C) and ss_cold (1.62 V, -20 C), and 10 mismatch samples at tt. No block is
drawn yet, so no figure is extracted.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Pull-up error | within 7% (stretch 5%) | -1.13% to +0.61% | ff_cold |
| Pull-down error | within 14% (stretch 10%) | -1.87% to +0.21% | ff_cold |
| Pull-up error, 10 mismatch samples | within 7% | -0.83% to +0.39% | tt |
| Pull-down error, 10 mismatch samples | within 14% | -0.32% to -0.05% | tt |
| Replica steps that do not fall, 64 codes, both cells | 0 | 0 | every corner |
| Replica step at 240 ohm | at most 5% | 1.62% to 3.01% | ff_cold |
| Main device alone, stronger cell | at least 264 ohm | 280.8 ohm | ff_cold |
| Code 63 with the half finger off, weaker cell | at most 216 ohm | 203.7 ohm | ss_cold |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | -5.04 mV to +4.03 mV | tt, 1.62 V |
| Comparator delay at 1 mV overdrive | at most 10 ns | 0.81 ns to 1.84 ns | ss_hot |
| Clock edges from START to DONE | at most 48 | 37 | every corner |
| Average OVDD current during calibration | at most 8 mA | 3.08 mA | tt |
| Calibrated (codes updated once, in 1 to 62, no ALARM) | 1 | 1 | every corner |

The codes found (`make calibrate CORNER=...` at commit 97c7832) are 16 and 20 at tt, 32 and 49 at ss_hot, 5 and 5 at ff_cold, and 48 and 27 at
ss_cold. The idle OVDD current after DONE with the clock running (idd_idle_ua, same CI run) is
0.003 uA to 0.037 uA.
The rows of the real-number model, the state machine's logic bench and its OpenROAD flow are not
built yet and stand in `signoff/pending`, with the drawn comparator and ladder.

## Interface

| Pin | Direction | Function |
|---|---|---|
| OVDD, VSS | supply | 1.62 V to 1.98 V |
| ZQ | analog | pad to the 240 ohm, 1% reference to VSS |
| CLK | in | 10 MHz; gated inside after DONE, only the START synchroniser runs |
| RST_N | in | asynchronous reset, released through two flip-flops; codes 100000, DONE and ALARM low |
| START | in | a synchronised rising edge begins one run and clears DONE and ALARM |
| CODE_PU[5:0], CODE_PD[5:0] | out | driver codes, changed together on the edge that raises DONE |
| DONE | out | rises after every run, with ALARM valid on the same edge |
| ALARM | out | a search ended at code 0 still too strong or at code 63 still too weak; both codes kept |

START must be given while the interface idles. The host raises START and waits for the rising
edge of DONE. START held high after a run never starts another one, and an edge during a run is
ignored. A run takes 36 clock periods from the first edge that samples START. After an
out-of-range pull-up search the pull-down search is skipped and DONE rises after 21 periods
(both counts from the state machine testbench in Icarus, `make test`).

## Use

```
make calibrate     # one calibration at tt: codes, pull-up and pull-down errors
make check         # builds from source, runs the sign-off and the tests, prints signoff/pending
```

`make replica`, `make offset` and `make calibrate CORNER=ss_hot` run one bench at one corner.
`make zq-open` runs the calibration with ZQ left open and records it in
`doc/runs/zq_open_tt.txt`.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | the state machine in d_cosim and its testbench |
| SKY130 (sky130A) under `$PDK_ROOT` | device models |
| Python 3 with pytest | the calibrate bench's digital figures and the tests |

## Contents

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block: `rawl_preplica`, `rawl_nreplica`, `rawl_sense`, `rawl_ladder`, `rawl_comparator`, and the top `rawl_analog` with its wire estimates |
| `rtl/` | `rawl_fsm.sv`, the state machine, and `rawl_cosim.sv`, its d_cosim wrapper |
| `bench/` | the calibrate, replica and offset decks, and `calibrate_post.py` for the calibrate bench's digital figures |
| `signoff/` | `rawl.toml`, the locked `rawl.limits.toml`, and `pending` |
| `tests/` | the state machine's testbench, tests of `calibrate_post.py`, cases and planted faults |
| `doc/` | the design review, the failure log and recorded runs |
