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
DONE rises, and only when both searches ended in range. Between full calibrations, short
calibrations in windows that the memory controller grants keep the codes tracking temperature
and supply, one step at a time.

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
     CLK, RST_N, START,                                 |
     TRACK, SHORT_START,  ---> rawl_fsm (SAR, 2 cycles a bit,
     INTERVAL, UPD_ACK          one-step tracking) <----+
                              | replica enables, sense selects, cmp_en
                              +--> CODE_PU[5:0], CODE_PD[5:0], DONE, ALARM,
                                   UPD_REQ, BUSY, SAT
```

## Results

Figures from `signoff run signoff/rawl.toml --only spec` at commit 8654813 and `signoff run` of
`signoff/core.toml` and `signoff/crossing.toml` at commit d5d0df1, which hold the analog circuits
of this release, and for the tracking mode and the larger state machine from the runs that each
row names, over the corners tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-20 C) and ss_cold (1.62 V, -20 C), with fixed-seed mismatch at tt. All five analog cells are
drawn and simulated extracted (capacitance only). Those runs joined them by a schematic with
estimated wire loads. The analog top that joins them, rawl_analog, is now drawn too, and the rows
marked "top" come from the whole extracted macro, routes included. `doc/datasheet.rst` gives
every row with its source and the figures at each corner.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Pull-up error | within 7% (stretch 5%) | -1.13% to +0.61% | ff_cold |
| Pull-down error | within 14% (stretch 10%) | -1.87% to +0.21% | ff_cold |
| Pull-up error, 10 mismatch samples | within 7% | -0.83% to +0.21% | tt |
| Pull-down error, 10 mismatch samples | within 14% | -2.45% to -0.01% | tt |
| Replica steps that do not fall, 64 codes, both cells | 0 | 0, also in 30 mismatch samples at each corner | every corner |
| Replica step at 240 ohm | at most 5% | 1.62% to 3.01% | ff_cold |
| Main device alone, stronger cell | at least 264 ohm | 282.1 ohm | ff, 85 C, 1.98 V |
| Code 63 with the half finger off, weaker cell | at most 216 ohm | 208.2 ohm | ss_cold |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | -5.56 mV to +5.17 mV | 0.81 V common mode |
| Comparator delay at 1 mV overdrive | at most 10 ns | 1.29 ns to 2.97 ns | ss_hot |
| Ladder vref against OVDD/2 | within 0.2% | -0.018% to +0.008% | ss_cold |
| Ladder vref, 3 sigma about the mean, 30 samples | within 0.2% | -0.131% to +0.148% | tt |
| Sense gate on-resistance at OVDD/2 | at most 50 kohm | 0.28 kohm to 2.93 kohm | ss_cold |
| Clock edges from START to DONE | at most 48 | 37 | every corner |
| Average OVDD current during calibration | at most 8 mA | 3.07 mA | tt |
| OVDD current before START | at most 1 uA | 0.0005 uA to 0.024 uA, and 0.86 uA at ff, 85 C, 1.98 V | the crossing |
| Sense residue at the deciding strobe | at most 0.1 mV | 0.0010 mV | ss_hot |
| Calibrated (codes updated once, in 1 to 62, no ALARM) | 1 | 1 | every corner |
| Model codes against transistor codes | within 1 LSB | 0 LSB | every corner |
| Model calibrations with ALARM, or ending at code 0 or 63, 216 to 264 ohm | 0 | 0 | every corner and the crossing |
| Clock edges of one short calibration, grant to code update (track bench, extracted, at 9b4765f) | at most 16 | 15 | every corner |
| Tracked codes after a +2.5% reference step against a full calibration's (track bench, extracted, at 9b4765f) | within 1 LSB | 0 LSB | every corner |
| Comparator reference change across a short calibration's deciding strobes (track bench, extracted, in `.ci/run` at 5d29794) | at most 100 uV | 1.7 uV to 9.0 uV | ss_hot |
| Model drift record, -20 C to 85 C and back: pull-up, pull-down error after each short calibration (`make model-parameters` at 071d28e) | at most 1 LSB | 0 LSB; 0 LSB | every corner |
| Model drift record, short calibrations with ALARM | 0 | 0 | every corner |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | |
| Top: pull-up error, whole extracted rawl_analog (`signoff sim signoff/core.toml calibrate` at 071d28e) | within 7% | -1.13% to +0.61%, equal to the leaf cells' | ff_cold |
| Top: pull-down error, whole extracted rawl_analog (same run) | within 14% | -1.87% to +0.21%, equal to the leaf cells' | ff_cold |
| Top: drawn straps' shift of the pull-up and pull-down balance (`signoff sim signoff/core.toml straps` at 071d28e) | within 0.2% | -0.0033% to -0.0017% | ss_hot |
| Routed state machine, worst slack with 5% derate (`make flow` at 071d28e) | at least 0 | 0.904 ns slow, 0.264 ns fast (hold) | fast |
| Routing DRC, unrouted nets, antenna violations | 0 | 0 | |

The codes found are 18 and 20 at tt, 34 and 49 at ss_hot, 7 and 5 at ff_cold, and 50 and 27 at
ss_cold, and the real-number model finds the same codes at every corner. Over 216 to 264 ohm no
code is 0 or 63, so a one-step update always has a step left. The five drawn cells total
9940 um^2, every one clean in KLayout's and Magic's DRC and matched in LVS, and the replicas'
shared straps are 0.35 to 0.38 ohm from the farthest finger to the pin. rawl_analog places the
five cells in 145.5 um x 134.0 um (19,497 um^2), clean in KLayout's and Magic's DRC, matched in
LVS with its three metal4 strap resistors, with a LEF abstract written by Magic (`signoff run
signoff/core.toml` in `.ci/run` at fe5ae35). On the extracted top the straps are 5.7 mohm to ZQ
and 7.0 mohm each side of npd at tt (`signoff sim signoff/core.toml straps` at 071d28e). Its 26 logic pins sit on its bottom edge in rawl_fsm's port
order at 0.46 um, and the flow puts the state machine's on its top edge in the same order. The
routed state machine (`make flow` at 071d28e) is 741 cells in a core of 11962 um^2 and, with its
clocks gated, draws 3.41 uA in idle with TRACK low and 7.15 uA with TRACK high between short
calibrations, more than the plan's estimate of under 4 uA, which left out the two synchronisers
and the tracking mode's clock tree. A route of 2 ohm between the ZQ pin and the pad moves the
balance by +0.83% and a ground offset of 10 mV by -1.2% at 1.62 V (by hand), so the datasheet
asks for at most 0.5 ohm and a VSS strap of the macro's own. On the extracted top, 2 ohm moved
both codes one step at tt, 10 mV moved none at ss_hot and 20 mV moved both by one (`make
zq-route` and `make ground-offset` at fbd28d8). Off the locked corners,
`make crossings` runs the replica, offset and calibrate benches at eight crossings
(`doc/runs/crossings.rst`), and `signoff/crossing.toml` keeps the fast, hot, high-supply crossing
in CI.

![The drawn analog top, rawl_analog](doc/top.png)

## Interface

| Pin | Direction | Function |
|---|---|---|
| OVDD, VSS | supply | 1.62 V to 1.98 V |
| ZQ | analog | pad to the 240 ohm, 1% reference to VSS |
| CLK | in | 10 MHz; gated inside after DONE, so that only the reset and START synchronisers run |
| RST_N | in | asynchronous reset, released through two flip-flops; codes 100000, DONE and ALARM low |
| START | in | a synchronised rising edge begins one full calibration and clears DONE and ALARM |
| TRACK | in | high enables background tracking after a full calibration without ALARM |
| SHORT_START | in | a synchronised rising edge requests one short calibration while TRACK is high |
| INTERVAL[3:0] | in | a short calibration is requested every 2^(10 + INTERVAL) cycles while TRACK is high (0 to 9) |
| UPD_ACK | in | the controller's grant of an update window, synchronised by two flip-flops |
| CODE_PU[5:0], CODE_PD[5:0] | out | driver codes, changed together on the edge that raises DONE or ends an update window |
| DONE | out | rises after every full calibration, with ALARM valid on the same edge |
| ALARM | out | a search ended at code 0 still too strong or at code 63 still too weak, or a short calibration found no valid code left; both codes kept |
| UPD_REQ | out | requests an update window for a short calibration |
| BUSY | out | high while a full or short calibration runs |
| SAT | out | high while a held code is 0 or 62 |

START must be given while the interface idles. The host raises START and waits for the rising
edge of DONE. START held high after a run never starts another one, and an edge during a run is
ignored. DONE rises on the 37th rising clock edge after START rises, or on the 22nd after an
out-of-range pull-up search, when the pull-down search is skipped (`doc/datasheet.rst` gives the
phases).

While TRACK is high, short calibrations move each code by at most one step between full
calibrations. Each runs inside a window that the memory controller grants through a four-phase
handshake (UPD_REQ, UPD_ACK), takes at most 15 clock edges from the grant to the code update,
and changes both codes on the edge that ends the window.

## Use

```
make calibrate     # one calibration at tt: codes, pull-up and pull-down errors
make check         # builds from source, runs the sign-off and the tests, prints signoff/pending
```

`make replica`, `make offset`, `make model` and `make calibrate CORNER=ss_hot` run one bench at
one corner, and `make track-plot` runs the track bench at tt and redraws the timing diagram of a
short calibration, `doc/track_timing.png`. `make layout` draws the five analog cells and the analog top into `build/gds/`, `make lef`
writes the top's abstract into `build/lef/`, and `make plot` redraws `doc/core.png` and
`doc/top.png` from them. `make flow` runs the state machine through the OpenROAD flow and
redraws `doc/flow.png`. `make model-parameters` rewrites the model's parameters at the four
corners in `model/parameters/`, which the logic bench reads, and `make plots` redraws the
datasheet's curves. Eight longer runs are recorded in `doc/runs/` rather than run in CI:
`make zq-open` (the calibration with ZQ left open), `make crossings` (the benches at the
crossings between the locked corners), `make mismatch-ff-cold` (the calibration over
10 mismatch samples at ff_cold, the corner with the largest step), `make noise` (the
comparator's noise estimate), `make sense-load` (the load on vsen behind the sense row) and
`make ron` (the driver resistance at 0.2, 0.5 and 0.8 OVDD at each corner's calibrated codes),
`make zq-route` (the drawn top with 2 ohm between the ZQ pin and the pad) and `make
ground-offset` (the drawn top at ss_hot with its VSS 10 mV and 20 mV above the reference's
ground).

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| KLayout's Python module (`$PYTHON_EXE`) | the layout scripts in `layout/` |
| Magic and Netgen | DRC, LVS and extraction, run by `signoff` |
| Icarus Verilog 13 | the state machine in d_cosim, the model and the logic bench |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the state machine's flow |
| SKY130 (sky130A) under `$PDK_ROOT` | device models |
| Python 3 with venv, pytest and matplotlib | the model bench, the calibrate and track benches' digital figures, the plots and the tests; `.ci/run` installs pytest and matplotlib into a virtual environment in `build/python` |

## Contents

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block: `rawl_preplica`, `rawl_nreplica`, `rawl_sense`, `rawl_ladder`, `rawl_comparator`, and the top `rawl_analog` with its wire estimates |
| `layout/` | one klayout.db script a drawn cell (`rawl_comparator.py`, `rawl_ladder.py`, `rawl_sense.py`, `rawl_preplica.py`, and `rawl_nreplica.py`, which reuses the pull-up's array), `primitives.py` with the drawing functions they share, and `plot.py`, which draws `doc/core.png` |
| `rtl/` | `rawl_fsm.sv`, the state machine, `rawl_clock_gate.sv`, its clock gate, and `rawl_cosim.sv`, its d_cosim wrapper |
| `model/` | `rawl_model.sv`, the real-number model, and the parameters that `make model-parameters` writes |
| `bench/` | the calibrate, track, replica, offset, ladder, sense, sense load, wiring, driver resistance and noise decks, `calibrate_post.py` and `track_post.py` for the calibrate and track benches' digital figures and sense residue, the model bench (`model.py`, `model_sweep.sv`, `model_drift.sv`), the logic bench (`logic.sh`, `logic_tb.sv`, `logic_reset_tb.sv`), `harness.svh`, the clock, reset, host, controller and model searches that those testbenches share, and `crossings.toml` for `make crossings` |
| `flow/` | the OpenROAD flow's configuration and constraints, `run.sh`, the per-corner timing and power script, the report reader and the plot |
| `signoff/` | `rawl.toml` with the locked `rawl.limits.toml`, `core.toml` for the five drawn cells, `crossing.toml` for the fast, hot, high-supply crossing, and `pending` |
| `tests/` | tests of `calibrate_post.py`, `track_post.py`, the model, the model bench, the logic bench and its mutants, the state machine's synthesis, the flow's report reader and the plots, known-answer tests of the decks on stand-in cells, cases and planted faults |
| `doc/` | the datasheet with its plots, the design review, the failure log and recorded runs |
