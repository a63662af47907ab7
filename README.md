# gemsarmonitor: 9-bit SAR ADC on IHP SG13G2

`sar_adc` is a 9-bit differential successive-approximation ADC hard macro on
IHP SG13G2 sg13_lv devices. It digitises the monitor signals of an
optical-link transceiver (laser bias, received power, die temperature) at
100 kS/s from a 1.2 MHz clock, twelve cycles a conversion, over ±1.0 V
differential about a 0.5 V common mode. It runs from 1.08 V to 1.32 V over
0 °C to 70 °C, takes a 1.0 V reference, and has a power-down pin with a
defined wake-up. Three rate pins select a duty-cycled mode that converts
one frame in every 2, 4, ... 128 and powers the analog core down in
between, down to 781 S/s and tens of nW of analog power.

The input is sampled on the bottom plates of two binary-weighted cap_cmim
arrays while both top plates sit at Vcm, and the top-plate switches open
half a cycle before any bottom plate moves. A StrongARM comparator with an
SR latch resolves one bit a cycle, and the controller `sar_ctrl`
(SystemVerilog on sg13g2_stdcell) drives every analog control through an
sg13g2_buf_2.

```
 VINP ──[bp_switch x10]──┐                    ┌──[bp_driver x10]── VREF/VSS
                         ├─ cdac (p) ─ TOPP ──┤
                         │               │    └─ top_switch ─┐
                         │          comparator ─ CMP ─┐      ├── VCM ── vcm_gen ── PD
                         │               │            │      │
 VINN ──[bp_switch x10]──┴─ cdac (n) ─ TOPN ── top_switch ───┘
                                                      │
 CLK, RST_N, PD, RATE2..0 ──────────────────── sar_ctrl ── DOUT8..0, VALID
```

## Results

The comparator and the capacitor arrays are drawn (`layout/comparator.py`,
`layout/cdac.py`), and every converter bench, comparator bench and model
block deck simulates their extracted netlists (capacitance only). The
other blocks are simulated from their schematics, in ngspice with the kit's
models, junction areas on every transistor and estimated wire loads, the
controller running in d_cosim under Icarus. The limits are the
specification's, except the rows marked as the project's own.

