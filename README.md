# RAWL

RAWL is an output-impedance calibration macro for the 1.8 V memory interface on SKY130. It sets
the 6-bit pull-up and pull-down codes of the interface drivers against one off-chip 240 ohm
resistor from ZQ to VSS, and runs from OVDD (1.62 V to 1.98 V, -20 C to 85 C).

A PMOS replica (A) is searched against the resistor, MSB first and two clock cycles a bit, with
ZQ compared to OVDD/2 from a poly ladder. A copy of the pull-up (B), set to the code just found,
then pulls against the NMOS replica (C), and the same search sets the pull-down code. Only one
480 ohm path conducts at a time. Each replica is an always-on main device, six binary legs of
equal unit legs and a half unit that is off during the search and on in the copy and the
drivers, which centres the quantisation error. A unit leg is a transistor finger with its own
poly resistor on its drain side, so that the driver's resistance against output voltage stays
inside DDR3's output-driver table. Both codes change together on one clock edge when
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

Figures from `signoff sim` runs of each bench of `signoff/rawl.toml`, `signoff/core.toml` and
`signoff/crossing.toml` at commit b31c2e8, at the corners and samples that `signoff run` judges,
over the corners tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ss_cold
(1.62 V, -20 C), with fixed-seed mismatch at tt. The comparator, ladder and sense-gate rows come
from `signoff run signoff/core.toml` at commit d5d0df1, and those cells are unchanged since. All
five analog cells are drawn and simulated extracted (capacitance only). The rows marked "top"
come from the whole extracted macro, routes included, and the rows marked "crossing" from
ff, 85 C, 1.98 V (`signoff/crossing.toml`). `doc/datasheet.rst` gives every row with its source
and the figures at each corner.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Pull-up error | within 7% (stretch 5%) | -0.17% to +0.63% | ss_cold |
| Pull-down error | within 14% (stretch 10%) | +0.18% to +0.56% | tt |
| Pull-up error, 10 mismatch samples | within 7% | -0.25% to +0.44% | tt |
| Pull-down error, 10 mismatch samples | within 14% | -1.32% to +0.75% | tt |
| Driver pull-up over 240 ohm at 0.2, 0.5, 0.8 OVDD, calibrated codes, also at the crossing | 0.9 to 1.4, 0.9 to 1.1, 0.6 to 1.1 | 1.10 to 1.35, 0.998 to 1.006, 0.81 to 0.93 | ss_cold |
| Driver pull-down over 240 ohm at 0.2, 0.5, 0.8 OVDD, also at the crossing | 0.6 to 1.1, 0.9 to 1.1, 0.9 to 1.4 | 0.89 to 0.95, 0.993 to 1.006, 1.10 to 1.24 | ss_hot |
| Pull-up against pull-down at 0.5 OVDD (MMpupd), also at the crossing | within 10% | -0.66% to +0.60% | tt |
| Pull-up error over 30 mismatch samples at ff_cold and at the crossing: half a step plus 3 sigma of the total (`make mismatch-terms` at 47c4c8d) | project goal 3% | 1.74%, 1.63% | ff_cold |
| Replica steps that do not fall, 64 codes, both cells | 0 | 0, also in 30 mismatch samples at each corner | every corner |
| Replica step at 240 ohm | at most 5% | 1.28% to 2.20% | ff_cold |
| Main device alone, stronger cell | at least 264 ohm | 289.0 ohm, 289.2 ohm at the crossing | ff_cold |
| Code 63 with the half finger off, weaker cell | at most 216 ohm | 205.3 ohm | ss_cold |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | -5.56 mV to +5.17 mV | 0.81 V common mode |
| Comparator delay at 1 mV overdrive | at most 10 ns | 1.29 ns to 2.97 ns | ss_hot |
| Ladder vref against OVDD/2 | within 0.2% | -0.018% to +0.008% | ss_cold |
| Ladder vref, 3 sigma about the mean, 30 samples | within 0.2% | -0.131% to +0.148% | tt |
| Sense gate on-resistance at OVDD/2 | at most 50 kohm | 0.28 kohm to 2.93 kohm | ss_cold |
| Clock edges from START to DONE | at most 48 | 37 | every corner |
| Average OVDD current during calibration | at most 8 mA | 3.02 mA | tt |
| OVDD current before START | at most 1 uA | 0.0005 uA to 0.027 uA, and 0.93 uA at the crossing | the crossing |
| Sense residue at the deciding strobe | at most 0.1 mV | 0.0011 mV | ss_hot |
| Calibrated (codes updated once, in 1 to 62, no ALARM) | 1 | 1 | every corner |
| Model codes against transistor codes | within 1 LSB | 0 LSB | every corner |
| Model calibrations with ALARM, or ending at code 0 or 63, 216 to 264 ohm | 0 | 0 | every corner and the crossing |
| Clock edges of one short calibration, grant to code update (track bench, extracted) | at most 16 | 15 | every corner |
| Tracked codes after a +2.5% reference step against a full calibration's (track bench, extracted) | within 1 LSB | 0 LSB | every corner |
| Comparator reference change across a short calibration's deciding strobes (track bench, extracted) | at most 100 uV | 1.6 uV to 5.3 uV | ss_cold |
| Model drift record, -20 C to 85 C and back: pull-up, pull-down error after each short calibration (`make model-parameters` at b31c2e8) | at most 1 LSB | 0 LSB; 0 LSB | every corner |
| Model drift record, short calibrations with ALARM | 0 | 0 | every corner |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | |
| Top: pull-up error, whole extracted rawl_analog | within 7% | -0.17% to +0.63%, equal to the leaf cells' | ss_cold |
| Top: pull-down error, whole extracted rawl_analog | within 14% | +0.18% to +0.56%, equal to the leaf cells' | tt |
| Top: drawn straps' shift of the pull-up and pull-down balance | within 0.2% | -0.00074% to -0.00038% | ss_hot |
| Routed state machine, worst slack with 5% derate (`make flow` at 3889e8a) | at least 0 | 1.172 ns slow, 0.346 ns fast (hold) | fast |
| Routing DRC, unrouted nets, antenna violations | 0 | 0 | |

