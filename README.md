# gemsarmonitor: 9-bit SAR ADC on IHP SG13G2

`sar_adc` is a 9-bit differential successive-approximation ADC hard macro on
IHP SG13G2 sg13_lv devices. It digitises the monitor signals of an
optical-link transceiver (laser bias, received power, die temperature) at
100 kS/s from a 1.2 MHz clock, twelve cycles a conversion, over ±1.0 V
differential about a 0.5 V common mode. It runs from 1.08 V to 1.32 V over
0 °C to 70 °C, takes a 1.0 V reference, and has a power-down pin with a
defined wake-up.

The input is sampled on the bottom plates of two binary-weighted cap_cmim
arrays while both top plates sit at Vcm, and the top-plate switches open
half a cycle before any bottom plate moves. A StrongARM comparator with an
SR latch resolves one bit a cycle, and the controller `sar_ctrl`
(SystemVerilog on sg13g2_stdcell) drives every analog control through an
sg13g2_buf_2.

```
 VINP ──[bp_switch x21]──┐                    ┌──[bp_driver x21]── VREF/VSS
                         ├─ cdac (p) ─ TOPP ──┤
                         │               │    └─ top_switch ─┐
                         │          comparator ─ CMP ─┐      ├── VCM ── vcm_gen ── PD
                         │               │            │      │
 VINN ──[bp_switch x21]──┴─ cdac (n) ─ TOPN ── top_switch ───┘
                                                      │
 CLK, RST_N, PD ────────────────────────────── sar_ctrl ── DOUT8..0, VALID
```

## Results

The comparator is drawn (`layout/comparator.py`) and every converter and
comparator bench simulates its extracted netlist (capacitance only). The
other blocks are simulated from the schematic, in ngspice with the kit's
models, junction areas on every transistor and estimated wire loads, the
controller running in d_cosim under Icarus. The limits are the
specification's, except the rows marked as the project's own.

The figures come from one run of `.ci/run` on a clean clone of commit
`fa1a3a5`, whose `signoff run signoff/sar_adc.toml` and
`signoff run signoff/comparator.toml` simulated each bench at each corner
(typical: tt, 1.2 V, 27 °C; slow: ss, 1.08 V, 0 °C, wcs passives; fast: ff,
1.32 V, 70 °C, bcs passives). Both configurations ended `SIGNOFF PASS`
(the comparator DRC clean and its LVS a match, 41 devices). `.ci/run`
took 38 min 11 s of wall time on 8 cores. Every deck reached its
operating point without ngspice's transient fallback: the macro's
simulation netlist holds the controller's outputs at their reset levels
through the operating point, since the co-simulated controller drives
every output low there, the comparator's SR latch is held low with an
`.ic`, and the options add `itl1=1000 pivtol=1e-18 pivrel=1e-6`.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| code error, 8-point DC sweep at mid-code inputs (`converter`) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | schematic, extracted comparator |
| code error, 16 conversions of a -1 dBFS 6.25 kHz sine (`sine`) | ≤ 1 LSB | 1 LSB | | | schematic, extracted comparator |
| analog power at 100 kS/s, AVDD and VREF (`converter`) | ≤ 10 µW | 3.36 µW | | | schematic, extracted comparator |
| power-down current, AVDD and VREF (`powerdown`) | ≤ 50 nA (stretch ≤ 10 nA at typical) | 0.64 nA | 0.087 nA | 9.82 nA | schematic, extracted comparator |
| power-down current at ff, 70 °C, 1.08 V (`powerdown`, own row) | ≤ 50 nA | | | 26.9 nA | schematic, extracted comparator |
| wake-up, release to the first sampling instant whose code is within 2 LSB (`wakeup`) | ≤ 10 µs | 6.59 µs | 6.59 µs | 6.59 µs | schematic, extracted comparator |
| VCM error at the first sampling instant after release (`wakeup`) | ± 20 mV (plan) | -0.26 mV | -0.06 mV | -0.34 mV | schematic, extracted comparator |
| comparator offset, \|mean\| + 3σ of 30 samples (`comparator_offset`) | ≤ 12 mV | 3.45 mV | 3.46 mV | 3.46 mV | extracted |
| comparator decision at 2 mV (`comparator_delay`) | ≤ 20 ns | | 4.88 ns | | extracted |
| Vcm loop phase margin, worse load (`vcm_loop`) | ≥ 60° | 74.9° | 77.3° | 73.0° | schematic |
| charge lost from a far top plate, one conversion at -231 LSB (`residue`, own row) | ± 0.25 LSB | -0.002 LSB | -0.004 LSB | 0.059 LSB | schematic, extracted comparator |
| PD pulse in cycle 1 and PD mid-conversion: bad flagged codes (`pd_pulse`, own row) | 0 | 0 | | | schematic, extracted comparator |
| LU.b and wide-metal spacing violations (`rule_check`, own rows) | 0 | 0 and 0 | | | layout |
| SNDR, -1 dBFS 6.27 kHz sine, worst of 20 mismatch samples (`model_sndr`) | ≥ 50 dB at slow, 70 °C (stretch ≥ 53 dB at typical) | 54.27 dB | 54.27 dB at 70 °C | | model, comparator noise an estimate from .noise |
| model code less transistor code, 8 inputs a quarter LSB from an edge (`model_agreement`) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | model and schematic, extracted comparator |
| points of those 8 whose codes differ (`model_agreement`, own row, without mismatch) | 0 | 0 | 0 | 0 | model and schematic, extracted comparator |
| code less ideal after a 15 µs clock stop in cycle 3 at -250 LSB (`clock_stop`, own row) | ≤ 1 LSB | | | 1 LSB | schematic, extracted comparator, no node shunt |
| controller bench failures and unknown outputs after reset (`logic`) | 0 and 0 | 0 and 0 | | | RTL in Icarus |
| controller route violations, derate (`flow`) | 0, ≥ 5 % | 0, 5 % | | | stock OpenROAD flow |
| controller setup and hold slack, slow and fast Liberty (`flow`) | ≥ 0 ns | | 28.87 ns, 0.271 ns | 29.53 ns, 0.114 ns | routed, OpenRCX wiring |