The figures come from one run of `.ci/run` on a clean clone of commit
`42a145f`, whose `signoff run` on `signoff/sar_adc.toml`,
`signoff/comparator.toml` and `signoff/cdac.toml` simulated each bench at
each corner (typical: tt, 1.2 V, 27 °C; slow: ss, 1.08 V, 0 °C, wcs
passives; fast: ff, 1.32 V, 70 °C, bcs passives). All three configurations
ended `SIGNOFF PASS`, the comparator and the array each DRC clean and their
LVS a match (41 devices and 612 MIM units).

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| code error, 8-point DC sweep at mid-code inputs (`converter`) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | schematic, extracted comparator and arrays |
| code error, 16 conversions of a -1 dBFS 6.25 kHz sine (`sine`) | ≤ 1 LSB | 1 LSB | | | schematic, extracted comparator and arrays |
| analog power at 100 kS/s, AVDD and VREF (`converter`) | ≤ 10 µW | 3.556 µW | | | schematic, extracted comparator and arrays |
| power-down current, AVDD and VREF, the larger of from reset and 10 µs to 20 µs after a conversion (`powerdown`) | ≤ 50 nA (stretch ≤ 10 nA at typical) | 0.714 nA | 0.176 nA | 9.86 nA | schematic, extracted comparator and arrays |
| the same at ff, 70 °C, 1.08 V (`powerdown`, own row) | ≤ 50 nA | | | 26.9 nA | schematic, extracted comparator and arrays |
| wake-up, release to the first sampling instant whose code is within 2 LSB (`wakeup`) | ≤ 10 µs | 4.09 µs | 4.09 µs | 4.09 µs | schematic, extracted comparator and arrays |
| first code less settled code after each of four releases (`wakeup`, own row) | 0 | 0 | 0 | 0 | schematic, extracted comparator and arrays |
| VCM less VREF/2 at the first sampling instant after each release (`wakeup`, own row) | ± 20 mV | -0.42 mV | -2.91 mV | -0.34 mV | schematic, extracted comparator and arrays |
| duty-cycled code less settled code, three periods at RATE = 1 (`wakeup`, own row) | 0 | 0 | 0 | 0 | schematic, extracted comparator and arrays |
| VCM at each duty-cycled sampling instant less its settled level (`wakeup`, own row) | ± 20 mV | -0.17 mV | -2.58 mV | -0.02 mV | schematic, extracted comparator and arrays |
| analog energy of a duty-cycled conversion, wake included (`wakeup`, own row) | ≤ 45 pJ | 39.15 pJ | | | schematic, extracted comparator and arrays |
| average analog power at RATE = 7 (781 S/s), computed from that energy and the idle power (`wakeup`, own row) | ≤ 36 nW | 32.76 nW | | | schematic, extracted comparator and arrays |
| comparator offset, \|mean\| + 3σ of 30 samples (`comparator_offset`) | ≤ 12 mV | 3.45 mV | 3.46 mV | 3.46 mV | extracted |
| comparator decision at 2 mV (`comparator_delay`) | ≤ 20 ns | | 4.88 ns | | extracted |
| Vcm loop phase margin, worse load (`vcm_loop`) | ≥ 60° | 74.9° | 77.3° | 73.0° | schematic |
| charge lost from a far top plate, one conversion at -231 LSB (`residue`, own row) | ± 0.25 LSB | 0.013 LSB | -0.007 LSB | 0.031 LSB | schematic, extracted comparator and arrays |
| PD pulse in cycle 1 and PD mid-conversion: bad flagged codes (`pd_pulse`, own row) | 0 | 0 | | | schematic, extracted comparator and arrays |
| LU.b and wide-metal spacing violations of the comparator and of the array (`rule_check`, own rows) | 0 | 0 and 0, 0 and 0 | | | layout |
| worst bit group's capacitance to the top plate against its binary weight, without mismatch (`cdac`, own row of `signoff/cdac.toml`) | ≤ 0.05 LSB | 0.019 LSB | 0.018 LSB | 0.021 LSB | extracted array |
| SNDR, -1 dBFS 6.27 kHz sine, worst of 20 mismatch samples (`model_sndr`) | ≥ 50 dB at slow, 70 °C (stretch ≥ 53 dB at typical) | 54.43 dB | 54.46 dB at 70 °C | | model of the extracted arrays, comparator noise an estimate from .noise |
| model code less transistor code, 8 inputs a quarter LSB from an edge (`model_agreement`) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | model and schematic, extracted comparator and arrays |
| points of those 8 whose codes differ (`model_agreement`, own row, without mismatch) | 0 | 0 | 0 | 0 | model and schematic, extracted comparator and arrays |
| code less ideal after a 15 µs clock stop in cycle 3 at -250 LSB (`clock_stop`, own row) | ≤ 1 LSB | | | 1 LSB | schematic, extracted comparator and arrays, no node shunt |
| controller bench failures and unknown outputs after reset (`logic`) | 0 and 0 | 0 and 0 | | | RTL in Icarus |
| controller route violations, derate (`flow`) | 0, ≥ 5 % | 0, 5 % | | | stock OpenROAD flow |
| controller setup and hold slack, slow and fast Liberty (`flow`) | ≥ 0 ns | | 28.89 ns, 0.273 ns | 29.53 ns, 0.114 ns | routed, OpenRCX wiring |

A code error counts whole codes at mid-code inputs, so 1 means the input
moved more than half an LSB. Every bench judges the first conversion after
reset as well as the later ones. The sine's misses, at ±62.67 LSB, lie
within 0.17 LSB of a code edge where the sine is steepest, and fit the
comparator's aperture delay. The comparator has a self-timed reset, so
its input pair no longer sits in inversion with a gate on a far top plate.
Every converter bench runs at `method=gear reltol=1e-4 rshunt=1e13
itl1=1000 pivtol=1e-18 pivrel=1e-6` with `set xtrtol=7`, ngspice's own
truncation-error factor, which it would otherwise drop to 1 for the
controller's XSPICE devices. The residue, the figure that rests most on a
fraction of an LSB of charge, read 0.0311 LSB at fast in CI and 0.0363 LSB
there at the tighter factor of 1 (design notes, CI time). The drawn
comparator is 27.1 µm × 20.6 µm (558 µm²).