The codes found are 20 and 21 at tt, 36 and 44 at ss_hot, 8 and 7 at ff_cold, and 47 and 26 at
ss_cold, and the real-number model finds the same codes at every corner. Over 216 to 264 ohm no
code is 0 or 63, so a one-step update always has a step left. Every replica finger is a unit leg,
a transistor finger with its own poly resistor on its drain side, which holds the driver's
resistance inside DDR3's output-driver table and cuts the legs' corner spread from 2.3 to 1.8.
The five drawn cells total 12,866 um^2, every one clean in KLayout's and Magic's DRC and matched
in LVS, and the replicas' shared straps are 0.26 ohm (pull-up) and 0.32 ohm (pull-down) from the
farthest leg to the pin. rawl_analog places the five cells in 161.5 um x 156.0 um
(25,194 um^2), clean in KLayout's and Magic's DRC, matched in LVS with 796 devices and its three
metal4 strap resistors, with a LEF abstract written by Magic (`signoff run signoff/core.toml
--only drc,lvs,lef,pex` at 47c4c8d). On the extracted top the straps are 1.3 mohm to ZQ and
2.0 mohm each side of npd at tt. Its 26 logic pins sit on its bottom edge in rawl_fsm's port
order at 0.46 um, and the flow puts the state machine's on its top edge in the same order. The
routed state machine (`make flow` at 3889e8a) is 762 cells in a core of 11962 um^2 and, with
its clocks gated, draws 3.42 uA in idle with TRACK low and 7.17 uA with TRACK high between
short calibrations, more than the plan's estimate of under 4 uA, which left out the
synchronisers and the tracking mode's clock tree (the datasheet gives the breakdown). A route of
2 ohm between the ZQ pin and the pad moves the balance by +0.83% and a ground offset of 10 mV by
-1.2% at 1.62 V (by hand), so the datasheet asks for at most 0.5 ohm and a VSS strap of the
macro's own. On the extracted top, 2 ohm moved both codes one step at tt and 10 mV moved both by
one at ss_hot (`make zq-route` and `make ground-offset` at 3889e8a). Off the locked corners, `make crossings` runs the replica, offset and
calibrate benches at eight crossings (`doc/runs/crossings.rst`), and `signoff/crossing.toml`
keeps the fast, hot, high-supply crossing in CI.