A code error counts whole codes at mid-code inputs, so 1 means the input
moved more than half an LSB. The sine's two misses, at ±62.67 LSB, lie
within 0.17 LSB of a code edge where the sine is steepest, and fit the
aperture delay below.

The comparator has a self-timed reset: it returns to reset a few gate
delays after each decision, so its input pair no longer sits in inversion
with a gate on a far top plate. Every converter bench runs at
`method=gear reltol=1e-4 rshunt=1e13 itl1=1000 pivtol=1e-18 pivrel=1e-6`.
The earlier `rshunt=1e12` put 1 Tohm on the inner node of each of the
1024 cap_cmim units, 1.95 Gohm on each top plate, and that shunt drained
0.5 nA from a high plate and most of the charge that the residue bench read at fast. At the present setting the
input pair's gate current is nearly all of the residue that is left at
fast. One tighter setting moved each figure by less than a tenth of its
margin: without the shunt the residue read -0.007 LSB, -0.017 LSB and
0.052 LSB (typical, slow, fast) against -0.002 LSB, -0.004 LSB and
0.059 LSB, and no code of the DC sweep or the agreement bench at fast
moved. Without `itl1=1000` the typical decks fell back to
ngspice's transient operating point, and the residue there read 0.113 LSB:
the start, not the tolerance, moved it (design notes,
Simulator setting and the top plates' charge). The drawn comparator is
27.1 µm × 20.6 µm (558 µm²) with 95.7 fF of wiring in the same CI run.

![comparator layout](doc/comparator_layout.png)

These figures come from runs outside CI, recorded in the design notes with
the command that made each, and made before the configuration added
`itl1=1000` and the controller's reset levels at the operating point:
the aperture delay (differential, 16.6 ns at typical, 112 ns at slow,
6.3 ns at fast, varying by at most 3.3 ns over the input range), the
blocks' benches at seven crossings of the ranges
(`make crossings`, every row met), the DC sweep at ff, 70 °C, 1.08 V and with
three mismatch samples at typical (`make mismatch`, all codes exact), and the
comparator's offset terms (`make latch-terms`, latch term 0.47 mV to 0.66 mV).
The 30 fixed seeds of the offset row happen to draw a small input-pair
mismatch on the extracted netlist: runs on other seeds put the offset sigma
near 1.45 mV, about 20 % above the row's 1.08 mV to 1.10 mV (design notes,
Offset of the extracted comparator). The converter's DC sweep at ss,
1.08 V, 70 °C, where the deck found no operating point before, converged
at the present setting and read every code exact at 2.47 µW (schematic,
extracted comparator;
`signoff sim signoff/sar_adc.toml converter --corner slow --at temp=70`,
654 s of CPU).