![comparator layout](doc/comparator_layout.png)

Each side's capacitor array is 89.54 µm × 52.12 µm (4667 µm²): 512 unit
MIMs in 32 columns of 16 inside a ring of 100 dummy units, bits 8 to 5 in
whole columns in common-centroid order and bits 4 to 0 and the dummy unit
in the two centre columns. The dummies' top plates are on TOP, so every
active unit has the same surroundings, and their lower plates are on VSS.
Two arrays and the comparator add up to 9892 µm² of drawn blocks. The
design notes (Capacitor arrays) give the placement, the extracted
couplings and what the arrays changed in the figures.

![capacitor array layout](doc/cdac_layout.png)

The numpy model (`model/`) converts with the charge equations of both
arrays and takes each bit group's capacitance, the top-plate loads, the
comparator's offset and its noise from block simulations at the corner and
mismatch sample of each run, and the agreement bench adds the top plates'
leakage from a deck of the converter's own top-plate netlist. The
comparator noise is an estimate from .noise on the input pair over its
integration window, since ngspice has no periodic noise analysis.

The design notes record the runs made outside CI, each with its command:
the aperture delay, the blocks' benches at seven crossings of the ranges
(`make crossings`), three mismatch samples of the whole converter
(`make mismatch`), the comparator's offset terms (`make latch-terms`), the
clock-stop sweep (`make clock-stop`) and the model's records
(`make model-records`). A clock that stops inside a conversion lets the
floating top plates leak, and the datasheet gives the longest stop and the
lowest clock rate that keep the code within 1 LSB.

`signoff/pending`, which CI prints, lists what is still open, and holds no
open item.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide to
the macro: ports, timing, power-down and wake-up, the electrical table,
application notes and integration.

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
| RATE2 to RATE0 | in | DVDD | static rate: 0 converts every frame, r from 1 to 7 one frame in every 2^r (datasheet, Duty-cycled mode) |
| DOUT8 to DOUT0 | out | DVDD | offset binary, DOUT8 the MSB, loaded at cycle 0, held through power-down |
| VALID | out | DVDD | high for one cycle with each new result |

After PD falls, the first sampling instant is the 5th rising edge of CLK
(3.33 µs to 4.17 µs at 1.2 MHz) and the first VALID rises at the 15th
(11.67 µs to 12.50 µs). At RATE = r from 1 to 7 the sampling instants are
12 × 2^r cycles apart, the core wakes 3 cycles before each, and VALID rises
10 cycles after it. The datasheet's Power-down and wake-up and
Duty-cycled mode sections give this timing in full, with the rule for
raising PD after a conversion and for changing RATE.

## Using the macro