![The drawn analog top, rawl_analog](doc/top.png)

## Interface

| Pin | Direction | Function |
|---|---|---|
| OVDD, VSS | supply | 1.62 V to 1.98 V |
| ZQ | analog | pad to the 240 ohm, 1% reference to VSS |
| CLK | in | 10 MHz; gated inside after DONE, so that only the reset and START synchronisers run |
| RST_N | in | asynchronous reset, released through two flip-flops; codes 100000, DONE and ALARM low |
| START | in | a synchronised rising edge begins one full calibration and clears DONE and ALARM. START must be low at the third rising CLK edge after RST_N rises. |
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
ignored. START must still be low at the third rising CLK edge after RST_N rises, or its rise is
not an edge and starts nothing. DONE rises on the 37th rising clock edge after START rises, or on
the 22nd after an out-of-range pull-up search, when the pull-down search is skipped
(`doc/datasheet.rst` gives the phases).

While TRACK is high, short calibrations move each code by at most one step between full
calibrations. Each runs inside a window that the memory controller grants through a four-phase
handshake (UPD_REQ, UPD_ACK), takes at most 15 clock edges from the grant to the code update,
and changes both codes on the edge that ends the window.

## Use

```
make calibrate     # one calibration at tt: codes, pull-up and pull-down errors, driver resistance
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
crossings between the locked corners), `make noise` (the
comparator's noise estimate), `make sense-load` (the load on vsen behind the sense row),
`make unit-leg` (one unit leg of each replica against output voltage), `make mismatch-terms`
(the pull-up error split into the driver-copy and search terms over 30 mismatch samples at
ff_cold and at ff, 85 C, 1.98 V), `make zq-route` (the drawn top with 2 ohm between the ZQ pin
and the pad) and `make ground-offset` (the drawn top at ss_hot with its VSS 10 mV and 20 mV above the reference's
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
| `spice/` | one subcircuit a block: `rawl_preplica`, `rawl_nreplica`, `rawl_sense`, `rawl_ladder`, `rawl_comparator`, and the top `rawl_analog` with its three strap resistors |
| `layout/` | one klayout.db script a drawn cell (`rawl_comparator.py`, `rawl_ladder.py`, `rawl_sense.py`, `rawl_preplica.py`, and `rawl_nreplica.py`, which reuses the pull-up's array, and `rawl_analog.py`, the top), `primitives.py` with the drawing functions they share, the replicas' unit leg among them, `lef.tcl`, which writes the top's abstract with Magic, and `plot.py`, which draws `doc/core.png` and `doc/top.png` |
| `rtl/` | `rawl_fsm.sv`, the state machine, `rawl_clock_gate.sv`, its clock gate, and `rawl_cosim.sv`, its d_cosim wrapper |
| `model/` | `rawl_model.sv`, the real-number model, and the parameters that `make model-parameters` writes |
| `bench/` | the calibrate, track, replica, unit-leg, offset, ladder, sense, sense load, wiring, straps and noise decks, `calibrate_post.py` and `track_post.py` for the calibrate and track benches' digital figures and sense residue, the model bench (`model.py`, `model_sweep.sv`, `model_drift.sv`), the logic bench (`logic.sh`, `logic_tb.sv`, `logic_reset_tb.sv`), `harness.svh`, the clock, reset, host, controller and model searches that those testbenches share, and `crossings.toml` for `make crossings` |
| `flow/` | the OpenROAD flow's configuration and constraints, `run.sh`, the per-corner timing and power script, the report reader and the plot |
| `signoff/` | `rawl.toml` with the locked `rawl.limits.toml`, `core.toml` for the five drawn cells and the drawn top, `crossing.toml` for the fast, hot, high-supply crossing, and `pending` |
| `tests/` | tests of `calibrate_post.py`, `track_post.py`, the mismatch-term record, the model, the model bench, the logic bench and its mutants, the state machine's synthesis, the flow's report reader and the plots, known-answer tests of the decks on stand-in cells, cases and planted faults |
| `doc/` | the datasheet with its plots, the design review, the failure log, recorded runs, and the scripts that make the plots, the wire-load table and the mismatch-term record |