The numpy model (`model/`) converts with the charge equations of both
arrays and takes each bit group's capacitance, the top-plate loads, the
comparator's offset, its noise and the top plates' leakage from block
simulations at the corner and mismatch sample of each run. Its leakage deck
runs the converter's own top-plate netlist, stepped through conversion
frames. Its comparator noise, 0.14 mV to 0.20 mV rms, is an estimate from
.noise on the input pair over its integration window, since ngspice has no
periodic noise analysis. `signoff/pending`, which CI prints, lists what is
still open: the capacitor arrays are not drawn yet.

A clock that stops inside a conversion lets the floating top plates leak.
At fast, a 15 µs stop in cycle 3 at -250 LSB, where the plates hold the
largest residue tested, kept the code within 1 LSB, and the row
`clock_stop_code` holds that case; a steady clock down to 100 kHz did too
(datasheet, Stopped or slow clock).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide to
the macro: ports, timing, power-down and wake-up, the electrical table and
application notes.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.0 V | 0.5 V common mode, offset-binary code `clip(floor((VINP - VINN) / LSB + 255.5), 0, 511)` with LSB = 2 VREF / 512 |
| VREF | supply | 1.0 V | drivers and the Vcm divider |
| AVDD | supply | 1.08 to 1.32 V | comparator and Vcm generator |
| DVDD | supply | same as AVDD | controller and its interface cells |
| VSS | ground | 0 V | |
| CLK | in | DVDD | 1.2 MHz |
| RST_N | in | DVDD | asynchronous reset, restarts the wake-up sequence |
| PD | in | DVDD | power-down, active high |
| DOUT8 to DOUT0 | out | DVDD | offset binary, DOUT8 the MSB, loaded at cycle 0 |
| VALID | out | DVDD | high for one cycle with each new result |

After PD falls (or RST_N rises) the controller samples for six cycles, so
the first sampling instant comes about 6.7 µs after release and the first
VALID, which flags that conversion's code, about 15 µs after it. A
conversion in progress when PD rises is abandoned, and VALID never flags
it.

To instantiate the macro in ngspice, include `benches/include/sar_adc.spice`
and place the subcircuit `sar_adc` with its ports in this order: VINP, VINN,
VREF, AVDD, DVDD, VSS, CLK, RST_N, PD, DOUT8 to DOUT0, VALID. It needs the
controller built by `make rtl` (`build/rtl/sar_ctrl.vvp`, run by d_cosim
under Icarus), the six block netlists of `spice/`, the kit's sg13g2_stdcell
netlist, MOS, resistor and capacitor models and OSDI files, and the
parameters `vdd` (equal to DVDD) and `vref`. The datasheet's Integration
section lists each file, the options and the pins' source impedances,
edges and loads, and the shortest RST_N pulse, and `examples/` holds a
deck that `make example` runs.

## Building and testing

You need the sign-off command `signoff`, which this project uses as its
sign-off and does not contain, with the Magic and Netgen that it runs for
extraction and LVS. Only a run whose last line reads
`SIGNOFF PASS` is signed off. You also need ngspice 45 with its d_cosim
code model and `ivlng` library, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, or the klayout package
from PyPI), OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and
Yosys (read_slang built in), and Python 3 with numpy and pytest.