Include `benches/include/sar_adc.spice` and place the subcircuit `sar_adc`
with its ports in this order: VINP, VINN, VREF, AVDD, DVDD, VSS, CLK,
RST_N, PD, RATE2 to RATE0, DOUT8 to DOUT0, VALID. The deck also needs the controller built
by `make rtl`, the four block netlists of `spice/` other than the
comparator and the array, the comparator's extracted netlist that
`signoff run signoff/comparator.toml` writes to
`build/signoff/comparator/netlists/comparator.spice`, the array's
extracted netlist that `signoff run signoff/cdac.toml` writes to
`build/signoff/cdac/netlists/cdac.spice`, the kit's
sg13g2_stdcell netlist and device models, and the parameter `vdd`, equal
to DVDD. The macro reads no other parameter. Start ngspice in a folder
that holds a `.spiceinit` with `set num_threads=1` and the kit's OSDI
files, and a link named `$root` to this project, through which the macro
finds the controller without any edit of its file. `make example` does all
of this, and the datasheet's Integration section lists each file, the
options and the pins' conditions.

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
| `make` | builds the controller and the layouts and runs the converter's DC sweep at typical, printing each code (about 4 min, with a line each minute) |
| `make example` | the example deck in plain ngspice (datasheet, Integration): three single conversions with power-down between them, at `EXAMPLE_CORNER` (typical, slow or fast), on the extracted comparator and arrays, printing each code, its ideal value and the code held through power-down, in about 2 min |
| `make test` | the test command of CI: builds the controller and the layout, runs the controller's Icarus test and the pytest tests, then `signoff run` on `signoff/sar_adc.toml`, `signoff/comparator.toml` and `signoff/cdac.toml`, and prints `signoff/pending` |
| `make rtl-test` | the controller test with an ideal comparator |
| `make layout` | draws the comparator and one side's capacitor array into `build/layout/comparator.gds` and `build/layout/cdac.gds` |
| `make layout-png` | writes `doc/comparator_layout.png` and `doc/cdac_layout.png` from those GDS files |
| `make cdac` | writes `spice/cdac.spice` again from `tools/gen_cdac.py`; `python3 tools/gen_cdac.py --placement` prints the array's placement |
| `make residue` | the residue bench at fast, printing the input implied before each decision |
| `make clock-stop` | the clock-stop bench at fast: stops in cycle 5 at -231 LSB and in cycle 3 at -250 LSB, and steady clocks from 400 kHz to 50 kHz, printing each code (19 runs, about 30 min) |
| `make crossings`, `make mismatch`, `make latch-terms` | the once-off runs outside CI (crossings, converter mismatch, offset terms) through `tools/corner_runs.py` |
| `make hold-search`, `make hold-search-pin` | the searches of the duty-cycled hold and of the PD pin's hold on the wake-up bench at the three corners and seven crossings, outside CI (`tools/hold_search.py`, about 20 min of wall time a hold tried, four runs at once) |
| `make logic` | the controller's self-checking bench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, with its route violations and slack at the slow and fast Liberty corners |
| `make model-records` | the model's DNL and INL over every code, SNDR over input frequency and one spectrum, at slow and 70 °C |
| `make plots` | the datasheet's curves (needs matplotlib): the records above, both SNDR rows' 20 samples, and the wake-up bench at each corner with one duty-cycled period at typical |
| `signoff sim signoff/sar_adc.toml BENCH --corner typical` | one bench at one corner while you design |
| `python3 tools/run_times.py build/signoff/sar_adc` | each bench's run time at each corner and sample, from a signoff output folder |

`.ci/run` installs what CI needs (Debian's make, patch and python3-venv,
numpy, pytest and klayout from PyPI into `build/venv`), calls `make test`
and prints the CPU time of the whole run. It checks that OpenROAD, Yosys
and `$FLOW_HOME` are there but does not install them. The run of `42a145f`
took 15 min 55 s of wall time and 5,600 s of CPU on 8 cores, within the
9,000 s that CI is held to. The design notes
(CI time) give each bench's time at each corner and the CPU of earlier
runs.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `comparator` (with its self-timed reset), `vcm_gen`, `cdac` (written by `tools/gen_cdac.py`, with its ring of dummies), `bp_switch`, `bp_driver`, `top_switch`, and `sar_core`, which wires both sides, the interface cells, decoupling and wire loads |
| `rtl/` | the controller `sar_ctrl` |
| `layout/` | the layout scripts of the comparator and of the capacitor array, the picture writer and the project's own rule check (LU.b and wide-metal spacing) |
| `benches/` | ngspice testbenches, one for each row of the specification on transistors, and the blocks' own checks; `benches/model` holds the model's block decks and `benches/logic` the controller's bench |
| `model/` | the numpy model of errors and noise, with its SNDR, agreement and records benches |
| `flow/` | the controller's stock OpenROAD flow: configuration, constraints and the script that reports violations and slack |
| `measure/` | the scripts that turn the benches' waveforms into figures |
| `signoff/` | the configurations of the converter, the comparator and the capacitor array, the locked limits and the list of open items |
| `tests/` | pytest and Icarus tests, and the planted faults (two circuit faults, two layout faults and a logic fault) |
| `examples/` | a deck that instantiates the macro in plain ngspice, with its post script |
| `tools/` | the capacitor array's netlist and placement writer, the once-off corner runs, the wake hold searches, the datasheet's plot script and the run-time table |
| `doc/` | the datasheet, the design review table and the design notes |