| command | what it does |
|---|---|
| `make` | builds the controller and the comparator's layout and runs the converter's DC sweep at typical, printing each code (about 10 min, with a line each minute) |
| `make example` | the example deck in plain ngspice (datasheet, Integration): three DC points at typical, printing each code and its ideal value, in 3 to 5 min |
| `make test` | the test command of CI: builds the controller and the layout, runs the controller's Icarus test and the pytest tests, then `signoff run` on `signoff/sar_adc.toml` and `signoff/comparator.toml`, and prints `signoff/pending` |
| `make rtl-test` | the controller test with an ideal comparator |
| `make layout` | draws the comparator into `build/layout/comparator.gds` |
| `make layout-png` | writes `doc/comparator_layout.png` from that GDS |
| `make cdac` | writes `spice/cdac.spice` again from `tools/gen_cdac.py` |
| `make residue` | the residue bench at fast, printing the input implied before each decision |
| `make clock-stop` | the clock-stop bench at fast: stops in cycle 5 at -231 LSB and in cycle 3 at -250 LSB, and steady clocks from 400 kHz to 50 kHz, printing each code (19 runs, about 30 min) |
| `make crossings`, `make mismatch`, `make latch-terms` | the once-off runs outside CI (crossings, converter mismatch, offset terms) through `tools/corner_runs.py` |
| `make logic` | the controller's self-checking bench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, with its route violations and slack at the slow and fast Liberty corners |
| `make model-records` | the model's DNL and INL over every code, SNDR over input frequency and one spectrum, at slow and 70 °C |
| `make plots` | the datasheet's curves (needs matplotlib): the records above, both SNDR rows' 20 samples and the wake-up bench at each corner |
| `signoff sim signoff/sar_adc.toml BENCH --corner typical` | one bench at one corner while you design |

`.ci/run` installs what CI needs (Debian's make, patch and python3-venv,
numpy, pytest and klayout from PyPI into `build/venv`) and calls
`make test`. It checks that OpenROAD, Yosys and `$FLOW_HOME` are there but
does not install them. A whole run on a clean clone of `fa1a3a5` took
38 min 11 s of wall time on 8 cores (13100 s of CPU); `signoff run` spent
1823 s on the converter's rows, led by the wake-up bench (about 21 min
with eight runs at once), and 429 s on its planted faults. The run of
`5392038`, before the controller's reset levels and the pivot settings
(below), took 35 min 34 s on the same machine, and that of `6ccf1c3`,
without `itl1=1000` as well, 70 min 45 s on an earlier machine, whose
wake-up decks at fast and slow took 36.5 min and 38.2 min when run by
hand there against about 19 min to 22 min here, so most of that
difference is the machine. The converter's configuration doubles every
bench's time-out (`patience = 2`), since the wake-up bench took 37 min to
44 min on that machine against its 40-minute time-out. No shunt costs
the same CPU as the present setting (601 s and 599 s for the converter
deck at fast, earlier runs), while reltol = 1e-5 took 1.7 times as long
on the residue deck in the runs of the design notes.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `comparator` (with its self-timed reset), `vcm_gen`, `cdac` (written by `tools/gen_cdac.py`), `bp_switch`, `bp_driver`, `top_switch`, and `sar_core`, which wires both sides, the interface cells, decoupling and wire loads |
| `rtl/` | the controller `sar_ctrl` |
| `layout/` | the comparator's layout script, its picture writer and the project's own rule check (LU.b and wide-metal spacing) |
| `benches/` | ngspice testbenches, one for each row of the specification on transistors, and the blocks' own checks; `benches/model` holds the model's block decks and `benches/logic` the controller's bench |
| `model/` | the numpy model of errors and noise, with its SNDR, agreement and records benches |
| `flow/` | the controller's stock OpenROAD flow: configuration, constraints and the script that reports violations and slack |
| `measure/` | the scripts that turn the benches' waveforms into figures |
| `signoff/` | the converter's and the comparator's configurations, the locked limits and the list of open items |
| `tests/` | pytest and Icarus tests, and the planted faults (two circuit faults, a layout fault and a logic fault) |
| `examples/` | a deck that instantiates the macro in plain ngspice, with its post script |
| `tools/` | the capacitor array's netlist writer, the once-off corner runs and the datasheet's plot script |
| `doc/` | the datasheet, the design review table and the design notes |
